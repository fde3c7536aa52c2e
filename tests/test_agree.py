"""The dc post script (model/agree.py) and the model's overload case (model/overload.py)."""

import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import agree, modulator, overload, params  # noqa: E402


def test_printed_reads_one_figure():
    log = "x = 1\nmean_code = 3.4083\nerr_pct = 0.21\n"
    assert agree.printed(log, "mean_code") == 3.4083


@pytest.mark.parametrize("log", ["err_pct = 0.2\n", "mean_code = 3.4\nmean_code = 3.5\n",
                                 "mean_code = three\n", "mean_code =\n"])
def test_printed_fails_on_a_missing_twice_or_garbled_figure(log):
    with pytest.raises(params.SimError):
        agree.printed(log, "mean_code")


def test_dc_window_of_the_ideal_loop():
    # the dc bench's window: cycles 19 .. 138; ideal mean code 2 + 2 dcin
    for dcin in (-0.7, 0.0, 0.7):
        mean = modulator.dc_mean(modulator.IDEAL, dcin, agree.FIRST_CYCLE, agree.CYCLES)
        assert abs(mean - (2 + 2 * dcin)) <= 1 / agree.CYCLES + 1e-12


def test_ideal_loop_recovers_and_holds_to_the_known_range():
    # the ideal loop (no clip): x2 stays inside 0.6 V up to about 0.95 of full scale
    ideal = replace(modulator.IDEAL, vmax1=1.7, vmax2=1.7)
    cycles, over = overload.recovery(ideal, 1.0, seed=0)
    assert over > overload.LIMIT and cycles <= 16
    assert 0.9 <= overload.stable_dc(ideal, 1.0, seed=0) <= 0.97
    assert overload.stable_dc(ideal, -1.0, seed=0) == overload.stable_dc(ideal, 1.0, seed=0)


def test_comparator_offsets_narrow_the_stable_range():
    ideal = replace(modulator.IDEAL, vmax1=1.7, vmax2=1.7)
    shifted = replace(ideal, cmp_offsets=(0.0, 0.0, 0.0, 0.1))
    assert overload.stable_dc(shifted, 1.0, seed=0) < overload.stable_dc(ideal, 1.0, seed=0)
