"""The sign-off bench `model`: one mismatch draw at one corner."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import modulator, params  # noqa: E402

SNDR_LENGTH = 2 ** 18   # seed scatter of the SNDR estimate 0.14 dB (tt, 20 seeds)
SFDR_LENGTH = 2 ** 16


def main():
    # the noise seed is the mismatch seed
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    blocks = params.simulate()
    p = params.model_params(blocks)
    result = modulator.measure(p, seed, SNDR_LENGTH, SFDR_LENGTH)
    figures = {
        "sndr_db": result.sndr_db,
        "sfdr_dbc": result.sfdr_dbc,
        "tone_dbfs": result.tone_dbfs,
        "noise_uvrms": result.noise_uvrms,
        "switch_uvrms": result.terms_uvrms["switch_noise"],
        "thermal_uvrms": result.terms_uvrms["ota_thermal"],
        "flicker_uvrms": result.terms_uvrms["ota1_flicker"],
        "dac_uvrms": result.terms_uvrms["dac"],
        "gain1_db": min(db for _, db in p.gain1_swing),
        "gain2_db": p.gain2_db,
        "tau1_ns": p.tau1_integrate * 1e9,
        "dac_spread_pct": (max(p.dac_weights) - min(p.dac_weights)) * 100,
        "cmp_offset_mv": max(abs(v) for v in p.cmp_offsets) * 1e3,
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise params.SimError(f"{name} is {value}")
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
