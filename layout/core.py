#!/usr/bin/env python3
import pathlib
import re
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds"

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "polyres": (66, 13),
}
LABEL = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}
RES_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)

STRIP = 0.29       # contacted diffusion beside a gate
BREAK = 0.4        # diffusion break between islands
PITCH = 0.7        # metal 2 tracks and metal 3 risers
RING = 0.41        # tap ring width
HEAD = 2.08        # res_high_po contact head beyond the body
RES_SPACE = 0.48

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


def snap(value):
    return round(value / 0.005) * 0.005


def devices(cell):
    text = re.sub(r"\n\+", " ", (ROOT / "ip" / f"{cell}.spice").read_text())
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        at = next(n for n, word in enumerate(words) if word.startswith("sky130_fd_pr__"))
        values = dict(word.split("=", 1) for word in words[at + 1:] if "=" in word)
        found[words[0].lower()] = {key: float(values[key]) for key in ("w", "l", "nf") if key in values}
    return found


def fingers(found, name, default, multiple=1):
    device = found[name]
    count = int(device.get("nf", default))
    if count % multiple:
        raise ValueError(f"{name} has {count} fingers, which is not a multiple of {multiple}")
    return count, snap(device["w"] / count), device["l"]


def resistor_width(found, name):
    width = found[name]["w"]
    if not any(abs(width - kit) < 1e-6 for kit in RES_WIDTHS):
        raise ValueError(f"{name} has w={width:g}, which is none of the kit's res_high_po widths {RES_WIDTHS}")
    return width


def alternate(first, second, count):
    return [first if n % 2 == 0 else second for n in range(count + 1)]


def island_width(gates, l):
    return len(gates) * l + (len(gates) + 1) * STRIP


def span(islands):
    return sum(island_width(gates, l) for _, gates, _, l in islands) + BREAK * (len(islands) - 1)


def with_dummies(nets, gate, supply, w, l):
    # an end dummy shares the diffusion only where the end strip is the supply
    gates, islands = [gate] * (len(nets) - 1), []
    dummy = ([supply, supply], [None], w, l)
    if nets[0] == supply:
        nets, gates = [supply] + nets, [None] + gates
    else:
        islands.append(dummy)
    if nets[-1] == supply:
        return islands + [(nets + [supply], gates + [None], w, l)]
    return islands + [(nets, gates, w, l), dummy]


class Layout:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYER[layer]))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        columns = max(1, int((x1 - x0 + space + 1e-6) // (size + space)))
        rows = max(1, int((y1 - y0 + space + 1e-6) // (size + space)))
        left = snap((x0 + x1 - columns * size - (columns - 1) * space) / 2)
        bottom = snap((y0 + y1 - rows * size - (rows - 1) * space) / 2)
        for i in range(columns):
            for j in range(rows):
                x, y = left + i * (size + space), bottom + j * (size + space)
                self.rect(layer, x, y, x + size, y + size)

    def via(self, layer, x, y):
        half = 0.075 if layer == "via1" else 0.1
        self.rect(layer, x - half, y - half, x + half, y + half)

    def stack(self, x, y, metal):
        for n, layer in enumerate(("via1", "via2", "via3")[:metal - 1]):
            self.via(layer, x, y)
            self.rect(("m2", "m3", "m4")[n], x - 0.26, y - 0.26, x + 0.26, y + 0.26)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))

    def ring(self, x0, y0, x1, y1, well):
        for layer, grow in (("tap", 0), ("li", 0), ("m1", 0), ("nsdm" if well else "psdm", 0.125)):
            a0, b0, a1, b1, width = x0 - grow, y0 - grow, x1 + grow, y1 + grow, RING + 2 * grow
            self.rect(layer, a0, b0, a1, b0 + width)
            self.rect(layer, a0, b1 - width, a1, b1)
            self.rect(layer, a0, b0, a0 + width, b1)
            self.rect(layer, a1 - width, b0, a1, b1)
        for a0, b0, a1, b1 in ((x0, y0 + 0.12, x1, y0 + RING - 0.12), (x0, y1 - RING + 0.12, x1, y1 - 0.12),
                               (x0, y0 + RING + 0.2, x0 + RING, y1 - RING - 0.2), (x1 - RING, y0 + RING + 0.2, x1, y1 - RING - 0.2)):
            self.cuts("licon", a0 + 0.12, b0, a1 - 0.12, b1, 0.17, 0.17)
            self.cuts("mcon", a0 + 0.12, b0, a1 - 0.12, b1, 0.17, 0.19)
        if well:
            self.rect("nwell", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)

    def resistor(self, x, bottom, w, length):
        top = bottom + length
        self.rect("poly", x - w / 2, bottom - HEAD, x + w / 2, top + HEAD)
        self.rect("polyres", x - w / 2, bottom, x + w / 2, top)
        self.rect("npc", x - w / 2 - 0.095, bottom - HEAD - 0.095, x + w / 2 + 0.095, top + HEAD + 0.095)
        count = max(1, int((w - 0.7 + 1e-6) // 0.71) + 1)
        slots = [x - 0.095] if count == 1 else [x - w / 2 + 0.255 + n * (w - 0.7) / (count - 1) for n in range(count)]
        pad = max(w / 2 - 0.05, 0.16)
        heads = []
        for edge, away in ((bottom, -1), (top, 1)):
            self.rect("li", x - w / 2, edge - away * 0.08, x + w / 2, edge + away * HEAD)
            for slot in slots:
                self.rect("licon", slot, edge, slot + 0.19, edge + away * 2.0)
            self.cuts("mcon", x - w / 2 + 0.08, edge + away * 0.06, x + w / 2 - 0.08, edge + away * 2.0, 0.17, 0.19)
            self.rect("m1", x - pad, edge - away * 0.055, x + pad, edge + away * (HEAD - 0.03))
            heads.append((x, edge + away * HEAD / 2))
        return heads

    def resistor_implants(self, x0, y0, x1, y1):
        grow = max(0.2, (1.27 - (x1 - x0)) / 2)
        self.rect("rpm", x0 - grow, y0 - 0.2, x1 + grow, y1 + 0.2)
        self.rect("psdm", x0 - 0.11, y0 - 0.11, x1 + 0.11, y1 + 0.11)


# An island is its strip nets, gate nets, w and l, with its gate bar along the row's base line. A
# dummy has None for a gate, which is tied in li to its strips on the far side, so both carry a supply.
class Row:
    def __init__(self, layout, x, base, up, pfet):
        self.layout, self.x, self.base, self.sign, self.pfet = layout, x, base, 1 if up else -1, pfet
        self.strips, self.bars, self.diffs, self.depth = [], [], [], 0.0

    def y(self, local):
        return self.base + self.sign * local

    def rect(self, layer, x0, y0, x1, y1):
        self.layout.rect(layer, x0, self.y(y0), x1, self.y(y1))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        self.layout.cuts(layer, x0, self.y(y0), x1, self.y(y1), size, space)

    def island(self, nets, gates, w, l):
        x, right = self.x, self.x + island_width(gates, l)
        self.depth = max(self.depth, w)
        self.rect("diff", x, -w, right, 0)
        self.diffs.append((x, right))
        tied = {n for n, gate in enumerate(gates) if gate is None}
        for n, net in enumerate(nets):
            left = x + n * (STRIP + l)
            self.rect("li", left + 0.06, -w - 0.46 if {n - 1, n} & tied else -w, left + 0.23, 0)
            self.rect("m1", left, -w, left + STRIP, 0)
            self.cuts("licon", left + 0.06, -w + 0.1, left + 0.23, -0.1, 0.17, 0.17)
            self.cuts("mcon", left + 0.06, -w + 0.1, left + 0.23, -0.1, 0.17, 0.19)
            self.strips.append((left + STRIP / 2, net, w))
        for n in range(len(gates)):
            left = x + STRIP + n * (STRIP + l)
            if n in tied:
                self.rect("poly", left, -w - 0.55, left + l, 0.13)
                self.rect("li", left - STRIP + 0.06, -w - 0.46, left + l + STRIP - 0.06, -w - 0.29)
                self.contacts(left + l / 2 - 0.085, -w - 0.46, left + l / 2 + 0.085, -w - 0.29)
            else:
                self.rect("poly", left, -w - 0.13, left + l, 0.2)
        active = [n for n in range(len(gates)) if n not in tied]
        if active:
            first, last = active[0], active[-1]
            start = x + STRIP + first * (STRIP + l) - (0 if first - 1 in tied else STRIP)
            end = x + STRIP + last * (STRIP + l) + l + (0 if last + 1 in tied else STRIP)
            self.rect("poly", start, 0.2, end, 0.55)
            self.rect("li", start, 0.29, end, 0.46)
            self.rect("m1", start, 0.2, end, 0.55)
            self.contacts(start + 0.08, 0.29, end - 0.08, 0.46)
            self.cuts("mcon", start + 0.06, 0.29, end - 0.06, 0.46, 0.17, 0.19)
            self.bars.append((start, end, gates[first]))
        self.x = right + BREAK

    def contacts(self, x0, y0, x1, y1):
        self.cuts("licon", x0, y0, x1, y1, 0.17, 0.17)
        self.rect("npc", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)

    def implants(self):
        left, right = self.diffs[0][0], self.diffs[-1][1]
        self.rect("psdm" if self.pfet else "nsdm", left - 0.125, -self.depth - 0.125, right + 0.125, 0.125)
        self.rect("lvtn", left - 0.18, -self.depth - 0.18, right + 0.18, 0.18)

    def well_tap(self, supply):
        left, right, far = self.diffs[0][0], self.diffs[-1][1], -self.depth
        self.rect("tap", left, far - 1.15, right, far - 0.74)
        self.rect("li", left, far - 1.15, right, far - 0.74)
        self.rect("nsdm" if self.pfet else "psdm", left - 0.125, far - 1.275, right + 0.125, far - 0.615)
        self.cuts("licon", left + 0.12, far - 1.03, right - 0.12, far - 0.86, 0.17, 0.17)
        for x, net, _ in self.strips:
            if net == supply:
                self.cuts("mcon", x - 0.085, far - 1.03, x + 0.085, far - 0.86, 0.17, 0.19)

    def track(self, n):
        return self.y(-self.depth - 1.0 - n * PITCH)

    def wire(self, tracks):
        for x, net, w in self.strips:
            n = tracks.index(net)
            self.rect("m1", x - STRIP / 2, -w, x + STRIP / 2, -self.depth - 1.16 - n * PITCH)
            self.layout.via("via1", x, self.track(n))

    def draw_tracks(self, tracks, x0, x1):
        for n in range(len(tracks)):
            self.layout.rect("m2", x0, self.track(n) - 0.2, x1, self.track(n) + 0.2)

    def bar_track(self, x0, x1):
        self.rect("m2", x0, 0.175, x1, 0.575)
        for start, end, _ in self.bars:
            self.cuts("via1", start + 0.1, 0.3, end - 0.1, 0.45, 0.15, 0.17)
        return self.y(0.375)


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


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    failed = False
    for name, build in (("batrim_stage1", stage1), ("batrim_stage2", stage2)):
        try:
            cell = build()
        except ValueError as error:
            print(f"core.py: {name}: {error}", file=sys.stderr)
            failed = True
            continue
        library = gdstk.Library()
        library.add(cell)
        library.write_gds(OUT / f"{cell.name}.gds")
    sys.exit(failed)


if __name__ == "__main__":
    main()
