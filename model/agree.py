"""Post script of the dc bench: the model's mean code against the transistors'."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import modulator, params  # noqa: E402

FIRST_CYCLE = 19        # the dc bench's window: cycles 19 .. 138
CYCLES = 120
SPAN = 4                # codes


def printed(log, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*([-+0-9.eE]+)\s*$", log)
    if len(found) != 1:
        raise params.SimError(f"dc printed {name} {len(found)} times, not once")
    return float(found[0])


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    log = (run / "run.log").read_text()
    transistors = printed(log, "mean_code")
    dcin = float(os.environ["SIGNOFF_DCIN"])

    # A post script's SIGNOFF_HEADER names a file that sign-off does not write
    # here; the run's own deck holds the same lines above its cells.
    header = Path(os.environ["SIGNOFF_HEADER"])
    if not header.is_file():
        deck = (run / "run.sp").read_text().splitlines()
        cut = next((k for k, line in enumerate(deck) if line.strip() == ".include cells.spice"), None)
        if cut is None:
            raise params.SimError("run.sp has no line '.include cells.spice'")
        header = run / "model" / "header.spice"
        header.parent.mkdir(exist_ok=True)
        header.write_text("\n".join(deck[:cut]) + "\n")

    blocks = params.simulate(run / "model", str(header), os.environ["SIGNOFF_NETLIST"], drift=True)
    p = params.model_params(blocks)
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    model = modulator.dc_mean(p, dcin, FIRST_CYCLE, CYCLES, seed)
    print(f"model_mean_code = {model:.4f}")
    print(f"offset1_uv = {p.offset1 * 1e6:.2f}")
    print(f"diff_pct = {abs(model - transistors) / SPAN * 100:.4f}")


if __name__ == "__main__":
    main()
