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

def snap(value):
    return round(value / 0.005) * 0.005


def devices(cell):
    """Every kit device of a leaf by instance name: its nets, its model and its w, l, nf and m."""
    text = re.sub(r"\n\+", " ", (ROOT / "ip" / f"{cell}.spice").read_text())
    found = {}
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        at = next(n for n, word in enumerate(words) if word.startswith("sky130_fd_pr__"))
        values = dict(word.split("=", 1) for word in words[at + 1:] if "=" in word)
        device = {key: float(values[key]) for key in ("w", "l", "nf", "m") if key in values}
        device["nets"], device["model"] = words[1:at], words[at]
        found[words[0].lower()] = device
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


def island(found, names):
    """Devices in series on one diffusion, left to right, as an island of Row."""
    nets, gates = [found[names[0]]["nets"][2]], []
    for name in names:
        drain, gate, source, _ = found[name]["nets"]
        if source != nets[-1]:
            raise ValueError(f"{name} does not continue the series at {nets[-1]}")
        nets.append(drain)
        gates.append(gate)
    sizes = {(found[name]["w"], found[name]["l"]) for name in names}
    if len(sizes) > 1 or len(set(gates)) > 1:
        raise ValueError(f"{', '.join(names)} differ in size or gate")
    w, l = sizes.pop()
    return nets, gates, w, l


def series(found, prefix):
    """The strips of one res_high_po in series, and the nets from end to end."""
    names = [f"{prefix}{n}" for n in range(1, len(found)) if f"{prefix}{n}" in found]
    nets = [found[names[0]]["nets"][0]]
    for name in names:
        first, second, _ = found[name]["nets"]
        if first != nets[-1]:
            raise ValueError(f"{name} does not continue the series at {nets[-1]}")
        nets.append(second)
    w, l = resistor_width(found, names[0]), snap(found[names[0]]["l"])
    for name in names:
        if (resistor_width(found, name), snap(found[name]["l"])) != (w, l):
            raise ValueError(f"{name} differs in size from {names[0]}")
    return nets, found[names[0]]["nets"][2], w, l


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
    def __init__(self, layout, x, base, up, pfet, lvt=True):
        self.layout, self.x, self.base, self.sign, self.pfet = layout, x, base, 1 if up else -1, pfet
        self.lvt = lvt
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
        if self.lvt:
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




def build(cells):
    """Draws each (name, function) into build/gds/NAME.gds and returns the exit status."""
    OUT.mkdir(parents=True, exist_ok=True)
    failed = False
    for name, draw in cells:
        try:
            cell = draw()
        except ValueError as error:
            print(f"{name}: {error}", file=sys.stderr)
            failed = True
            continue
        library = gdstk.Library()
        library.add(cell)
        library.write_gds(OUT / f"{cell.name}.gds")
    return int(failed)
