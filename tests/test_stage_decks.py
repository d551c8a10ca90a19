import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from batrim import stage_decks  # noqa: E402

STAGE1_TEXT = (Path(__file__).resolve().parent.parent / "ip" / "batrim_stage1.spice").read_text()


def test_probe_cell_brings_the_diode_node_out():
    lines = stage_decks.probe_cell(STAGE1_TEXT).splitlines()
    assert lines[0] == ".subckt batrim_stage1_probe vdd vss inp inn vbp x diode"
    assert lines[-1] == ".ends batrim_stage1_probe"
    devices = [line for line in STAGE1_TEXT.splitlines() if line.startswith("x")]
    assert devices and all(line in lines for line in devices)


@pytest.mark.parametrize("text", [
    "",
    STAGE1_TEXT.replace("diode", "gate"),
    STAGE1_TEXT.replace(".ends batrim_stage1", ""),
    STAGE1_TEXT + STAGE1_TEXT,
    STAGE1_TEXT.replace("inp inn vbp x", "inp inn vbp x diode"),
])
def test_probe_cell_refuses_a_netlist_it_cannot_read(text):
    with pytest.raises(stage_decks.BenchError):
        stage_decks.probe_cell(text)


def test_mirror_deck_drives_the_diode_node_of_the_probe_copy():
    op = {"vinp0": 0.45, "vo0": 0.4495, "vx0": 0.529}
    lines = stage_decks.mirror_deck("header.spice", "cells.spice", "probe.spice", op).splitlines()
    assert "xs1m vdd 0 inpm innm vbpm xm diodem batrim_stage1_probe" in lines
    assert "iinjectm 0 diodem dc 0 ac 1" in lines
    assert "vholdxm xhm 0 0.529" in lines and "vinnm innm 0 dc 0.4495" in lines


def test_wire_loads_come_from_the_amplifier_level():
    assert set(stage_decks.wire_loads()) == {"iref", "vbp", "vbp2", "vbpc", "x", "out"}


def test_params_deck_drives_the_lower_input_of_each_edge():
    lines = stage_decks.params_deck("header.spice", "cells.spice").splitlines()
    assert "vinpb inpb 0 dc 0.75 ac 0" in lines and "vinnb innb 0 dc 0.15 ac 0" in lines
    swap = lines.index("alter vinpb dc = 0.15")
    assert lines.index("alter vinnb dc = 0.75") == swap + 1
    rise, fall = lines.index("let tail_rise = i(vholdx) / v(innb)"), lines.index("let tail_fall = i(vholdx) / v(inpb)")
    assert lines.index("alter vinnb ac = 1") < rise < lines.index("alter vinnb ac = 0") < swap
    assert swap < lines.index("alter vinpb ac = 1") < fall < lines.index("alter vinpb ac = 0")


def test_sweep_deck_holds_copy_b_alone_with_out_at_its_level():
    text = stage_decks.sweep_deck("header.spice", "cells.spice", 0.5291, 0.4497)
    assert "vholdo outb 0 0.4497" in text
    assert "vholdx xb 0 0.5291" in text
    assert "xs2b vdd 0 xsweep outb" in text
    assert "xs1a" not in text and "lloopa" not in text
    assert 'echo "iref_s_ua = $&iref_s_ua"' in text


def test_sweep_deck_runs_stage1_along_each_edge():
    lines = stage_decks.sweep_deck("header.spice", "cells.spice", 0.5291, 0.4497).splitlines()
    assert "vinpb inpb 0 pwl(0 0.75 3.7e-05 0.75 3.701e-05 0.15)" in lines
    assert "vinnb innb 0 pwl(0 0.15 1.1e-05 0.15 3.7e-05 0.8 3.701e-05 0.1 3.8e-05 0.1 6.4e-05 0.75)" in lines
    # each ramp is read from its start on the 10 mV grid, after stage 2's sweep
    stage2, rise, fall = (lines.index(f"tran {run}") for run in ("10n 1e-05", "4e-07 3.7e-05 1.1e-05", "4e-07 6.4e-05 3.8e-05"))
    assert stage2 < rise < lines.index("wrdata stage1_rise.txt vd i1") < fall < lines.index("wrdata stage1_fall.txt vd i1")
    assert lines.count("linearize vd i1") == 2
    assert lines.count("let i1 = -i(vholdx)") == 2


def test_sweep_deck_rests_stage1_while_stage2_sweeps():
    lines = stage_decks.sweep_deck("header.spice", "cells.spice", 0.5291, 0.4497).splitlines()
    assert "vsweep xsweep 0 pwl(0 0 1e-05 1.2 1.001e-05 0)" in lines
    assert stage_decks.STAGE2_RAMP + stage_decks.SWEEP_REST == pytest.approx(1.1e-05)


def test_mirror_deck_reads_the_diode_node_at_each_edge():
    op = {"vinp0": 0.45, "vo0": 0.4495, "vx0": 0.529}
    lines = stage_decks.mirror_deck("header.spice", "cells.spice", "probe.spice", op).splitlines()
    rest, ac = lines.index("let vdiode0 = v(diodem)"), lines.index("wrdata mirror.txt mirror")
    rise, fall = lines.index("let vdiode_rise = v(diodem)"), lines.index("let vdiode_fall = v(diodem)")
    assert rest < ac < lines.index("alter vinpm dc = 0.75") < lines.index("alter vinnm dc = 0.15") < rise
    assert rise < lines.index("alter vinpm dc = 0.15") < lines.index("alter vinnm dc = 0.75") < fall
    assert lines.count("op") == 3
