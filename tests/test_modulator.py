"""The model of errors and noise (model/modulator.py)."""

import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import dwa, loop, modulator, spectrum  # noqa: E402

IDEAL = modulator.IDEAL
FS, BAND = modulator.FS, modulator.BAND

# Ideal quantization noise in band, 5 levels, OSR 64:
# (LSB^2 / 12) pi^4 / (5 OSR^5) = 3.06e-10 V^2, 17.5 uVrms;
# against 0.601 V amplitude (-3.5 dBFS, 0.181 V^2): 87.7 dB
QUANTIZATION_V2 = loop.LSB ** 2 / 12 * math.pi ** 4 / (5 * modulator.OSR ** 5)
IDEAL_SNDR_DB = 10 * math.log10((0.9 * 10 ** (-3.5 / 20)) ** 2 / 2 / QUANTIZATION_V2)


def in_band_rms(x, low=0.0, high=BAND):
    """rms of x over low < f <= high from its rectangular DFT."""
    spectrum_ = np.fft.rfft(x)
    f = np.arange(spectrum_.size) * FS / x.size
    keep = (f > low) & (f <= high)
    return math.sqrt(2 * np.sum(np.abs(spectrum_[keep]) ** 2) / x.size ** 2)


# THE IDEAL LOOP AND THE POINTER

def test_ideal_params_give_the_codes_of_loop():
    u, _ = modulator.coherent_sine(-3.5)
    run = modulator.simulate(IDEAL, u)
    reference = list(loop.run(u.tolist()))
    assert run.codes.tolist() == [n for n, _, _ in reference]
    assert run.x1.tolist() == [x1 for _, x1, _ in reference]
    assert run.x2.tolist() == [x2 for _, _, x2 in reference]
    for dcin in (-0.7, 0.0, 0.3, 0.7):
        u = [dcin * loop.VREF] * 300
        assert modulator.simulate(IDEAL, u).codes.tolist() == [n for n, _, _ in loop.run(u)]


def test_dwa_rotation_matches_the_pointer():
    u, _ = modulator.coherent_sine(-6.0, length=4096)
    run = modulator.simulate(IDEAL, u)
    pointer = dwa.Pointer()
    pointer.released = dwa.RELEASE_EDGES
    for n, code in enumerate(run.codes):
        if n:
            pointer.clock(dwa.selection(0, run.codes[n - 1]))
        assert run.sel[n] == pointer.sel(dwa.selection(0, code))
        assert run.dout[n] == pointer.dout
    uses = [sum(s >> i & 1 for s in run.sel) for i in range(4)]
    assert max(uses) - min(uses) <= 1


def test_reset_releases_as_the_logic_does():
    run = modulator.simulate(IDEAL, [0.63] * 40, reset_cycles=8)
    mid = dwa.selection(0, 2)
    assert run.codes[:8].tolist() == [2] * 8 and run.sel[:9].tolist() == [mid] * 9
    assert not run.x1[:9].any() and not run.x2[:9].any()
    assert run.dout[:10].tolist() == [2] * 10
    assert run.dout[10:].tolist() == run.codes[9:-1].tolist()
    # cycle 8 decides but the DAC applies code 2: x1 takes b1 (u - 0)
    assert run.x1[9] == pytest.approx(0.5 * 0.63)


def test_dc_mean_over_the_dc_window():
    for dcin in (-0.7, 0.0, 0.7):
        mean = modulator.dc_mean(IDEAL, dcin, 19, 120)
        assert abs(mean - (2 + 2 * dcin)) <= 2 / 120
    with pytest.raises(ValueError, match="before the logic leaves reset"):
        modulator.dc_mean(IDEAL, 0.7, 4, 120)


# ONE STEP WITH KNOWN ANSWERS

def test_dac_levels_and_weights():
    # code 2 with equal weights applies 0 V
    assert modulator.simulate(IDEAL, [0.1, 0.0]).x1[1] == 0.5 * 0.1
    # code 4 selects every unit: v = vref whatever the weights
    unit, weights = modulator.dac_from_caps([0.75 * modulator.CU] + [modulator.CU] * 3)
    assert unit == pytest.approx(0.9375 * modulator.CU) and sum(weights) == pytest.approx(4)
    params = replace(IDEAL, c_dac_unit=unit, dac_weights=weights, cs1=4 * unit)
    run = modulator.simulate(params, [0.89, 0.0])
    assert run.codes[0] == 4
    assert run.x1[1] == pytest.approx(4 * unit / IDEAL.ci1 * (0.89 - 0.9))


def test_finite_gain_leak_and_gain():
    # A = 100, Ci = 3 pF, Cp = 0.3 pF, Cs = DAC = 1.5 pF:
    # D = 3 + 6.3/100 = 3.063 pF, p = 3.033/3.063, g = 3/3.063
    leak, gain = modulator.integrator(1.5e-12, 3e-12, 0.3e-12, 1.5e-12, 40.0)
    assert leak == pytest.approx(3.033 / 3.063)
    assert gain == pytest.approx(3 / 3.063)
    params = replace(IDEAL, gain1_db=40.0, cp1=0.3e-12)
    run = modulator.simulate(params, [0.3, 0.3, 0.3])
    x1 = gain * 0.5 * (0.3 - 0.45)
    assert run.x1[1] == pytest.approx(x1)
    assert run.x1[2] == pytest.approx(leak * x1 + gain * 0.5 * (0.3 - level(run.codes[1])))


def level(code):
    return (code - 2) * loop.LSB


def test_settling_leaves_a_fraction_of_the_step():
    # tau = t / ln 10 leaves a tenth of int1's step: x1 = 0.9 b1 (u - v)
    params = replace(IDEAL, tau1_integrate=IDEAL.t_integrate / math.log(10))
    run = modulator.simulate(params, [0.3, 0.3])
    assert run.x1[1] == pytest.approx(0.9 * 0.5 * (0.3 - 0.45))
    params = replace(IDEAL, tau1_sample=IDEAL.t_sample / math.log(4))
    assert modulator.simulate(params, [0.3, 0.3]).x1[1] == pytest.approx(0.5 * (0.75 * 0.3 - 0.45))


def test_comparator_offset_and_decision_shift_move_the_thresholds():
    # y = u at the first cycle; the comparators start at code 2 (0011)
    assert modulator.simulate(IDEAL, [0.3]).codes[0] == 3
    offset = replace(IDEAL, cmp_offsets=(0.0, 0.0, 0.1, 0.0))
    assert modulator.simulate(offset, [0.3]).codes[0] == 2
    shifted = replace(IDEAL, decision_shift=0.02)
    assert modulator.simulate(shifted, [0.24]).codes[0] == 2     # comparator 2 last low: 0.245
    assert modulator.simulate(IDEAL, [-0.24]).codes[0] == 1
    assert modulator.simulate(shifted, [-0.24]).codes[0] == 2    # comparator 1 last high: -0.245
    assert modulator.simulate(shifted, [-0.25]).codes[0] == 1


def test_swing_clip_holds():
    u, _ = modulator.coherent_sine(-3.5, length=4096)
    free = modulator.simulate(IDEAL, u)
    assert np.max(np.abs(free.x1)) > 0.15 and np.max(np.abs(free.x2)) > 0.15
    clipped = modulator.simulate(replace(IDEAL, vmax1=0.1, vmax2=0.1), u)
    for x in (clipped.x1, clipped.x2):
        assert np.max(np.abs(x)) == pytest.approx(0.1)


# SNDR FIGURES

def test_ideal_sndr_near_the_quantization_figure():
    # 87.7 dB; one 2^14 record scatters by about +-2 dB (86.1 dB here)
    assert IDEAL_SNDR_DB == pytest.approx(87.7, abs=0.05)
    figures = modulator.measure_sine(IDEAL)
    assert figures.sndr_db == pytest.approx(IDEAL_SNDR_DB, abs=2.5)
    assert figures.tone_dbfs == pytest.approx(-3.5, abs=0.05)
    assert figures.sfdr_dbc > 84


def test_small_dac_unit_costs_less_with_dwa():
    # one unit 25 % small: about 12 dB lost with DWA, about 50 dB without
    unit, weights = modulator.dac_from_caps([0.75 * modulator.CU] + [modulator.CU] * 3)
    small = replace(IDEAL, c_dac_unit=unit, dac_weights=weights)
    ideal = modulator.measure_sine(IDEAL).sndr_db
    with_dwa = ideal - modulator.measure_sine(small).sndr_db
    without = ideal - modulator.measure_sine(small, use_dwa=False).sndr_db
    assert 6 < with_dwa < 20
    assert without > 30 and without > with_dwa + 20


def test_finite_gain_of_40_db_costs_more_than_70_db():
    # leaky integrators move the NTF zeros to 1 - eps (eps about 1/A): in band
    # the noise grows by (5/3)(eps1^2 + eps2^2)/(pi/OSR)^2, 0.5 dB at 40 dB and
    # nothing at 70 dB, and the floor below 2.5 kHz turns flat
    length = 2 ** 18
    u, tone = modulator.coherent_sine(-3.5, length)
    figures = {}
    for gain in (40.0, 70.0):
        run = modulator.simulate(replace(IDEAL, gain1_db=gain, gain2_db=gain), u)
        levels = spectrum.levels(run.codes[modulator.LEAD:])
        power = spectrum.power_per_bin(levels)
        low = power[round(500 * length / FS):round(2500 * length / FS) + 1].sum()
        figures[gain] = (spectrum.measure(levels, tone).sndr_db, math.sqrt(low))
    assert figures[70.0][0] - figures[40.0][0] > 0.2
    assert figures[40.0][1] > 3 * figures[70.0][1]


# NOISE TERMS

def test_switch_noise_at_1p5_pf_and_358_k():
    # 8kT/(Cs1 OSR) = 20.3 uVrms; the budget table gives 20.5
    params = replace(IDEAL, temperature_k=358.0)
    at_u, at_x1 = modulator.noise(params, 2 ** 20, seed=0)
    assert in_band_rms(at_u) == pytest.approx(20.5e-6, rel=0.05)
    assert np.std(at_x1) == pytest.approx(math.sqrt(8 * modulator.BOLTZMANN * 358.0 / 250e-15), rel=0.01)
    figures = modulator.measure_sine(params, seed=0, length=2 ** 16)
    assert figures.injected_uvrms["switch_noise"] == pytest.approx(20.3, rel=0.05)


def test_thermal_noise_passes_the_loop_at_unit_gain():
    params = replace(IDEAL, ota_thermal_vrms=200e-6)
    figures = modulator.measure_sine(params, seed=0)
    # the run's in-band noise is the injected sequence's, with 21 uV of quantization beside it
    injected = figures.injected_uvrms["ota_thermal"]
    assert figures.terms_uvrms["ota_thermal"] == pytest.approx(injected, rel=0.03)
    assert injected == pytest.approx(200, rel=0.15)


def test_flicker_sequence_matches_its_request():
    length = 2 ** 19
    x = modulator.flicker(5e-6, length, seed=7)
    assert in_band_rms(x, modulator.FLICKER_EDGE) == pytest.approx(5e-6, rel=0.1)
    # 1/f: equal power in each decade
    low, high = in_band_rms(x, 20, 2000), in_band_rms(x, 200, 20000)
    assert low == pytest.approx(high, rel=0.2)
    assert np.mean(x) == pytest.approx(0, abs=1e-12)


def test_same_seed_same_figures_other_seed_other_noise():
    params = replace(IDEAL, temperature_k=358.0, ota_thermal_vrms=15e-6, flicker_vrms=5e-6)
    first = modulator.measure_sine(params, seed=1)
    assert modulator.measure_sine(params, seed=1) == first
    other = modulator.measure_sine(params, seed=2)
    assert other.sndr_db != first.sndr_db
    assert other.injected_uvrms != first.injected_uvrms
    a, _ = modulator.noise(params, 1000, seed=1)
    b, _ = modulator.noise(params, 1000, seed=2)
    assert not np.allclose(a, b)


def test_each_term_runs_alone():
    params = replace(IDEAL, gain1_db=30.0, gain2_db=30.0)
    figures = modulator.measure_sine(params)
    assert figures.terms_uvrms["finite_gain"] == pytest.approx(figures.noise_uvrms)
    assert figures.terms_uvrms["settling"] == figures.quantization_uvrms
    assert figures.shares_uvrms["finite_gain"] > 15


# BAD PARAMETERS

@pytest.mark.parametrize("change", [
    {"cs1": -1.5e-12},
    {"ci2": 0.0},
    {"cp1": -1e-15},
    {"cq_x1": math.nan},
    {"ci1": math.inf},
    {"gain1_db": math.nan},
    {"gain2_db": -10.0},
    {"temperature_k": -1.0},
    {"tau1_integrate": math.inf},
    {"dac_weights": (1.0, 1.0, 1.0)},
    {"dac_weights": (0.75, 1.0, 1.0, 1.0)},
    {"dac_weights": (2.0, 2.0, 0.0, 0.0)},
    {"cmp_offsets": (0.0, math.inf, 0.0, 0.0)},
    {"vref": "0.9"},
])
def test_bad_parameter_fails(change):
    with pytest.raises(ValueError):
        replace(IDEAL, **change)


def test_bad_input_fails():
    with pytest.raises(ValueError):
        modulator.simulate(IDEAL, [0.0, math.nan])
    with pytest.raises(ValueError):
        modulator.dc_mean(IDEAL, math.inf, 24, 120)


# GAIN THAT FALLS WITH THE SWING, OFFSET, DAC ERROR

def test_flat_swing_table_gives_the_constant_gain():
    u, _ = modulator.coherent_sine(-3.5, length=4096)
    flat = replace(IDEAL, gain1_db=50.0, gain1_swing=((-0.6, 50.0), (0.0, 50.0), (0.6, 50.0)))
    constant = replace(IDEAL, gain1_db=50.0)
    assert np.allclose(modulator.simulate(flat, u).x1, modulator.simulate(constant, u).x1, atol=1e-12)


def test_summing_node_integrates_the_inverse_gain():
    # 1/A from 1e-4 at rest to 3e-4 at +-0.6 V: E(0.6) = 0.6 (1e-4 + 3e-4)/2 = 1.2e-4 V
    start, scale, table = modulator.summing_node(((-0.6, 70.457), (0.0, 80.0), (0.6, 70.457)))
    at = round((0.6 - start) * scale)
    assert table[at] == pytest.approx(1.2e-4, rel=1e-3)
    assert table[round((-0.6 - start) * scale)] == pytest.approx(-1.2e-4, rel=1e-3)
    # held beyond the last point: 1.2e-4 + 0.4 x 3e-4 at 1.0 V
    assert table[round((1.0 - start) * scale)] == pytest.approx(2.4e-4, rel=1e-3)


def test_gain_falling_with_swing_costs_distortion():
    u, tone = modulator.coherent_sine(-3.5, 2 ** 16)
    falling = replace(IDEAL, gain1_db=60.0, gain1_swing=((-0.3, 30.0), (0.0, 60.0), (0.3, 30.0)))
    flat = replace(IDEAL, gain1_db=60.0)
    sndr = {name: spectrum.measure_codes(modulator.simulate(p, u).codes[modulator.LEAD:], tone).sndr_db
            for name, p in (("falling", falling), ("flat", flat))}
    assert sndr["flat"] - sndr["falling"] > 3


def test_offset_moves_the_mean_code():
    # 9 mV at the input is 1 % of full scale: the mean code moves by 0.02
    shifted = replace(IDEAL, offset1=0.009)
    base = modulator.dc_mean(IDEAL, 0.3, 19, 1200)
    assert modulator.dc_mean(shifted, 0.3, 19, 1200) - base == pytest.approx(0.02, abs=2 / 1200)


def test_dac_error_of_a_small_unit():
    unit, weights = modulator.dac_from_caps([0.75 * modulator.CU] + [modulator.CU] * 3)
    params = replace(IDEAL, c_dac_unit=unit, dac_weights=weights)
    run = modulator.simulate(params, [0.0] * 8)
    error = modulator.dac_error(params, run)
    # code 2 selects units 0 and 1 first: (0.8 + 1.0667 - 1.0667 - 1.0667) x 0.225 V
    assert run.codes[0] == 2 and run.sel[0] == 0b0011
    assert error[0] == pytest.approx(0.225 * (weights[0] + weights[1] - weights[2] - weights[3]))
    assert modulator.dac_error(IDEAL, run) == pytest.approx(np.zeros(8))


def test_measure_prints_terms_and_fails_on_a_small_unit():
    params = replace(IDEAL, temperature_k=300.0, ota_thermal_vrms=15e-6, flicker_vrms=10e-6)
    good = modulator.measure(params, seed=3, length=2 ** 16)
    assert good.terms_uvrms["ota_thermal"] == pytest.approx(15, rel=0.15)
    assert good.terms_uvrms["ota1_flicker"] == pytest.approx(10, rel=0.15)
    assert good.terms_uvrms["dac"] < 1e-6
    unit, weights = modulator.dac_from_caps([0.75 * modulator.CU] + [modulator.CU] * 3)
    small = modulator.measure(replace(params, c_dac_unit=unit, dac_weights=weights), seed=3, length=2 ** 16)
    assert good.sndr_db - small.sndr_db > 6
    assert small.terms_uvrms["dac"] > 50


@pytest.mark.parametrize("swing", [((0.0, 60.0),), ((0.3, 60.0), (0.0, 60.0)), ((0.0, 60.0), (0.3, -1.0)),
                                   ((0.0, 60.0), (0.3, math.inf)), ((0.0, 60.0, 1.0), (0.3, 60.0))])
def test_bad_swing_table_fails(swing):
    with pytest.raises(ValueError):
        replace(IDEAL, gain1_swing=swing)
