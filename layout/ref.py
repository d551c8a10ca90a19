#!/usr/bin/env python3
import sys

import units
from draw import (BREAK, HEAD, PITCH, RES_SPACE, RING, STRIP, Layout, Row, alternate, build, devices,
                  fingers, island, series, snap, span)

# drain group of each unit, top row first; (r, c) pairs with (7 - r, 20 - c) except for the single
# units r0 and b0 on the middle column and the odd units of d1 and d2 beside them
UNITS = [
    "d1 bf d2 r3 r4 rf d1 b2 d2 b4 d1 bf rf b3 d2 r4 d1 d2 rf b4 r2",
    "rf b4 d1 bf d2 d1 b1 r4 d2 bf r3 rf b4 d1 d2 bf d1 b3 r4 d2 r1",
    "r4 rf d1 b3 b4 d2 bf d1 rf d2 r4 r2 d1 b4 d2 rf r3 bf d1 b2 d2",
    "d2 r3 r4 d1 rf d2 bf b4 b3 d1 r0 d1 d2 bf r4 d1 rf d2 b4 d1 bf",
    "bf d1 b4 d2 rf d1 r4 bf d2 d1 b0 d2 b3 b4 bf d2 rf d1 r4 r3 d2",
    "d2 b2 d1 bf r3 rf d2 b4 d1 r2 r4 d2 rf d1 bf d2 b4 b3 d1 rf r4",
    "r1 d2 r4 b3 d1 bf d2 d1 b4 rf r3 bf d2 r4 b1 d1 d2 bf d1 b4 rf",
    "r2 b4 rf d2 d1 r4 d2 b3 rf bf d1 b4 d2 b2 d1 rf r4 r3 d2 bf d1",
]
BITS = range(5)
GROUPS = {"d1": "d1", "d2": "d2", "rf": "reffix", "bf": "biasfix"}
GROUPS |= {f"r{bit}": f"refbit{bit}" for bit in BITS} | {f"b{bit}": f"biasbit{bit}" for bit in BITS}

# unit rows bottom-up: row 7 alone, three pairs facing across a shared gate channel, row 0 alone
STACK = [(7,), (6, 5), (4, 3), (2, 1), (0,)]

# output cascode of each unit group, in the order of their row
CASCODES = {"d1": "xcasc1", "d2": "xcasc2", "reffix": "xreffixcasc", "biasfix": "xbiasfixcasc"}
CASCODES |= {f"{side}bit{bit}": f"x{side}bit{bit}casc" for side in ("ref", "bias") for bit in BITS}

# beta multiplier nfets in common centroid, n2 n2 n1 n2 n2
MIRROR = ["xn2_1", "xn2_2", "xn1", "xn2_3", "xn2_4"]

# small devices left to right; the start-up devices end each row, next to the start riser
P_ROW = ([f"xoff{bit}" for bit in BITS] + [f"xpass{bit}" for bit in BITS]
         + [("xpull1", "xpull2", "xpull3", "xpull4")] + [f"xinvp{bit}" for bit in BITS]
         + ["xeninvp", "xoffvg", "xpullen"])
N_ROW = [f"xinvn{bit}" for bit in BITS] + ["xeninvn", "xoffvn", "xoffstart", "xsense", "xkick"]

GAP = 0.8              # from a metal 2 edge to the first track of the next channel
VT_GAP = 1.2           # diffusion gap where the threshold implant changes


class Channel:
    def __init__(self, nets, first, step):
        self.nets, self.first, self.step = list(nets), first, step

    def y(self, net):
        return self.first + self.step * self.nets.index(net)

    def last(self):
        return self.y(self.nets[-1])


class Wiring:
    """Metal 2 tracks by net and height, and a metal 3 riser for every net on more than one track."""

    def __init__(self, layout):
        self.layout, self.tracks, self.risers = layout, {}, {}

    def add(self, net, x, y):
        self.tracks.setdefault(net, {}).setdefault(snap(y), []).append(x)

    def drop(self, net, x, y, track, half=0.13):
        away = 1 if track > y else -1
        self.layout.rect("m1", x - half, y, x + half, track + away * 0.16)
        self.layout.via("via1", x, track)
        self.add(net, x, track)

    def strips(self, row, channel):
        for x, net, w in row.strips:
            if net in channel.nets:
                self.drop(net, x, row.y(-w), channel.y(net), STRIP / 2)

    def gates(self, row, channel, shift=0.0):
        for start, end, net in row.bars:
            self.drop(net, (start + end) / 2 + shift, row.y(0.375), channel.y(net))

    def draw(self, spine):
        # risers share a column where their spans leave a gap
        columns = []
        for net in sorted(self.tracks, key=lambda net: min(self.tracks[net])):
            heights = sorted(self.tracks[net])
            if len(heights) < 2 or net in self.risers:
                continue
            for n, top in enumerate(columns):
                if top + 1.0 < heights[0]:
                    break
            else:
                n = len(columns)
                columns.append(None)
            columns[n] = heights[-1]
            self.risers[net] = spine + n * PITCH
        for net, tracks in self.tracks.items():
            riser = self.risers.get(net)
            for y, xs in tracks.items():
                xs = xs + ([riser] if riser is not None else [])
                self.layout.rect("m2", min(xs) - 0.2, y - 0.2, max(xs) + 0.2, y + 0.2)
                if riser is not None:
                    self.layout.via("via2", riser, y)
            if riser is not None:
                low, high = min(tracks), max(tracks)
                self.layout.rect("m3", riser - 0.2, low - 0.2, riser + 0.2, high + 0.2)
                self.layout.label("m3", net, riser, (low + high) / 2)
        return spine + len(columns) * PITCH


def strip_nets(islands, inner=()):
    return list(dict.fromkeys(net for nets, _, _, _ in islands for net in nets if net not in inner))


def gate_nets(islands):
    return list(dict.fromkeys(gate for _, gates, _, _ in islands for gate in gates if gate))


def depth(islands):
    return max(w for _, _, w, _ in islands)


def threshold_runs(found, names):
    """The islands of a row of small devices, in runs of one threshold each."""
    runs = []
    for entry in names:
        group = entry if isinstance(entry, tuple) else (entry,)
        lvt = found[group[0]]["model"].endswith("_lvt")
        if not runs or runs[-1][0] != lvt:
            runs.append((lvt, []))
        runs[-1][1].append(island(found, group))
    return runs


def small_row(layout, runs, right, base, up, pfet):
    width = sum(span(islands) for _, islands in runs) + VT_GAP * (len(runs) - 1)
    row = Row(layout, snap(right - width), base, up, pfet, lvt=False)
    lvt_spans = []
    for lvt, islands in runs:
        left = row.x
        for each in islands:
            row.island(*each)
        if lvt:
            lvt_spans.append((left, row.x - BREAK))
        row.x += VT_GAP - BREAK
    row.implants()
    for left, end in lvt_spans:
        row.rect("lvtn", left - 0.18, -row.depth - 0.18, end + 0.18, 0.18)
    return row


def resistors(layout, wiring, strips, x, top, channel, floor):
    """Series strips side by side with a dummy strip at each side; the ends go to the channel above."""
    nets, body, w, l = strips
    pitch = max(w + RES_SPACE, 1.6)
    centres = [snap(x + w / 2 + n * pitch) for n in range(len(nets) + 1)]
    bottom = top - l
    heads = [layout.resistor(centre, bottom, w, l) for centre in centres]
    layout.resistor_implants(centres[0] - w / 2, bottom - HEAD, centres[-1] + w / 2, top + HEAD)

    # strip n runs from nets[n] to nets[n + 1], from its head on even strips
    inner = {}
    for n, (foot, head) in enumerate(heads[1:-1]):
        upper, lower = (nets[n], nets[n + 1]) if n % 2 == 0 else (nets[n + 1], nets[n])
        for net, at in ((upper, head), (lower, foot)):
            if net in nets[1:-1]:
                inner.setdefault(net, []).append(at)
            elif at is head:
                wiring.drop(net, *at, channel.y(net), STRIP / 2)
            else:
                # a foot climbs to the channel on metal 3, over its own strip
                track = channel.y(net)
                layout.stack(*at, 3)
                layout.rect("m3", at[0] - 0.2, at[1], at[0] + 0.2, track + 0.2)
                layout.via("via2", at[0], track)
                wiring.add(net, at[0], track)
    for (x0, y), (x1, _) in inner.values():
        layout.rect("m1", x0, y - 0.3, x1, y + 0.3)
    for foot, head in (heads[0], heads[-1]):
        wiring.drop(body, *head, channel.y(body), STRIP / 2)
        layout.rect("m1", foot[0] - 0.3, floor, foot[0] + 0.3, foot[1])
    return centres[-1] + w / 2


def small_devices(layout, wiring, found, right):
    """Start-up, power-down and trim switches: pfets in their own n-well, nfets above it, both rows
    ending at right. Returns the top of the nfets' gate channel."""
    pfet_runs = threshold_runs(found, P_ROW)
    pfet_islands = [each for _, islands in pfet_runs for each in islands]
    series_nodes = [net for nets, gates, _, _ in pfet_islands if len(gates) > 1 for net in nets[1:-1]]

    # pfets, gates down
    well = RING + 0.8 + 0.18
    gate_count = len(gate_nets(pfet_islands))
    base = well + RING + GAP + (gate_count - 1) * PITCH + 0.9
    pfets = small_row(layout, pfet_runs, right, base, False, True)
    pfets.well_tap("vdd")
    pfet_strips = Channel(strip_nets(pfet_islands, series_nodes), base + pfets.depth + 1.0, PITCH)
    wiring.gates(pfets, Channel(gate_nets(pfet_islands), base - 0.9, -PITCH))
    wiring.strips(pfets, pfet_strips)
    left, right_edge = pfets.diffs[0][0] - 0.8 - RING, right + 0.8 + RING
    top = pfet_strips.last() + 0.2 + 0.6 + RING
    layout.ring(left, well, right_edge, top, True)
    for x in (left + RING / 2, right_edge - RING / 2):
        layout.via("via1", x, pfet_strips.y("vdd"))
        wiring.add("vdd", x, pfet_strips.y("vdd"))

    # nfets, gates up, and the start riser beside the ends of both rows
    nfet_runs = threshold_runs(found, N_ROW)
    nfet_islands = [each for _, islands in nfet_runs for each in islands]
    nets = strip_nets(nfet_islands)
    base = top + 0.18 + GAP + (len(nets) - 1) * PITCH + 1.0 + depth(nfet_islands)
    nfets = small_row(layout, nfet_runs, right, base, True, False)
    nfets.well_tap("vss")
    nfet_gates = Channel(gate_nets(nfet_islands), base + 0.9, PITCH)
    wiring.strips(nfets, Channel(nets, base - nfets.depth - 1.0, -PITCH))
    wiring.gates(nfets, nfet_gates)
    wiring.risers[found["xkick"]["nets"][1]] = right + 0.5
    return nfet_gates.last() + 0.2


def beta_multiplier(layout, wiring, found, bottom, ring):
    """Resistors at the left under the strip channel of the nfets, which stand beside them. Returns
    the top of the nfets' gate channel."""
    size = fingers(found, "xn1", 1)
    for name in MIRROR:
        if fingers(found, name, 1) != size:
            raise ValueError(f"{name} differs in size from xn1")
    dummy = (["vss", "vss"], [None], *size[1:])
    islands = [dummy]
    for n, name in enumerate(MIRROR):
        nets, gates, w, l = island(found, [name])
        islands.append((nets[::-1] if n > len(MIRROR) // 2 else nets, gates, w, l))
    islands.append(dummy)
    for name in ("xncasc1", "xncasc2"):
        nf, w, l = fingers(found, name, 1)
        drain, gate, source, _ = found[name]["nets"]
        islands.append((alternate(source, drain, nf), [gate] * nf, w, l))
    strips = [series(found, prefix) for prefix in ("xr", "xrc", "xrn")]

    # strip channel, shared by the nfets from above and the resistors' heads from below
    ends = [net for nets, body, _, _ in strips for net in (nets[0], nets[-1], body)]
    nets = list(dict.fromkeys(strip_nets(islands) + ends))
    lowest = bottom + GAP
    base = lowest + (len(nets) - 1) * PITCH + 1.0 + depth(islands)
    channel = Channel(nets, base - depth(islands) - 1.0, -PITCH)
    layout.via("via1", ring, channel.y("vss"))
    wiring.add("vss", ring, channel.y("vss"))

    x = 0.0
    for each in strips:
        x = resistors(layout, wiring, each, x, lowest - 0.2 - 0.6 - HEAD, channel, RING / 2) + 2.0
    nfets = Row(layout, snap(x), base, True, False, lvt=False)
    for each in islands:
        nfets.island(*each)
    nfets.implants()
    nfets.well_tap("vss")
    gates = Channel(gate_nets(islands), base + 0.9, PITCH)
    wiring.strips(nfets, channel)
    wiring.gates(nfets, gates)
    return gates.last() + 0.2


def cascodes(found):
    islands = []
    for group, name in CASCODES.items():
        nf, w, l = fingers(found, name, 1)
        drain, gate, source, _ = found[name]["nets"]
        if source != group:
            raise ValueError(f"{name} is not the cascode of {group}")
        islands.append((alternate(source, drain, nf), [gate] * nf, w, l))
    if len(set(gate_nets(islands))) != 1:
        raise ValueError("the cascodes do not share one gate")
    dummy = (["vdd", "vdd"], [None], depth(islands), islands[0][3])
    return [dummy] + islands + [dummy]


def array(layout, wiring, found, bottom):
    """The unit array with the cascode row at its foot, in one n-well. Returns the ring's right and top."""
    unit = found["xcoreref01"]
    gate_of = {}
    for device in found.values():
        if (device["model"], device["w"], device["l"]) == (unit["model"], unit["w"], unit["l"]):
            drain, gate, _, _ = device["nets"]
            gate_of[drain] = gate
    table = [[GROUPS[code] for code in line.split()] for line in UNITS]
    columns = len(table[0])
    if any(len(line) != columns for line in table) or set(gate_of) != set(GROUPS.values()):
        raise ValueError("the unit table does not hold the schematic's unit groups")
    w, l = unit["w"], unit["l"]
    dummy = (["vdd", "vdd"], [None], w, l)
    unit_pitch = span([dummy]) + BREAK
    drain_nets = [["vdd"] + [net for net in GROUPS.values() if net in line] for line in table]
    gate_channels = {}
    for band in STACK:
        found_gates = {gate_of[group] for row in band for group in table[row]}
        gate_channels[band] = sorted(found_gates)
    tracks = max(len(nets) for nets in drain_nets)
    gate_tracks = max(len(nets) for nets in gate_channels.values())

    # cascode row, gates up on vc
    islands = cascodes(found)
    nets = strip_nets(islands)
    base = bottom + RING + GAP + (len(nets) - 1) * PITCH + 1.0 + depth(islands)
    row = Row(layout, 0, base, True, True)
    for each in islands:
        row.island(*each)
    row.implants()
    row.well_tap("vdd")
    vdd_tracks = [Channel(nets, base - row.depth - 1.0, -PITCH)]
    wiring.strips(row, vdd_tracks[0])
    vc = row.bar_track(row.diffs[0][0], row.diffs[-1][1])
    wiring.add(row.bars[0][2], row.diffs[-1][1], vc)
    for net in ("iref", "ibias"):
        y = vdd_tracks[0].y(net)
        layout.label("m2", net, wiring.tracks[net][snap(y)][0], y)

    # unit rows bottom-up, each with its drain channel, and a gate channel to each band
    bases, channels, up = {}, {}, {}
    y = row.y(0.575)
    for band in STACK:
        if band is STACK[-1]:
            (r,) = band
            bases[r] = y + GAP + (gate_tracks - 1) * PITCH + 0.9
            channels[band] = Channel(gate_channels[band], bases[r] - 0.9, -PITCH)
        else:
            r = band[0]
            bases[r], up[r] = y + GAP + (tracks - 1) * PITCH + 1.0 + w, True
            channels[r] = Channel(drain_nets[r], bases[r] - w - 1.0, -PITCH)
            channels[band] = Channel(gate_channels[band], bases[r] + 0.9, PITCH)
            y = bases[r] + 0.9 + (gate_tracks - 1) * PITCH + 0.2
            if len(band) == 1:
                continue
            r = band[1]
            bases[r] = bases[band[0]] + 1.8 + (gate_tracks - 1) * PITCH
        up[r] = False
        channels[r] = Channel(drain_nets[r], bases[r] + w + 1.0, PITCH)
        y = bases[r] + w + 1.0 + (tracks - 1) * PITCH + 0.2

    # A broken centroid is reported and still drawn, so that a unit moved to the wrong group
    # reaches LVS.
    placed = []
    for r, line in enumerate(table):
        centre = bases[r] - w / 2 if up[r] else bases[r] + w / 2
        for c, group in enumerate(["dummy"] + line + ["dummy"]):
            placed.append(units.Unit(group, c * unit_pitch + STRIP + l / 2, centre, group == "dummy"))
    for problem in units.check(placed):
        print(f"batrim_ref: unit table: {problem}", file=sys.stderr)

    for band in STACK:
        for n, r in enumerate(band):
            units_row = Row(layout, 0, bases[r], up[r], True)
            units_row.island(*dummy)
            for group in table[r]:
                units_row.island(["vdd", group], [gate_of[group]], w, l)
            units_row.island(*dummy)
            units_row.implants()
            units_row.well_tap("vdd")
            wiring.strips(units_row, channels[r])
            wiring.gates(units_row, channels[band], 0.0 if len(band) == 1 else (-1.5, 1.5)[n])
            vdd_tracks.append(channels[r])

    # n-well ring, joined to every vdd track
    left, right = -0.8 - RING, max(span([dummy] * (columns + 2)), span(islands)) + 0.8 + RING
    top = y + 0.6 + RING
    layout.ring(left, bottom, right, top, True)
    for channel in vdd_tracks:
        for x in (left + RING / 2, right - RING / 2):
            layout.via("via1", x, channel.y("vdd"))
            wiring.add("vdd", x, channel.y("vdd"))
    layout.label("m1", "vdd", (left + right) / 2, top - RING / 2)
    return right, top


def ref():
    found = devices("batrim_ref")
    layout = Layout("batrim_ref")
    wiring = Wiring(layout)
    unit = found["xcoreref01"]
    right = span([(["vdd", "vdd"], [None], unit["w"], unit["l"])] * (len(UNITS[0].split()) + 2))
    outer = -(0.8 + RING + 0.18 + 0.8 + RING)

    # bottom-up: small devices, beta multiplier, the array's n-well
    top = small_devices(layout, wiring, found, right)
    top = beta_multiplier(layout, wiring, found, top, outer + RING / 2)
    right, top = array(layout, wiring, found, top + 1.0 + 0.18)

    # risers beside the array, substrate ring
    outer_right = wiring.draw(right + 0.18 + 0.8) + 0.8 + RING
    layout.ring(outer, 0, outer_right, top + 0.18 + 0.8 + RING, False)
    layout.label("m1", "vss", (outer + outer_right) / 2, RING / 2)
    return layout.cell


if __name__ == "__main__":
    sys.exit(build([("batrim_ref", ref)]))
