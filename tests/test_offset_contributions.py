import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import offset_contributions as contributions  # noqa: E402
from settle import MeasurementError  # noqa: E402


def make_netlist():
    return contributions.Netlist({"run.sp": (CASES / "offset_deck.sp").read_text(),
                                  "cells.spice": (CASES / "offset_cells.spice").read_text()})


# STATISTICS

def test_sigma_is_the_sample_deviation():
    # Population deviation of this set is 2.0; the sample deviation divides by n - 1.
    assert contributions.sigma([2, 4, 4, 4, 5, 5, 7, 9]) == pytest.approx(math.sqrt(32 / 7), rel=1e-12)
    assert contributions.sigma([1.0, 3.0]) == pytest.approx(math.sqrt(2), rel=1e-12)
    assert contributions.sigma([-1.0, -3.0]) == pytest.approx(math.sqrt(2), rel=1e-12)


def test_sigma_refuses_one_sample_and_nan():
    with pytest.raises(MeasurementError):
        contributions.sigma([1.0])
    with pytest.raises(MeasurementError):
        contributions.sigma([1.0, float("nan"), 2.0])


def test_root_sum_square():
    assert contributions.root_sum_square([3.0, 4.0]) == pytest.approx(5.0, rel=1e-12)
    assert contributions.root_sum_square([-3.0, 4.0]) == pytest.approx(5.0, rel=1e-12)


def test_largest_in_both_orders():
    assert contributions.largest({"a": 1.0, "b": 2.0}, ["a", "b"]) == ("b", 2.0)
    assert contributions.largest({"a": 2.0, "b": 1.0}, ["a", "b"]) == ("a", 2.0)
    assert contributions.largest({"a": 2.0, "b": 1.0}, ["b", "a"]) == ("a", 2.0)
    with pytest.raises(MeasurementError):
        contributions.largest({}, [])


def test_additivity_residual():
    # Shifts from the muted run add up exactly: no residual.
    assert contributions.additivity([[2.0, 3.0], [4.0, 5.0]], [5.0, 7.0], 1.0) == pytest.approx(0.0, abs=1e-12)
    # Total one higher than the parts in the first sample only: rms of (1, 0) is sqrt(0.5).
    assert contributions.additivity([[2.0, 3.0], [4.0, 5.0]], [4.0, 7.0], 1.0) == pytest.approx(
        math.sqrt(0.5), rel=1e-12)
    # A sign slip in the muted offset would leave 2 * none * (groups - 1) here.
    assert contributions.additivity([[1.0], [1.0]], [1.0], 1.0) == pytest.approx(0.0, abs=1e-12)


# FIGURES

def test_read_figures():
    text = "Circuit: deck\nvos_at_0.1 = -13.9875\nnoise line\nvos_mv = 8.41888\n"
    assert contributions.read_figures(text) == {"vos_at_0.1": -13.9875, "vos_mv": 8.41888}


@pytest.mark.parametrize("text", ["", "no figures here\n", "vos_mv = abc\n", "vos_mv = nan\n",
                                  "vos_mv = 1\nvos_mv = 2\n"])
def test_read_figures_refuses_missing_or_garbled(text):
    with pytest.raises(MeasurementError):
        contributions.read_figures(text)


def test_seed_is_replaced_once():
    assert ".option seed=17\n" in contributions.with_seed("title\n.option seed=1\n.end\n", 17)
    with pytest.raises(MeasurementError):
        contributions.with_seed("title\n.end\n", 3)


# NETLIST

def test_devices_from_reached_cells_only():
    devices = make_netlist().devices()
    names = [(device["cell"], device["name"]) for device in devices]
    assert names == [("network", "xr1"), ("network", "xr2"), ("pair", "XM1"), ("pair", "XM2"), ("pair", "XT"),
                     ("load", "XL1"), ("load", "XL2"), ("load", "XC1")]
    assert "unused" not in {device["cell"] for device in devices}
    gates = {device["name"]: device["gate"] for device in devices}
    assert gates["XM1"] == "inp" and gates["XT"] == "bias" and gates["xr1"] is None


def test_groups_by_cell_then_gate():
    devices = make_netlist().devices()
    assert sorted(contributions.cell_groups(devices)) == ["load", "network", "pair"]
    pair = contributions.cell_groups(devices)["pair"]
    split = contributions.split_cell(pair)
    assert {label: [device["name"] for device in members] for label, members in split.items()} == {
        "pair inp/inm nfet": ["XM1", "XM2"], "pair bias nfet": ["XT"]}
    load = contributions.split_cell(contributions.cell_groups(devices)["load"])
    assert sorted(load) == ["load capacitors", "load cmp pfet"]


def test_gate_label():
    assert contributions.gate_label("inp", {"inp", "inm"}) == "inp/inm"
    assert contributions.gate_label("inm", {"inp", "inm"}) == "inp/inm"
    assert contributions.gate_label("cmp", {"cmp", "cmn"}) == "cmp"
    assert contributions.gate_label("pb", {"pb", "nb"}) == "pb"


def test_mute_everything_but_the_group():
    netlist = make_netlist()
    devices = netlist.devices()
    active = {device["place"] for device in devices if device["name"] in ("XM1", "XM2")}
    texts = netlist.write(active)
    lines = {line.split()[0]: line for text in texts.values() for line in text.splitlines()
             if line.strip() and line.split()[0] in ("XM1", "XM2", "XT", "XL1", "XC1", "xr1", "xu1")}
    assert lines["XM1"].count("mult=1 ") == 1 and "mult=1e12" not in lines["XM1"]
    assert "mult=1e12" in lines["XL1"] and "mult=1 " not in lines["XL1"]
    # Continued and mult-less lines get the parameter appended.
    assert lines["XT"].endswith("nf=2 mult=1e12")
    assert lines["XC1"].endswith("mult=1e12")
    assert lines["xr1"].count("mult=1e12") == 1
    # Cells that the deck never reaches are left as they were.
    assert lines["xu1"].endswith("mult=1")


def test_set_mult():
    assert contributions.set_mult("X1 a b c d model l=1 mult=1 m=1", "1e12") == "X1 a b c d model l=1 mult=1e12 m=1"
    assert contributions.set_mult("X1 a b c d model l=1", "1") == "X1 a b c d model l=1 mult=1"
    assert contributions.set_mult("X1 a b c d model l=1 MULT=4", "1e12") == "X1 a b c d model l=1 mult=1e12"


def test_unknown_subcircuit_fails():
    cells = (CASES / "offset_cells.spice").read_text().replace("sky130_fd_pr__cap_mim_m3_1", "nokit_cap")
    netlist = contributions.Netlist({"run.sp": (CASES / "offset_deck.sp").read_text(), "cells.spice": cells})
    with pytest.raises(MeasurementError, match="nokit_cap"):
        netlist.devices()


def test_unclosed_cell_fails():
    cells = (CASES / "offset_cells.spice").read_text().replace(".ends load", "")
    with pytest.raises(MeasurementError):
        contributions.Netlist({"run.sp": (CASES / "offset_deck.sp").read_text(), "cells.spice": cells})
