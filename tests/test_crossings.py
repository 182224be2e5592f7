import sys
from pathlib import Path

TOOLS = Path(__file__).resolve().parent.parent / "tools"
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(TOOLS))

import crossings  # noqa: E402

OUTPUT = (CASES / "crossing_output.txt").read_text()


def test_figures_of_each_bench():
    figures, errors, _ = crossings.parse_output(OUTPUT, ["zener", "shifter", "gm"])
    assert figures["zener"] == {"pm_deg": 68.693, "ugf_mhz": 123.39, "vicm_v": 1.62}
    assert figures["shifter"]["delay_ns"] == 1.2663
    assert figures["shifter"]["fall_s"] == 3.6056e-10


def test_failed_bench_is_an_error():
    figures, errors, _ = crossings.parse_output(OUTPUT, ["zener", "shifter", "gm"])
    assert "gm" not in figures
    assert "could not find a valid modelname" in errors["gm"]


def test_silent_bench_is_an_error():
    figures, errors, _ = crossings.parse_output(OUTPUT, ["zener", "loop"])
    assert errors["loop"] == "no figures and no error in the output"
    assert "zener" not in errors


def test_rows_keep_verdict_and_value():
    _, _, rows = crossings.parse_output(OUTPUT, ["zener"])
    assert rows["gm_ratio"] == ("missed", "1.2311", "at most 1.2")
    assert rows["zener_phase_margin"] == ("met", "68.6928", "at least 45")
    assert rows["shifter_high_vdd"][0] == "met"


def test_garbled_figures_are_an_error():
    text = "zener ss_cold: pm_deg=68.6.9, ugf_mhz=12\n"
    figures, errors, _ = crossings.parse_output(text, ["zener"])
    assert "zener" in errors and "zener" not in figures


def test_empty_output_fails_every_bench():
    figures, errors, rows = crossings.parse_output("", ["gm", "ol"])
    assert set(errors) == {"gm", "ol"} and not figures and not rows


def test_ranges_keep_both_ends():
    text = "startup tt: settle_ns=66.786, final=9.5716e-05..0.00011072\n"
    figures, errors, _ = crossings.parse_output(text, ["startup"])
    assert figures["startup"]["final"] == (9.5716e-05, 0.00011072)
    assert crossings._format(figures["startup"]["final"]) == "9.572e-05 to 0.0001107"


def test_half_range_is_an_error():
    text = "startup tt: settle_ns=66.786, final=9.5716e-05..\n"
    figures, errors, _ = crossings.parse_output(text, ["startup"])
    assert "startup" in errors
