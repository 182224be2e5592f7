import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import steps  # noqa: E402
from settle import MeasurementError  # noqa: E402
from test_settle import write_table  # noqa: E402

STEP = 0.2e-9
# Edges and plateaus as in the bench: mid, low and high common mode, each stepped up and back.
EDGES = [300e-9, 700e-9, 2300e-9, 2700e-9, 4300e-9, 4700e-9]
PLATEAU_CM = [(0, 1.65), (1.1e-6, None), (1.9e-6, 0.5), (3.1e-6, None), (3.9e-6, 2.8)]


def common_mode(stamp):
    """Input common mode: plateaus joined by ramps, as the bench's source moves it."""
    points = [(0, 1.65), (1.1e-6, 1.65), (1.9e-6, 0.5), (3.1e-6, 0.5), (3.9e-6, 2.8), (5.1e-6, 2.8)]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= stamp <= t1:
            return v0 + (v1 - v0) * (stamp - t0) / (t1 - t0)
    return points[-1][1]


def slewing(stamp, edges, rates, gain=-1.0):
    """Output that slews linearly at rates[k] (V/s) after edges[k] toward -source."""
    level = 0.25 * -gain
    for edge, rate in zip(edges, rates):
        if stamp <= edge:
            break
        target = -level
        moved = rate * (stamp - edge)
        level = target if moved >= abs(target - level) else level + moved * (1 if target > level else -1)
    return level


def record(rates, end=5.1e-6, swing=1.0):
    time = [index * STEP for index in range(round(end / STEP) + 1)]
    source = []
    for stamp in time:
        value = -0.25
        for edge in EDGES:
            if stamp > edge:
                value = -value
        source.append(value)
    vd = [swing * slewing(stamp, EDGES, rates) for stamp in time]
    cm_source = [2 * common_mode(stamp) - 1.65 for stamp in time]
    return {"time": time, "vd": vd, "srcd": source, "srccm": cm_source,
            "vic": [common_mode(stamp) for stamp in time]}


def test_known_slew_rates_on_each_plateau(tmp_path):
    # Rates in V/us: mid 100 and 50, low 20 and 40, high 80 and 10.
    rates = [100e6, 50e6, 20e6, 40e6, 80e6, 10e6]
    write_table(tmp_path / "steps.dat", record(rates))
    figures = steps.step_figures(tmp_path / "steps.dat")
    # The source rises first, so the inverting loop's output falls first.
    assert figures["slew_fall_mid_v_us"] == pytest.approx(100, rel=0.02)
    assert figures["slew_rise_mid_v_us"] == pytest.approx(50, rel=0.02)
    assert figures["slew_fall_low_v_us"] == pytest.approx(20, rel=0.02)
    assert figures["slew_rise_low_v_us"] == pytest.approx(40, rel=0.02)
    assert figures["slew_fall_high_v_us"] == pytest.approx(80, rel=0.02)
    assert figures["slew_rise_high_v_us"] == pytest.approx(10, rel=0.02)
    assert figures["slew_min_v_us"] == pytest.approx(10, rel=0.02)
    assert figures["vicm_low_v"] == pytest.approx(0.5, abs=1e-6)
    assert figures["vicm_high_v"] == pytest.approx(2.8, abs=1e-6)
    # 0.5 V at 10 V/us takes 50 ns to reach the band
    assert figures["settle_max_ns"] == pytest.approx(50 * 0.995, rel=0.02)


def test_output_that_does_not_follow_fails(tmp_path):
    write_table(tmp_path / "steps.dat", record([100e6] * 6, swing=0.3))
    with pytest.raises(MeasurementError, match="moved"):
        steps.step_figures(tmp_path / "steps.dat")


def test_missing_step_fails(tmp_path):
    write_table(tmp_path / "steps.dat", record([100e6] * 6, end=4.5e-6))
    with pytest.raises(MeasurementError, match="source steps"):
        steps.step_figures(tmp_path / "steps.dat")


def test_output_that_never_settles_fails(tmp_path):
    data = record([100e6] * 6)
    data["vd"] = [value + (0.02 if 2.7e-6 < stamp < 3.1e-6 and index % 2 else 0.0)
                  for index, (stamp, value) in enumerate(zip(data["time"], data["vd"]))]
    write_table(tmp_path / "steps.dat", data)
    with pytest.raises(MeasurementError):
        steps.step_figures(tmp_path / "steps.dat")


@pytest.mark.parametrize("damage", ["missing", "column", "text"])
def test_damaged_record_exits_nonzero(tmp_path, damage):
    data = record([100e6] * 6)
    if damage == "column":
        del data["vic"]
    if damage != "missing":
        write_table(tmp_path / "steps.dat", data)
    if damage == "text":
        lines = (tmp_path / "steps.dat").read_text().splitlines()
        lines[100] = lines[100].replace(lines[100].split()[1], "0.1q")
        (tmp_path / "steps.dat").write_text("\n".join(lines) + "\n")
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "steps.py")], capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode != 0
    assert result.stdout == ""
