"""The model's DWA pointer and the logic bench around it."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import dwa  # noqa: E402
sys.path.insert(0, str(ROOT / "tests" / "rtl"))
import bench  # noqa: E402


def test_selection_wraps_from_the_pointer():
    assert dwa.selection(0, 2) == 0b0011
    assert dwa.selection(3, 2) == 0b1001  # units 3 and 0, not 3 and 4
    assert dwa.selection(2, 3) == 0b1101
    assert dwa.selection(1, 0) == 0
    assert dwa.selection(1, 4) == 0b1111


def test_popcount_counts_bubbles():
    assert dwa.popcount(0b0111) == 3
    assert dwa.popcount(0b0101) == 2  # a bubble counts by the number high
    with pytest.raises(ValueError):
        dwa.popcount(16)


def test_pointer_rotates_by_n_after_release():
    p = dwa.Pointer()
    assert p.sel(0b1111) == 0b0011  # in reset: code 2 whatever c is
    p.clock(0b1111)
    p.clock(0b1111)  # the second edge releases the logic
    assert p.ptr == 0 and p.dout == 2
    assert [p.clock(c) for c in (0b0111, 0b0001, 0b0000)] == [3, 1, 0]
    assert p.ptr == (3 + 1 + 0) % 4
    assert p.sel(0b0011) == dwa.selection(0, 2)


def test_each_unit_used_equally_at_a_constant_code():
    p = dwa.Pointer()
    p.clock(0), p.clock(0)
    counts = [0] * 4
    for _ in range(12):
        s = p.sel(0b0111)
        counts = [k + (s >> i & 1) for i, k in enumerate(counts)]
        p.clock(0b0111)
    assert counts == [9, 9, 9, 9]


def test_logic_bench_passes_on_the_rtl(tmp_path):
    figures, _ = bench.run(ROOT / "rtl", tmp_path)
    assert figures["vectors"] > 4000
    assert figures == {"vectors": figures["vectors"], "failures": 0, "unknown": 0}


def test_logic_bench_fails_without_vectors(tmp_path):
    binary = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "tests/rtl/tb_dwa.sv"),
                    str(ROOT / "rtl/dwa.sv")], check=True)
    (tmp_path / "empty.hex").write_text("")
    done = subprocess.run(["vvp", "-n", str(binary), f"+vectors={tmp_path / 'empty.hex'}"],
                          capture_output=True, text=True)
    assert "ERROR" in done.stdout and "failures =" not in done.stdout
