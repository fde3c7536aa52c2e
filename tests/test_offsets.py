import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "offsets.py"


def write_runs(root, trips_list, extra=""):
    for n, trips in enumerate(trips_list, start=1):
        run = root / "spec" / "quant" / f"tt_sample_{n}"
        run.mkdir(parents=True)
        lines = [f"th{k}_mv = {v}" for k, v in enumerate(trips)]
        lines += ["meas_failed = 0", "sar_bad = 0", extra]
        (run / "run.log").write_text("\n".join(lines) + "\n")


def offsets(root, draws):
    done = subprocess.run([sys.executable, str(SCRIPT), str(root), str(draws)],
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return done.returncode, figures


def test_known_mean_and_sigma(tmp_path):
    # comparator 2: offsets +10 and +30 mV, mean 20, sigma 14.14
    write_runs(tmp_path, [(-675, -225, 235, 675), (-675, -225, 255, 671)])
    code, fig = offsets(tmp_path, 2)
    assert code == 0
    assert fig["cmp2_offset_mean_mv"] == pytest.approx(20.0)
    assert fig["cmp2_offset_sigma_mv"] == pytest.approx(14.14, abs=0.01)
    assert fig["cmp3_offset_mean_mv"] == pytest.approx(-2.0)
    assert fig["cmp0_offset_sigma_mv"] == pytest.approx(0.0)


def test_order_of_draws_does_not_matter(tmp_path):
    a, b = (-680, -220, 230, 690), (-660, -240, 226, 670)
    write_runs(tmp_path / "ab", [a, b])
    write_runs(tmp_path / "ba", [b, a])
    assert offsets(tmp_path / "ab", 2)[1] == offsets(tmp_path / "ba", 2)[1]


def test_missing_figure_fails(tmp_path):
    write_runs(tmp_path, [(-675, -225, 225, 675), (-675, -225, 225, 675)])
    log = tmp_path / "spec/quant/tt_sample_2/run.log"
    log.write_text(log.read_text().replace("th1_mv = -225\n", ""))
    assert offsets(tmp_path, 2)[0] != 0


def test_garbled_value_fails(tmp_path):
    write_runs(tmp_path, [(-675, -225, 225, 675), (-675, "nan", 225, 675)])
    assert offsets(tmp_path, 2)[0] != 0


def test_failed_measure_fails(tmp_path):
    write_runs(tmp_path, [(-675, -225, 225, 675), (-675, -225, 225, 675)])
    log = tmp_path / "spec/quant/tt_sample_1/run.log"
    log.write_text(log.read_text().replace("meas_failed = 0", "meas_failed = 1"))
    assert offsets(tmp_path, 2)[0] != 0


def test_wrong_number_of_draws_fails(tmp_path):
    write_runs(tmp_path, [(-675, -225, 225, 675), (-675, -225, 225, 675)])
    assert offsets(tmp_path, 3)[0] != 0
