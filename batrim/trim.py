"""Production trim of the BATRIM bias current.

The tester reads ibias at two codes, the procedure interpolates between them
along the trim law and picks the code nearest the target.
"""

import argparse
import math
import sys
from dataclasses import dataclass

# trim law of batrim_ref: I(code) = I_core (FIXED_UNITS + code) / CORE_UNITS
FIXED_UNITS = 20
CORE_UNITS = 33
CODES = 32

# core current of a typical part, and the current the trim aims at
NOMINAL = 10e-6
TARGET = 10e-6
READ_CODES = (8, 24)

# a reading outside these multiples of its code's nominal current is a bad contact or range
READING_LOW = 0.5
READING_HIGH = 1.6

# largest departure of the two readings' ratio from the trim law's
RATIO_TOLERANCE = 0.05


class TrimError(ValueError):
    pass


@dataclass(frozen=True)
class TrimResult:
    code: int
    predicted: float
    fractional_code: float

    @property
    def bits(self):
        return {f"t{bit}": (self.code >> bit) & 1 for bit in range(5)}

    @property
    def pattern(self):
        return format(self.code, "05b")


def law(code):
    return (FIXED_UNITS + code) / CORE_UNITS


def nominal_current(code):
    return NOMINAL * law(code)


def parse_reading(code, text):
    """Turn one tester value into amperes, refusing anything that is not a finite number."""
    if text is None:
        raise TrimError(f"reading at code {code} is missing")
    if isinstance(text, (int, float)):
        value = float(text)
    else:
        stripped = str(text).strip()
        if not stripped:
            raise TrimError(f"reading at code {code} is empty")
        try:
            value = float(stripped)
        except ValueError:
            raise TrimError(f"reading at code {code} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise TrimError(f"reading at code {code} is not finite: {text!r}")
    return value


def check_reading(code, value):
    nominal = nominal_current(code)
    if value <= 0:
        raise TrimError(f"reading at code {code} is {value:.4g} A, not a positive current")
    ratio = value / nominal
    if not READING_LOW <= ratio <= READING_HIGH:
        raise TrimError(
            f"reading at code {code} is {value:.4g} A, {ratio:.2f} times its nominal "
            f"{nominal:.4g} A, outside {READING_LOW} to {READING_HIGH}"
        )


def collect(readings):
    """Readings as (code, value) pairs in any order; exactly the two read codes once each."""
    found = {}
    for code, text in readings:
        if code not in READ_CODES:
            raise TrimError(f"reading at code {code}, but the procedure reads codes {READ_CODES}")
        if code in found:
            raise TrimError(f"two readings at code {code}")
        found[code] = parse_reading(code, text)
    for code in READ_CODES:
        if code not in found:
            raise TrimError(f"reading at code {code} is missing")
    for code in READ_CODES:
        check_reading(code, found[code])
    return found


def pick_code(readings, target=TARGET):
    # every range check below is false for nan, which would reach the rounding
    if not math.isfinite(target):
        raise TrimError(f"target {target!r} is not a finite current")
    found = collect(readings)
    low_code, high_code = READ_CODES
    low, high = found[low_code], found[high_code]

    if high <= low:
        raise TrimError(
            f"slope is not positive: {high:.4g} A at code {high_code} against "
            f"{low:.4g} A at code {low_code} (swapped readings or trim bits)"
        )

    expected_ratio = law(high_code) / law(low_code)
    ratio = high / low
    if abs(ratio / expected_ratio - 1) > RATIO_TOLERANCE:
        raise TrimError(
            f"readings' ratio {ratio:.4f} departs from the trim law's {expected_ratio:.4f} "
            f"by more than {RATIO_TOLERANCE:.0%}"
        )

    step = (high - low) / (high_code - low_code)
    fractional = low_code + (target - low) / step
    if fractional < -0.5 or fractional > CODES - 0.5:
        raise TrimError(
            f"target {target:.4g} A lies at code {fractional:.2f}, outside the trim range 0 to {CODES - 1}"
        )

    code = min(max(int(math.floor(fractional + 0.5)), 0), CODES - 1)
    predicted = low + (code - low_code) * step
    return TrimResult(code=code, predicted=predicted, fractional_code=fractional)


def parse_argument(text):
    code, separator, value = text.partition("=")
    if not separator:
        raise TrimError(f"reading {text!r} is not CODE=AMPERES")
    try:
        code = int(code)
    except ValueError:
        raise TrimError(f"code in {text!r} is not an integer") from None
    return code, value


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m batrim.trim",
        description="Pick the BATRIM trim code from ibias read at codes 8 and 24.",
    )
    parser.add_argument("readings", nargs="*", metavar="CODE=AMPERES")
    parser.add_argument("--target", type=float, default=TARGET, help="target current in A")
    arguments = parser.parse_args(argv)

    try:
        result = pick_code([parse_argument(text) for text in arguments.readings], arguments.target)
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 2

    print(f"code = {result.code}")
    print(f"pattern = {result.pattern}")
    print(f"predicted_ua = {result.predicted * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
