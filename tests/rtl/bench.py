"""The logic's bench: the DWA RTL in Icarus against the model's pointer.

Writes the vectors (reset with unknown comparator inputs, every pair of
successive codes, a seeded random run, a second reset), compiles
tests/rtl/tb_dwa.sv with rtl/dwa.sv, runs it, and prints the figures of rows
logic_bench (failures) and logic_reset (unknown). Exits non-zero when the
bench can't run or prints no figures.
"""

import os
import random
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from model.dwa import Pointer, selection  # noqa: E402

SEED = 20261223


def thermometer(n):
    """The comparators' word for code n: the n lowest high."""
    return selection(0, n)


def word(rst_n, c, model, unknown=False):
    """One vector: apply c (or X), check sel before the edge and dout after it."""
    if not rst_n:
        model.reset()  # rst_n resets at once, before the edge
    sel = model.sel(0 if unknown else c)
    if rst_n:
        model.clock(0 if unknown else c)
    return (unknown << 13) | (rst_n << 12) | (c << 8) | (sel << 4) | model.dout


def vectors(seed=SEED, random_cycles=4000):
    model, out = Pointer(), []

    def reset_with_unknowns():
        # rst_n low with unknown comparators, then released while the
        # synchroniser still holds the logic in reset, inputs still unknown
        for _ in range(3):
            out.append(word(0, 0, model, unknown=True))
        for _ in range(2):
            out.append(word(1, 0, model, unknown=True))

    reset_with_unknowns()
    for a in range(5):  # every ordered pair of codes, as thermometer words
        for b in range(5):
            out.append(word(1, thermometer(a), model))
            out.append(word(1, thermometer(b), model))
    rng = random.Random(seed)
    for _ in range(random_cycles):  # any 4-bit word: bubbles too
        out.append(word(1, rng.randrange(16), model))
    reset_with_unknowns()
    for _ in range(200):
        out.append(word(1, thermometer(rng.randrange(5)), model))
    return out


def run(rtl_dir, folder):
    folder = Path(folder)
    (folder / "vectors.hex").write_text("".join(f"{v:04x}\n" for v in vectors()))
    binary = folder / "tb_dwa.vvp"
    sources = [str(ROOT / "tests/rtl/tb_dwa.sv"), str(Path(rtl_dir) / "dwa.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *sources], check=True)
    done = subprocess.run(["vvp", "-n", str(binary), f"+vectors={folder / 'vectors.hex'}"],
                          capture_output=True, text=True, check=True)
    figures = dict(re.findall(r"(?m)^(vectors|failures|unknown) = (\d+)$", done.stdout))
    if "ERROR" in done.stdout or set(figures) != {"vectors", "failures", "unknown"}:
        raise RuntimeError(f"the logic bench printed no figures:\n{done.stdout}")
    return {name: int(value) for name, value in figures.items()}, done.stdout


def main():
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="dwa_bench_")
    figures, text = run(ROOT / "rtl", folder)
    print("\n".join(line for line in text.splitlines() if line.startswith("mismatch")))
    for name in ("vectors", "failures", "unknown"):
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    main()
