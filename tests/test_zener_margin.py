import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import circuit  # noqa: E402
import zener_margin  # noqa: E402
from settle import MeasurementError  # noqa: E402


def nmos(current, vgs, vth, vds, vdsat):
    return {"id": current, "vgs": vgs, "vth": vth, "vds": vds, "vdsat": vdsat}


def pmos(current, vgs, vth, vds, vdsat):
    # The kit's PMOS reports negative current, gate and drain voltages and threshold.
    return {"id": -current, "vgs": -vgs, "vth": -vth, "vds": -vds, "vdsat": vdsat}


def point(zener, n_od=0.2, p_od=0.2, n_tail=0.3, p_tail=0.3):
    return {
        "zener": pmos(zener, 1.0, 0.9, 1.0, 0.1),
        "n_pair": nmos(10e-6, 1.0 + n_od, 1.0, 1.0, 0.1),
        "p_pair": pmos(10e-6, 1.0 + p_od, 1.0, 1.0, 0.1),
        "n_tail": nmos(80e-6, 1.0, 0.8, 0.2 + n_tail, 0.2),
        "p_tail": pmos(80e-6, 1.0, 0.8, 0.2 + p_tail, 0.2),
    }


def test_rows_carry_known_values_in_their_units():
    rows = zener_margin.margin_rows([1.0], [point(60e-6, n_od=0.15, p_od=0.25, n_tail=0.05, p_tail=-0.04)])
    row = rows[0]
    assert row["zener_ua"] == pytest.approx(60)
    assert row["n_overdrive_mv"] == pytest.approx(150)
    assert row["p_overdrive_mv"] == pytest.approx(250)
    assert row["n_tail_mv"] == pytest.approx(50)
    # a PMOS tail in triode reads negative
    assert row["p_tail_mv"] == pytest.approx(-40)


def test_figures_cover_only_the_zener_region():
    # The pair at 0.5 V is off, which must not count, because the zener carries nothing there.
    table = [point(0, n_od=-0.5), point(40e-6, n_od=0.12), point(60e-6, n_od=0.18), point(20e-6, n_od=0.01)]
    rows = zener_margin.margin_rows([0.5, 1.0, 1.5, 2.0], table)
    figures = zener_margin.margin_figures(rows)
    assert figures["zener_max_ua"] == pytest.approx(60)
    assert figures["zener_from_v"] == pytest.approx(1.0)
    assert figures["zener_to_v"] == pytest.approx(1.5)
    assert figures["n_overdrive_min_mv"] == pytest.approx(120)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_margin_is_found_in_either_order(order):
    table = [point(50e-6, p_od=0.30, n_tail=0.08, p_tail=-0.02), point(50e-6, p_od=0.11, n_tail=-0.06, p_tail=0.2)]
    rows = zener_margin.margin_rows([1.0, 1.5][::order], table[::order])
    figures = zener_margin.margin_figures(rows)
    assert figures["p_overdrive_min_mv"] == pytest.approx(110)
    assert figures["n_tail_min_mv"] == pytest.approx(-60)
    assert figures["p_tail_min_mv"] == pytest.approx(-20)


def test_a_zener_that_never_conducts_fails():
    rows = zener_margin.margin_rows([0.5, 1.0], [point(0), point(0)])
    with pytest.raises(MeasurementError, match="no current"):
        zener_margin.margin_figures(rows)


def test_rows_that_do_not_match_the_common_modes_fail():
    with pytest.raises(MeasurementError):
        zener_margin.margin_rows([0.5, 1.0], [point(1e-6)])


def test_missing_device_fails():
    text = (ROOT / "tests" / "cases" / "headroom_cells.spice").read_text()
    _, devices, instances = circuit.read_circuit([text], top="top", path="xdut")
    with pytest.raises(MeasurementError, match="xinput.xmn1"):
        zener_margin.pick_devices(devices, instances)


def extracted_core():
    text = (ROOT / "tests" / "cases" / "zener_margin_core.spice").read_text()
    _, devices, instances = circuit.read_circuit([text], top="top", path="xdut")
    return devices, instances


def test_extracted_fingers_are_found_by_their_nets():
    roles = zener_margin.pick_devices(*extracted_core())
    names = {role: [device.name for device in members] for role, members in roles.items()}
    assert names == {"n_pair": ["xinput.x0", "xinput.x1"], "p_pair": ["xinput.x4"],
                     "n_tail": ["xinput.x6", "xinput.x7"], "p_tail": ["xinput.x8"],
                     "zener": ["xinput.x10", "xinput.x11"]}


def test_a_core_without_its_zener_fails():
    devices, instances = extracted_core()
    devices = [device for device in devices if device.gate != "xdut.xinput.zx"]
    with pytest.raises(MeasurementError, match="zx"):
        zener_margin.pick_devices(devices, instances)


def test_finger_currents_add_and_voltages_come_from_the_first():
    roles = {"zener": [0, 1, 2], "n_pair": [3]}
    values = [pmos(10e-6, 1.0, 0.9, 1.0, 0.1), pmos(20e-6, 1.0, 0.9, 1.0, 0.1), pmos(30e-6, 1.0, 0.9, 1.0, 0.1),
              nmos(5e-6, 1.2, 1.0, 0.8, 0.1)]
    point = zener_margin.role_values(roles, values)
    assert point["zener"]["id"] == pytest.approx(-60e-6, rel=1e-12)
    assert point["zener"]["vgs"] == -1.0 and point["n_pair"]["id"] == 5e-6
    with pytest.raises(MeasurementError):
        zener_margin.role_values(roles, values[:3])


def test_common_modes_reach_the_supply_in_50_mv_steps():
    values = zener_margin.common_modes(3.3)
    assert values[0] == 0 and values[-1] == pytest.approx(3.3) and len(values) == 67


def test_garbled_device_rows_fail():
    devices = [object()]
    text = "dev 0 0 1e-6 1.0 0.8 nan 0.1\n"
    with pytest.raises(MeasurementError):
        circuit.device_table(text, devices, zener_margin.PARAMETERS, 1)
    with pytest.raises(MeasurementError):
        circuit.device_table("dev 0 0 1e-6 1.0\n", devices, zener_margin.PARAMETERS, 1)
