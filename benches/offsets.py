#!/usr/bin/env python3
"""Untrimmed comparator offsets referred to y, from the quant runs of a mismatch sweep.

Reads every spec/quant/*_sample_*/run.log under the given folder (one mismatch draw a
run), takes th0_mv .. th3_mv, and prints each comparator's offset from its
ideal threshold as mean and sigma over the draws.
"""
import math
import pathlib
import re
import sys

IDEAL_MV = (-675.0, -225.0, 225.0, 675.0)
FIGURE = re.compile(r"^(th[0-3]_mv|meas_failed|sar_bad) = (\S+)\s*$")


def read_run(log):
    """The four trip points of one run; raises on a missing, failed or garbled log."""
    figures = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = [f"th{k}_mv" for k in range(4) if f"th{k}_mv" not in figures]
    if missing or "meas_failed" not in figures or "sar_bad" not in figures:
        raise ValueError(f"{log}: figures missing ({', '.join(missing) or 'meas_failed/sar_bad'})")
    if figures["meas_failed"] != 0 or figures["sar_bad"] != 0:
        raise ValueError(f"{log}: meas_failed = {figures['meas_failed']:g}, sar_bad = {figures['sar_bad']:g}")
    trips = [figures[f"th{k}_mv"] for k in range(4)]
    if not all(math.isfinite(v) for v in trips):
        raise ValueError(f"{log}: trip point not a number")
    return trips


def main(folder, expected):
    logs = sorted(pathlib.Path(folder).glob("spec/quant/*_sample_*/run.log"))
    if expected < 2 or len(logs) != expected:
        sys.exit(f"offsets: {len(logs)} quant logs under {folder}, {expected} expected")
    try:
        runs = [read_run(log) for log in logs]
    except (OSError, ValueError) as err:
        sys.exit(f"offsets: {err}")
    print(f"draws = {len(runs)}")
    for k in range(4):
        offsets = [run[k] - IDEAL_MV[k] for run in runs]
        mean = sum(offsets) / len(offsets)
        sigma = math.sqrt(sum((x - mean) ** 2 for x in offsets) / (len(offsets) - 1))
        print(f"cmp{k}_offset_mean_mv = {mean:.2f}")
        print(f"cmp{k}_offset_sigma_mv = {sigma:.2f}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: offsets.py RUN_FOLDER DRAWS")
    main(sys.argv[1], int(sys.argv[2]))
