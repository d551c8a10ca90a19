#!/usr/bin/env python3
import sys

from draw import (HEAD, PITCH, RES_SPACE, RING, STRIP, Layout, Row, alternate, build, devices,
                  fingers, island, series, snap, span)

# mirror units left to right: d a dummy, t the diode, p, q and c the sinks into vbp, vbp2 and
# vbpc, | a diffusion break
MIRROR = "d pp tt qq c | qq tt pp d"
CASCODE = {"t": "xcin", "p": "xcp", "q": "xcp2", "c": "xcc"}

# metal 2 tracks, bottom up between the nfet rows, and top down below the pfet row
N_TRACKS = ["vss", "tail", "sinkp", "sinkp2", "sinkc", "gate", "vbp", "vbp2", "vbpc", "enb"]
P_TRACKS = ["vdd", "cbsrc", "drain", "drain2", "vbp", "vbp2", "vbpc", "enb"]


def single(found, name, flip=False):
    nets, gates, w, l = island(found, [name])
    return (nets[::-1] if flip else nets), gates, w, l


def mirror_islands(drains, gate, supply, w, l):
    """The mirror's islands from its table, and for each drain strip its group and the sides of
    the strip that hold the group's units."""
    islands, owners = [], []
    for part in MIRROR.split("|"):
        nets, gates, sides = [supply], [], [None]
        for code in part.replace(" ", ""):
            if code == "d" and nets[-1] == supply:
                nets.append(supply)
                sides.append(None)
            elif code != "d" and nets[-1] == supply:
                nets.append(drains[code])
                sides.append((code, ["left"]))
            elif code != "d" and nets[-1] == drains[code]:
                nets.append(supply)
                sides[-1][1].append("right")
                sides.append(None)
            else:
                raise ValueError(f"the mirror table puts {code} beside a {nets[-1]} strip")
            gates.append(None if code == "d" else gate)
        islands.append((nets, gates, w, l))
        owners += sides
    return islands, owners


def place(row, strip, x, island):
    """Draws the island with the centre of its strip number strip at x."""
    row.x = snap(x - STRIP / 2 - strip * (STRIP + island[3]))
    row.island(*island)


def wire(row, tracks):
    """Every strip of the row in metal 1 to the track of its net, tracks by net and y."""
    for x, net, w in row.strips:
        row.rect("m1", x - STRIP / 2, -w, x + STRIP / 2, (tracks[net] - row.base) * row.sign - 0.16)
        row.layout.via("via1", x, tracks[net])


def draw_tracks(layout, tracks, rows, reach):
    """Every track in metal 2 over the strips of its net and the x positions in reach."""
    for net, y in tracks.items():
        xs = [x for row in rows for x, name, _ in row.strips if name == net] + reach.get(net, [])
        if xs:
            layout.rect("m2", min(xs) - 0.3, y - 0.2, max(xs) + 0.3, y + 0.2)


def bar_track(row, net, reach=()):
    """Metal 2 along the gate bars of one net in the row, out to the x positions in reach."""
    bars = [(start, end) for start, end, name in row.bars if name == net]
    x0 = min([start for start, _ in bars] + [x - 0.3 for x in reach])
    x1 = max([end for _, end in bars] + [x + 0.3 for x in reach])
    row.rect("m2", x0, 0.175, x1, 0.575)
    for start, end in bars:
        row.cuts("via1", start + 0.1, 0.3, end - 0.1, 0.45, 0.15, 0.17)
    return row.y(0.375)


def riser(layout, x, ys):
    layout.rect("m3", x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)
    for y in ys:
        layout.via("via2", x, y)


def bias():
    found = devices("batrim_bias")
    layout = Layout("batrim_bias")

    # mirror units, one size, counted against the table
    unit = found["xdiode1"]
    _, gate, vss, _ = unit["nets"]
    drains = {code: found[name]["nets"][2] for code, name in CASCODE.items()}
    for code, net in drains.items():
        names = [name for name, device in found.items()
                 if device["model"] == unit["model"] and device["nets"][:2] == [net, gate]]
        if len(names) != MIRROR.count(code):
            raise ValueError(f"the mirror table holds {MIRROR.count(code)} units of {net}, the schematic {len(names)}")
        for name in names:
            if (found[name]["w"], found[name]["l"]) != (unit["w"], unit["l"]):
                raise ValueError(f"{name} differs in size from xdiode1")
    islands, owners = mirror_islands(drains, gate, vss, unit["w"], unit["l"])

    # one cascode finger above each unit
    cascode_size = {}
    for code, name in CASCODE.items():
        count, w, l = fingers(found, name, 1)
        if count != MIRROR.count(code):
            raise ValueError(f"{name} has {count} fingers, one a unit would be {MIRROR.count(code)}")
        cascode_size[code] = (w, l)
    finger_w = max(w for w, _ in cascode_size.values())
    dummy_size = cascode_size["t"]
    iref = found["xcin"]["nets"][1]

    # mirror row, gates down on the gate line
    mirror = Row(layout, snap(-span(islands) / 2), RING + 1.3, False, False)
    for each in islands:
        mirror.island(*each)
    mirror.implants()
    mirror.well_tap(vss)
    n_track = {net: mirror.track(n) for n, net in enumerate(N_TRACKS)}

    # cascode row above, sources over the mirror's drains, with a dummy over each end dummy
    cascode = Row(layout, 0, n_track[N_TRACKS[-1]] + 1.0 + finger_w, True, False)
    dummy = ([vss, vss], [None], *dummy_size)
    ends = (mirror.diffs[0][0] + STRIP + unit["l"] / 2, mirror.diffs[-1][1] - STRIP - unit["l"] / 2)
    place(cascode, 0, ends[0] - (STRIP + dummy_size[1]) / 2, dummy)
    for (x, net, _), owner in zip(mirror.strips, owners):
        if owner is None:
            continue
        code, sides = owner
        output = found[CASCODE[code]]["nets"][0]
        nets = {"left": [output, net], "right": [net, output]}[sides[0]] if len(sides) == 1 else [output, net, output]
        place(cascode, nets.index(net), x, (nets, [iref] * (len(nets) - 1), *cascode_size[code]))
    place(cascode, 0, ends[1] - (STRIP + dummy_size[1]) / 2, dummy)
    cascode.implants()
    cascode.well_tap(vss)

    # standard-threshold nfets of the power-down, left of the rows
    n_off = [single(found, "xeninvn"), single(found, "xoffvbpc", True), single(found, "xoffgate")]
    n_off_row = Row(layout, snap(mirror.diffs[0][0] - 1.5 - span(n_off)), cascode.base, True, False, lvt=False)
    for each in n_off:
        n_off_row.island(*each)
    n_off_row.implants()
    en = found["xeninvn"]["nets"][1]
    enb = found["xoffvbpc"]["nets"][1]

    for row in (mirror, cascode, n_off_row):
        wire(row, n_track)
    en_x = (n_off_row.bars[0][0] + n_off_row.bars[0][1]) / 2
    enb_x = (n_off_row.bars[1][0] + n_off_row.bars[1][1]) / 2
    n_en = bar_track(n_off_row, en)
    n_enb = bar_track(n_off_row, enb)

    # pfet row: the switch of the vbpc diode, the units between dummies, their cascodes, the vbpc
    # diode and the decap, gates up
    unit_size = fingers(found, "xunit", 1)
    if fingers(found, "xunit2", 1) != unit_size:
        raise ValueError("xunit and xunit2 differ in size")
    _, unit_w, unit_l = unit_size
    drain, vbp, vdd, _ = found["xunit"]["nets"]
    drain2, vbp2, _, _ = found["xunit2"]["nets"]
    casc_nf, casc_w, casc_l = fingers(found, "xcasc", 1)
    if fingers(found, "xcasc2", 1) != (casc_nf, casc_w, casc_l):
        raise ValueError("xcasc and xcasc2 differ in size")
    vbpc = found["xcasc"]["nets"][1]
    cascodes = [(alternate(found[name]["nets"][0], found[name]["nets"][2], casc_nf), [vbpc] * casc_nf, casc_w, casc_l)
                for name in ("xcasc", "xcasc2")]
    # The switch's fingers must stay narrower than a unit, so that the readback does not take
    # them for units.
    switch_count, switch_w, switch_l = fingers(found, "xcbiasen", 1)
    if switch_w >= unit_w:
        raise ValueError(f"xcbiasen's fingers of {switch_w:g} um are no narrower than the units")
    cbsrc = found["xcbiasen"]["nets"][0]
    decap_count, decap_w, decap_l = fingers(found, "xcdec", 1)
    pdummy = ([vdd, vdd], [None], unit_w, unit_l)
    pfet_islands = [(alternate(vdd, cbsrc, switch_count), [vbp] * switch_count, switch_w, switch_l),
           pdummy, ([drain, vdd], [vbp], unit_w, unit_l), ([vdd, drain2], [vbp2], unit_w, unit_l), pdummy,
           *cascodes, single(found, "xcbias", True),
           ([vdd] * (decap_count + 1), [vbpc] * decap_count, decap_w, decap_l)]
    depth = max(each[2] for each in pfet_islands)

    well_bottom = n_en + 1.2
    p_track = {net: well_bottom + RING + 0.8 + (len(P_TRACKS) - 1 - n) * PITCH for n, net in enumerate(P_TRACKS)}
    base = p_track[P_TRACKS[0]] + 1.0 + depth

    p_off = [([found["xoffvbp"]["nets"][0], vdd, found["xoffvbp2"]["nets"][0]], [en, en],
              *fingers(found, "xoffvbp", 1)[1:]), single(found, "xeninvp")]
    if fingers(found, "xoffvbp2", 1) != fingers(found, "xoffvbp", 1):
        raise ValueError("xoffvbp and xoffvbp2 differ in size")
    p_off_row = Row(layout, n_off_row.diffs[0][0], base, True, True, lvt=False)
    for each in p_off:
        p_off_row.island(*each)
    p_off_row.implants()
    pfets = Row(layout, p_off_row.diffs[-1][1] + 1.2, base, True, True)
    for each in pfet_islands:
        pfets.island(*each)
    pfets.implants()
    pfets.well_tap(vdd)
    for placed in (pfets, p_off_row):
        wire(placed, p_track)

    # gate lines, with vbpc rising over the decap
    vbp_line = bar_track(pfets, vbp)
    vbp2_line = bar_track(pfets, vbp2)
    vbpc_line = bar_track(pfets, vbpc)
    en_line = bar_track(p_off_row, en, [en_x])
    unit_gates = [(start + end) / 2 for start, end, net in pfets.bars if net in (vbp, vbp2)][-2:]
    decap_x = snap(pfets.diffs[-1][0] + span(pfet_islands[-1:]) / 2)
    riser(layout, unit_gates[0], [n_track[vbp], p_track[vbp], vbp_line])
    riser(layout, unit_gates[1], [n_track[vbp2], p_track[vbp2], vbp2_line])
    riser(layout, decap_x, [n_track[vbpc], p_track[vbpc], vbpc_line])
    riser(layout, en_x, [n_en, en_line])
    riser(layout, enb_x, [n_track[enb], n_enb, p_track[enb]])

    # n-well ring
    well_left = p_off_row.diffs[0][0] - 0.8 - RING
    well_right = pfets.diffs[-1][1] + 0.8 + RING
    well_top = pfets.y(0.575) + 0.6 + RING
    layout.ring(well_left, well_bottom, well_right, well_top, True)
    sides = [well_left + RING / 2, well_right - RING / 2]
    draw_tracks(layout, p_track, (pfets, p_off_row),
                {vdd: sides, vbp: [unit_gates[0]], vbp2: [unit_gates[1]], vbpc: [decap_x], enb: [enb_x]})
    for x in sides:
        layout.via("via1", x, p_track[vdd])
    strips = {net: [x for x, name, _ in pfets.strips if name == net] for net in (drain, drain2)}

    # cascode drop in three strips right of the well, from iref at the foot of xrd1 to gate at the
    # head of xrd3
    _, _, strip_w, strip_l = series(found, "xrd")
    resistor_pitch = max(strip_w + RES_SPACE, 1.6)
    resistor_x = [snap(well_right + 0.18 + 1.2 + strip_w / 2 + n * resistor_pitch) for n in range(3)]
    iref_line = cascode.bar_track(cascode.bars[0][0], resistor_x[0] + 0.3)
    resistor_bottom = iref_line + 0.2 + 0.8 + HEAD
    heads = [layout.resistor(x, resistor_bottom, strip_w, strip_l) for x in resistor_x]
    layout.resistor_implants(resistor_x[0] - strip_w / 2, resistor_bottom - HEAD,
                             resistor_x[-1] + strip_w / 2, resistor_bottom + strip_l + HEAD)
    (x, y), _ = heads[0]
    layout.rect("m1", x - 0.2, iref_line - 0.16, x + 0.2, y)
    layout.via("via1", x, iref_line)
    for end, (a, b) in ((1, (0, 1)), (0, (1, 2))):
        layout.rect("m1", heads[a][end][0], heads[a][end][1] - 0.2, heads[b][end][0], heads[a][end][1] + 0.2)
    gate_x, gate_head = heads[2][1]
    layout.stack(gate_x, gate_head, 3)
    gate_line = bar_track(mirror, gate, [gate_x])
    riser(layout, gate_x, [gate_line, n_track[gate], gate_head])

    # substrate ring and vss
    left = min(n_off_row.diffs[0][0] - 0.8, well_left - 0.18 - 0.8) - RING
    right = max(mirror.diffs[-1][1] + 0.8, well_right + 0.18 + 0.8, resistor_x[-1] + strip_w / 2 + 0.8) + RING
    top = max(well_top + 0.18, resistor_bottom + strip_l + HEAD) + 0.8 + RING
    layout.ring(left, 0, right, top, False)
    ring_sides = [left + RING / 2, right - RING / 2]
    draw_tracks(layout, n_track, (mirror, cascode, n_off_row),
                {vss: ring_sides, gate: [gate_x], vbp: [unit_gates[0]], vbp2: [unit_gates[1]],
                 vbpc: [decap_x], enb: [enb_x]})
    for x in ring_sides:
        layout.via("via1", x, n_track[vss])

    # ports and the matched groups' own nets
    middle = (n_en + well_bottom) / 2
    layout.label("m1", "vss", 0, RING / 2)
    layout.label("m1", "vdd", 0, well_top - RING / 2)
    layout.label("m2", iref, resistor_x[0], iref_line)
    layout.label("m3", vbp, unit_gates[0], middle)
    layout.label("m3", vbp2, unit_gates[1], middle)
    layout.label("m3", vbpc, decap_x, middle)
    layout.label("m3", en, en_x, middle)
    for net in list(drains.values()) + [gate]:
        x = next(x for x, name, _ in mirror.strips if name == net) if net != gate else gate_x
        layout.label("m2", net, x, n_track[net])
    for net in (drain, drain2):
        layout.label("m2", net, strips[net][0], p_track[net])
    return layout.cell


if __name__ == "__main__":
    sys.exit(build([("batrim_bias", bias)]))
