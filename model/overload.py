"""Overload on the model: recovery from full-scale DC, and the stable input range."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import loop, modulator, params  # noqa: E402

LIMIT = 0.6             # V differential, either integrator
RESET = 3               # cycles with RST_N low, as in dc
OVER = 50               # cycles at full scale
AFTER = 24              # cycles at 0 after the step
SETTLE = 200            # cycles before the stable range is judged
HOLD = 4000             # cycles judged
DC_STEPS = np.arange(0.80, 1.0001, 0.005)      # of full scale
SINE_STEPS = np.arange(-6.0, 0.001, 0.25)      # dBFS


def peak(run, start):
    return max(np.max(np.abs(run.x1[start:])), np.max(np.abs(run.x2[start:])))


def recovery(p, sign, seed):
    """Cycles after the step to 0 until |x1| and |x2| stay inside LIMIT (AFTER + 1 if never)."""
    start = RESET + OVER + 2
    u = np.concatenate((np.full(start, sign * loop.VREF), np.zeros(AFTER)))
    run = modulator.simulate(p, u, seed, reset_cycles=RESET)
    inside = np.maximum(np.abs(run.x1[start:]), np.abs(run.x2[start:])) <= LIMIT
    outside = np.flatnonzero(~inside)
    return (0 if outside.size == 0 else int(outside[-1]) + 1), peak(run, RESET)


def stable_dc(p, sign, seed):
    """Largest DC input (fraction of full scale) up to which every step keeps both integrators inside LIMIT."""
    best = 0.0
    for dcin in DC_STEPS:
        run = modulator.simulate(p, np.full(SETTLE + HOLD, sign * dcin * loop.VREF), seed)
        if peak(run, SETTLE) > LIMIT:
            break
        best = dcin
    return best


def stable_sine(p, seed):
    """Largest sine (dBFS, 6.5 kHz) up to which every step keeps both integrators inside LIMIT."""
    best = -np.inf
    for dbfs in SINE_STEPS:
        u, _ = modulator.coherent_sine(dbfs, HOLD, SETTLE)
        if peak(modulator.simulate(p, u, seed), SETTLE) > LIMIT:
            break
        best = dbfs
    return best


def main():
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    p = params.model_params(params.simulate(limits=True))
    up, over_up = recovery(p, 1.0, seed)
    down, over_down = recovery(p, -1.0, seed)
    figures = {
        "recover_pos_cycles": up,
        "recover_neg_cycles": down,
        "swing_over_v": max(over_up, over_down),
        "stable_pos_pct": stable_dc(p, 1.0, seed) * 100,
        "stable_neg_pct": stable_dc(p, -1.0, seed) * 100,
        "stable_sine_dbfs": stable_sine(p, seed),
        "vmax1_v": p.vmax1,
        "cmp_offset_mv": max(abs(v) for v in p.cmp_offsets) * 1e3,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
