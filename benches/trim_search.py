"""Trim bench: the production trim procedure on the simulated reference.

One ngspice run holds one mismatch sample. It reads ibias at codes 8 and 24 at
27 C and 1.8 V, as the tester does, and then ibias at every code at the run's
supply and temperature. batrim.trim picks the code from the two readings, and
the bench prints the error of ibias at that code. The trimmed bench needs only
the code, so its deck stops after the tester readings.
"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from batrim import trim  # noqa: E402
from batrim.spice import expand, run_ngspice  # noqa: E402

READ_TEMP = 27
READ_VDD = 1.8
IBIAS_VOLTS = 0.9
LINE = re.compile(r"^reading (?P<kind>tester|final) code (?P<code>\d+) = (?P<value>\S+)\s*$")


def bit_commands(code, supply):
    return [f"alter vt{bit} dc = {supply if (code >> bit) & 1 else 0}" for bit in range(5)]


def deck(header, netlist, temp, vdd, final_codes=range(trim.CODES)):
    lines = [
        "BATRIM trim search",
        f".include {header}",
        f".include {netlist}",
        "vsupply vdd 0 dc {vdd}",
        *(f"vt{bit} t{bit} 0 dc 0" for bit in range(5)),
        f"vibias ibias 0 dc {IBIAS_VOLTS}",
        *expand("en_high.spi", None, []),
        "xref vdd 0 t0 t1 t2 t3 t4 iref ibias en batrim_ref",
        "xbias vdd 0 iref vbp vbp2 vbpc en batrim_bias",
        ".control",
        "set num_threads=1",
        f"option temp={READ_TEMP}",
        f"alter vsupply dc = {READ_VDD}",
    ]
    for code in trim.READ_CODES:
        lines += bit_commands(code, READ_VDD)
        lines += ["op", "let reading = i(vibias)", f'echo "reading tester code {code} = $&reading"']
    lines += [f"option temp={temp}", f"alter vsupply dc = {vdd}"]
    for code in final_codes:
        lines += bit_commands(code, vdd)
        lines += ["op", "let reading = i(vibias)", f'echo "reading final code {code} = $&reading"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(text, final_codes=range(trim.CODES)):
    """Readings from the ngspice log: tester readings by code, final currents by code."""
    tester, final = {}, {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match["value"])
        except ValueError:
            raise ValueError(f"unreadable current in {line.strip()!r}") from None
        table = tester if match["kind"] == "tester" else final
        code = int(match["code"])
        if code in table:
            raise ValueError(f"code {code} read twice in the {match['kind']} readings")
        table[code] = value
    missing = [code for code in trim.READ_CODES if code not in tester]
    missing += [code for code in final_codes if code not in final]
    if missing:
        raise ValueError(f"readings missing at codes {sorted(set(missing))}")
    return tester, final


def error_percent(tester, final, target=trim.TARGET):
    result = trim.pick_code(sorted(tester.items()))
    current = final[result.code]
    return result, current, abs(current - target) / target * 100


def search(directory, header, netlist, temp, vdd):
    """Run the search deck in directory; the picked code, the tester readings and the final currents."""
    tester, final = parse(run_ngspice(directory, "trim.sp", deck(header, netlist, temp, vdd)))
    result, current, error = error_percent(tester, final)
    return result, tester, current, error


def pick(directory, header, netlist):
    """Run the tester readings alone in directory; the code the procedure picks."""
    text = run_ngspice(directory, "trim.sp", deck(header, netlist, READ_TEMP, READ_VDD, final_codes=()))
    tester, _ = parse(text, final_codes=())
    return trim.pick_code(sorted(tester.items()))


def main():
    try:
        result, tester, current, error = search(
            os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]),
        )
    except (RuntimeError, ValueError, trim.TrimError) as problem:
        print(f"trim search failed: {problem}", file=sys.stderr)
        return 1

    print(f"ibias_code8_ua = {tester[8] * 1e6:.4f}")
    print(f"ibias_code24_ua = {tester[24] * 1e6:.4f}")
    print(f"trim_code = {result.code}")
    print(f"ibias_trimmed_ua = {current * 1e6:.4f}")
    print(f"ibias_err_pct = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
