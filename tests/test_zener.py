import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
BENCH = ROOT / "benches" / "zener.py"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import zener  # noqa: E402
from settle import MeasurementError  # noqa: E402

# 100 Hz to 10 GHz, twenty points a decade, as in the bench
FREQUENCIES = np.array([10 ** (2 + step / 20) for step in range(161)])


def two_pole(unity, margin, first_pole=1e4):
    """Loop gain with its unity crossing at `unity` and the given phase margin."""
    second_pole = unity / math.tan(math.radians(180 - margin) - math.atan(unity / first_pole))
    gain = math.hypot(1, unity / first_pole) * math.hypot(1, unity / second_pole)
    return lambda frequency: gain / ((1 + 1j * frequency / first_pole) * (1 + 1j * frequency / second_pole))


def single_pole(gain, pole):
    return lambda frequency: gain / (1 + 1j * frequency / pole)


def probe_signals(loop, frequency, resistance=1e5, gate_capacitance=1e-12):
    """zx, gate and i(vprobe) of a cut whose driver has resistance to ground and whose load is a gate.

    The driver pushes -G v(gate) into zx, so the loop gain is G times both sides in parallel.
    """
    driver = resistance
    load = 1 / (2j * math.pi * frequency * gate_capacitance)
    transconductance = loop * (driver + load) / (driver * load)
    # Voltage run: v(zgate) - v(zx) = 1
    voltage_gain = driver * (transconductance + 1 / load)
    gate = 1 / (1 + voltage_gain)
    zx = -voltage_gain * gate
    # Current run: 1 A into zx
    node = 1 / (1 / driver + 1 / load + transconductance)
    probe = -node / load
    return zx, gate, probe


def write_records(folder, points):
    """The bench's two records, one block a common-mode point, from (cm, loop gain function)."""
    voltage = []
    current = []
    for common_mode, function in points:
        voltage.append(f" {'frequency':<16}{'cm':<16}{'zx_re':<16}{'zx_im':<16}{'gate_re':<16}{'gate_im':<16}")
        current.append(f" {'frequency':<16}{'cm':<16}{'probe_re':<16}{'probe_im':<16}")
        for frequency in FREQUENCIES:
            zx, gate, probe = probe_signals(function(frequency), frequency)
            voltage.append(f" {frequency:.10e}  {common_mode:.10e}  {zx.real:.10e}  {zx.imag:.10e}"
                           f"  {gate.real:.10e}  {gate.imag:.10e}")
            current.append(f" {frequency:.10e}  {common_mode:.10e}  {probe.real:.10e}  {probe.imag:.10e}")
    (folder / zener.VOLTAGE_RECORD).write_text("\n".join(voltage) + "\n")
    (folder / zener.CURRENT_RECORD).write_text("\n".join(current) + "\n")
    return folder / zener.VOLTAGE_RECORD, folder / zener.CURRENT_RECORD


def run_bench(folder, netlist, header=CASES / "zener_stub_header.spice", vdd="3.3"):
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd)
    return subprocess.run([sys.executable, str(BENCH)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figures(stdout):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in stdout.splitlines() if " = " in line)}


# MARGIN FINDER

@pytest.mark.parametrize("margin", [45.0, 60.0, 75.0])
def test_two_pole_margin(margin):
    function = two_pole(20e6, margin)
    result = zener.margin(FREQUENCIES, [function(frequency) for frequency in FREQUENCIES])
    assert result["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert result["unity_hz"] == pytest.approx(20e6, rel=0.01)


def test_single_pole_margin():
    # gain 1000, pole 10 kHz: unity at 10 MHz, 90.06 degrees
    function = single_pole(1000, 1e4)
    result = zener.margin(FREQUENCIES, [function(frequency) for frequency in FREQUENCIES])
    assert result["pm_deg"] == pytest.approx(90.06, abs=0.2)
    assert result["unity_hz"] == pytest.approx(10e6, rel=0.01)
    assert result["gain_db"] == pytest.approx(60.0, abs=0.01)


def test_doubled_gain_moves_margin():
    function = two_pole(20e6, 60.0)
    values = np.array([function(frequency) for frequency in FREQUENCIES])
    assert zener.margin(FREQUENCIES, 2 * values)["pm_deg"] < 55.0


def test_positive_feedback_is_rejected():
    function = two_pole(20e6, 60.0)
    with pytest.raises(MeasurementError):
        zener.margin(FREQUENCIES, [-function(frequency) for frequency in FREQUENCIES])


def test_gain_below_unity_is_skipped():
    function = single_pole(0.5, 1e6)
    assert zener.margin(FREQUENCIES, [function(frequency) for frequency in FREQUENCIES]) is None


@pytest.mark.parametrize("function", [single_pole(1e12, 1),
                                      lambda frequency: 0.5 * (1 + 1j * frequency / 1e5) / (1 + 1j * frequency / 1e9)])
def test_crossing_out_of_sweep_is_rejected(function):
    # still above unity at 10 GHz, or rising through unity from below
    with pytest.raises(MeasurementError):
        zener.margin(FREQUENCIES, [function(frequency) for frequency in FREQUENCIES])


def test_lowest_of_three_crossings():
    # A resonance at a sampled frequency lifts the gain back over unity after the first crossing,
    # and the phase is past -180 degrees at the last one.
    base = two_pole(1e6, 80.0, first_pole=100)
    resonance = 10 ** (6 + 14 / 20)

    def peaked(frequency):
        ratio = frequency / resonance
        return base(frequency) / (1 - ratio ** 2 + 1j * ratio / 20)
    values = [peaked(frequency) for frequency in FREQUENCIES]
    assert zener.margin(FREQUENCIES, values)["pm_deg"] < 0


# TIAN PROBE

def test_tian_loop_gain_known_answer():
    function = two_pole(20e6, 60.0)
    loop = np.array([function(frequency) for frequency in FREQUENCIES])
    zx, gate, probe = zip(*(probe_signals(value, frequency) for value, frequency in zip(loop, FREQUENCIES)))
    found = zener.loop_gain(zx, gate, probe)
    assert np.allclose(found, loop, rtol=1e-9)
    # The voltage run alone misses the gate's loading here.
    voltage_only = -np.array(zx) / np.array(gate)
    assert not np.allclose(voltage_only, loop, rtol=0.1)


def test_bench_on_ideal_loop(tmp_path):
    # Gain 100, poles at 795.8 kHz and 159.2 MHz: unity at 72.43 MHz, 66.16 degrees
    result = run_bench(tmp_path, CASES / "zener_stub_cell.spice")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["pm_deg"] == pytest.approx(66.16, abs=0.5)
    assert found["ugf_mhz"] == pytest.approx(72.43, rel=0.01)
    assert "gate of xmc moved" in result.stdout


# WORST COMMON MODE

@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_worst_common_mode(tmp_path, order):
    points = [(1.0, two_pole(20e6, 50.0)), (1.65, single_pole(0.2, 1e6)), (2.3, two_pole(30e6, 70.0))]
    records = write_records(tmp_path, [points[index] for index in order])
    lines, found = zener.evaluate(zener.read_points(*records))
    assert found["pm_deg"] == pytest.approx(50.0, abs=0.5)
    assert found["vicm_v"] == pytest.approx(1.0)
    assert found["ugf_mhz"] == pytest.approx(20.0, rel=0.01)
    assert sum("skipped" in line for line in lines) == 1


def test_no_conducting_point_fails(tmp_path):
    records = write_records(tmp_path, [(1.0, single_pole(0.2, 1e6)), (2.0, single_pole(0.5, 1e6))])
    with pytest.raises(MeasurementError):
        zener.evaluate(zener.read_points(*records))


# DAMAGED INPUT

def damage(path, kind):
    lines = path.read_text().splitlines()
    fields = lines[50].split()
    if kind == "text":
        fields[2] = "1.5e0x"
    elif kind == "nan":
        fields[3] = "nan"
    elif kind == "short":
        fields = fields[:3]
    elif kind == "column":
        lines = [line.replace("zx_im", "zx_imag") for line in lines]
    elif kind == "cm":
        fields[1] = "2.0"
    lines[50] = " ".join(fields)
    if kind == "block":
        lines = lines[:len(lines) // 2]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("kind", ["missing", "empty", "text", "nan", "short", "column", "cm", "block"])
def test_damaged_record_fails(tmp_path, kind):
    voltage, current = write_records(tmp_path, [(1.0, two_pole(20e6, 60.0)), (2.0, two_pole(20e6, 60.0))])
    if kind == "missing":
        voltage.unlink()
    elif kind == "empty":
        voltage.write_text("")
    else:
        damage(voltage, kind)
    with pytest.raises(MeasurementError):
        zener.evaluate(zener.read_points(voltage, current))


# NETLIST CUT

CELL = """* cell
.subckt input_stage vdd vss inp inm nb pb dnp dnm dpp dpm
XMSN zx za tn tn sky130_fd_pr__nfet_g5v0d10v5 L=1 W=10 nf=1
XMC tn zx tp tp sky130_fd_pr__pfet_g5v0d10v5 L=1 W=48
+ nf=4
XMCL tn tp zx zx sky130_fd_pr__pfet_g5v0d10v5 L=1 W=4 nf=1
cwire13 zx vss 4.5f
.ends
"""


def test_cut_moves_only_the_control_gate():
    text, cut = zener.cut_netlist(CELL)
    assert cut == ["XMC"]
    assert ".subckt input_stage_cut vdd vss inp inm nb pb dnp dnm dpp dpm zx zgate" in text
    assert "XMC tn zgate tp tp sky130_fd_pr__pfet_g5v0d10v5 L=1 W=48 nf=4" in text
    assert "XMSN zx za tn tn" in text
    assert "XMCL tn tp zx zx" in text
    assert "cwire13 zx vss 4.5f" in text


def test_cut_puts_ports_in_contract_order():
    shuffled = CELL.replace("vdd vss inp inm nb pb dnp dnm dpp dpm", "DPM dpp vss vdd inp inm nb pb dnp dnm")
    text, cut = zener.cut_netlist(shuffled)
    assert ".subckt input_stage_cut vdd vss inp inm nb pb dnp dnm dpp dpm zx zgate" in text


@pytest.mark.parametrize("broken", [
    CELL.replace("input_stage", "input_pairs"),
    CELL.replace(" dpm\n", "\n"),
    CELL.replace(" dpm\n", " dpm dpm\n"),
    CELL.replace("XMC tn zx", "XMC tn zy"),
    CELL.replace(".ends\n", ""),
    CELL + CELL,
])
def test_cut_of_a_wrong_netlist_fails(broken):
    with pytest.raises(MeasurementError):
        zener.cut_netlist(broken)


# COMMAND

def test_bench_fails_without_environment(tmp_path):
    result = run_bench(tmp_path, CASES / "zener_stub_cell.spice", vdd="")
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout


def test_bench_fails_on_another_supply(tmp_path):
    # The stand-in header holds vdd = 3.3 V.
    result = run_bench(tmp_path, CASES / "zener_stub_cell.spice", vdd="3.0")
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout


def test_bench_fails_on_missing_netlist(tmp_path):
    result = run_bench(tmp_path, tmp_path / "none.spice")
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout


def test_bench_fails_when_ngspice_fails(tmp_path):
    # Without the stand-ins the kit's devices are unknown and ngspice stops.
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=3.3\n")
    result = run_bench(tmp_path, CASES / "zener_stub_cell.spice", header=header)
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout
