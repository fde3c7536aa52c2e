"""SNDR and spur code (model/spectrum.py) on signals with known answers."""

import importlib.util
import json
import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import bench as BENCH, loop, modulator, spectrum  # noqa: E402

CASES = ROOT / "tests" / "cases"
FS, BAND = spectrum.FS, spectrum.BAND
LONG = 2 ** 20                  # white-noise records


def load_generator():
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


GENERATOR = load_generator()


def sine(amplitude, cycles, length, phase=0.3):
    return amplitude * np.sin(2 * math.pi * cycles * np.arange(length) / length + phase)


def white(sigma, length, seed):
    """White Gaussian noise scaled so that its in-band power (rectangular DFT,
    bins 1 .. BAND length / FS) is exactly sigma^2 (2 BAND / FS)."""
    noise = np.random.default_rng(seed).normal(0, sigma, length)
    spectrum_ = np.fft.rfft(noise)
    top = math.floor(BAND * length / FS)
    in_band = 2 * np.sum(np.abs(spectrum_[1:top + 1]) ** 2) / length ** 2
    return noise * math.sqrt(sigma ** 2 * 2 * top / length / in_band)


def analytic_sndr(amplitude, sigma):
    # white noise of variance sigma^2 puts sigma^2 (2 BAND / FS) in band
    return 10 * math.log10(amplitude ** 2 / 2 / (sigma ** 2 * 2 * BAND / FS))


# KNOWN SINES AND NOISE

@pytest.mark.parametrize("length, cycles, dbfs, sigma, seed", [
    (LONG, 4099, -6.0, 1e-4, 1),
    (LONG, 4099, -20.0, 3e-5, 2),
    (LONG - 1, 4099, -3.5, 1e-4, 3),        # odd length: 3 5^2 11 31 41
])
def test_sine_in_white_noise(length, cycles, dbfs, sigma, seed):
    amplitude = 0.9 * 10 ** (dbfs / 20)
    record = sine(amplitude, cycles, length) + white(sigma, length, seed)
    result = spectrum.measure(record, cycles * FS / length)
    assert result.sndr_db == pytest.approx(analytic_sndr(amplitude, sigma), abs=0.2)
    assert result.tone_dbfs == pytest.approx(dbfs, abs=0.01)
    assert result.noise_vrms == pytest.approx(sigma * math.sqrt(2 * BAND / FS), rel=0.03)


def test_factor_of_two_in_amplitude_is_6_db():
    noise = white(1e-4, LONG, 4)
    low = spectrum.measure(sine(0.225, 4099, LONG) + noise, 4099 * FS / LONG)
    high = spectrum.measure(sine(0.45, 4099, LONG) + noise, 4099 * FS / LONG)
    assert high.sndr_db - low.sndr_db == pytest.approx(6.02, abs=0.01)
    assert low.tone_dbfs == pytest.approx(-12.04, abs=0.01)
    assert high.tone_dbfs == pytest.approx(-6.02, abs=0.01)


# SPURS

def test_known_harmonic_gives_sfdr():
    length, cycles = 2 ** 14, 41
    record = sine(0.45, cycles, length) + sine(0.45 * 10 ** (-95 / 20), 3 * cycles, length, 1.1)
    record += np.random.default_rng(5).normal(0, 1e-7, length)
    result = spectrum.measure(record, cycles * FS / length)
    assert result.sfdr_dbc == pytest.approx(95.0, abs=0.2)
    assert result.spur_hz == pytest.approx(3 * cycles * FS / length)


def test_spur_at_minus_120_dbc_is_measurable_beside_a_minus_6_dbfs_tone():
    length, cycles = 2 ** 14, 41
    record = sine(0.45, cycles, length) + sine(0.45 * 1e-6, 60, length)
    result = spectrum.measure(record, cycles * FS / length)
    assert result.sfdr_dbc == pytest.approx(120.0, abs=0.2)
    assert result.spur_hz == pytest.approx(60 * FS / length)


@pytest.mark.parametrize("first, second", [(-90.0, -100.0), (-100.0, -90.0)])
def test_worst_of_two_spurs_is_picked_in_either_order(first, second):
    length, cycles = 2 ** 14, 41
    record = (sine(0.45, cycles, length) + sine(0.45 * 10 ** (first / 20), 70, length)
              + sine(0.45 * 10 ** (second / 20), 100, length))
    result = spectrum.measure(record, cycles * FS / length)
    assert result.sfdr_dbc == pytest.approx(90.0, abs=0.2)
    assert result.spur_hz == pytest.approx((70 if first > second else 100) * FS / length)


# CODES AND BITSTREAM FILES

def ideal_codes(length, cycles, dbfs=-6.0):
    u = sine(0.9 * 10 ** (dbfs / 20), cycles, length, 0.0)
    return [n for n, _, _ in loop.run(u.tolist())]


def test_swapped_polarity_gives_the_same_figures():
    codes = np.array(ideal_codes(2 ** 14, 41))
    straight = spectrum.measure_codes(codes, 41 * FS / 2 ** 14)
    swapped = spectrum.measure_codes(4 - codes, 41 * FS / 2 ** 14)
    for name in ("sndr_db", "sfdr_dbc", "tone_dbfs", "noise_vrms", "spur_hz"):
        assert getattr(swapped, name) == pytest.approx(getattr(straight, name), rel=1e-9)


def test_levels_of_codes():
    assert spectrum.levels([0, 1, 2, 3, 4]).tolist() == [-0.9, -0.45, 0.0, 0.45, 0.9]


def test_case_files_are_as_the_generator_writes_them():
    for name, contents in GENERATOR.cases().items():
        assert (CASES / name).read_text(encoding="ascii") == contents, name


def test_odd_length_bitstream_file():
    codes = spectrum.read_codes(CASES / "ideal_odd.txt")
    length, cycles = GENERATOR.ODD_LENGTH, GENERATOR.ODD_CYCLES
    assert length % 2 == 1 and codes == ideal_codes(length, cycles)
    result = spectrum.measure_codes(codes, GENERATOR.tone_hz(length, cycles))
    assert result.length == length and result.tone_bin == cycles
    # STF = 1: the tone comes out at its input level
    assert result.tone_dbfs == pytest.approx(GENERATOR.DBFS, abs=0.05)
    assert 70 < result.sndr_db < 95


def test_truncated_bitstream_fails_plainly():
    codes = spectrum.read_codes(CASES / "ideal_truncated.txt")
    assert len(codes) == GENERATOR.TRUNCATED_LENGTH >= spectrum.MIN_LENGTH
    tone = GENERATOR.tone_hz(GENERATOR.FULL_LENGTH, GENERATOR.FULL_CYCLES)
    with pytest.raises(ValueError, match="not a whole number"):
        spectrum.measure_codes(codes, tone)
    with pytest.raises(ValueError, match="shorter than the minimum"):
        spectrum.measure_codes(codes[:spectrum.MIN_LENGTH - 1], tone)


def test_whole_record_of_the_truncated_case_measures():
    codes = ideal_codes(GENERATOR.FULL_LENGTH, GENERATOR.FULL_CYCLES)
    assert spectrum.read_codes(CASES / "ideal_truncated.txt") == codes[:GENERATOR.TRUNCATED_LENGTH]
    result = spectrum.measure_codes(codes, GENERATOR.tone_hz(GENERATOR.FULL_LENGTH, GENERATOR.FULL_CYCLES))
    assert result.tone_dbfs == pytest.approx(GENERATOR.DBFS, abs=0.05)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        spectrum.read_codes(tmp_path / "absent.txt")


@pytest.mark.parametrize("name, message", [
    ("garbled.txt", r"garbled.txt:4: 'x' is not a code"),
    ("code_out_of_range.txt", r"code_out_of_range.txt:5: '5' is not a code"),
])
def test_garbled_file_fails(name, message):
    with pytest.raises(ValueError, match=message):
        spectrum.read_codes(CASES / name)


def test_file_without_codes_fails(tmp_path):
    (tmp_path / "empty.txt").write_text("# nothing\n\n")
    with pytest.raises(ValueError, match="no codes"):
        spectrum.read_codes(tmp_path / "empty.txt")
    (tmp_path / "binary.txt").write_bytes(b"\x00\xff\xfe23")
    with pytest.raises(ValueError):
        spectrum.read_codes(tmp_path / "binary.txt")


# RECORDS THAT MUST FAIL

TONE = 41 * FS / 2 ** 14


@pytest.mark.parametrize("record, message", [
    ([], "empty"),
    (np.zeros(spectrum.MIN_LENGTH - 1), "shorter than the minimum"),
    (np.append(sine(0.45, 41, 2 ** 14 - 1), np.nan), "non-finite"),
    (np.append(sine(0.45, 41, 2 ** 14 - 1), np.inf), "non-finite"),
])
def test_bad_record_fails(record, message):
    with pytest.raises(ValueError, match=message):
        spectrum.measure(record, TONE)


@pytest.mark.parametrize("codes, message", [
    ([2] * 4095 + [5], "outside 0..4"),
    ([2] * 4095 + [-1], "outside 0..4"),
    ([2.0] * 4095 + [2.5], "whole numbers"),
])
def test_bad_codes_fail(codes, message):
    with pytest.raises(ValueError, match=message):
        spectrum.measure_codes(codes, TONE)


@pytest.mark.parametrize("cycles, message", [
    (0, "DC lobe"),
    (5, "DC lobe"),
    (125, "outside the band"),
    (301, "outside the band"),
    (41.5, "not a whole number"),
    (40, "share a factor"),
])
def test_bad_tone_fails(cycles, message):
    record = sine(0.45, cycles, 2 ** 14)
    with pytest.raises(ValueError, match=message):
        spectrum.measure(record, cycles * FS / 2 ** 14 if cycles else 0.0)


# KNOWN NOISE (tests/cases/noise_cases.json)

NOISE_CASES = json.loads((CASES / "noise_cases.json").read_text())


@pytest.mark.parametrize("length", NOISE_CASES["flicker"]["lengths"])
def test_flicker_of_known_level_reads_within_tolerance(length):
    case = NOISE_CASES["flicker"]
    u, tone = modulator.coherent_sine(-3.5, length, lead=0)
    read, lost = [], []
    for seed in case["seeds"]:
        record = u + modulator.flicker(case["vrms"], length, seed)
        read.append(spectrum.measure(record, tone, flicker_v2=case["vrms"] ** 2,
                                     flicker_edge=case["edge_hz"]).noise_vrms)
        lost.append(spectrum.measure(record, tone).noise_vrms)
    assert math.sqrt(np.mean(np.square(read))) == pytest.approx(case["vrms"], rel=case["tolerance"])
    # without its known density, the part under the DC lobe is lost: 21 % of
    # the rms at 2^16 samples, 5 % at 2^18
    assert math.sqrt(np.mean(np.square(lost))) < 0.97 * case["vrms"]


def test_flicker_below_the_lobe_follows_its_density():
    # 1/f: equal power a decade; 10 Hz .. 20 kHz is 3.3 decades
    assert spectrum.flicker_below(1.0, 10.0, 100.0) == pytest.approx(1 / math.log10(2000))
    assert spectrum.flicker_below(1.0, 10.0, 5.0) == 0.0
    assert spectrum.flicker_below(0.0, 10.0, 100.0) == 0.0


@pytest.mark.parametrize("flicker_v2, edge", [(-1e-10, 10.0), (math.nan, 10.0), (1e-10, 0.0), (1e-10, 3e4)])
def test_bad_flicker_fails(flicker_v2, edge):
    record = sine(0.45, 41, 2 ** 14)
    with pytest.raises(ValueError, match="flicker"):
        spectrum.measure(record, TONE, flicker_v2=flicker_v2, flicker_edge=edge)


def test_sndr_seed_scatter_of_the_model():
    case = NOISE_CASES["sndr_scatter"]
    params = replace(modulator.IDEAL, **case["params"])
    u, tone = modulator.coherent_sine(-3.5, BENCH.SNDR_LENGTH)
    sndr = []
    for seed in range(case["seeds"]):
        run = modulator.simulate(params, u, seed)
        sndr.append(spectrum.measure_codes(run.codes[modulator.LEAD:], tone,
                                           flicker_v2=params.flicker_vrms ** 2).sndr_db)
    assert np.std(sndr) <= case["max_sd_db"]
    assert 78 < np.mean(sndr) < 86
