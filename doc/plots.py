"""The datasheet's plots: the sign-off bench `datasheet` at one corner."""

import math
import os
import re
import sys
import tomllib
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import modulator, overload, params, spectrum  # noqa: E402
from model.bench import SFDR_LENGTH, SNDR_LENGTH  # noqa: E402

DOC = ROOT / "doc"
SIZE = (6.4, 4.0)               # inches at 100 dpi: 640 x 400
SWEEP_LENGTH = 2 ** 16
AMPLITUDES = (*range(-80, -10, 5), *range(-10, -6), *np.arange(-6.0, 0.01, 0.5))
SETTLE_TOLERANCE = 0.5          # mV, as benches/settle_int1.sp judges it


def save(figure, name):
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=100)
    plt.close(figure)


def finite(name, value):
    if not math.isfinite(value):
        raise params.SimError(f"{name} is {value}")
    return value


# ---------------------------------------------------------------- SPECTRUM

def spectrum_plot(p, seed, corner):
    """The record of the sign-off SNDR, as measured there."""
    u, tone_hz = modulator.coherent_sine(modulator.SNDR_DBFS, SNDR_LENGTH)
    codes = modulator.simulate(p, u, seed).codes[modulator.LEAD:]
    result = spectrum.measure_codes(codes, tone_hz, flicker_v2=p.flicker_vrms ** 2)
    power = spectrum.power_per_bin(spectrum.levels(codes))
    f = np.arange(power.size) * spectrum.FS / SNDR_LENGTH
    dbfs = 10 * np.log10(np.maximum(power, 1e-30) / (spectrum.FULL_SCALE ** 2 / 2))

    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(f[1:], dbfs[1:], lw=0.5, color="C0",
                  label=f"SNDR {result.sndr_db:.1f} dB, tone {result.tone_dbfs:.1f} dBFS")
    axes.axvline(spectrum.BAND, color="C3", ls="--", lw=1, label="20 kHz band edge")
    axes.set_xlim(10, spectrum.FS / 2)
    axes.set_ylim(-180, 0)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel(f"power (dBFS in {spectrum.FS / SNDR_LENGTH:.2f} Hz bins)")
    axes.set_title(f"Model output spectrum, {corner}, {modulator.SNDR_DBFS} dBFS, {SNDR_LENGTH} samples")
    axes.grid(True, which="major", lw=0.3)
    axes.legend(loc="upper left")
    save(figure, "spectrum.png")
    return finite("sndr_db", result.sndr_db)


# ---------------------------------------------------------------- SNDR AGAINST AMPLITUDE

def amplitude_plot(p, seed, corner):
    flicker_v2 = p.flicker_vrms ** 2
    sndr = []
    for dbfs in AMPLITUDES:
        u, tone_hz = modulator.coherent_sine(float(dbfs), SWEEP_LENGTH)
        codes = modulator.simulate(p, u, seed).codes[modulator.LEAD:]
        sndr.append(finite(f"sndr at {dbfs} dBFS",
                           spectrum.measure_codes(codes, tone_hz, flicker_v2=flicker_v2).sndr_db))
    stable = finite("stable_sine_dbfs", overload.stable_sine(p, seed))

    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(AMPLITUDES, sndr, "o-", ms=3, color="C0", label="SNDR")
    axes.axvline(stable, color="C3", lw=1)
    axes.annotate("", (AMPLITUDES[0], 91), (stable, 91),
                  arrowprops={"arrowstyle": "<->", "color": "C3", "lw": 1})
    axes.text((AMPLITUDES[0] + stable) / 2, 93, f"stable range, to {stable:.2f} dBFS "
              f"(|x1|, |x2| within {overload.LIMIT} V)", ha="center", color="C3")
    axes.set_xlim(-82, 0.5)
    axes.set_ylim(-5, 100)
    axes.set_xlabel("input amplitude (dBFS, 0 dBFS = 0.9 V differential)")
    axes.set_ylabel("SNDR (dB, 20 kHz band)")
    axes.set_title(f"Model SNDR against amplitude, {corner}, {SWEEP_LENGTH} samples a point")
    axes.grid(True, lw=0.3)
    axes.legend(loc="lower right")
    save(figure, "sndr_amplitude.png")
    return stable


# ---------------------------------------------------------------- OTA1 OPEN LOOP

def ota1_plot(blocks, workdir, corner):
    """ota1's gain A = -vo/vs from the model's ac run (params.ota), and the crossing
    of A beta that sets tau1. No phase margin is marked: -vo/vs holds the
    feedforward through Ci1, and the loop's margin is the ota1_ac bench's."""
    f, vo, vs, _ = params.read_ac(workdir / "ota1_ac.dat")
    f = np.array(f)
    gain = -np.array(vo) / np.array(vs)
    beta = blocks["ota1"]["beta"]
    fc = finite("ota1_fc_hz", blocks["ota1"]["fc_hz"])
    phase = np.degrees(np.unwrap(np.angle(gain)))

    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    top.semilogx(f, 20 * np.log10(np.abs(gain)), color="C0", label="|A|")
    top.axhline(-20 * math.log10(beta), color="C2", ls="--", lw=1, label=f"1/beta ({1 / beta:.2f})")
    top.axvline(fc, color="C3", ls=":", lw=1,
                label=f"|A beta| = 1 at {fc / 1e6:.1f} MHz (tau1 {blocks['ota1']['tau_s'] * 1e9:.1f} ns)")
    top.set_ylabel("gain (dB)")
    top.set_title(f"ota1 open loop in int1's phase-2 network, {corner}, extracted layout")
    bottom.legend(*top.get_legend_handles_labels(), loc="lower left", fontsize="small")
    bottom.semilogx(f, phase, color="C0")
    bottom.axvline(fc, color="C3", ls=":", lw=1)
    bottom.set_ylim(-200, 20)
    bottom.set_ylabel("phase of A (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.set_xlim(f[0], f[-1])
    for axes in (top, bottom):
        axes.grid(True, which="major", lw=0.3)
    save(figure, "ota1_gain_phase.png")
    return fc


# ---------------------------------------------------------------- NOISE BREAKDOWN

def noise_plot(p, seed, corner):
    """The sign-off figures of modulator.measure, and the ideal loop on the same record."""
    measured = modulator.measure(p, seed, SNDR_LENGTH, SFDR_LENGTH)
    u, tone_hz = modulator.coherent_sine(modulator.SNDR_DBFS, SNDR_LENGTH)
    ideal = modulator.simulate(modulator.IDEAL, u, seed).codes[modulator.LEAD:]
    terms = measured.terms_uvrms
    bars = (
        ("quantization\n(ideal loop)", spectrum.measure_codes(ideal, tone_hz).noise_vrms * 1e6),
        ("switches\n8kT/Cs", terms["switch_noise"]),
        ("ota1 thermal\nestimate from .noise", terms["ota_thermal"]),
        ("ota1 flicker\nestimate from .noise", terms["ota1_flicker"]),
        ("DAC mismatch\nafter DWA", terms["dac"]),
        ("total of\nthe run", measured.noise_uvrms),
    )
    for name, value in bars:
        finite(name.replace("\n", " "), value)

    figure, axes = plt.subplots(figsize=SIZE)
    y = np.arange(len(bars))[::-1]
    colors = ["C0", "C1", "C1", "C1", "C2", "C7"]
    axes.barh(y, [v for _, v in bars], color=colors)
    for k, (_, value) in zip(y, bars):
        axes.text(value, k, f" {value:.1f}", va="center")
    axes.set_yticks(y, [name for name, _ in bars], fontsize="small")
    axes.set_xlim(0, 1.18 * max(v for _, v in bars))
    axes.set_xlabel("in-band noise referred to the input (uVrms, 20 kHz band)")
    axes.set_title(f"Model noise terms, {corner}, {modulator.SNDR_DBFS} dBFS (SNDR {measured.sndr_db:.1f} dB)")
    axes.grid(True, axis="x", lw=0.3)
    save(figure, "noise_breakdown.png")
    return measured


# ---------------------------------------------------------------- INT1 SETTLING

def settle_plot(run):
    """x1 of the settle bench (int1.toml, extracted int1) over its timed phase 2."""
    data = np.loadtxt(run / "settle_x1.dat", ndmin=2)
    if data.shape[0] < 100 or data.shape[1] != 2:
        raise params.SimError(f"{run / 'settle_x1.dat'}: not a waveform of time and x1")
    log = (run / "run.log").read_text()
    t_ns, x1end = params.value(log, "t_ns"), params.value(log, "x1end")
    title = re.match(r"\* run at (\w+),", (run / "run.sp").read_text())
    if not title:
        raise params.SimError(f"{run / 'run.sp'}: no corner on its title line")
    corner = title.group(1)
    limits = tomllib.loads((ROOT / "signoff" / "int1.limits.toml").read_text())
    limit = next(row["max"] for row in limits["spec"] if row["name"] == "int1_settle")
    ns, x1 = data[:, 0], data[:, 1]
    error_mv = np.maximum(np.abs(x1 - x1end) * 1e3, 1e-4)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    top.plot(ns, x1, color="C0")
    top.set_ylabel("x1 (V differential)")
    top.set_title(f"int1 step in phase 2, {corner}, extracted layout: "
                  f"{t_ns:.1f} ns to {SETTLE_TOLERANCE} mV")
    bottom.semilogy(ns, error_mv, color="C0", lw=0.8)
    bottom.axhline(SETTLE_TOLERANCE, color="C2", ls="--", lw=1, label=f"{SETTLE_TOLERANCE} mV")
    bottom.axvline(t_ns, color="C0", ls=":", lw=1, label=f"settled, {t_ns:.1f} ns")
    bottom.axvline(limit, color="C3", ls="--", lw=1, label=f"limit {limit} ns")
    bottom.set_ylim(1e-3, 1e3)
    bottom.set_ylabel("|x1 - final| (mV)")
    bottom.set_xlabel("time from phase 2 rising (ns)")
    bottom.set_xlim(ns[0], 300)
    bottom.legend(loc="upper right", fontsize="small")
    for axes in (top, bottom):
        axes.grid(True, lw=0.3)
    save(figure, "int1_settling.png")
    return t_ns


def main():
    # the settle run's folder, e.g. build/plots/settle/spec/settle/tt (make datasheet)
    settle_run = os.environ.get("SETTLE_RUN")
    if not settle_run:
        raise params.SimError("SETTLE_RUN must name the int1 settle run's folder")
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    corner = os.environ["SIGNOFF_CORNER"]
    workdir = Path(os.environ["SIGNOFF_DIR"])

    figures = {"settle_t_ns": settle_plot(Path(settle_run))}
    blocks = params.simulate(limits=True)
    p = params.model_params(blocks)
    figures["sndr_db"] = spectrum_plot(p, seed, corner)
    figures["stable_sine_dbfs"] = amplitude_plot(p, seed, corner)
    figures["ota1_fc_mhz"] = ota1_plot(blocks, workdir, corner) / 1e6
    figures["noise_uvrms"] = noise_plot(p, seed, corner).noise_uvrms
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
