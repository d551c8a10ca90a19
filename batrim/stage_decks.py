"""The block decks that measure the model's parameters: the buffer's own stages, biased by the
reference and the bias and loaded by each other, at the run's corner."""

import re
from pathlib import Path

from batrim import spice, trim
from batrim.verilog_model import BenchError

ROOT = Path(__file__).resolve().parent.parent
NOMINAL_CODE = trim.CORE_UNITS - trim.FIXED_UNITS

# where the small-signal figures are read, and the top of the AC runs
LOW_HZ = 1e3
MID_HZ = 20e6
TOP_HZ = 5e9

# the tail's charge is read far below the mirror pole
TAIL_HZ = 1e6

# the step's input levels, and stage 1's sweep along each edge's inputs
EDGE_LOW = 0.15
EDGE_HIGH = 0.75
KNEE_PAST = 0.05
KNEE_STEP = 0.01
# stage 2's ramp of x from 0 to 1.2 V, then stage 1's ramps, each after a rest, slow enough that
# the capacitive currents stay far below the swept current
SWEEP_REST = 1e-6
SWEEP_RAMP = 26e-6
STAGE2_RAMP = 10e-6

# the node of stage 1 that the mirror's pole is read through
PROBE_CELL = "batrim_stage1"
PROBE_NODE = "diode"

SUBCKT_LINE = re.compile(r"^\.subckt\s+(?P<name>\S+)\s+(?P<ports>.*)$", re.IGNORECASE)
WIRE_LINE = re.compile(r"^cwire_(?P<name>\w+) (?P<node>\w+) vss (?P<value>\S+)\s*$")


def wire_loads():
    """The estimated wire loads of the amplifier's level, node by node."""
    loads = {}
    for line in (ROOT / "ip" / "batrim_amp.spice").read_text().splitlines():
        match = WIRE_LINE.match(line.strip())
        if match:
            loads[match["node"]] = match["value"]
    if not loads:
        raise BenchError("no estimated wire loads found in batrim_amp")
    return loads


def trim_lines(code):
    found = []
    lines = spice.expand("trim_pins.spi", code, found)
    if len(found) != 1:
        raise BenchError("the trim pins do not set their code exactly once")
    return lines


def stage_copy(tag, stage1_inputs, stage2_input, loads=None, probe=False):
    stage1 = f"{PROBE_NODE}{tag} {PROBE_CELL}_probe" if probe else PROBE_CELL
    lines = [
        f"xref{tag} vdd 0 t0 t1 t2 t3 t4 iref{tag} ibias{tag} en batrim_ref",
        f"vibias{tag} ibias{tag} 0 0.9",
        f"xbias{tag} vdd 0 iref{tag} vbp{tag} vbp2{tag} vbpc{tag} en batrim_bias",
        f"xs1{tag} vdd 0 {stage1_inputs} vbp{tag} x{tag} {stage1}",
        f"xs2{tag} vdd 0 {stage2_input} out{tag} vbp2{tag} vbpc{tag} batrim_stage2",
    ]
    for node, value in (loads or {}).items():
        lines.append(f"cwire_{node}{tag} {node}{tag} 0 {value}")
    return lines


def probe_cell(text, cell=PROBE_CELL, node=PROBE_NODE):
    """A copy of a subcircuit, renamed, with one inner node brought out as a last port."""
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines)
              if (match := SUBCKT_LINE.match(line.strip())) and match["name"].lower() == cell]
    if len(starts) != 1:
        raise BenchError(f"the netlist holds {len(starts)} definitions of {cell}, not one")
    start = starts[0]
    ends = [k for k in range(start + 1, len(lines)) if lines[k].strip().lower().startswith(".ends")]
    if not ends:
        raise BenchError(f"{cell} has no .ends")
    body = lines[start + 1:ends[0]]
    ports = SUBCKT_LINE.match(lines[start].strip())["ports"].split()
    if body and body[0].strip().startswith("+"):
        raise BenchError(f"the port list of {cell} runs on over more lines")
    if node in (port.lower() for port in ports):
        raise BenchError(f"{node} is already a port of {cell}")
    if not any(node in line.lower().split() for line in body if not line.strip().startswith("*")):
        raise BenchError(f"{cell} has no node {node}")
    return "\n".join([f".subckt {cell}_probe {' '.join(ports)} {node}", *body, f".ends {cell}_probe"]) + "\n"


def params_deck(header, netlist, code=NOMINAL_CODE):
    lines = [
        "BATRIM amplifier stages for the model",
        f".include {header}",
        f".include {netlist}",
        "vdd vdd 0 {vdd}",
        *trim_lines(code),
        "",
        "* copy a: the follower closed for DC only, inn, x and out reached through large capacitors",
        *stage_copy("a", "inpa inna", "xa", wire_loads()),
        "vina ina 0 dc 0.45 ac 0",
        "rina ina inpa 1k",
        "lloopa outa inna 1e3",
        "cloopa inna il 1m",
        "vloopa il 0 dc 0 ac 0",
        "vsensex xa xs 0",
        "vdrivex xs xc dc 0 ac 0",
        "choldx xc 0 1m",
        "vsenseo outa os 0",
        "vdriveo os oc dc 0 ac 0",
        "choldo oc 0 1m",
        "",
        "* copy b: stage 1 into a held x, stage 2 from a swept x into a held out",
        *stage_copy("b", "inpb innb", "xsweep"),
        "vinpb inpb 0 dc 0.75 ac 0",
        "vinnb innb 0 dc 0.15 ac 0",
        "vholdx xb 0 0.5",
        "vsweep xsweep 0 pwl(0 0 10u 1.2)",
        "vholdo outb 0 0.45",
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let iref_a_ua = i(vibiasa) * 1e6",
        "let iref_b_ua = i(vibiasb) * 1e6",
        "let vx0 = v(xa)",
        "let vo0 = v(outa)",
        "let vinp0 = v(inpa)",
        'echo "iref_a_ua = $&iref_a_ua"',
        'echo "iref_b_ua = $&iref_b_ua"',
        'echo "vx0 = $&vx0"',
        'echo "vo0 = $&vo0"',
        'echo "vinp0 = $&vinp0"',
        "",
        "* stage 1's limit and tail charge with the inputs of each edge, x held at its level",
        "* and the lower input driven",
        "alter vholdx dc = $&vx0",
        "alter vholdo dc = $&vo0",
        "op",
        "let imax_rise = -i(vholdx)",
        'echo "imax_rise = $&imax_rise"',
        "alter vinnb ac = 1",
        f"ac dec 10 {TAIL_HZ / 10:g} {TAIL_HZ * 10:g}",
        "let tail_rise = i(vholdx) / v(innb)",
        "wrdata tail_rise.txt tail_rise",
        "alter vinnb ac = 0",
        "alter vinpb dc = 0.15",
        "alter vinnb dc = 0.75",
        "op",
        "let imax_fall = i(vholdx)",
        'echo "imax_fall = $&imax_fall"',
        "alter vinpb ac = 1",
        f"ac dec 10 {TAIL_HZ / 10:g} {TAIL_HZ * 10:g}",
        "let tail_fall = i(vholdx) / v(inpb)",
        "wrdata tail_fall.txt tail_fall",
        "alter vinpb ac = 0",
        "",
        "* stage 1 into a held x, driven at inn as the loop drives it",
        "alter vloopa ac = 1",
        f"ac dec 40 {LOW_HZ / 10:g} {TOP_HZ:g}",
        "let gm1 = i(vsensex) / v(inna)",
        "wrdata stage1_gm.txt gm1",
        "",
        "* the same at inp alone",
        "alter vloopa ac = 0",
        "alter vina ac = 1",
        f"ac dec 40 {LOW_HZ / 10:g} {TOP_HZ:g}",
        "let gm1_inp = i(vsensex) / v(inpa)",
        "wrdata stage1_inp.txt gm1_inp",
        "",
        "* x driven, out held",
        "alter vina ac = 0",
        "alter vdrivex ac = 1",
        f"ac dec 40 {LOW_HZ / 10:g} {TOP_HZ:g}",
        "let yxx = -i(vsensex) / v(xa)",
        "let yox = i(vsenseo) / v(xa)",
        "wrdata node_xx.txt yxx",
        "wrdata node_ox.txt yox",
        "",
        "* out driven, x held",
        "alter vdrivex ac = 0",
        "alter vdriveo ac = 1",
        f"ac dec 40 {LOW_HZ / 10:g} {TOP_HZ:g}",
        "let yoo = -i(vsenseo) / v(outa)",
        "let yxo = i(vsensex) / v(outa)",
        "wrdata node_oo.txt yoo",
        "wrdata node_xo.txt yxo",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def sweep_deck(header, netlist, vx0, vo0, code=NOMINAL_CODE):
    """Stage 1's current into a held x along each edge's inputs, and stage 2's current against a
    swept x with out held at its level, copy b alone.

    Stage 1 is swept with the upper input of each edge held and the other input running from just
    past it to the lower one, the path its inputs take while out slews. Each sweep is a slow ramp
    in a transient, read on the grid of KNEE_STEP, because a DC sweep solves every point from
    scratch and took minutes a corner with the drawn reference and bias. Stage 2's sweep is a slow
    transient too, with x swept while stage 1's inputs rest.
    """
    rise_from, rise_to = EDGE_LOW, EDGE_HIGH + KNEE_PAST
    fall_from, fall_to = EDGE_LOW - KNEE_PAST, EDGE_HIGH
    step = SWEEP_RAMP * KNEE_STEP / (rise_to - rise_from)
    rise_at = STAGE2_RAMP + SWEEP_REST
    rise_end = rise_at + SWEEP_RAMP
    fall_at = rise_end + SWEEP_REST
    fall_end = fall_at + SWEEP_RAMP
    inn = (f"pwl(0 {rise_from:g} {rise_at:g} {rise_from:g} {rise_end:g} {rise_to:g} "
           f"{rise_end + 1e-8:g} {fall_from:g} {fall_at:g} {fall_from:g} {fall_end:g} {fall_to:g})")
    inp = f"pwl(0 {EDGE_HIGH:g} {rise_end:g} {EDGE_HIGH:g} {rise_end + 1e-8:g} {EDGE_LOW:g})"
    lines = [
        "BATRIM stage sweeps for the model",
        f".include {header}",
        f".include {netlist}",
        "vdd vdd 0 {vdd}",
        *trim_lines(code),
        *stage_copy("b", "inpb innb", "xsweep"),
        f"vinpb inpb 0 {inp}",
        f"vinnb innb 0 {inn}",
        f"vholdx xb 0 {vx0:.6g}",
        f"vsweep xsweep 0 pwl(0 0 {STAGE2_RAMP:g} 1.2 {STAGE2_RAMP + 1e-8:g} 0)",
        f"vholdo outb 0 {vo0:.6g}",
        ".control",
        "set num_threads=1",
        "",
        "* stage 2, x swept while stage 1's inputs rest at the rising edge's",
        f"tran 10n {STAGE2_RAMP:g}",
        "let ics = -i(vholdo)",
        "wrdata stage2_sweep.txt v(xsweep) ics",
        f"meas tran iref_s avg vibiasb#branch from=0 to={STAGE2_RAMP:g}",
        "let iref_s_ua = iref_s * 1e6",
        'echo "iref_s_ua = $&iref_s_ua"',
        "",
        "* stage 1, inp held at the rising edge's top, inn from above it to the bottom",
        f"tran {step:g} {rise_end:g} {rise_at:g}",
        "let vd = v(inpb) - v(innb)",
        "let i1 = -i(vholdx)",
        "linearize vd i1",
        "wrdata stage1_rise.txt vd i1",
        "",
        "* stage 1, inp held at the falling edge's bottom, inn from below it to the top",
        f"tran {step:g} {fall_end:g} {fall_at:g}",
        "let vd = v(inpb) - v(innb)",
        "let i1 = -i(vholdx)",
        "linearize vd i1",
        "wrdata stage1_fall.txt vd i1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def mirror_deck(header, netlist, probe, op, code=NOMINAL_CODE):
    """Stage 1 at the follower's operating point into a held x, a current driven into its diode
    node, and the diode node's level there and with each edge's inputs."""
    lines = [
        "BATRIM stage 1 mirror",
        f".include {header}",
        f".include {netlist}",
        f".include {probe}",
        "vdd vdd 0 {vdd}",
        *trim_lines(code),
        "",
        *stage_copy("m", "inpm innm", "xm", probe=True),
        f"vinpm inpm 0 dc {op['vinp0']:.6g}",
        f"vinnm innm 0 dc {op['vo0']:.6g}",
        "vsensem xm xhm 0",
        f"vholdxm xhm 0 {op['vx0']:.6g}",
        f"vholdom outm 0 {op['vo0']:.6g}",
        f"iinjectm 0 {PROBE_NODE}m dc 0 ac 1",
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let iref_m_ua = i(vibiasm) * 1e6",
        'echo "iref_m_ua = $&iref_m_ua"',
        f"let vdiode0 = v({PROBE_NODE}m)",
        'echo "vdiode0 = $&vdiode0"',
        f"ac dec 40 {LOW_HZ / 10:g} {TOP_HZ:g}",
        "let mirror = -i(vsensem)",
        "wrdata mirror.txt mirror",
        "",
        "* the diode node with the inputs of each edge, x still held",
        f"alter vinpm dc = {EDGE_HIGH:g}",
        f"alter vinnm dc = {EDGE_LOW:g}",
        "op",
        f"let vdiode_rise = v({PROBE_NODE}m)",
        'echo "vdiode_rise = $&vdiode_rise"',
        f"alter vinpm dc = {EDGE_LOW:g}",
        f"alter vinnm dc = {EDGE_HIGH:g}",
        "op",
        f"let vdiode_fall = v({PROBE_NODE}m)",
        'echo "vdiode_fall = $&vdiode_fall"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"
