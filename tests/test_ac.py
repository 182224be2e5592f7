import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

TOOLS = Path(__file__).resolve().parent.parent / "tools"
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(TOOLS))

import ac  # noqa: E402
from settle import MeasurementError  # noqa: E402

# 10 Hz to 3 GHz, ten points a decade, as in the benches
FREQUENCIES = [10 ** (1 + step / 10) for step in range(86)]


def single_pole(gain, pole):
    return lambda frequency: gain / complex(1, frequency / pole)


def two_pole(unity, margin, first_pole=1e3):
    """Loop gain with its unity crossing at `unity` and the given phase margin."""
    # 180 - atan(fu/f1) - atan(fu/f2) = margin
    second_pole = unity / math.tan(math.radians(180 - margin) - math.atan(unity / first_pole))
    gain = math.hypot(1, unity / first_pole) * math.hypot(1, unity / second_pole)
    return lambda frequency: gain / (complex(1, frequency / first_pole)
                                     * complex(1, frequency / second_pole))


def write_blocks(path, blocks, names):
    """Append one ngspice wrdata block a common-mode point, each with its header."""
    real, imaginary = names
    with open(path, "w") as target:
        for common_mode, function in blocks:
            target.write(f" {'frequency':<16}{'cm':<16}{real:<16}{imaginary:<16}\n")
            for frequency in FREQUENCIES:
                value = function(frequency)
                target.write(f" {frequency:.8e}  {common_mode:.8e} "
                             f" {value.real:.8e}  {value.imag:.8e}\n")


def run_cli(folder, bench, vdd="3.3"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd)
    return subprocess.run([sys.executable, str(TOOLS / "ac.py"), bench],
                          env=environment, capture_output=True, text=True)


# OPEN LOOP

def test_single_pole_ugf_and_gain(tmp_path):
    write_blocks(tmp_path / "ol.dat", [(1.65, single_pole(2000, 20e3))], ("hre", "him"))
    figures = ac.ol_figures(tmp_path / "ol.dat", 3.3)
    assert figures["ugf_min_mhz"] == pytest.approx(40.0, rel=0.01)
    assert figures["gain_min_db"] == pytest.approx(20 * math.log10(2000), abs=0.05)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 0, 2)])
def test_ol_worst_over_common_mode(tmp_path, order):
    # UGF 30, 60 and 45 MHz. The lowest gain sits at 0.1 V, outside the gain window.
    points = [(0.1, single_pole(300, 100e3)),
              (1.0, single_pole(3000, 20e3)),
              (2.0, single_pole(4500, 10e3))]
    write_blocks(tmp_path / "ol.dat", [points[index] for index in order], ("hre", "him"))
    figures = ac.ol_figures(tmp_path / "ol.dat", 3.3)
    assert figures["ugf_min_mhz"] == pytest.approx(30.0, rel=0.01)
    assert figures["ugf_max_mhz"] == pytest.approx(60.0, rel=0.01)
    assert figures["ugf_ratio"] == pytest.approx(2.0, rel=0.01)
    assert figures["gain_min_db"] == pytest.approx(20 * math.log10(3000), abs=0.05)


def test_ol_record_written_by_ngspice():
    # gain 1000 with a 10 kHz pole at 1.65 V, gain 500 with a 40 kHz pole at 0.1 V
    figures = ac.ol_figures(CASES / "ol_rc.dat", 3.3)
    assert figures["ugf_min_mhz"] == pytest.approx(10.0, rel=0.01)
    assert figures["ugf_max_mhz"] == pytest.approx(20.0, rel=0.01)
    assert figures["gain_min_db"] == pytest.approx(60.0, abs=0.05)


def test_ol_cli(tmp_path):
    write_blocks(tmp_path / "ol.dat", [(1.65, single_pole(2000, 20e3))], ("hre", "him"))
    result = run_cli(tmp_path, "ol")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["ugf_min_mhz"]) == pytest.approx(40.0, rel=0.01)
    assert run_cli(tmp_path, "ol", vdd="").returncode != 0


# LOOP GAIN

@pytest.mark.parametrize("margin", [45.0, 60.0, 75.0])
def test_two_pole_phase_margin(tmp_path, margin):
    write_blocks(tmp_path / "loop.dat", [(1.65, two_pole(50e6, margin))], ("tre", "tim"))
    figures = ac.loop_figures(tmp_path / "loop.dat")
    assert figures["pm_min_deg"] == pytest.approx(margin, abs=0.5)


@pytest.mark.parametrize("bench", ["loop", "cmloop"])
@pytest.mark.parametrize("margins", [(50.0, 70.0, 65.0), (65.0, 70.0, 50.0)])
def test_lowest_phase_margin_is_reported(tmp_path, bench, margins):
    points = [(0.5 * index, two_pole(30e6, margin)) for index, margin in enumerate(margins)]
    write_blocks(tmp_path / f"{bench}.dat", points, ("tre", "tim"))
    result = run_cli(tmp_path, bench)
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("pm_min_deg = ")
    assert float(result.stdout.split(" = ")[1]) == pytest.approx(50.0, abs=0.5)


def test_negative_loop_gain_is_rejected(tmp_path):
    inverted = two_pole(30e6, 60.0)
    write_blocks(tmp_path / "loop.dat", [(1.65, lambda frequency: -inverted(frequency))],
                 ("tre", "tim"))
    with pytest.raises(MeasurementError):
        ac.loop_figures(tmp_path / "loop.dat")


@pytest.mark.parametrize("function", [single_pole(1e9, 1e3), single_pole(0.5, 1e6)])
def test_no_unity_crossing_is_rejected(tmp_path, function):
    write_blocks(tmp_path / "loop.dat", [(1.65, function)], ("tre", "tim"))
    with pytest.raises(MeasurementError):
        ac.loop_figures(tmp_path / "loop.dat")


# DAMAGED RECORDS

def damage_line(path, damage):
    lines = path.read_text().splitlines()
    fields = lines[100].split()
    if damage == "text":
        fields[2] = "1.5e0x"
    elif damage == "nan":
        fields[3] = "nan"
    elif damage == "short":
        fields = fields[:3]
    elif damage == "column":
        lines = [line.replace("tim", "imag") for line in lines]
    lines[100] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("damage", ["missing", "column", "text", "nan", "short"])
def test_damaged_record_is_rejected(tmp_path, damage):
    path = tmp_path / "loop.dat"
    if damage != "missing":
        write_blocks(path, [(1.0, two_pole(30e6, 60.0)), (2.0, two_pole(30e6, 60.0))],
                     ("tre", "tim"))
        damage_line(path, damage)
    with pytest.raises(MeasurementError):
        ac.loop_figures(path)
    result = run_cli(tmp_path, "loop")
    assert result.returncode != 0
    assert result.stdout == ""
