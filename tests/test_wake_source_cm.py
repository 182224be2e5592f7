import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import wake_source_cm  # noqa: E402
from settle import MeasurementError  # noqa: E402
from test_settle import first_order, logic_step, wake_record, write_table  # noqa: E402

RELEASE = 300e-9


def record(pin_currents=None, kick=0.0, release_cm=0.02):
    """Wake record with out_en at 300 ns, the output common mode moving from release_cm toward 1.5 V.

    pin_currents holds each pin's static current; kick adds a 10 ns pulse on every pin at 150 ns.
    """
    data = wake_record(vd=lambda time: first_order(time, RELEASE, 20e-9, 0.5, -0.5))
    time = data["time"]
    data["ready"] = logic_step(time, 600e-9)
    data["out_en"] = logic_step(time, RELEASE)
    data["outcm"] = first_order(time, RELEASE, 30e-9, release_cm, 1.5)
    for pin in wake_source_cm.PINS:
        static = (pin_currents or {}).get(pin, 0.0)
        data[pin] = [static + (kick if 150e-9 <= stamp < 160e-9 else 0.0) for stamp in time]
    return data


def test_known_release_and_currents(tmp_path):
    write_table(tmp_path / "wake.dat", record({"pin_outm": -0.3e-6, "pin_inp": 0.1e-6}, kick=80e-6,
                                             release_cm=0.02))
    figures = wake_source_cm.release_figures(tmp_path / "wake.dat")
    assert figures["release_cm_v"] == pytest.approx(0.02, abs=2e-3)
    assert figures["pin_held_ua"] == pytest.approx(0.3, rel=0.01)
    assert figures["pin_peak_ua"] == pytest.approx(80.3, rel=0.01)
    assert figures["settle_ns"] > 260


@pytest.mark.parametrize("first, second", [(0.2e-6, -0.7e-6), (-0.7e-6, 0.2e-6)])
def test_largest_held_current_in_either_pin(tmp_path, first, second):
    write_table(tmp_path / "wake.dat", record({"pin_inm": first, "pin_outp": second}))
    figures = wake_source_cm.release_figures(tmp_path / "wake.dat")
    assert figures["pin_held_ua"] == pytest.approx(0.7, rel=0.01)


def test_output_common_mode_at_the_upper_rail(tmp_path):
    write_table(tmp_path / "wake.dat", record(release_cm=3.3))
    figures = wake_source_cm.release_figures(tmp_path / "wake.dat")
    assert figures["release_cm_v"] == pytest.approx(3.3, abs=2e-3)


def test_out_en_that_never_rises_fails(tmp_path):
    data = record()
    data["out_en"] = [0.0] * len(data["time"])
    write_table(tmp_path / "wake.dat", data)
    with pytest.raises(MeasurementError, match="out_en"):
        wake_source_cm.release_figures(tmp_path / "wake.dat")


@pytest.mark.parametrize("damage", ["missing", "column", "text"])
def test_damaged_record_exits_nonzero(tmp_path, damage):
    data = record()
    if damage == "column":
        del data["pin_outm"]
    if damage != "missing":
        write_table(tmp_path / "wake.dat", data)
    if damage == "text":
        lines = (tmp_path / "wake.dat").read_text().splitlines()
        lines[40] = lines[40].replace(lines[40].split()[2], "abc")
        (tmp_path / "wake.dat").write_text("\n".join(lines) + "\n")
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "wake_source_cm.py")], capture_output=True,
                            text=True, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode != 0
    assert result.stdout == ""
