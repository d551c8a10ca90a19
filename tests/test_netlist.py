import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_reference_netlist_matches_its_generator():
    run = subprocess.run([sys.executable, str(ROOT / "ip" / "batrim_ref.py"), "--check"], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr


SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.MULTILINE)
INSTANCE = re.compile(r"^x\S*\s+(.*)\s+(batrim|batrim_amp|batrim_ref|batrim_bias)\s*$", re.MULTILINE)
EN_CELLS = ("batrim", "batrim_amp", "batrim_ref", "batrim_bias")


def ports():
    found = {}
    for path in (ROOT / "ip").glob("*.spice"):
        for name, pins in SUBCKT.findall(path.read_text()):
            found[name] = pins.split()
    return found


def test_en_is_the_last_port_of_the_top_and_the_two_switched_leaves():
    cells = ports()
    for cell in EN_CELLS:
        assert cells[cell][-1] == "en", cell


def test_the_drawn_stages_have_no_en():
    cells = ports()
    for cell in ("batrim_stage1", "batrim_stage2"):
        assert "en" not in cells[cell]


def test_every_bench_ties_en_through_the_include_except_the_wake_bench():
    """en follows the supply through benches/en_high.spi (itself in the trim-pin include); only
    the wake bench drives the pin, from its own node."""
    decks = sorted((ROOT / "benches").rglob("*.sp"))
    assert decks
    for deck in decks:
        text = deck.read_text()
        pins = [match[0].split()[-1] for match in INSTANCE.findall(text)]
        if not pins:
            continue
        if deck.name == "wake.sp":
            assert set(pins) == {"en_host"}, deck
            continue
        assert set(pins) == {"en"}, deck
        assert re.search(r"^\.include (\.\./)?(trim_pins|en_high)\.spi\s*$", text, re.MULTILINE), deck
        assert not re.search(r"^\w+\s+en\s", text, re.MULTILINE), f"{deck} drives en itself"


DEVICE = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\S+)", re.MULTILINE)


def gates(cell):
    """Gate net of each MOS device of a leaf, by instance name."""
    text = (ROOT / "ip" / f"{cell}.spice").read_text()
    return {name: gate for name, _, gate, _, _, model in DEVICE.findall(text) if "fet" in model}


def test_stage_2_load_has_a_bias_line_of_its_own():
    """Stage 1's tail kicks vbp at every step, so stage 2's load must hang on vbp2 alone."""
    cells = ports()
    assert "vbp2" in cells["batrim_stage2"] and "vbp" not in cells["batrim_stage2"]
    assert "vbp" in cells["batrim_stage1"] and "vbp2" not in cells["batrim_stage1"]
    assert {"vbp", "vbp2"} <= set(cells["batrim_bias"])
    assert gates("batrim_stage2")["xp"] == "vbp2"
    assert gates("batrim_stage1")["xtail"] == "vbp"


def test_both_bias_lines_have_their_own_diode_and_pull_up():
    text = (ROOT / "ip" / "batrim_bias.spice").read_text()
    devices = DEVICE.findall(text)
    cascoded = {(source, drain) for _, drain, _, source, _, _ in devices}
    for line in ("vbp", "vbp2"):
        # a unit whose cascode closes the loop back onto its own gate line
        diodes = [
            name for name, drain, gate, source, _, _ in devices
            if gate == line and source == "vdd" and (drain, line) in cascoded
        ]
        pull_ups = [name for name, drain, gate, source, _, _ in devices if drain == line and gate == "en" and source == "vdd"]
        assert len(diodes) == 1, (line, diodes)
        assert len(pull_ups) == 1, (line, pull_ups)
