"""The ideal loop of the architecture (model/loop.py)."""

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import loop  # noqa: E402

WINDOW = slice(32, 152)  # the dc bench's window: cycles 32 .. 151


def window(u):
    return list(loop.run(u))[WINDOW]


def test_mean_code_follows_the_input():
    # ideal mean code = 2 + 2 u / 0.9 V (architecture, section Loop)
    for dcin in (-0.7, -0.3, 0.0, 0.3, 0.7):
        u = dcin * loop.VREF
        codes = [n for n, _, _ in window([u] * 160)]
        mean = sum(codes) / len(codes)
        assert abs(mean - (2 + 2 * u / loop.VREF)) <= 1 / len(codes) + 1e-12


def test_dc_at_70_percent_uses_two_adjacent_codes():
    # a DC input settles into a limit cycle of the two codes around it:
    # 3 and 4 at +70 %, 0 and 1 at -70 %; code 2 does not occur
    for dcin, used in ((0.7, {3, 4}), (-0.7, {0, 1})):
        u = dcin * loop.VREF
        assert {n for n, _, _ in window([u] * 160)} == used


def test_swings_match_the_architecture():
    # 0.09 V on both integrators at +-70 % DC (architecture, section Loop)
    for dcin in (0.7, -0.7):
        r = window([dcin * loop.VREF] * 160)
        assert math.isclose(max(abs(x1) for _, x1, _ in r), 0.09, abs_tol=1e-3)
        assert math.isclose(max(abs(x2) for _, _, x2 in r), 0.09, abs_tol=1e-3)


def test_sine_uses_all_five_codes():
    # the sine bench's input: -3.5 dBFS at 10 kHz, 2.56 MHz clock, one period
    amp = 0.601
    u = [amp * math.sin(2 * math.pi * 10e3 * k / 2.56e6) for k in range(288)]
    assert {n for n, _, _ in list(loop.run(u))[32:]} == {0, 1, 2, 3, 4}
