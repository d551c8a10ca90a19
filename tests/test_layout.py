import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import draw  # noqa: E402
import units  # noqa: E402

GDS = ROOT / "build" / "gds"
CASES = ROOT / "tests" / "cases" / "centroid"

# matched arrays of each drawn cell: a schematic device of the array with the number of fingers
# that its drawing has unless the schematic gives nf, the net that tells the groups apart, and the
# supply of the dummies; the array holds every schematic device of that model and size
ARRAYS = {
    "stage 1 pair": ("batrim_stage1", "xpp", 4, "gate", "vdd"),
    "stage 1 mirror": ("batrim_stage1", "xnd", 4, "drain", "vss"),
    "reference units": ("batrim_ref", "xcoreref01", 1, "drain", "vdd"),
    "bias mirror": ("batrim_bias", "xdiode1", 1, "drain", "vss"),
    "bias diodes": ("batrim_bias", "xunit", 1, "drain", "vdd"),
}


def drawn(cell):
    path = GDS / f"{cell}.gds"
    if not path.exists():
        pytest.fail(f"{path} is missing: run make gds first")
    return units.read(path)


def expected_widths(found, device, key):
    """Total width of each group of the array in the schematic."""
    size = {field: found[device].get(field) for field in ("model", "w", "l", "nf")}
    widths = {}
    for name, values in found.items():
        if {field: values.get(field) for field in size} != size:
            continue
        drain, gate, _, _ = values["nets"]
        group = gate if key == "gate" else drain
        widths[group] = widths.get(group, 0) + values["w"] * values.get("m", 1)
    return widths


@pytest.mark.parametrize("array", sorted(ARRAYS))
def test_drawn_groups_keep_a_common_centroid(array):
    cell, device, default, key, supply = ARRAYS[array]
    found = draw.devices(cell)
    count, w, l = draw.fingers(found, device, default)
    placed = units.units(drawn(cell), "PMOS" if "pfet" in found[device]["model"] else "NMOS", w, l, key, supply)
    assert units.check(placed) == []

    # the drawn fingers of each group add up to its schematic width
    widths = {}
    for unit in placed:
        if not unit.dummy:
            widths[unit.group] = widths.get(unit.group, 0) + w
    assert widths == pytest.approx(expected_widths(found, device, key))


def test_a_common_centroid_case_passes():
    assert units.check(units.load(CASES / "common_centroid.txt")) == []


def test_a_group_drawn_as_one_block_at_the_end_fails():
    problems = units.check(units.load(CASES / "block_at_end.txt"))
    assert [problem.split(":")[0] for problem in problems] == ["c", "t"]
    assert problems[1].startswith("t: centroid at 10.500, 1.500")


def test_a_row_that_ends_on_an_active_unit_fails():
    problems = units.check(units.load(CASES / "no_end_dummy.txt"))
    assert problems == ["row at y = 1: the right end is b, not a dummy"]


def test_a_garbled_case_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("dummy 0 0\na one 0\n")
    with pytest.raises(ValueError):
        units.load(path)
    path.write_text("# nothing\n")
    with pytest.raises(ValueError):
        units.load(path)


def test_an_unlabelled_drain_fails():
    device = units.Device("NMOS", 0, 0, 2, 4, "gate", "", "vss")
    with pytest.raises(ValueError):
        units.units([device], "NMOS", 2, 4, "drain", "vss")


def test_a_missing_array_fails():
    device = units.Device("NMOS", 0, 0, 2, 4, "gate", "tail", "vss")
    with pytest.raises(ValueError):
        units.units([device], "PMOS", 2, 4, "drain", "vdd")
