import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import review_runs  # noqa: E402
from crossings import parse_output  # noqa: E402

CHECKS = [("settle_ns", "max", 500, "limit"), ("ready_margin_ns", "min", 0, "row")]


def test_checks_judge_both_senses():
    verdicts = review_runs.judge({"settle_ns": 520.0, "ready_margin_ns": 12.0}, CHECKS)
    assert [missed for _, missed in verdicts] == [True, False]
    verdicts = review_runs.judge({"settle_ns": 480.0, "ready_margin_ns": -3.0}, CHECKS)
    assert [missed for _, missed in verdicts] == [False, True]


def test_absent_figure_is_missed():
    verdicts = review_runs.judge({"settle_ns": 400.0}, CHECKS)
    assert verdicts[1][1] and "not printed" in verdicts[1][0]


def test_figures_of_a_swept_run_are_read():
    text = "wake_source_cm tt source_share=0.0: settle_ns=443.75, ready_margin_ns=27.44\n"
    figures, errors, _ = parse_output(text, ["wake_source_cm"])
    assert figures["wake_source_cm"] == {"settle_ns": 443.75, "ready_margin_ns": 27.44}
    assert not errors


def test_garbled_output_is_a_failure():
    text = "supply_ramp ss_cold ramp_time=1e-07: ngspice: Error: TSTOP is invalid\n"
    figures, errors, _ = parse_output(text, ["supply_ramp"])
    assert "supply_ramp" in errors and not figures


def test_every_run_has_a_command_with_its_corner_and_setting():
    for _, _, bench, corner, at, _ in review_runs.RUNS:
        command = review_runs.command_for(bench, corner, at)
        assert command[:4] == ["signoff", "sim", review_runs.CONFIG, bench]
        assert ["--corner", corner] == command[4:6]
        assert (["--at", at] == command[6:8]) if at else "--at" not in command
