#!/usr/bin/env python3
import sys

from draw import (HEAD, PITCH, RES_SPACE, RING, STRIP, Layout, Row, alternate, build, devices,
                  fingers, resistor_width, snap, span, with_dummies)

# gate of each pair position, left to right, top row first
PAIR_GATES = [
    ["inp", "inn", "inn", "inp"],
    ["inn", "inp", "inp", "inn"],
]

# half at each pair position, A for xpp and B for xpn, with its source and drain
PAIR_HALVES = ["ABBA", "BAAB"]
HALF = {"A": ("source_p", "x"), "B": ("source_n", "diode")}

# drain of the bleed on each side of the tail, cross-coupled between the rows
BLEED_DRAINS = [("x", "diode"), ("diode", "x")]


def stage1():
    found = devices("batrim_stage1")
    layout = Layout("batrim_stage1")
    pair_nf, pair_w, pair_l = fingers(found, "xpp", 4, 4)
    tail_nf, tail_w, tail_l = fingers(found, "xtail", 4, 2)
    bleed_nf, bleed_w, bleed_l = fingers(found, "xbleedx", 2, 2)
    mirror_nf, mirror_w, mirror_l = fingers(found, "xnd", 4, 2)
    resistor_w = resistor_width(found, "xrp1")
    if fingers(found, "xpn", 4, 4) != (pair_nf, pair_w, pair_l):
        raise ValueError("xpp and xpn differ in size")
    if fingers(found, "xnx", 4, 2) != (mirror_nf, mirror_w, mirror_l):
        raise ValueError("xnd and xnx differ in size")
    if fingers(found, "xbleedd", 2, 2) != (bleed_nf, bleed_w, bleed_l):
        raise ValueError("xbleedd and xbleedx differ in size")
    strip_l = snap(found["xrp1"]["l"])
    for name in ("xrp2", "xrn1", "xrn2"):
        if (resistor_width(found, name), found[name]["l"]) != (resistor_w, strip_l):
            raise ValueError(f"{name} differs in size from xrp1")

    # pair rows: dummy, two pair positions, a bleed, the tail on the axis, the other bleed, two
    # more positions, dummy
    per_position = pair_nf // 4
    per_bleed = bleed_nf // 2
    dummy = (["vdd", "vdd"], [None], pair_w, pair_l)
    tail = (alternate("vdd", "tail", tail_nf // 2), ["vbp"] * (tail_nf // 2), tail_w, tail_l)
    rows = []
    for r in range(2):
        left, right = (alternate(drain, "vdd", per_bleed) for drain in BLEED_DRAINS[r])
        bleeds = [(nets, ["vbp"] * per_bleed, bleed_w, bleed_l) for nets in (left, right[::-1])]
        islands = [dummy]
        for n, (half, gate) in enumerate(zip(PAIR_HALVES[r], PAIR_GATES[r])):
            nets = alternate(*HALF[half], per_position)
            islands += [(nets if n < 2 else nets[::-1], [gate] * per_position, pair_w, pair_l), dummy]
            if n == 1:
                islands += [bleeds[0], dummy, tail, dummy, bleeds[1], dummy]
        rows.append(islands)
    half_span = snap(span(rows[0]) / 2)

    # mirror in units of two fingers sharing a drain, nd nx nx nd, with a dummy at each end
    nets, gates = ["vss", "vss"], [None]
    for n in range(mirror_nf):
        nets += ["diode" if "ABBA"[n % 4] == "A" else "x", "vss"]
        gates += ["diode", "diode"]
    mirror = (nets + ["vss"], gates + [None], mirror_w, mirror_l)
    mirror_span = span([mirror])

    pair_tracks = ["vdd", "tail", "source_p", "source_n", "x", "diode"]
    mirror_tracks = ["vss", "x", "diode"]
    risers = ["source_p", "source_n", "x", "diode"]
    riser_x = [half_span + 0.8 + n * PITCH for n in range(len(risers))]
    resistor_pitch = max(resistor_w + RES_SPACE, 1.6)
    well_inner = max(riser_x[-1] + 0.7, 2.5 * resistor_pitch + resistor_w / 2 + 0.8)
    well_outer = well_inner + RING

    # mirror row, gates down
    mirror_row = Row(layout, snap(-mirror_span / 2), RING + 1.3, False, False)
    mirror_row.island(*mirror)
    mirror_row.implants()
    mirror_row.wire(mirror_tracks)
    for x, net, _ in mirror_row.strips:
        if net == "diode":
            mirror_row.rect("m1", x - STRIP / 2, -0.1, x + STRIP / 2, 0.3)
    well_bottom = mirror_row.track(len(mirror_tracks) - 1) + 1.2

    # pair rows, gates on the input channel between them
    bottom_base = well_bottom + RING + 0.6 + max(pair_w, tail_w) + 1.0 + (len(pair_tracks) - 1) * PITCH
    top_base = bottom_base + 2.7
    channel = {"inp": bottom_base + 1.0, "inn": bottom_base + 1.7}
    pair = []
    for r, base in ((0, top_base), (1, bottom_base)):
        row = Row(layout, -half_span, base, r == 1, True)
        for island in rows[r]:
            row.island(*island)
        row.implants()
        row.well_tap("vdd")
        row.wire(pair_tracks)
        # the bleed bars join the tail's across the dummies between them, which carry no metal 1
        vbp_bars = [(start, end) for start, end, net in row.bars if net == "vbp"]
        link = (min(start for start, _ in vbp_bars), max(end for _, end in vbp_bars))
        row.rect("m1", link[0], 0.2, link[1], 0.55)
        axis = sum(link) / 2
        for start, end, net in row.bars:
            if net == "vbp":
                continue
            x = (start + end) / 2 + (0.25 if r else -0.25)
            layout.rect("m1", x - 0.13, row.y(0.2), x + 0.13, channel[net] + (0.16 if r else -0.16))
            layout.via("via1", x, channel[net])
        pair.append(row)
    top, bottom = pair
    layout.rect("m1", axis - 0.25, bottom.y(0.2), axis + 0.25, top.y(0.2))
    layout.label("m1", "vbp", axis, (top_base + bottom_base) / 2)
    for net, y in channel.items():
        layout.rect("m2", -half_span, y - 0.2, half_span, y + 0.2)
        layout.label("m2", net, -half_span + 0.3 if net == "inp" else half_span - 0.3, y)

    # degeneration strips above the top row: dummy, A B B A, dummy
    resistor_bottom = top.track(len(pair_tracks) - 1) + 0.8 + HEAD
    resistor_top = resistor_bottom + strip_l + HEAD
    heads = {}
    for n, name in enumerate(["dummy", "A", "B", "B", "A", "dummy"]):
        x = snap((n - 2.5) * resistor_pitch)
        heads.setdefault(name, []).append(layout.resistor(x, resistor_bottom, resistor_w, strip_l))
    layout.resistor_implants(-2.5 * resistor_pitch - resistor_w / 2, resistor_bottom - HEAD,
                             2.5 * resistor_pitch + resistor_w / 2, resistor_top)
    feet = {"A": ("source_p", "source_p"), "B": ("source_n", "source_n"), "dummy": ("vdd", "vdd")}
    for name, strips in heads.items():
        for ((x, y), _), net in zip(strips, feet[name]):
            track = top.track(pair_tracks.index(net))
            layout.stack(x, y, 3)
            layout.rect("m3", x - 0.2, y, x + 0.2, track - 0.2)
            layout.via("via2", x, track)

    # the far heads of both sides meet on one metal 2 bar, which drops to the tail track
    far = sorted(far for name in "AB" for _, far in heads[name])
    tail_x = snap(3.0 * resistor_pitch)
    for x, y in far:
        layout.via("via1", x, y)
    bar_y = far[0][1]
    layout.rect("m2", far[0][0] - 0.2, bar_y - 0.2, tail_x + 0.2, bar_y + 0.2)
    layout.via("via2", tail_x, bar_y)
    tail_track = top.track(pair_tracks.index("tail"))
    layout.rect("m3", tail_x - 0.2, tail_track - 0.2, tail_x + 0.2, bar_y + 0.2)
    layout.via("via2", tail_x, tail_track)
    well_top = resistor_top + 0.6 + RING
    for _, (x, y) in heads["dummy"]:
        layout.rect("m1", x - 0.3, y, x + 0.3, well_top - RING / 2)

    # n-well ring and vdd
    layout.ring(-well_outer, well_bottom, well_outer, well_top, True)
    for row in pair:
        row.draw_tracks(pair_tracks, -well_outer, well_outer)
        for side in (-1, 1):
            layout.via("via1", side * (well_outer - RING / 2), row.track(0))

    # A tap runs across the channel, because the middle of the pair lies more than 15 um from the
    # ring and the row taps (latch-up).
    middle = bottom_base + 1.35
    layout.rect("tap", -well_outer, middle - 0.205, well_outer, middle + 0.205)
    layout.rect("li", -well_outer, middle - 0.205, well_outer, middle + 0.205)
    layout.rect("nsdm", -well_outer, middle - 0.33, well_outer, middle + 0.33)
    layout.cuts("licon", -well_inner + 0.2, middle - 0.085, well_inner - 0.2, middle + 0.085, 0.17, 0.17)

    # risers at both ends, tail on the axis
    for n, net in enumerate(risers):
        low = mirror_row.track(mirror_tracks.index(net)) if net in mirror_tracks else bottom.track(pair_tracks.index(net))
        high = top.track(pair_tracks.index(net))
        for side in (-1, 1):
            x = side * riser_x[n]
            layout.rect("m3", x - 0.2, low - 0.2, x + 0.2, high + 0.2)
            for y in {low, high, bottom.track(pair_tracks.index(net))}:
                layout.via("via2", x, y)
    layout.rect("m3", axis - 0.2, bottom.track(1) - 0.2, axis + 0.2, top.track(1) + 0.2)
    layout.via("via2", axis, bottom.track(1))
    layout.via("via2", axis, top.track(1))
    layout.label("m3", "x", -riser_x[2], (mirror_row.track(1) + well_bottom) / 2)
    layout.label("m3", "diode", -riser_x[3], (mirror_row.track(2) + well_bottom) / 2)

    # substrate ring and vss
    outer = max(well_outer + 0.18 + 0.8, mirror_span / 2 + 0.8) + RING
    layout.ring(-outer, 0, outer, well_top + 0.18 + 0.8 + RING, False)
    mirror_row.draw_tracks(mirror_tracks, -outer, outer)
    for side in (-1, 1):
        layout.via("via1", side * (outer - RING / 2), mirror_row.track(0))
    layout.label("m1", "vss", 0, RING / 2)
    layout.label("m1", "vdd", 0, well_top - RING / 2)
    return layout.cell


def stage2():
    found = devices("batrim_stage2")
    layout = Layout("batrim_stage2")
    sizes = {name: fingers(found, name, 1) for name in ("xn", "xp", "xpc")}
    rz_w, rz_l = resistor_width(found, "xrz"), found["xrz"]["l"]
    cap_w, cap_l = found["xcc"]["w"], found["xcc"]["l"]
    rows = {
        "xn": with_dummies(alternate("vss", "out", sizes["xn"][0]), "x", "vss", *sizes["xn"][1:]),
        "xp": with_dummies(alternate("vdd", "src", sizes["xp"][0]), "vbp2", "vdd", *sizes["xp"][1:]),
        "xpc": with_dummies(alternate("src", "out", sizes["xpc"][0]), "vbpc", "vdd", *sizes["xpc"][1:]),
    }
    half_span = snap(max(span(islands) for islands in rows.values()) / 2)
    well_inner = half_span + 0.8
    well_outer = well_inner + RING

    def row(name, base, up):
        placed = Row(layout, snap(-span(rows[name]) / 2), base, up, name != "xn")
        for island in rows[name]:
            placed.island(*island)
        placed.implants()
        return placed

    # common-source row, gates down on the x track
    n_tracks, c_tracks, p_tracks = ["vss", "out"], ["out", "src", "vdd"], ["vdd", "src"]
    xn = row("xn", RING + 2.6, False)
    xn.wire(n_tracks)
    well_bottom = xn.track(len(n_tracks) - 1) + 1.2

    # cascode row, gates down on vbpc, and the load row above it, gates up on vbp2
    xpc = row("xpc", well_bottom + RING + 0.9, False)
    xpc.wire(c_tracks)
    vbpc_track = xpc.bar_track(-well_outer, well_inner)
    xp = row("xp", xpc.track(len(c_tracks) - 1) + 2.7 + sizes["xp"][1], True)
    xp.wire(p_tracks)
    vbp2_track = xp.bar_track(-well_outer, well_inner)
    well_top = xp.y(0.575) + 0.6 + RING
    layout.ring(-well_outer, well_bottom, well_outer, well_top, True)
    for placed, tracks in ((xpc, c_tracks), (xp, p_tracks)):
        placed.draw_tracks(tracks, -well_outer, well_outer)
        for side in (-1, 1):
            layout.via("via1", side * (well_outer - RING / 2), placed.track(tracks.index("vdd")))

    # src jumpers across the vdd tracks
    low, high = xpc.track(c_tracks.index("src")), xp.track(p_tracks.index("src"))
    for x in [x for x, net, _ in xp.strips if net == "src"][::4]:
        layout.rect("m3", x - 0.2, low - 0.2, x + 0.2, high + 0.2)
        layout.via("via2", x, low)
        layout.via("via2", x, high)

    # out riser beside the well
    riser = well_outer + 0.18 + 0.8
    xn.draw_tracks(n_tracks, -(riser + 0.2), riser + 0.2)
    layout.rect("m2", well_outer, xpc.track(0) - 0.2, riser + 0.2, xpc.track(0) + 0.2)
    layout.rect("m3", riser - 0.2, xn.track(1) - 0.2, riser + 0.2, xpc.track(0) + 0.2)
    layout.via("via2", riser, xn.track(1))
    layout.via("via2", riser, xpc.track(0))
    layout.label("m3", "out", riser, (xn.track(1) + xpc.track(0)) / 2)

    # nulling resistor beside the common-source row, x at its foot and mid on metal 4 at its head
    rz_x = riser + 1.5 + rz_w / 2
    x_track = xn.bar_track(-well_outer, rz_x + 0.2)
    rz_bottom = x_track + 1.0
    foot, head = layout.resistor(rz_x, rz_bottom, rz_w, rz_l)
    layout.resistor_implants(rz_x - rz_w / 2, rz_bottom - HEAD, rz_x + rz_w / 2, rz_bottom + rz_l + HEAD)
    layout.rect("m1", rz_x - 0.2, x_track - 0.2, rz_x + 0.2, foot[1])
    layout.via("via1", rz_x, x_track)
    layout.stack(*head, 4)

    # Miller capacitor, top plate on metal 4 to mid, bottom plate on metal 3 to out
    cap_x0 = riser + 0.34
    cap_y0 = max(head[1], xn.track(1)) + 1.54
    cap_x1, cap_y1 = cap_x0 + cap_w, cap_y0 + cap_l
    layout.rect("capm", cap_x0, cap_y0, cap_x1, cap_y1)
    layout.rect("m3", riser - 0.2, cap_y0 - 0.2, cap_x1 + 0.2, cap_y1 + 0.2)
    layout.cuts("via3", cap_x0 + 0.3, cap_y0 + 0.3, cap_x1 - 0.3, cap_y1 - 0.3, 0.2, 0.2)
    layout.rect("m4", cap_x0 + 0.2, cap_y0 + 0.2, cap_x1 - 0.2, cap_y1 - 0.2)
    layout.rect("m4", head[0] - 0.2, head[1] - 0.2, head[0] + 0.2, cap_y0 + 0.4)

    # substrate ring and vss
    left = -(well_outer + 0.18 + 0.8 + RING)
    right = max(cap_x1, rz_x + rz_w / 2) + 0.8 + RING
    layout.ring(left, 0, right, max(well_top + 0.18, cap_y1) + 0.8 + RING, False)
    layout.rect("m2", left, xn.track(0) - 0.2, -riser, xn.track(0) + 0.2)
    layout.via("via1", left + RING / 2, xn.track(0))

    layout.label("m1", "vss", 0, RING / 2)
    layout.label("m1", "vdd", 0, well_top - RING / 2)
    layout.label("m2", "x", -well_outer + 0.3, x_track)
    layout.label("m2", "vbp2", -well_outer + 0.3, vbp2_track)
    layout.label("m2", "vbpc", -well_outer + 0.3, vbpc_track)
    return layout.cell


if __name__ == "__main__":
    sys.exit(build([("batrim_stage1", stage1), ("batrim_stage2", stage2)]))
