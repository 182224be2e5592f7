import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

TOOLS = Path(__file__).resolve().parent.parent / "tools"
sys.path.insert(0, str(TOOLS))

import spectrum  # noqa: E402
from settle import MeasurementError  # noqa: E402

FREQUENCY = 1e6
AMPLITUDE = 0.6  # 1.2 Vpp differential


def tone(harmonic, level_dbc, phase=0.3):
    amplitude = AMPLITUDE * 10 ** (level_dbc / 20)
    return lambda stamp: amplitude * math.sin(2 * math.pi * harmonic * FREQUENCY * stamp + phase)


def record(periods, *tones, points_per_period=1000):
    """Sine plus tones on an uneven time grid, clipped hard in its first period."""
    period = 1 / FREQUENCY
    time = []
    stamp = 0.0
    index = 0
    while stamp < periods * period * (1 - 1e-9):
        time.append(stamp)
        index += 1
        stamp += period / points_per_period * (0.6 + 0.8 * ((index * 7919) % 101) / 100)
    time.append(periods * period)
    values = []
    for stamp in time:
        value = AMPLITUDE * math.sin(2 * math.pi * FREQUENCY * stamp)
        value += sum(extra(stamp) for extra in tones)
        if stamp < period:
            value = max(min(value, 0.2), -0.2)
        values.append(value)
    return time, values


def write_record(path, time, values):
    with open(path, "w") as target:
        target.write(f" {'time':<16}{'vd':<16}\n")
        for stamp, value in zip(time, values):
            target.write(f" {stamp:.8e}  {value: .8e} \n")


def run_cli(*arguments, folder=None):
    environment = dict(os.environ)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(TOOLS / "spectrum.py"), *map(str, arguments)],
                          env=environment, capture_output=True, text=True)


def printed_thd(result):
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.split(" = ")
    assert name == "thd_dbc"
    return float(value)


# KNOWN ANSWERS

@pytest.mark.parametrize("harmonic, level", [(3, -50.0), (2, -70.0)])
def test_single_harmonic(harmonic, level):
    time, values = record(5, tone(harmonic, level))
    assert spectrum.thd_dbc(time, values, FREQUENCY, 4) == pytest.approx(level, abs=0.2)


def test_harmonics_add_in_power():
    time, values = record(5, tone(3, -50.0), tone(5, -50.0, phase=1.1),
                          tone(9, -50.0, phase=2.0), tone(10, -30.0))
    # the tenth lies outside harmonics 2 to 9
    expected = -50.0 + 10 * math.log10(3)
    assert spectrum.thd_dbc(time, values, FREQUENCY, 4) == pytest.approx(expected, abs=0.2)


def test_clipped_first_period_is_left_out(tmp_path):
    time, values = record(5, tone(3, -50.0))
    write_record(tmp_path / "thd.dat", time, values)
    assert printed_thd(run_cli("thd", folder=tmp_path)) == pytest.approx(-50.0, abs=0.2)
    assert printed_thd(run_cli(tmp_path / "thd.dat", 1e6, 5)) > -40


# RECORDS THAT MUST FAIL

def test_truncated_record_is_rejected(tmp_path):
    time, values = record(3, tone(3, -50.0))
    with pytest.raises(MeasurementError):
        spectrum.thd_dbc(time, values, FREQUENCY, 4)
    write_record(tmp_path / "thd.dat", time, values)
    assert run_cli("thd", folder=tmp_path).returncode != 0


def test_coarse_record_is_rejected():
    time, values = record(5, tone(3, -50.0), points_per_period=10)
    with pytest.raises(MeasurementError):
        spectrum.thd_dbc(time, values, FREQUENCY, 4)


@pytest.mark.parametrize("damage", ["missing", "column", "text", "nan", "short"])
def test_damaged_record_is_rejected(tmp_path, damage):
    path = tmp_path / "thd.dat"
    if damage != "missing":
        write_record(path, *record(5, tone(3, -50.0)))
        lines = path.read_text().splitlines()
        if damage == "column":
            lines[0] = lines[0].replace("vd", "vout")
        elif damage == "text":
            lines[3000] = lines[3000].replace("e-", "x-", 1)
        elif damage == "nan":
            lines[3000] = lines[3000].split()[0] + " nan"
        elif damage == "short":
            lines[3000] = lines[3000].split()[0]
        path.write_text("\n".join(lines) + "\n")
    result = run_cli(path, 1e6, 4)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("arguments", [(), ("thd", 1e6), ("file", "1MHz", 4), ("file", 1e6, 0)])
def test_bad_arguments(arguments):
    assert run_cli(*arguments).returncode != 0
