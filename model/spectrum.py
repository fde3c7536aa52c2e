"""SNDR and SFDR of the modulator's output in its 20 kHz band."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import loop

FS = 2.56e6                     # Hz, sample clock
BAND = 20e3                     # Hz, OSR 64
FULL_SCALE = loop.VREF          # V amplitude differential, 0 dBFS
LSB = loop.LSB                  # V differential between levels
CODES = range(5)                # code 2 = 0 V
MIN_LENGTH = 4096               # samples: 32 bins in the band

# 7-term Blackman-Harris (-180 dB side lobes), periodic form
WINDOW_TERMS = (0.27105140069342, 0.43329793923448, 0.21812299954311, 0.06592544638803,
                0.01081174209837, 0.00077658482522, 0.00001388721735)
LOBE = len(WINDOW_TERMS) - 1    # bins each side of a coherent tone
# whole lobe over its three middle bins, for a tone on a bin: 1.155
SPUR_SCALE = (WINDOW_TERMS[0] ** 2 + sum(a * a for a in WINDOW_TERMS[1:]) / 2) \
    / (WINDOW_TERMS[0] ** 2 + WINDOW_TERMS[1] ** 2 / 2)


@dataclass(frozen=True)
class Spectrum:
    sndr_db: float
    sfdr_dbc: float
    tone_dbfs: float
    noise_vrms: float           # in-band noise and distortion
    spur_hz: float              # centre of the largest in-band spur
    tone_bin: int
    length: int


def levels(codes):
    """Output level of each code, volts differential: v = (code - 2) LSB."""
    array = np.asarray(codes)
    if array.ndim != 1:
        raise ValueError("codes must be a flat sequence")
    if array.size and array.dtype.kind not in "iub":
        if array.dtype.kind != "f" or not np.all(np.isfinite(array)) or np.any(array != np.round(array)):
            raise ValueError("codes must be whole numbers 0..4")
    if array.size and (array.min() < CODES[0] or array.max() > CODES[-1]):
        bad = int(np.flatnonzero((array < CODES[0]) | (array > CODES[-1]))[0])
        raise ValueError(f"code {array[bad]!r} at index {bad} is outside 0..4")
    return (array.astype(float) - 2) * LSB


def read_codes(path):
    """Codes from a text file: digits 0..4, any number a line; '#' starts a comment line."""
    path = Path(path)
    codes = []
    for number, line in enumerate(path.read_text(encoding="ascii").splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        for character in text:
            if character not in "01234":
                raise ValueError(f"{path}:{number}: {character!r} is not a code 0..4")
            codes.append(int(character))
    if not codes:
        raise ValueError(f"{path}: no codes")
    return codes


def window(length):
    """w[n] = sum_m (-1)^m a_m cos(2 pi m n / N), periodic in N.

    In the periodic form a tone on bin k falls exactly on bins k - 6 .. k + 6
    and on no other, so nothing of a -6 dBFS tone leaks under a spur of
    -110 dBc elsewhere.
    """
    phase = 2 * math.pi * np.arange(length) / length
    return sum((-1) ** m * a * np.cos(m * phase) for m, a in enumerate(WINDOW_TERMS))


def power_per_bin(record):
    """One-sided power of each bin, V^2: P_b = 2 |X_b|^2 / (N sum w^2).

    A sine of amplitude A sums to A^2/2 over its lobe, and white noise of
    variance s^2 gives 2 s^2 / N a bin.
    """
    w = window(len(record))
    return 2 * np.abs(np.fft.rfft(record * w)) ** 2 / (len(record) * np.sum(w * w))


def flicker_below(flicker_v2, edge_hz, upper_hz, band=BAND):
    """Power of 1/f noise between edge_hz and upper_hz, from its in-band power
    flicker_v2 over edge_hz .. band: v2 ln(upper/edge) / ln(band/edge)."""
    if flicker_v2 == 0 or upper_hz <= edge_hz:
        return 0.0
    return flicker_v2 * math.log(min(upper_hz, band) / edge_hz) / math.log(band / edge_hz)


def measure(record, tone_hz, fs=FS, band=BAND, flicker_v2=0.0, flicker_edge=10.0):
    """SNDR, SFDR and tone level of a record of levels (volts differential).

    Bins 1 .. kb = floor(band N / fs) are the band. The tone on bin k is the
    sum of its lobe, k - 6 .. k + 6; the DC lobe (bins 1..6) is left out.
    Noise is the sum of the other in-band bins, and each left-out lobe bin
    adds the mean of the counted bins within 7 bins of its lobe, so that a
    white floor reads as its whole in-band power sigma^2 (2 band / fs).

        SNDR = P_tone / P_noise
        SFDR = P_tone / (r max over counted centres b of sum P_(b-1 .. b+1))
        tone_dbfs = 10 log10(P_tone / (FULL_SCALE^2 / 2))

    with r = 1.155 (SPUR_SCALE) the ratio of a whole lobe to its middle three
    bins, so that a spur on a bin reads its whole power; one between bins
    reads up to 0.25 dB low.

    A record that carries 1/f noise of known in-band power flicker_v2 (from
    flicker_edge to band, density v2 / (f ln(band/edge))) has most of it under
    the DC lobe, below (LOBE + 1/2) fs/N: that part is added from the known
    density (flicker_below), and the DC lobe's fill takes the mean of its
    neighbours less their expected share of the 1/f noise, v2 / (b ln(band/edge))
    on bin b.

    The record is taken as it is, never trimmed: its length N >= 4096 must
    hold a whole number k of the tone's cycles, k prime to N (odd for a power
    of two), so that no sample phase repeats. Odd lengths are measured as any
    other; a truncated record that no longer holds whole cycles fails.
    """
    record = np.asarray(record, dtype=float)
    n = record.size
    if record.ndim != 1:
        raise ValueError("record must be a flat sequence")
    if n == 0:
        raise ValueError("record is empty")
    if n < MIN_LENGTH:
        raise ValueError(f"record of {n} samples is shorter than the minimum of {MIN_LENGTH}")
    if not np.all(np.isfinite(record)):
        first = int(np.flatnonzero(~np.isfinite(record))[0])
        raise ValueError(f"record holds a non-finite sample at index {first}")
    for name, value in (("fs", fs), ("band", band)):
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} = {value!r} must be a positive number")
    if not math.isfinite(tone_hz) or tone_hz < 0:
        raise ValueError(f"tone_hz = {tone_hz!r} must be a frequency >= 0")
    if band >= fs / 2:
        raise ValueError(f"band {band} Hz is not below fs/2 = {fs / 2} Hz")
    if not (math.isfinite(flicker_v2) and flicker_v2 >= 0):
        raise ValueError(f"flicker_v2 = {flicker_v2!r} must be a power >= 0")
    if not (math.isfinite(flicker_edge) and 0 < flicker_edge < band):
        raise ValueError(f"flicker_edge = {flicker_edge!r} must lie between 0 and the band's edge")

    cycles = tone_hz * n / fs
    k = round(cycles)
    top = math.floor(band * n / fs + 1e-9)
    if abs(cycles - k) > 1e-6:
        raise ValueError(f"record of {n} samples holds {cycles:.6f} cycles of the tone, "
                         "not a whole number: the tone is not coherent")
    if k - LOBE <= LOBE:
        raise ValueError(f"tone on bin {k} meets the DC lobe (bins 0..{LOBE})")
    if k + LOBE > top:
        raise ValueError(f"tone on bin {k} ({tone_hz:g} Hz) has its lobe outside the band (bins 1..{top})")
    if math.gcd(k, n) != 1:
        raise ValueError(f"{k} cycles in {n} samples share a factor: the cycle count must be prime "
                         "to the length (odd for a power of two)")

    power = power_per_bin(record)
    counted = np.zeros(power.size, dtype=bool)
    counted[LOBE + 1:top + 1] = True
    counted[k - LOBE:k + LOBE + 1] = False
    tone = float(np.sum(power[k - LOBE:k + LOBE + 1]))
    if tone == 0:
        raise ValueError(f"no tone on bin {k}")

    noise = float(np.sum(power[counted]))
    per_bin_flicker = flicker_v2 / math.log(band / flicker_edge)
    for lobe, neighbours, less in ((range(1, LOBE + 1), range(LOBE + 1, 2 * LOBE + 2), per_bin_flicker),
                                   (range(k - LOBE, k + LOBE + 1),
                                    [*range(k - 2 * LOBE - 1, k - LOBE), *range(k + LOBE + 1, k + 2 * LOBE + 2)],
                                    0.0)):
        beside = [b for b in neighbours if counted[b]]
        if not beside:
            raise ValueError(f"no counted bins beside the lobe at bins {lobe[0]}..{lobe[-1]}")
        fill = float(np.mean(power[beside])) - less * float(np.mean([1 / b for b in beside]))
        noise += len(lobe) * max(fill, 0.0)
    noise += flicker_below(flicker_v2, flicker_edge, (LOBE + 0.5) * fs / n, band)
    if noise == 0:
        raise ValueError("no noise in band: the SNDR is unbounded")

    # largest spur: its peak bin and the two beside it, scaled to a whole lobe
    masked = np.where(counted, power, 0.0)
    sums = np.convolve(masked, np.ones(3), mode="same") * SPUR_SCALE
    sums[~counted] = 0.0
    spur_bin = int(np.argmax(sums))
    spur = float(sums[spur_bin])

    return Spectrum(
        sndr_db=10 * math.log10(tone / noise),
        sfdr_dbc=10 * math.log10(tone / spur),
        tone_dbfs=10 * math.log10(tone / (FULL_SCALE ** 2 / 2)),
        noise_vrms=math.sqrt(noise),
        spur_hz=spur_bin * fs / n,
        tone_bin=k,
        length=n,
    )


def measure_codes(codes, tone_hz, fs=FS, band=BAND, flicker_v2=0.0, flicker_edge=10.0):
    """measure() of the levels of a code sequence."""
    return measure(levels(codes), tone_hz, fs, band, flicker_v2, flicker_edge)
