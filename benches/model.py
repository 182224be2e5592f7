#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "model"))

import extract  # noqa: E402
from circuit import run_ngspice  # noqa: E402
from settle import MeasurementError, crossing, read_table, settle_time  # noqa: E402
from steps import mean_between, source_edges  # noqa: E402

TOLERANCE = 0.005           # settled within 0.5% of final
LEVEL_WINDOW = 20e-9        # averaging window for the levels before the step and at the end
GUARD = 1e-9                # gap between a window and the edge
HOLD = 20e-9                # the output must stay in its band this long before the record ends
STEP_TOLERANCE = 0.2        # the output step must be the source step within this share
STEP_TIME = 150e-9          # transistor step, start of the 1 ns edge
STEP_END = 350e-9
MODEL_RETURN = 1000e-9      # model testbench: the source returns to the step's starting level
MODEL_STEP = (1450e-9, 1800e-9)
NGSPICE_MINUTES = 10
ICARUS_MINUTES = 2


# MEASUREMENT

def step_settling(columns, start, end):
    """Settling time of the one source step between start and end, from the source's mid-level crossing.

    columns holds time, vd and srcd. The output must move against the source step by its size within
    STEP_TOLERANCE, as the gain-one network inverts, and stay in its band of TOLERANCE times its final
    value for HOLD before end.
    """
    time = columns["time"]
    chosen = [index for index, stamp in enumerate(time) if start <= stamp <= end]
    if len(chosen) < 10:
        raise MeasurementError(f"too few points between {start * 1e9:.1f} and {end * 1e9:.1f} ns")
    time = [time[index] for index in chosen]
    vd = [columns["vd"][index] for index in chosen]
    source = [columns["srcd"][index] for index in chosen]

    middle = (max(source) + min(source)) / 2
    edges = source_edges(time, [value - middle for value in source])
    if len(edges) != 1:
        raise MeasurementError(f"{len(edges)} source steps between {start * 1e9:.1f} and {end * 1e9:.1f} ns, "
                               f"expected one")
    edge = edges[0][0]
    if edge - time[0] < LEVEL_WINDOW + GUARD:
        raise MeasurementError("no settled interval before the step")
    source_step = mean_between(time, source, time[-1] - LEVEL_WINDOW, time[-1]) - \
        mean_between(time, source, time[0], edge - GUARD)
    before = mean_between(time, vd, edge - LEVEL_WINDOW, edge - GUARD)
    final = mean_between(time, vd, time[-1] - LEVEL_WINDOW, time[-1])
    if abs((final - before) + source_step) > STEP_TOLERANCE * abs(source_step):
        raise MeasurementError(f"output moved {final - before:.3f} V for a {source_step:.3f} V source step")
    # A slow drift can stay inside a band drawn around its own end.
    earlier = mean_between(time, vd, time[-1] - 2 * LEVEL_WINDOW, time[-1] - LEVEL_WINDOW)
    if abs(final - earlier) > TOLERANCE * abs(final) / 2:
        raise MeasurementError(f"output still drifts by {abs(final - earlier) * 1e3:.2f} mV at the end of the record")
    after = [index for index, stamp in enumerate(time) if stamp >= edge - GUARD]
    return settle_time([time[index] for index in after], [vd[index] for index in after], edge, final,
                       TOLERANCE, hold=HOLD)


def settle_error_pct(model, transistor):
    """Settling-time disagreement as a share of the transistors' time."""
    if model <= 0 or transistor <= 0:
        raise MeasurementError(f"settling times {model:g} and {transistor:g} s must both be positive")
    return 100 * abs(model - transistor) / transistor


def wake_settling(columns, end, enable="en"):
    """Model wake-up: enable rising to the output within TOLERANCE of its level at end."""
    time = columns["time"]
    chosen = [index for index, stamp in enumerate(time) if stamp <= end]
    time = [time[index] for index in chosen]
    vd = [columns["vd"][index] for index in chosen]
    start = crossing(time, [columns[enable][index] for index in chosen], 0.5, rising=True)
    final = mean_between(time, vd, end - LEVEL_WINDOW, end)
    return settle_time(time, vd, start, final, TOLERANCE, hold=HOLD)


def transistor_wake(columns, release):
    """Transistor wake-up: the sequencer's en to out_en from the model record, then the block run's
    release from out_en to the output within TOLERANCE."""
    time = columns["time"]
    if release <= 0:
        raise MeasurementError(f"release time {release:g} s must be positive")
    start = crossing(time, columns["en"], 0.5, rising=True)
    return crossing(time, columns["out_en"], 0.5, rising=True, after=start) - start + release


# TRANSISTOR STEP

def step_deck(header, netlist):
    return f"""wisgm one 0.5 V differential step into the running gain-one loop
.include "{header}"
.include "{netlist}"
.include "{ROOT}/spice/wisgm.spice"
.include "{ROOT}/benches/common/fixtures.spice"

* SUPPLIES
vdd vdd 0 {{vdd}}
vccd vccd 0 {{vccd}}
vocm vocm 0 {{vdd/2}}

* SOURCE AT vocm, -0.25 V TO +0.25 V DIFFERENTIAL
vdp srcp vocm pwl(0 -0.125 {STEP_TIME * 1e9:g}n -0.125 {STEP_TIME * 1e9 + 1:g}n 0.125)
vdm vocm srcm pwl(0 -0.125 {STEP_TIME * 1e9:g}n -0.125 {STEP_TIME * 1e9 + 1:g}n 0.125)

* AMPLIFIER IN ITS NETWORK, ENABLED THROUGH THE KIT BUFFERS
xdrivers vccd vccd vccd bias_en cmfb_en out_en vccd 0 enable_drivers
xdut vdd vccd 0 inp inm outp outm vocm bias_en cmfb_en out_en bias_ok wisgm
xnet srcp srcm inp inm outp outm 0 gain_one_network
.nodeset v(outp)={{vdd/2}} v(outm)={{vdd/2}}

.control
set num_threads=1
save v(outp) v(outm) v(srcp) v(srcm)
tran 0.02n {STEP_END * 1e9:g}n 0 0.05n
let vd = v(outp) - v(outm)
let srcd = v(srcp) - v(srcm)
set wr_singlescale
set wr_vecnames
wrdata step.dat vd srcd
.endc
.end
"""


def transistor_step(folder, environment):
    (folder / "step.dat").unlink(missing_ok=True)
    deck = folder / "model_step.sp"
    deck.write_text(step_deck(environment["header"], environment["netlist"]))
    run_ngspice(folder, deck, NGSPICE_MINUTES)
    columns = read_table(folder / "step.dat", ["time", "vd", "srcd"])
    return step_settling(columns, STEP_TIME - 3 * LEVEL_WINDOW, STEP_END)


# MODEL IN ICARUS

def model_run(folder):
    """Compiles and runs the model testbench; returns its printed figures and its record."""
    (folder / "model.dat").unlink(missing_ok=True)
    binary = folder / "model_tb"
    sources = [ROOT / "model" / "wisgm_model.sv", ROOT / "rtl" / "wake_sequencer.sv",
               ROOT / "benches" / "model_tb.sv"]
    commands = [["iverilog", "-g2012", "-I", str(folder), "-o", str(binary), *map(str, sources)],
                ["vvp", "-n", str(binary)]]
    output = ""
    for command in commands:
        try:
            done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=ICARUS_MINUTES * 60)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise MeasurementError(f"{command[0]} failed: {error}") from error
        output += done.stdout + done.stderr
        if done.returncode != 0 or "error" in (done.stdout + done.stderr).lower():
            raise MeasurementError(f"{command[0]} failed: {(done.stdout + done.stderr).strip()[-400:]}")
    (folder / "model_tb.log").write_text(output)
    figures = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            try:
                figures[name.strip()] = float(value)
            except ValueError as error:
                raise MeasurementError(f"model printed '{line}'") from error
    for name in ("gm_ratio", "ugf_mhz", "slew_v_per_us", "second_pole_mhz", "swing_v"):
        if name not in figures:
            raise MeasurementError(f"the model testbench printed no {name}")
    columns = read_table(folder / "model.dat", ["time", "vd", "srcd", "en", "out_en", "ready"])
    return figures, columns


def main():
    try:
        environment = extract.environment_from(os.environ)
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    except (MeasurementError, KeyError) as error:
        sys.exit(f"model: {error}")
    try:
        amplifier, bias, release = extract.extract(folder, environment)
        figures, columns = model_run(folder)
        model_settle = step_settling(columns, *MODEL_STEP)
        wake = wake_settling(columns, MODEL_RETURN)
        model_release = wake_settling(columns, MODEL_RETURN, enable="out_en")
        wake_transistors = transistor_wake(columns, release["settle_s"])
        transistor_settle = transistor_step(folder, environment)
        error = settle_error_pct(model_settle, transistor_settle)
    except MeasurementError as failure:
        sys.exit(f"model: {failure}")
    print(f"parameters: gm at vocm {amplifier['gm'][len(amplifier['gm']) // 2] * 1e6:.1f} uS, "
          f"Miller capacitance {amplifier['miller_f'] * 1e12:.3f} pF, second pole "
          f"{amplifier['second_pole_hz'] / 1e6:.1f} MHz, zero {amplifier['zero_hz'] / 1e6:.1f} MHz, input capacitance {amplifier['input_f'] * 1e12:.3f} pF, "
          f"bias_ok after {bias['bias_s'] * 1e9:.1f} ns, release delay {release['delay_s'] * 1e9:.1f} ns, "
          f"edge {release['slew_v_per_s'] * 1e-6:.0f} V/us, overshoot {release['overshoot_share'] * 100:.0f}% of the step, "
          f"kick {release['kick_share'] * 100:.2f}% of the output {release['kick_s'] * 1e9:.1f} ns after release")
    results = dict(figures)
    results.update({
        "wake_ns": wake * 1e9,
        "transistor_wake_ns": wake_transistors * 1e9,
        "wake_error_pct": settle_error_pct(wake, wake_transistors),
        "release_ns": model_release * 1e9,
        "transistor_release_ns": release["settle_s"] * 1e9,
        "model_settle_ns": model_settle * 1e9,
        "transistor_settle_ns": transistor_settle * 1e9,
        "settle_error_pct": error,
    })
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
