import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import extract  # noqa: E402
import model  # noqa: E402
from settle import MeasurementError, read_table  # noqa: E402
from test_settle import write_table  # noqa: E402

STEP = 0.02e-9
EDGE = 150e-9      # middle of the source's 1 ns edge
TAU = 3e-9
BAND = math.log(0.5 / (0.005 * 0.25))   # time constants from the step to the 1.25 mV band


# RECORDS

def step_record(tau=TAU, scale=1.0, gain=-1.0, end=350e-9, steps=((EDGE, 0.5),)):
    """Source steps of 1 ns from -0.25 V and a first-order output.

    The output starts at the source's mid crossing and settles with tau; scale stretches its
    response in time, as a slower or faster model would.
    """
    time = [index * STEP for index in range(round(end / STEP) + 1)]
    source, output = [], []
    for stamp in time:
        level = -0.25
        response = gain * -0.25
        for edge, size in steps:
            share = min(max((stamp - edge + 0.5e-9) / 1e-9, 0.0), 1.0)
            level += size * share
            if stamp > edge:
                response += gain * size * (1 - math.exp(-(stamp - edge) / (tau * scale)))
        source.append(level)
        output.append(response)
    return {"time": time, "vd": output, "srcd": source}


def window(record):
    return model.step_settling(record, EDGE - 60e-9, record["time"][-1])


# STEP SETTLING

def test_first_order_step_settles_after_its_known_time():
    assert window(step_record()) == pytest.approx(TAU * BAND, rel=0.01)


def test_settling_scales_with_the_time_constant():
    assert window(step_record(tau=2 * TAU)) == pytest.approx(2 * TAU * BAND, rel=0.01)


def test_output_that_follows_the_source_fails():
    with pytest.raises(MeasurementError, match="source step"):
        window(step_record(gain=1.0))


def test_output_with_half_the_step_fails():
    with pytest.raises(MeasurementError, match="source step"):
        window(step_record(gain=-0.5))


def test_two_steps_in_the_window_fail():
    record = step_record(steps=((EDGE, 0.5), (250e-9, -0.5)))
    with pytest.raises(MeasurementError, match="2 source steps"):
        window(record)


def test_record_without_a_step_fails():
    with pytest.raises(MeasurementError, match="0 source steps"):
        window(step_record(steps=()))


def test_record_that_ends_unsettled_fails():
    with pytest.raises(MeasurementError):
        window(step_record(tau=40e-9))


# AGREEMENT

@pytest.mark.parametrize("scale", [1.5, 0.6])
def test_stretched_or_shrunk_model_reads_above_the_limit(scale):
    transistor = window(step_record())
    stretched = window(step_record(scale=scale))
    error = model.settle_error_pct(stretched, transistor)
    assert error == pytest.approx(abs(scale - 1) * 100, rel=0.02)
    assert error > 15


def test_equal_records_agree():
    record = step_record()
    assert model.settle_error_pct(window(record), window(record)) == pytest.approx(0, abs=1e-9)


def test_error_is_taken_against_the_transistors_in_both_orders():
    assert model.settle_error_pct(12e-9, 10e-9) == pytest.approx(20)
    assert model.settle_error_pct(10e-9, 12e-9) == pytest.approx(100 * 2 / 12)


def test_time_that_is_not_positive_fails():
    with pytest.raises(MeasurementError):
        model.settle_error_pct(0.0, 10e-9)


# MODEL WAKE

def test_wake_settles_from_en():
    time = [index * STEP for index in range(round(600e-9 / STEP) + 1)]
    release = 300e-9
    vd = [0.5 if stamp < release else -0.5 + math.exp(-(stamp - release) / TAU) for stamp in time]
    en = [0.0 if stamp < 40e-9 else 1.0 for stamp in time]
    columns = {"time": time, "vd": vd, "en": en}
    expected = release - 40e-9 + TAU * math.log(1 / (0.005 * 0.5))
    assert model.wake_settling(columns, 590e-9) == pytest.approx(expected, rel=0.01)


def test_transistor_wake_adds_the_release_to_the_model_out_en():
    time = [index * STEP for index in range(round(600e-9 / STEP) + 1)]
    columns = {"time": time, "en": [0.0 if stamp < 40e-9 else 1.0 for stamp in time],
               "out_en": [0.0 if stamp < 350e-9 else 1.0 for stamp in time]}
    assert model.transistor_wake(columns, 87e-9) == pytest.approx(310e-9 + 87e-9, rel=1e-3)


def test_transistor_wake_without_a_release_fails():
    time = [0.0, 1e-9, 2e-9]
    with pytest.raises(MeasurementError, match="positive"):
        model.transistor_wake({"time": time, "en": [0, 1, 1], "out_en": [0, 0, 1]}, 0.0)


def test_transistor_wake_without_out_en_fails():
    time = [index * STEP for index in range(1000)]
    columns = {"time": time, "en": [0.0] * 10 + [1.0] * 990, "out_en": [0.0] * 1000}
    with pytest.raises(MeasurementError, match="crossing"):
        model.transistor_wake(columns, 80e-9)


# RELEASE BLOCK RUN

RELEASE_START = 10e-9
RELEASE_DELAY = 12e-9
RELEASE_SLEW = 460e6
RELEASE_OVERSHOOT = 0.75
RECOVERY_TAU = 4e-9
KICK = 85e-9
KICK_TAU = 1.7e-9


def release_record(kick_share=-0.007, lobe_share=0.0, lobe_time=0.0, held=0.5, end=300e-9):
    """Held output, a linear edge past the final level, an exponential return and a late kick.

    lobe adds a second, shorter excursion lobe_time after the kick, so the kick picked can be checked.
    """
    final = -held
    step = final - held
    peak = final + RELEASE_OVERSHOOT * step
    start = RELEASE_START + RELEASE_DELAY
    edge_end = start + (held - peak) / RELEASE_SLEW if step < 0 else start + (peak - held) / RELEASE_SLEW
    time = [index * 0.1e-9 for index in range(round(end / 0.1e-9) + 1)]
    vd = []
    for stamp in time:
        if stamp < start:
            value = held
        elif stamp < edge_end:
            value = held + math.copysign(RELEASE_SLEW, step) * (stamp - start)
        else:
            value = final + (peak - final) * math.exp(-(stamp - edge_end) / RECOVERY_TAU)
        for moment, share in ((RELEASE_START + KICK, kick_share), (RELEASE_START + KICK + lobe_time, lobe_share)):
            if stamp >= moment and share:
                value += share * final * math.exp(-(stamp - moment) / KICK_TAU)
        vd.append(value)
    out_en = [0.0 if stamp < RELEASE_START else 1.8 for stamp in time]
    return {"time": time, "vd": vd, "out_en": out_en}


def test_release_returns_its_known_features():
    figures = extract.release_figures(release_record(), 1.8)
    assert figures["delay_s"] == pytest.approx(RELEASE_DELAY, abs=0.2e-9)
    assert figures["slew_v_per_s"] == pytest.approx(RELEASE_SLEW, rel=0.01)
    assert figures["overshoot_share"] == pytest.approx(RELEASE_OVERSHOOT, rel=0.01)
    assert figures["kick_s"] == pytest.approx(KICK, abs=0.2e-9)
    assert figures["kick_share"] == pytest.approx(-0.007, rel=0.02)
    assert figures["kick_tau_s"] == pytest.approx(KICK_TAU, rel=0.1)
    kick_exit = KICK + KICK_TAU * math.log(0.007 / 0.005)
    assert figures["settle_s"] == pytest.approx(kick_exit, abs=0.3e-9)


def test_release_of_the_opposite_source_reads_the_same():
    figures = extract.release_figures(release_record(held=-0.5), 1.8)
    assert figures["slew_v_per_s"] == pytest.approx(RELEASE_SLEW, rel=0.01)
    assert figures["overshoot_share"] == pytest.approx(RELEASE_OVERSHOOT, rel=0.01)
    assert figures["kick_share"] == pytest.approx(-0.007, rel=0.02)


@pytest.mark.parametrize("first, second, lobe_time", [(-0.007, 0.004, 20e-9), (0.004, -0.007, -20e-9)])
def test_largest_late_excursion_is_the_kick_in_both_orders(first, second, lobe_time):
    figures = extract.release_figures(release_record(kick_share=first, lobe_share=second, lobe_time=lobe_time), 1.8)
    expected = KICK if first == -0.007 else KICK + lobe_time
    assert figures["kick_s"] == pytest.approx(expected, abs=0.2e-9)
    assert figures["kick_share"] == pytest.approx(-0.007, rel=0.05)


def test_release_without_out_en_fails():
    record = release_record()
    record["out_en"] = [0.0] * len(record["time"])
    with pytest.raises(MeasurementError, match="crossing"):
        extract.release_figures(record, 1.8)


def test_release_that_does_not_invert_fails():
    record = release_record()
    record["vd"] = [0.5] * len(record["time"])
    with pytest.raises(MeasurementError, match="inverse"):
        extract.release_figures(record, 1.8)


def test_garbled_release_record_fails(tmp_path):
    path = tmp_path / "release.dat"
    write_table(path, release_record())
    lines = path.read_text().splitlines()
    lines[500] = lines[500].split()[0]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="fields"):
        read_table(path, ["time", "vd", "out_en"])


# RECORDS ON DISK

def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_table(tmp_path / "step.dat", ["time", "vd", "srcd"])


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "step.dat"
    write_table(path, step_record())
    lines = path.read_text().splitlines()
    lines[200] = lines[200].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        read_table(path, ["time", "vd", "srcd"])


def test_model_output_without_a_figure_fails(tmp_path, monkeypatch):
    def fake_run(command, **keywords):
        return subprocess.CompletedProcess(command, 0, stdout="gm_ratio = 1.1\n", stderr="")
    monkeypatch.setattr(model.subprocess, "run", fake_run)
    with pytest.raises(MeasurementError, match="printed no ugf_mhz"):
        model.model_run(tmp_path)


# PARAMETER FITS

def open_loop_block(gm=240e-6, miller=0.65e-12, gain=6000.0, zero_hz=180e6, pole_hz=300e6, damping=0.6,
                    input_f=0.53e-12, resistance=1000.0):
    frequency = np.logspace(2, math.log10(3e9), 151)
    s = 2j * math.pi * frequency
    wz, wp = 2 * math.pi * zero_hz, 2 * math.pi * pole_hz
    open_loop = gm / (s * miller + gm / gain) * (1 - s / wz) / (1 + 2 * damping * s / wp + (s / wp) ** 2)
    return {
        "frequency": list(frequency),
        "gain_re": list(open_loop.real), "gain_im": list(open_loop.imag),
        "gm_re": [-gm] * len(frequency), "gm_im": [0.0] * len(frequency),
        "y_re": [0.0] * len(frequency), "y_im": list(2 * math.pi * frequency * input_f),
        "r_re": [resistance] * len(frequency),
    }


def test_open_loop_fit_returns_its_known_parameters():
    figures = extract.loop_figures(open_loop_block(), 240e-6)
    assert figures["miller_f"] == pytest.approx(0.65e-12, rel=0.01)
    assert figures["dc_gain"] == pytest.approx(6000, rel=0.01)
    assert figures["zero_hz"] == pytest.approx(180e6, rel=0.01)
    assert figures["second_pole_hz"] == pytest.approx(300e6, rel=0.01)
    assert figures["second_damping"] == pytest.approx(0.6, rel=0.01)
    assert figures["input_f"] == pytest.approx(0.53e-12, rel=0.01)
    assert figures["network_ohm"] == pytest.approx(1000)


def test_zero_in_the_left_half_plane_reads_negative():
    figures = extract.loop_figures(open_loop_block(zero_hz=-250e6), 240e-6)
    assert figures["zero_hz"] == pytest.approx(-250e6, rel=0.01)


def test_gm_that_differs_from_the_table_fails():
    with pytest.raises(MeasurementError, match="differs from the table"):
        extract.loop_figures(open_loop_block(), 200e-6)


def test_open_loop_that_starts_past_its_first_pole_fails():
    with pytest.raises(MeasurementError, match="first pole"):
        extract.loop_figures(open_loop_block(gain=1e7), 240e-6)


def test_output_impedance_fit_returns_its_known_parameters():
    frequency = np.logspace(2, math.log10(3e9), 151)
    s = 2j * math.pi * frequency
    resistance, inductance, capacitance = 185.0, 90e-9, 3e-12
    impedance = (resistance + s * inductance) / (1 + s * resistance * capacitance + s * s * inductance * capacitance)
    figures = extract.output_figures({"frequency": list(frequency), "z_re": list(impedance.real),
                                      "z_im": list(impedance.imag)})
    assert figures["output_ohm"] == pytest.approx(185, rel=0.01)
    assert figures["output_h"] == pytest.approx(90e-9, rel=0.01)
    natural = 1 / math.sqrt(inductance * capacitance)
    assert figures["output_pole_hz"] == pytest.approx(natural / (2 * math.pi), rel=0.01)
    assert figures["output_damping"] == pytest.approx(resistance * capacitance * natural / 2, rel=0.01)


def test_unstable_pole_pair_fails():
    with pytest.raises(MeasurementError, match="not stable"):
        extract.pole_pair(-1e-9, 1e-18)


def test_missing_common_mode_row_fails():
    text = "input 0 0\ninput 1 1.65\n"
    with pytest.raises(MeasurementError, match="2 'input' rows of 3"):
        extract.indexed_rows(text, "input", 3, 1)


def test_garbled_common_mode_row_fails():
    with pytest.raises(MeasurementError):
        extract.indexed_rows("gm 0 abc\n", "gm", 1, 1)


# MODEL IN ICARUS

def parameters(vdd=3.3):
    points = extract.common_modes(vdd)
    amplifier = {"points": points, "gm": [240e-6] * len(points), "steering": [175e-6] * len(points),
                 "miller_f": 0.65e-12, "miller_ohm": 2.5e7, "dc_gain": 6000.0, "zero_hz": 180e6,
                 "second_pole_hz": 300e6, "second_damping": 0.6, "input_f": 0.53e-12, "network_ohm": 1000.0,
                 "output_ohm": 185.0, "output_h": 90e-9, "output_pole_hz": 300e6, "output_damping": 0.6,
                 "swing_high": vdd - 0.07, "swing_low": 0.07, "free_cm": vdd - 0.06}
    bias = {"shifter_s": 1.3e-9, "bias_s": 55e-9}
    release = {"delay_s": 12e-9, "slew_v_per_s": 460e6, "overshoot_share": 0.75, "kick_s": 86e-9,
               "kick_share": -0.007, "kick_tau_s": 1.7e-9}
    environment = {"vdd": vdd, "vccd": 1.8, "temp": "27", "corner": "test"}
    return extract.parameter_text(environment, amplifier, bias, release)


def test_model_inverts_the_step_and_wakes_through_the_sequencer(tmp_path):
    assert shutil.which("iverilog"), "iverilog is needed for the model test"
    (tmp_path / extract.PARAMETER_FILE).write_text(parameters())
    figures, columns = model.model_run(tmp_path)
    assert figures["ugf_mhz"] == pytest.approx(240e-6 / (2 * math.pi * 0.65e-12) / 1e6, rel=1e-3)
    assert figures["gm_ratio"] == pytest.approx(1.0)
    settle = model.step_settling(columns, *model.MODEL_STEP)
    assert 5e-9 < settle < 60e-9
    wake = model.wake_settling(columns, model.MODEL_RETURN)
    assert 200e-9 < wake < 500e-9
    time, vd = columns["time"], columns["vd"]
    before_release = [value for stamp, value in zip(time, vd) if 100e-9 < stamp < 200e-9]
    assert before_release and all(value == pytest.approx(0.5) for value in before_release)
    assert vd[-1] == pytest.approx(-0.25, rel=0.01)
