"""Matched units read back from a drawn cell, and the common-centroid rule that they must keep.

Extraction here gives capacitance only and the PDK's mismatch does not depend on placement, so no
simulated row sees a broken centroid. The drawn MOS devices are therefore extracted from the GDS
with KLayout, each gate finger as one device at the centre of its gate, with its nets named by the
cell's labels.
"""

import math
from dataclasses import dataclass

# drawing, cut and text layers of the PDK
DRAWN = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20),
}
TEXT = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}
STACK = ["licon", "li", "mcon", "m1", "via1", "m2", "via2", "m3", "via3", "m4"]
EMPTY = (235, 0)
SAME = 1e-3


@dataclass(frozen=True)
class Device:
    kind: str
    x: float
    y: float
    w: float
    l: float
    gate: str
    drain: str
    source: str


@dataclass(frozen=True)
class Unit:
    group: str
    x: float
    y: float
    dummy: bool = False


def net_name(net, device):
    name = net.name if net is not None else ""
    if "," in name:
        raise ValueError(f"{device} joins the labels {name}, a short")
    return name


def read(path):
    """Every MOS gate finger of the top cell of the GDS at path, as a Device."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layer = {name: extractor.make_layer(layout.layer(*pair), name) for name, pair in DRAWN.items()}
    text = {name: extractor.make_text_layer(layout.layer(*pair), f"{name}_text") for name, pair in TEXT.items()}
    substrate = extractor.make_layer(layout.layer(*EMPTY), "substrate")

    # the resistor body is cut out of the poly, so its heads stay two nets
    poly = layer["poly"] - layer["polyres"]
    pdiff = layer["diff"] & layer["psdm"] & layer["nwell"]
    ndiff = (layer["diff"] & layer["nsdm"]) - layer["nwell"]
    regions = {"psd": pdiff - poly, "nsd": ndiff - poly, "poly": poly}
    extractor.extract_devices(db.DeviceExtractorMOS4Transistor("PMOS"),
                              {"SD": regions["psd"], "G": pdiff & poly, "P": poly, "W": layer["nwell"]})
    extractor.extract_devices(db.DeviceExtractorMOS4Transistor("NMOS"),
                              {"SD": regions["nsd"], "G": ndiff & poly, "P": poly, "W": substrate})

    conductors = [regions["psd"], regions["nsd"], poly] + [layer[name] for name in STACK]
    for conductor in conductors + [layer["nwell"], layer["tap"], substrate]:
        extractor.connect(conductor)
    for conductor in (regions["psd"], regions["nsd"], poly, layer["tap"]):
        extractor.connect(conductor, layer["licon"])
    for lower, upper in zip(STACK, STACK[1:]):
        extractor.connect(layer[lower], layer[upper])
    extractor.connect(layer["nwell"], layer["tap"])
    for name, labels in text.items():
        extractor.connect(layer[name], labels)
    extractor.extract_netlist()

    found = []
    circuit = extractor.netlist().circuit_by_name(top.name)
    for device in circuit.each_device():
        where = device.trans.disp
        label = f"{device.device_class().name} at {where.x:.3f}, {where.y:.3f}"
        nets = {name: net_name(device.net_for_terminal(name), label) for name in ("G", "D", "S")}
        found.append(Device(device.device_class().name, round(where.x, 4), round(where.y, 4),
                            round(device.parameter("W"), 4), round(device.parameter("L"), 4),
                            nets["G"], nets["D"], nets["S"]))
    return found


def units(found, kind, w, l, key, supply):
    """The units of one array: every device of the kind and size, grouped by gate or drain net.

    A dummy has gate, drain and source on the supply. With key "drain" the group is the one
    diffusion net that is not the supply."""
    selected = []
    for device in found:
        if device.kind != kind or abs(device.w - w) > SAME or abs(device.l - l) > SAME:
            continue
        where = f"{kind} {w:g}/{l:g} at {device.x:.3f}, {device.y:.3f}"
        if {device.gate, device.drain, device.source} == {supply}:
            selected.append(Unit("dummy", device.x, device.y, True))
            continue
        if key == "gate":
            group = device.gate
        else:
            others = {device.drain, device.source} - {supply}
            if len(others) != 1:
                raise ValueError(f"{where} has no single drain apart from {supply}: {device.drain}, {device.source}")
            group = others.pop()
        if not group:
            raise ValueError(f"{where} has an unlabelled {key} net")
        selected.append(Unit(group, device.x, device.y))
    if not selected:
        raise ValueError(f"no {kind} {w:g}/{l:g} devices are drawn")
    return selected


def rows(array):
    found = {}
    for unit in array:
        found.setdefault(round(unit.y, 2), []).append(unit)
    return [sorted(found[y], key=lambda unit: unit.x) for y in sorted(found)]


def pitch(values):
    steps = [b - a for a, b in zip(values, values[1:]) if b - a > SAME]
    return min(steps) if steps else math.inf


def check(array):
    """What breaks the rule: a row of units without a dummy at each end, or a group whose
    centroid lies more than one unit pitch, in x or in y, from the centroid of the whole array."""
    problems = []
    placed = rows(array)
    for row in placed:
        for end, unit in (("left", row[0]), ("right", row[-1])):
            if not unit.dummy:
                problems.append(f"row at y = {row[0].y:g}: the {end} end is {unit.group}, not a dummy")
    pitch_x = min(pitch([unit.x for unit in row]) for row in placed)
    pitch_y = pitch([row[0].y for row in placed])
    if math.isinf(pitch_x):
        return problems + ["no row holds two units, so the array has no pitch"]
    if math.isinf(pitch_y):
        pitch_y = pitch_x
    centre_x = sum(unit.x for unit in array) / len(array)
    centre_y = sum(unit.y for unit in array) / len(array)
    groups = sorted({unit.group for unit in array if not unit.dummy})
    if not groups:
        problems.append("the array holds dummies only")
    for group in groups:
        members = [unit for unit in array if unit.group == group and not unit.dummy]
        x = sum(unit.x for unit in members) / len(members)
        y = sum(unit.y for unit in members) / len(members)
        if abs(x - centre_x) > pitch_x + SAME or abs(y - centre_y) > pitch_y + SAME:
            problems.append(f"{group}: centroid at {x:.3f}, {y:.3f}, more than one pitch ({pitch_x:g} by "
                            f"{pitch_y:g}) from the array's at {centre_x:.3f}, {centre_y:.3f}")
    return problems


def load(path):
    """Units from a text file of 'group x y' lines, dummies under the group name dummy."""
    found = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if len(words) != 3:
            raise ValueError(f"{path.name}:{number}: expected 'group x y', got {line!r}")
        group, x, y = words[0], float(words[1]), float(words[2])
        if not (math.isfinite(x) and math.isfinite(y)):
            raise ValueError(f"{path.name}:{number}: a position that is not a number, {line!r}")
        found.append(Unit(group, x, y, group == "dummy"))
    if not found:
        raise ValueError(f"{path.name}: no units")
    return found
