import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import seq  # noqa: E402

BENCH_TEXT = """VCD info: nothing dumped
note: model output within 0.5% 96.5 ns after out_en, ready 160.0 ns after out_en
MISS order: ready 4 cycles after out_en, bias_ok 7.5 cycles after bias_en
MISS settling: ready 80.0 ns after out_en, output within 0.5% only 96.5 ns after out_en
failed checks: 2 of 2170
benches/seq_tb.sv:468: $finish called at 105620000 (1ps)
"""

RESET_TEXT = """unknown outputs: 1 of 4
benches/seq_reset_tb.sv:81: $finish called at 1733000 (1ps)
"""


# KNOWN ANSWERS

def test_bench_count():
    assert seq.read_count(BENCH_TEXT, seq.BENCH_COUNT) == (2, 2170)


def test_reset_count():
    assert seq.read_count(RESET_TEXT, seq.RESET_COUNT) == (1, 4)


def test_zero_count():
    assert seq.read_count("failed checks: 0 of 12\n", seq.BENCH_COUNT) == (0, 12)


def test_listed_lines_keep_their_order():
    assert seq.listed(BENCH_TEXT) == [
        "note: model output within 0.5% 96.5 ns after out_en, ready 160.0 ns after out_en",
        "MISS order: ready 4 cycles after out_en, bias_ok 7.5 cycles after bias_en",
        "MISS settling: ready 80.0 ns after out_en, output within 0.5% only 96.5 ns after out_en",
    ]


# MISSING AND GARBLED

def test_missing_count_fails():
    text = BENCH_TEXT.replace("failed checks: 2 of 2170\n", "")
    with pytest.raises(seq.BenchError, match="found 0"):
        seq.read_count(text, seq.BENCH_COUNT)


def test_empty_output_fails():
    with pytest.raises(seq.BenchError):
        seq.read_count("", seq.RESET_COUNT)


def test_other_testbench_count_is_not_taken():
    with pytest.raises(seq.BenchError):
        seq.read_count(RESET_TEXT, seq.BENCH_COUNT)


def test_repeated_count_fails():
    with pytest.raises(seq.BenchError, match="found 2"):
        seq.read_count(BENCH_TEXT + "failed checks: 0 of 2170\n", seq.BENCH_COUNT)


@pytest.mark.parametrize("line", [
    "failed checks: x of 2170",
    "failed checks: 2",
    "failed checks: -2 of 2170",
    "failed checks: 2 of 2170 more",
    "failed checks: 2.0 of 2170",
    "failed checks 2 of 2170",
])
def test_garbled_count_fails(line):
    with pytest.raises(seq.BenchError):
        seq.read_count(BENCH_TEXT.replace("failed checks: 2 of 2170", line), seq.BENCH_COUNT)


def test_count_above_total_fails():
    with pytest.raises(seq.BenchError, match="5 of 4"):
        seq.read_count("unknown outputs: 5 of 4\n", seq.RESET_COUNT)


def test_no_checks_run_fails():
    with pytest.raises(seq.BenchError, match="0 of 0"):
        seq.read_count("failed checks: 0 of 0\n", seq.BENCH_COUNT)
