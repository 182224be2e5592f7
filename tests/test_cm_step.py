import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import cm_step  # noqa: E402
from settle import MeasurementError  # noqa: E402
from test_settle import write_table  # noqa: E402

STEP = 0.5e-9
PERIOD = 1.4e-6
VOCM = 1.65


def record(shifts, peaks, taus, points=cm_step.POINTS, end=None):
    """Output common mode that jumps by peak at each source edge and decays to the shift in tau.

    shifts, peaks and taus hold one value for each point; the down step mirrors the up step.
    """
    end = end or points * PERIOD
    time = [index * STEP for index in range(round(end / STEP) + 1)]
    step, outcm, vic = [], [], []
    for stamp in time:
        point = min(int(stamp / PERIOD), points - 1)
        local = stamp - point * PERIOD
        up, down = 0.55e-6, 0.95e-6
        high = up < local <= down
        step.append(cm_step.STEP if high else 0.0)
        vic.append(0.6 + 0.15 * point + (0.025 if high else 0.0))
        shift, peak, tau = shifts[point], peaks[point], taus[point]
        level = 0.0
        if local > up:
            level = shift + (peak - shift) * math.exp(-(min(local, down) - up) / tau)
        if local > down:
            level = level - shift - (peak - shift) * math.exp(-(local - down) / tau)
        outcm.append(VOCM + level)
    return {"time": time, "outcm": outcm, "vic": vic, "srccm": [0.0] * len(time), "step": step}


def flat(value):
    return [value] * cm_step.POINTS


def test_known_peak_shift_and_settle(tmp_path):
    shifts, peaks, taus = flat(5e-3), flat(10e-3), flat(20e-9)
    shifts[4], peaks[4], taus[4] = 20e-3, 40e-3, 40e-9
    write_table(tmp_path / "cm_step.dat", record(shifts, peaks, taus))
    lines, figures = cm_step.step_figures(tmp_path / "cm_step.dat")
    assert len(lines) == 2 * cm_step.POINTS
    assert figures["peak_max_mv"] == pytest.approx(40, rel=0.02)
    assert figures["peak_vicm_v"] == pytest.approx(1.2, abs=1e-3)
    assert figures["shift_max_mv"] == pytest.approx(20, rel=0.02)
    # 20 mV of overshoot decays into the 1 mV band after tau ln 20
    assert figures["settle_max_ns"] == pytest.approx(40 * math.log(20), rel=0.03)
    assert figures["vicm_min_v"] == pytest.approx(0.6, abs=1e-3)


@pytest.mark.parametrize("worst", [1, 12])
def test_worst_point_is_found_wherever_it_is(tmp_path, worst):
    shifts, peaks, taus = flat(2e-3), flat(6e-3), flat(10e-9)
    peaks[worst], taus[worst] = 30e-3, 30e-9
    write_table(tmp_path / "cm_step.dat", record(shifts, peaks, taus))
    _, figures = cm_step.step_figures(tmp_path / "cm_step.dat")
    assert figures["peak_max_mv"] == pytest.approx(30, rel=0.02)
    assert figures["peak_vicm_v"] == pytest.approx(0.6 + 0.15 * worst, abs=1e-3)
    assert figures["settle_max_ns"] == pytest.approx(30 * math.log(28), rel=0.03)


def test_output_moving_against_the_step_reads_as_its_size(tmp_path):
    write_table(tmp_path / "cm_step.dat", record(flat(-8e-3), flat(-16e-3), flat(10e-9)))
    _, figures = cm_step.step_figures(tmp_path / "cm_step.dat")
    assert figures["peak_max_mv"] == pytest.approx(16, rel=0.02)
    assert figures["shift_max_mv"] == pytest.approx(8, rel=0.02)


def test_missing_point_fails(tmp_path):
    write_table(tmp_path / "cm_step.dat", record(flat(2e-3), flat(6e-3), flat(10e-9), end=13 * PERIOD))
    with pytest.raises(MeasurementError, match="source steps"):
        cm_step.step_figures(tmp_path / "cm_step.dat")


def test_output_still_ringing_fails(tmp_path):
    data = record(flat(2e-3), flat(6e-3), flat(10e-9))
    data["outcm"] = [value + (0.01 * (-1) ** index if 5.6e-6 < stamp < 7e-6 else 0.0)
                     for index, (stamp, value) in enumerate(zip(data["time"], data["outcm"]))]
    write_table(tmp_path / "cm_step.dat", data)
    with pytest.raises(MeasurementError):
        cm_step.step_figures(tmp_path / "cm_step.dat")


@pytest.mark.parametrize("damage", ["missing", "column", "text"])
def test_damaged_record_exits_nonzero(tmp_path, damage):
    data = record(flat(2e-3), flat(6e-3), flat(10e-9))
    if damage == "column":
        del data["step"]
    if damage != "missing":
        write_table(tmp_path / "cm_step.dat", data)
    if damage == "text":
        lines = (tmp_path / "cm_step.dat").read_text().splitlines()
        lines[50] = lines[50].replace(lines[50].split()[1], "1.6x")
        (tmp_path / "cm_step.dat").write_text("\n".join(lines) + "\n")
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "cm_step.py")], capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode != 0
    assert result.stdout == ""
