import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import branch  # noqa: E402
import circuit  # noqa: E402
from settle import MeasurementError  # noqa: E402


def case_sides(text=None):
    text = text or (CASES / "branch_cells.spice").read_text()
    _, devices, instances = circuit.read_circuit([text])
    return branch.branch_devices(devices, instances)


def names(devices):
    return sorted(device.name for device in devices)


def test_cascodes_and_output_devices_of_each_side():
    sides = case_sides()
    assert names(sides["outp"]["branch"]) == ["xsumming.xmncp", "xsumming.xmpcp"]
    assert names(sides["outm"]["branch"]) == ["xsumming.xmncm", "xsumming.xmpcm"]
    assert names(sides["outp"]["output"]) == ["xoutp.xmon", "xoutp.xmop"]
    assert names(sides["outm"]["output"]) == ["xoutm.xmon", "xoutm.xmop"]


def test_side_without_a_cascode_fails():
    text = (CASES / "branch_cells.spice").read_text().replace("xmpcm gpm pcas ftm vdd", "xmpcm gpm pcas ftm2 vdd")
    text = text.replace("xmncm gnm ncas fbm vss", "xmncm gnm ncas fbm2 vss")
    with pytest.raises(MeasurementError, match="outm"):
        case_sides(text)


def test_extracted_pair_fingers_in_either_order():
    # Extraction may write a finger's source first; the fold node is still the net that is not the tail.
    text = (CASES / "branch_cells.spice").read_text()
    text = text.replace("xmn1 dnp inp tn tn", "xmn1 tn inp dnp tn").replace("xmp2 dpm inm tp tp", "xmp2 tp inm dpm tp")
    sides = case_sides(text)
    assert names(sides["outp"]["branch"]) == ["xsumming.xmncp", "xsumming.xmpcp"]
    assert names(sides["outm"]["branch"]) == ["xsumming.xmncm", "xsumming.xmpcm"]


def test_pairs_with_fewer_fold_nodes_fail():
    text = (CASES / "branch_cells.spice").read_text().replace("xmp2 dpm inm", "xmp2 dpp inm")
    with pytest.raises(MeasurementError, match="fold nodes"):
        case_sides(text)


def test_common_modes_step_50_mv_to_the_supply():
    points = branch.common_modes(3.3)
    assert len(points) == 67 and points[0] == 0 and points[-1] == pytest.approx(3.3)
    with pytest.raises(MeasurementError):
        branch.common_modes(3.33)


def currents_for(sides, values, count=3):
    """values[name] per device; a name missing gets a flat 100 uA."""
    every = [device for side in sides.values() for group in side.values() for device in group]
    return {device.name: values.get(device.name, [100e-6] * count) for device in every}


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_branch_ratio_is_the_worst_cascode(order):
    sides = case_sides()
    swing = [100e-6, 150e-6, 200e-6]
    mild = [120e-6, 130e-6, 140e-6]
    if order == "falling":
        swing, mild = swing[::-1], mild[::-1]
    currents = currents_for(sides, {"xsumming.xmpcp": swing, "xsumming.xmncm": mild})
    points = [0.0, 1.65, 3.3]
    nodes = [(0.0, 1.66), (1.65, 1.65), (3.3, 1.62)]
    result = branch.figures(3.3, points, nodes, sides, currents)
    assert result["branch_ratio"] == pytest.approx(2.0)
    assert result["branch_min_ua"] == pytest.approx(100)
    assert result["branch_max_ua"] == pytest.approx(200)
    assert result["cm_error_mv"] == pytest.approx(30)
    assert result["input_cm_low_v"] == pytest.approx(0.0)
    assert result["input_cm_high_v"] == pytest.approx(3.3)


@pytest.mark.parametrize("nodes", [[(0.0, 1.66), (1.65, 1.65), (3.3, 1.69)],
                                   [(0.0, 1.69), (1.65, 1.65), (3.3, 1.66)],
                                   [(0.0, 1.61), (1.65, 1.65), (3.3, 1.68)]])
def test_cm_error_is_the_worst_point_either_side(nodes):
    sides = case_sides()
    result = branch.figures(3.3, [0.0, 1.65, 3.3], nodes, sides, currents_for(sides, {}))
    assert result["cm_error_mv"] == pytest.approx(40)


def test_quiescent_is_read_at_mid_supply_and_floor_over_the_sweep():
    sides = case_sides()
    currents = currents_for(sides, {"xoutp.xmop": [1.6e-3, 300e-6, 50e-6],
                                    "xoutp.xmon": [160e-6, 310e-6, 1.4e-3],
                                    "xoutm.xmop": [1.6e-3, 280e-6, 52e-6],
                                    "xoutm.xmon": [170e-6, 290e-6, 1.5e-3]})
    result = branch.figures(3.3, [0.0, 1.65, 3.3], [(0, 1.65)] * 3, sides, currents)
    assert result["outp_quiescent_ua"] == pytest.approx(300)
    assert result["outm_quiescent_ua"] == pytest.approx(280)
    assert result["output_floor_ua"] == pytest.approx(50)


def test_cascode_without_current_fails():
    sides = case_sides()
    currents = currents_for(sides, {"xsumming.xmncp": [100e-6, 0.0, 100e-6]})
    with pytest.raises(MeasurementError):
        branch.figures(3.3, [0.0, 1.65, 3.3], [(0, 1.65)] * 3, sides, currents)
