import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

TOOLS = Path(__file__).resolve().parent.parent / "tools"
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(TOOLS))

import settle  # noqa: E402
from settle import MeasurementError  # noqa: E402

STEP = 0.1e-9
SETTLE_FACTOR = math.log(1 / 0.005)


def write_table(path, columns):
    names = list(columns)
    rows = zip(*columns.values())
    with open(path, "w") as target:
        target.write(" ".join(f"{name:<16}" for name in names) + "\n")
        for row in rows:
            target.write(" ".join(f"{value: .8e}" for value in row) + "\n")


def first_order(time, start, tau, initial, final):
    return [initial if stamp < start else
            final + (initial - final) * math.exp(-(stamp - start) / tau) for stamp in time]


def logic_step(time, edge, high=1.8):
    return [0.0 if stamp < edge else high for stamp in time]


def wake_record(vd=None, end=800e-9):
    time = [index * STEP for index in range(round(end / STEP) + 1)]
    return {
        "time": time,
        "vd": vd(time) if vd else first_order(time, 40e-9, 5e-9, 0.0, 0.5),
        "en": logic_step(time, 40e-9),
        "ready": logic_step(time, 100e-9),
        "srcd": [0.5] * len(time),
    }


def run_cli(folder, bench):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(TOOLS / "settle.py"), bench],
                          env=environment, capture_output=True, text=True)


# KNOWN ANSWERS

@pytest.mark.parametrize("initial, final", [(0.0, 0.5), (1.0, 0.5), (0.0, -0.5)])
def test_first_order_settles_in_tau_ln200(initial, final):
    tau = 5e-9
    time = [index * STEP for index in range(8001)]
    values = first_order(time, 40e-9, tau, initial, final)
    measured = settle.settle_time(time, values, 40e-9, final, 0.005)
    assert measured == pytest.approx(tau * SETTLE_FACTOR, rel=0.02)


def test_wake_figures(tmp_path):
    record = wake_record(vd=lambda time: first_order(time, 40e-9, 5e-9, 0.0, -0.495))
    write_table(tmp_path / "wake.dat", record)
    figures = settle.wake_figures(tmp_path / "wake.dat")
    settle_ns = 5 * SETTLE_FACTOR
    assert figures["settle_ns"] == pytest.approx(settle_ns, rel=0.02)
    assert figures["gain_error_pct"] == pytest.approx(1.0, rel=0.01)
    assert figures["ready_margin_ns"] == pytest.approx(60 - settle_ns, rel=0.02)


def test_wake_record_written_by_ngspice():
    # RC step with tau 2 ns, en at 10 ns and ready at 30 ns
    figures = settle.wake_figures(CASES / "wake_rc.dat")
    assert figures["settle_ns"] == pytest.approx(2 * SETTLE_FACTOR, rel=0.02)
    assert figures["ready_margin_ns"] == pytest.approx(20 - 2 * SETTLE_FACTOR, rel=0.03)
    assert figures["gain_error_pct"] < 0.01


def test_wake_cli_prints_figures(tmp_path):
    write_table(tmp_path / "wake.dat", wake_record())
    result = run_cli(tmp_path, "wake")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["settle_ns"]) == pytest.approx(5 * SETTLE_FACTOR, rel=0.02)


# RECORDS THAT MUST FAIL

def test_oscillation_never_settles(tmp_path):
    # The record ends on a zero crossing of the ringing, so its last sample is in the band.
    def ringing(time):
        return [0.0 if stamp < 40e-9 else
                0.5 + 0.05 * math.sin(2 * math.pi * (stamp - 40e-9) / 10e-9) for stamp in time]
    record = wake_record(vd=ringing)
    final = settle.final_value(record["time"], record["vd"], 20e-9)
    assert abs(record["vd"][-1] - final) < 0.005 * final
    write_table(tmp_path / "wake.dat", record)
    with pytest.raises(MeasurementError):
        settle.wake_figures(tmp_path / "wake.dat")
    assert run_cli(tmp_path, "wake").returncode != 0


def test_unsettled_wake_record_exits_nonzero(tmp_path):
    record = wake_record(vd=lambda time: first_order(time, 40e-9, 1e-6, 0.0, 0.5))
    write_table(tmp_path / "wake.dat", record)
    with pytest.raises(MeasurementError):
        settle.wake_figures(tmp_path / "wake.dat")
    assert run_cli(tmp_path, "wake").returncode != 0


def test_settled_before_start_is_an_error():
    time = [index * STEP for index in range(1001)]
    values = [0.5] * len(time)
    with pytest.raises(MeasurementError):
        settle.settle_time(time, values, 40e-9, 0.5, 0.005)
    assert settle.settle_time(time, values, 40e-9, 0.5, 0.005, settled_before_start=True) == 0


def garble(path, damage):
    lines = path.read_text().splitlines()
    if damage == "column":
        lines = [" ".join(line.split()[:-1]) for line in lines]
    elif damage == "text":
        lines[500] = lines[500].replace(lines[500].split()[1], "0.5x")
    elif damage == "nan":
        lines[500] = lines[500].replace(lines[500].split()[1], "nan")
    elif damage == "short":
        lines[500] = " ".join(lines[500].split()[:3])
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("damage", ["missing", "column", "text", "nan", "short"])
def test_damaged_record_is_rejected(tmp_path, damage):
    path = tmp_path / "wake.dat"
    if damage != "missing":
        write_table(path, wake_record())
        garble(path, damage)
    with pytest.raises(MeasurementError):
        settle.wake_figures(path)
    result = run_cli(tmp_path, "wake")
    assert result.returncode != 0
    assert result.stdout == ""


# RAMP
def ramp_record(ready_edge, settle_edge, end=3e-6):
    time = [index * 1e-9 for index in range(round(end / 1e-9) + 1)]
    return {
        "time": time,
        "vd": [0.4 if stamp < settle_edge else -0.5 for stamp in time],
        "ready": logic_step(time, ready_edge),
        "srcd": [0.5] * len(time),
        "supply": [min(3.0, 1.0e6 * stamp) for stamp in time],
    }


def test_ramp_counts_time_with_ready_high_before_settling(tmp_path):
    path = tmp_path / "ramp.dat"
    write_table(path, ramp_record(ready_edge=1.0e-6, settle_edge=1.3e-6))
    figures = settle.ramp_figures(path)
    assert figures["unsettled_ns"] == pytest.approx(300, abs=2)
    assert figures["ready_margin_ns"] == pytest.approx(-300, abs=2)
    assert figures["ready_vdd_v"] == pytest.approx(1.0, abs=0.01)


def test_ramp_is_zero_when_the_output_settles_first(tmp_path):
    path = tmp_path / "ramp.dat"
    write_table(path, ramp_record(ready_edge=1.3e-6, settle_edge=1.0e-6))
    figures = settle.ramp_figures(path)
    assert figures["unsettled_ns"] == pytest.approx(0, abs=1e-9)
    assert figures["ready_margin_ns"] == pytest.approx(300, abs=2)


def test_ramp_fails_when_ready_never_rises(tmp_path):
    path = tmp_path / "ramp.dat"
    record = ramp_record(ready_edge=1.0, settle_edge=1.0e-6)
    write_table(path, record)
    with pytest.raises(MeasurementError):
        settle.ramp_figures(path)


def test_ramp_fails_without_the_supply_column(tmp_path):
    path = tmp_path / "ramp.dat"
    record = ramp_record(ready_edge=1.0e-6, settle_edge=1.3e-6)
    del record["supply"]
    write_table(path, record)
    with pytest.raises(MeasurementError):
        settle.ramp_figures(path)


# RESTART
def restart_record(vd=None, ready_edges=(100e-9, 360e-9, 600e-9), en_edges=(40e-9, 300e-9, 320e-9),
                   end=1000e-9):
    """en and ready toggle at their edges, starting low; vd defaults to a wake from 40 ns, held at
    zero from 360 ns and released again at 400 ns."""
    time = [index * STEP for index in range(round(end / STEP) + 1)]

    def toggled(edges):
        return [1.8 * (sum(stamp >= edge for edge in edges) % 2) for stamp in time]

    def default_vd(time):
        wake = first_order(time, 40e-9, 5e-9, 0.0, -0.495)
        again = first_order(time, 400e-9, 5e-9, 0.0, -0.495)
        return [first if stamp < 360e-9 else second for stamp, first, second in zip(time, wake, again)]

    return {
        "time": time,
        "vd": vd(time) if vd else default_vd(time),
        "en": toggled(en_edges),
        "ready": toggled(ready_edges),
        "srcd": [0.5] * len(time),
    }


def test_restart_figures_are_timed_from_the_last_rise_of_en(tmp_path):
    write_table(tmp_path / "restart.dat", restart_record())
    figures = settle.restart_figures(tmp_path / "restart.dat")
    settle_ns = 400 - 320 + 5 * SETTLE_FACTOR
    assert figures["settle_ns"] == pytest.approx(settle_ns, rel=0.01)
    assert figures["gain_error_pct"] == pytest.approx(1.0, rel=0.01)
    assert figures["ready_margin_ns"] == pytest.approx(600 - 320 - settle_ns, rel=0.01)


def test_restart_cli_prints_figures(tmp_path):
    write_table(tmp_path / "restart.dat", restart_record())
    result = run_cli(tmp_path, "restart")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["settle_ns"]) == pytest.approx(400 - 320 + 5 * SETTLE_FACTOR, rel=0.01)


def test_restart_that_never_disturbs_the_output_settles_in_zero_time(tmp_path):
    record = restart_record(vd=lambda time: first_order(time, 40e-9, 5e-9, 0.0, -0.5),
                            ready_edges=(100e-9,))
    write_table(tmp_path / "restart.dat", record)
    figures = settle.restart_figures(tmp_path / "restart.dat")
    assert figures["settle_ns"] == 0
    assert figures["ready_margin_ns"] == 0


@pytest.mark.parametrize("ready_edges, en_edges", [
    ((100e-9, 360e-9), (40e-9, 300e-9, 320e-9)),                   # ready never returns
    ((350e-9, 360e-9, 600e-9), (40e-9, 300e-9, 320e-9)),           # ready low when en falls
    ((100e-9, 360e-9, 600e-9), (40e-9, 300e-9, 320e-9, 700e-9, 720e-9)),  # en falls again
    ((100e-9, 360e-9, 600e-9), (40e-9, 300e-9)),                   # en never rises again
])
def test_restart_out_of_order_fails(tmp_path, ready_edges, en_edges):
    write_table(tmp_path / "restart.dat", restart_record(ready_edges=ready_edges, en_edges=en_edges))
    with pytest.raises(MeasurementError):
        settle.restart_figures(tmp_path / "restart.dat")
    assert run_cli(tmp_path, "restart").returncode != 0


def test_restart_locked_off_reads_the_wrong_sign(tmp_path):
    # Outputs released to the source through the network, +0.5 V against a -0.5 V gain-one value
    def followed(time):
        wake = first_order(time, 40e-9, 5e-9, 0.0, -0.5)
        return [value if stamp < 360e-9 else 0.5 for stamp, value in zip(time, wake)]
    write_table(tmp_path / "restart.dat", restart_record(vd=followed))
    assert settle.restart_figures(tmp_path / "restart.dat")["gain_error_pct"] == pytest.approx(200, rel=0.01)
