#!/usr/bin/env python3
"""Writes the bitstream cases of tests/test_spectrum.py beside this file.

Run from anywhere: python3 tests/cases/make_cases.py. The codes come from the
ideal loop (model/loop.py) with a -6 dBFS sine.
"""

import math
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))
from model import loop  # noqa: E402

FS = 2.56e6
DBFS = -6.0
ODD_LENGTH, ODD_CYCLES = 4099, 17      # 4099 is prime
FULL_LENGTH, FULL_CYCLES = 8192, 37
TRUNCATED_LENGTH = 8000                # the 8192 record cut short, still over the minimum
BAD_LENGTH = 256                       # lines enough to hold a fault
PER_LINE = 64


def tone_hz(length, cycles):
    return cycles * FS / length


def ideal_codes(length, cycles):
    amplitude = loop.VREF * 10 ** (DBFS / 20)
    u = [amplitude * math.sin(2 * math.pi * cycles * n / length) for n in range(length)]
    return [n for n, _, _ in loop.run(u)]


def text(codes, what):
    lines = [f"# written by tests/cases/make_cases.py: {what}",
             "# codes 0..4 of the ideal loop (model/loop.py), 2.56 MHz, code 2 = 0 V"]
    digits = "".join(str(c) for c in codes)
    lines += [digits[i:i + PER_LINE] for i in range(0, len(digits), PER_LINE)]
    return "\n".join(lines) + "\n"


def cases():
    """File name -> contents."""
    odd = ideal_codes(ODD_LENGTH, ODD_CYCLES)
    full = ideal_codes(FULL_LENGTH, FULL_CYCLES)
    short = text(full[:TRUNCATED_LENGTH], f"{DBFS} dBFS sine, {FULL_CYCLES} cycles in "
                 f"{FULL_LENGTH} samples, cut after {TRUNCATED_LENGTH}")
    garbled = text(full[:BAD_LENGTH], f"the first {BAD_LENGTH} codes of the {FULL_LENGTH} record, "
                   "one line overwritten with text").splitlines()
    garbled[3] = "3212x302"
    out_of_range = text(full[:BAD_LENGTH], f"the first {BAD_LENGTH} codes of the {FULL_LENGTH} record, "
                        "one code set to 5").splitlines()
    out_of_range[4] = out_of_range[4][:10] + "5" + out_of_range[4][11:]
    return {
        "ideal_odd.txt": text(odd, f"{DBFS} dBFS sine, {ODD_CYCLES} cycles in {ODD_LENGTH} samples"),
        "ideal_truncated.txt": short,
        "garbled.txt": "\n".join(garbled) + "\n",
        "code_out_of_range.txt": "\n".join(out_of_range) + "\n",
    }


if __name__ == "__main__":
    for name, contents in cases().items():
        (HERE / name).write_text(contents, encoding="ascii")
        print(f"{name}: {len(contents)} bytes")
