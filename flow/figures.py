import json
import math
import re
import sys
from pathlib import Path

work = Path(sys.argv[1])
results = work / "orfs/results/sky130hd/dwa/base"
logs = work / "orfs/logs/sky130hd/dwa/base"
line = re.compile(r"^(\w+) = (\S+)$")


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def read_slacks(corner):
    path = work / f"sta/{corner}.txt"
    if not path.is_file():
        fail(f"no slack report {path}")
    values = {}
    for text in path.read_text().splitlines():
        match = line.match(text)
        if not match:
            fail(f"unparsed line in {path}: {text!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            fail(f"unparsed value in {path}: {text!r}")
        # OpenSTA reports an unconstrained check as a huge slack.
        if not math.isfinite(value) or abs(value) > 1e6:
            fail(f"no constrained path for {match.group(1)} at {corner}")
        values[match.group(1)] = value
    if set(values) != {"setup_ns", "hold_ns"}:
        fail(f"{path} gives {sorted(values)}, not setup_ns and hold_ns")
    return values


corners = {corner: read_slacks(corner) for corner in ("slow", "fast")}

metrics_path = logs / "5_2_route.json"
if not metrics_path.is_file():
    fail(f"no detailed-routing metrics {metrics_path}")
metrics = json.loads(metrics_path.read_text())
violations = metrics.get("detailedroute__route__drc_errors")
if not isinstance(violations, int):
    fail(f"no routing DRC count in {metrics_path}")

for corner, values in corners.items():
    print(f"{corner}: setup {values['setup_ns']:.3f} ns, hold {values['hold_ns']:.3f} ns",
          file=sys.stderr)
print(f"setup_ns = {min(v['setup_ns'] for v in corners.values()):.3f}")
print(f"hold_ns = {min(v['hold_ns'] for v in corners.values()):.3f}")
print(f"violations = {violations}")
