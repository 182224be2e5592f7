#!/usr/bin/env python3
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from ac import read_blocks, unwrapped_phase  # noqa: E402
from circuit import read_rows, run_ngspice  # noqa: E402
from settle import MeasurementError, crossing, read_table, settle_time  # noqa: E402
from steps import mean_between  # noqa: E402

PARAMETER_FILE = "wisgm_model_params.svh"
TABLE_STEPS = 12            # input common-mode grid, 0 V to VDD
STEERING_INPUT = 1.0        # differential input that steers every tail fully, V
INTEGRATOR_HZ = 1e6         # Miller capacitance read here, far above the first pole and below the second
FIT_BAND = (5e6, 3e8)       # Hz, around the gain-one loop's crossing and closed-loop bandwidth
OUTPUT_BAND = (1e6, 1e9)    # Hz
NGSPICE_MINUTES = 5
RELEASE_TIME = 10e-9        # out_en raised at the kit buffer's input
RELEASE_END = 300e-9        # past the cascode gate boost's timer at every corner
TOLERANCE = 0.005           # settled within 0.5% of final
LEVEL_WINDOW = 20e-9        # averaging window for the final level
HOLD = 20e-9                # the output must stay in its band this long before the record ends
QUIET = 10e-9               # the release is over once the output stays in its band this long


# BLOCK DECKS

def amplifier_blocks(header, netlist):
    """Input stage, summing circuit, both output stages and CMFB with the open-loop load.

    The inputs come through the network's res_high_po resistors from sources that a slow servo
    holds at zero differential output. Zero-volt sources between the pairs and the fold nodes
    measure the signal current.
    """
    return f""".include "{header}"
.include "{netlist}"
.include "{ROOT}/benches/common/fixtures.spice"
.csparam vddc={{vdd}}

* SUPPLIES, ENABLES HELD ON
vdd vdd 0 {{vdd}}
vccd vccd 0 {{vccd}}
vocm vocm 0 {{vdd/2}}
von on 0 {{vdd}}
voff off 0 0
vcmfb_on cmfb_on 0 {{vdd}}
vcmfb_off cmfb_off 0 0

* AMPLIFIER FROM ITS BLOCKS
xbias vdd vccd 0 on off nb pb bias_ok bias
xinput vdd 0 inp inm nb pb dnp dnm dpp dpm input_stage
vsense_np dnp ftp 0
vsense_nm dnm ftm 0
vsense_pp dpp fbp 0
vsense_pm dpm fbm 0
xsumming vdd 0 nb pb cmp cmn on off ftp ftm fbp fbm gpp gpm gnp gnm summing
xoutp vdd 0 nb pb on off gpp gnp ftp fbp outp output_stage
xoutm vdd 0 nb pb on off gpm gnm ftm fbm outm output_stage
xcmfb vdd 0 nb pb cmfb_on cmfb_off on off outp outm vocm cmp cmn cmfb
xload outp outm vocm 0 open_loop_load

* INPUT WITH A SLOW DIFFERENTIAL SERVO
vcm cm 0 {{vdd/2}}
vdiff_p acp cm dc 0 ac 0.5
vdiff_m acm cm dc 0 ac -0.5
eservo servo_raw 0 outp outm -1000
rservo servo_raw servo 1g
cservo servo 0 1
esp srcp acp servo 0 0.5
esm srcm acm servo 0 -0.5
vfeed_p srcp feed_p 0
vfeed_m srcm feed_m 0
xrsp feed_p inp 0 sky130_fd_pr__res_high_po w=1.41 l=3.14 mult=1 m=1
xrsm feed_m inm 0 sky130_fd_pr__res_high_po w=1.41 l=3.14 mult=1 m=1

* OUTPUT CURRENT FOR THE OUTPUT IMPEDANCE
iout_p 0 outp dc 0 ac 0
iout_m 0 outm dc 0 ac 0
.nodeset v(outp)={{vdd/2}} v(outm)={{vdd/2}}
"""


def amplifier_control(vdd, points):
    """Control lines: gm and steering current over common mode, the open-loop response at vocm,
    the common mode with the CMFB off, and the output swing."""
    middle = vdd / 2
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             'echo "supply $&vddc"']

    # GM OVER COMMON MODE
    # gm is read at 1 MHz, where the open-loop output no longer reaches back through the fold nodes.
    for index, common_mode in enumerate(points):
        lines += [f"alter vcm dc = {common_mode:.9g}", "op", "let vin_now = (v(inp) + v(inm)) / 2",
                  f'echo "input {index} $&vin_now"', "ac lin 1 1e6 1e6",
                  "let signal = i(vsense_np) - i(vsense_nm) + i(vsense_pp) - i(vsense_pm)",
                  "let gm_now = abs(signal / (v(inp) - v(inm)))",
                  f'echo "gm {index} $&gm_now"', "destroy all"]

    # OPEN-LOOP RESPONSE AT VOCM
    lines += [f"alter vcm dc = {middle:.9g}", "op", "let vout_cm = (v(outp) + v(outm)) / 2",
              'echo "held $&vout_cm"', "ac dec 20 100 3e9",
              "let vin = v(inp) - v(inm)",
              "let gain = (v(outp) - v(outm)) / vin",
              "let current = (i(vsense_np) - i(vsense_nm) + i(vsense_pp) - i(vsense_pm)) / vin",
              "let admittance = i(vfeed_p) / v(inp)",
              "let resistance = (v(feed_p) - v(inp)) / i(vfeed_p)",
              "let gain_re = real(gain)", "let gain_im = imag(gain)",
              "let gm_re = real(current)", "let gm_im = imag(current)",
              "let y_re = real(admittance)", "let y_im = imag(admittance)",
              "let r_re = real(resistance)",
              "wrdata open_loop.dat gain_re gain_im gm_re gm_im y_re y_im r_re", "destroy all"]

    # OUTPUT IMPEDANCE AT VOCM
    # Equal and opposite currents into the outputs give the impedance of one side as the differential voltage.
    lines += ["alter vdiff_p ac = 0", "alter vdiff_m ac = 0", "alter iout_p ac = 0.5", "alter iout_m ac = -0.5",
              "ac dec 20 100 3e9", "let z_re = real(v(outp) - v(outm))", "let z_im = imag(v(outp) - v(outm))",
              "wrdata output_impedance.dat z_re z_im", "destroy all",
              "alter iout_p ac = 0", "alter iout_m ac = 0"]

    # COMMON MODE WITH THE CMFB OFF
    lines += ["alter vcmfb_on dc = 0", f"alter vcmfb_off dc = {vdd:.9g}", "op",
              "let vout_cm = (v(outp) + v(outm)) / 2", 'echo "free $&vout_cm"', "destroy all",
              f"alter vcmfb_on dc = {vdd:.9g}", "alter vcmfb_off dc = 0"]

    # STEERING CURRENT AND SWING, SERVO OPEN
    lines += ["alter esp gain = 0", "alter esm gain = 0",
              f"alter vdiff_p dc = {STEERING_INPUT / 2:.9g}", f"alter vdiff_m dc = {-STEERING_INPUT / 2:.9g}"]
    for index, common_mode in enumerate(points):
        lines += [f"alter vcm dc = {common_mode:.9g}", "op",
                  "let signal = abs(i(vsense_np) - i(vsense_nm) + i(vsense_pp) - i(vsense_pm))",
                  "let vd_now = v(inp) - v(inm)",
                  f'echo "steer {index} $&vd_now $&signal"']
        if abs(common_mode - middle) < 1e-9:
            lines += ["let high = v(outp)", "let low = v(outm)", 'echo "swing $&high $&low"']
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return lines


def bias_deck(header, netlist):
    """Whole circuit powered up by bias_en through its kit buffer, CMFB and outputs off."""
    return f"""wisgm bias_en to bias_ok for the model
.include "{header}"
.include "{netlist}"
.include "{ROOT}/spice/wisgm.spice"
.include "{ROOT}/benches/common/fixtures.spice"
.csparam vddc={{vdd}}
.csparam vccdc={{vccd}}

* SUPPLIES AND SOURCE
vdd vdd 0 {{vdd}}
vccd vccd 0 {{vccd}}
vocm vocm 0 {{vdd/2}}
vsrcp srcp 0 {{vdd/2+0.25}}
vsrcm srcm 0 {{vdd/2-0.25}}

* AMPLIFIER IN ITS NETWORK, BIAS RELEASED AT 20 ns
vbias_in bias_in 0 pwl(0 0 20n 0 20.2n {{vccd}})
xdrivers bias_in 0 0 bias_en cmfb_en out_en vccd 0 enable_drivers
xdut vdd vccd 0 inp inm outp outm vocm bias_en cmfb_en out_en bias_ok wisgm
xnet srcp srcm inp inm outp outm 0 gain_one_network
cok bias_ok 0 5f

.control
set num_threads=1
save v(bias_in) v(bias_en) v(xdut.bias_en_hv) v(bias_ok)
tran 0.1n 400n
let logic_half = vccdc / 2
let supply_half = vddc / 2
meas tran t_input when v(bias_in)=$&logic_half rise=1
meas tran t_shifted when v(xdut.bias_en_hv)=$&supply_half rise=1
meas tran t_ok when v(bias_ok)=$&logic_half rise=1
let shifter_ns = (t_shifted - t_input) * 1e9
let ok_ns = (t_ok - t_input) * 1e9
echo "delays $&shifter_ns $&ok_ns"
.endc
.end
"""


def release_deck(header, netlist):
    """Whole circuit in its network with bias and CMFB settled, out_en raised through its kit buffer."""
    return f"""wisgm release of the outputs for the model
.include "{header}"
.include "{netlist}"
.include "{ROOT}/spice/wisgm.spice"
.include "{ROOT}/benches/common/fixtures.spice"

* SUPPLIES AND SOURCE, 0.5 V DIFFERENTIAL
vdd vdd 0 {{vdd}}
vccd vccd 0 {{vccd}}
vocm vocm 0 {{vdd/2}}
vsrcp srcp 0 {{vdd/2+0.25}}
vsrcm srcm 0 {{vdd/2-0.25}}

* AMPLIFIER IN ITS NETWORK, BIAS AND CMFB ON FROM THE OPERATING POINT
vout_in out_in 0 pwl(0 0 {RELEASE_TIME * 1e9:g}n 0 {RELEASE_TIME * 1e9 + 0.2:g}n {{vccd}})
xdrivers vccd vccd out_in bias_en cmfb_en out_en vccd 0 enable_drivers
xdut vdd vccd 0 inp inm outp outm vocm bias_en cmfb_en out_en bias_ok wisgm
xnet srcp srcm inp inm outp outm 0 gain_one_network

.control
set num_threads=1
save v(outp) v(outm) v(out_in)
tran 0.1n {RELEASE_END * 1e9:g}n 0 0.2n
let vd = v(outp) - v(outm)
let out_en = v(out_in)
set wr_singlescale
set wr_vecnames
wrdata release.dat vd out_en
.endc
.end
"""


# FIGURES FROM THE RECORDS

def common_modes(vdd, steps=TABLE_STEPS):
    return [vdd * index / steps for index in range(steps + 1)]


def indexed_rows(text, tag, count, width):
    rows = read_rows(text, tag, width + 1)
    if [int(row[0]) for row in rows] != list(range(count)):
        raise MeasurementError(f"{len(rows)} '{tag}' rows of {count} were printed")
    return [row[1:] for row in rows]


def single_row(text, tag, width):
    rows = read_rows(text, tag, width)
    if len(rows) != 1:
        raise MeasurementError(f"{len(rows)} '{tag}' rows, expected one")
    return rows[0]


def interpolate_log(frequency, values, target):
    """Value at target, linear in log frequency between the two points around it."""
    for index in range(1, len(frequency)):
        if frequency[index - 1] <= target <= frequency[index]:
            fraction = (math.log(target) - math.log(frequency[index - 1])) / \
                       (math.log(frequency[index]) - math.log(frequency[index - 1]))
            return values[index - 1] + fraction * (values[index] - values[index - 1])
    raise MeasurementError(f"{target:g} Hz is outside the sweep")


def least_squares(columns, target):
    """Real solution x of sum(columns[k] * x[k]) = target over complex samples, columns scaled first."""
    matrix = np.column_stack(columns)
    scale = np.abs(matrix).max(axis=0)
    if np.any(scale == 0):
        raise MeasurementError("a fit column is zero")
    matrix = matrix / scale
    solution, _, rank, _ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                           np.concatenate([target.real, target.imag]), rcond=None)
    if rank < len(columns):
        raise MeasurementError("the fit is singular")
    return solution / scale


def pole_pair(first, second):
    """Natural frequency and damping of 1 + first s + second s^2."""
    if first <= 0 or second <= 0:
        raise MeasurementError(f"denominator 1 + {first:.3g} s + {second:.3g} s^2 is not stable")
    natural = 1 / math.sqrt(second)
    return natural / (2 * math.pi), first * natural / 2


def band(frequency, values, limits):
    chosen = (frequency >= limits[0]) & (frequency <= limits[1])
    if np.count_nonzero(chosen) < 10:
        raise MeasurementError(f"fewer than ten points from {limits[0]:g} to {limits[1]:g} Hz")
    return frequency[chosen], values[chosen]


def loop_figures(block, gm_table_value):
    """Miller integrator, its zero and pole pair, input capacitance and network resistance.

    The open-loop gain is gm / (s C + 1 / R) times (1 - s / wz) / (1 + 2 d s / wp + s^2 / wp^2):
    C and R come from 1 MHz and DC, the zero and the pole pair from a least-squares fit over the
    band where the gain-one loop crosses.
    """
    frequency = np.array(block["frequency"])
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("open-loop frequency does not increase")
    gain = np.array(block["gain_re"]) + 1j * np.array(block["gain_im"])
    current = np.array(block["gm_re"]) + 1j * np.array(block["gm_im"])
    phase = unwrapped_phase(list(gain))
    if abs(phase[0]) > 45:
        raise MeasurementError(f"open-loop phase starts at {phase[0]:.1f} deg, so the first pole is below the sweep")

    # DC gain from the first point, one pole below it
    dc_gain = abs(gain[0]) / math.cos(math.radians(phase[0]))

    # Miller capacitance in the integrator band
    gain_there = interpolate_log(list(frequency), list(abs(gain)), INTEGRATOR_HZ)
    gm_there = interpolate_log(list(frequency), list(abs(current)), INTEGRATOR_HZ)
    if abs(gm_there / gm_table_value - 1) > 0.02:
        raise MeasurementError(f"gm of the open-loop run {gm_there:.4g} S differs from the table's {gm_table_value:.4g} S")
    miller = gm_there / (2 * math.pi * INTEGRATOR_HZ * gain_there)
    miller_r = dc_gain / gm_there

    # zero and pole pair beyond the integrator
    fit_frequency, fit_gain = band(frequency, gain, FIT_BAND)
    s = 2j * math.pi * fit_frequency
    excess = fit_gain * (s * miller + 1 / miller_r) / gm_there
    first, second, zero = least_squares([excess * s, excess * s * s, -s], 1 - excess)
    if zero == 0:
        raise MeasurementError("the fit found no zero")
    pole_hz, damping = pole_pair(first, second)

    # input capacitance over the same band, network resistor at DC
    _, admittance = band(frequency, np.array(block["y_re"]) + 1j * np.array(block["y_im"]), FIT_BAND)
    omega = 2 * math.pi * fit_frequency
    input_capacitance = float(np.sum(admittance.imag * omega) / np.sum(omega * omega))
    resistance = block["r_re"][0]
    if input_capacitance <= 0 or resistance <= 0:
        raise MeasurementError("input capacitance or network resistance is not positive")
    return {
        "dc_gain": dc_gain,
        "miller_f": miller,
        "miller_ohm": miller_r,
        "zero_hz": -1 / (2 * math.pi * zero),
        "second_pole_hz": pole_hz,
        "second_damping": damping,
        "input_f": input_capacitance,
        "network_ohm": resistance,
    }


def output_figures(block):
    """Differential output impedance as (R + s L) / (1 + 2 d s / wp + s^2 / wp^2), least squares."""
    frequency = np.array(block["frequency"])
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("output-impedance frequency does not increase")
    impedance = np.array(block["z_re"]) + 1j * np.array(block["z_im"])
    fit_frequency, fit_impedance = band(frequency, impedance, OUTPUT_BAND)
    s = 2j * math.pi * fit_frequency
    first, second, resistance, inductance = least_squares(
        [fit_impedance * s, fit_impedance * s * s, -np.ones_like(s), -s], -fit_impedance)
    if resistance <= 0:
        raise MeasurementError(f"output resistance {resistance:.3g} Ohm is not positive")
    pole_hz, damping = pole_pair(first, second)
    return {"output_ohm": resistance, "output_h": inductance, "output_pole_hz": pole_hz,
            "output_damping": damping}


def amplifier_figures(text, folder, vdd):
    supply = single_row(text, "supply", 1)[0]
    if abs(supply - vdd) > 1e-6 * vdd:
        raise MeasurementError(f"the deck ran at vdd {supply}, expected {vdd}")
    points = common_modes(vdd)
    reached = [row[0] for row in indexed_rows(text, "input", len(points), 1)]
    for value, target in zip(reached, points):
        if abs(value - target) > 0.01:
            raise MeasurementError(f"input common mode {value:.4f} V reached, expected {target:.4f} V")
    gm = [row[0] for row in indexed_rows(text, "gm", len(points), 1)]
    steer_rows = indexed_rows(text, "steer", len(points), 2)
    if any(abs(vd - STEERING_INPUT) > 0.05 for vd, _ in steer_rows):
        raise MeasurementError("the steering runs did not hold their differential input")
    steering = [value for _, value in steer_rows]
    if min(gm) <= 0 or min(steering) <= 0:
        raise MeasurementError("gm or steering current is not positive at some common mode")
    held = single_row(text, "held", 1)[0]
    if abs(held - vdd / 2) > 0.1:
        raise MeasurementError(f"output common mode {held:.3f} V with the CMFB on, expected near {vdd / 2:.3f} V")
    free = single_row(text, "free", 1)[0]
    high, low = single_row(text, "swing", 2)
    if not low < vdd / 2 < high:
        raise MeasurementError(f"outputs at {high:.3f} and {low:.3f} V when steered, so no swing can be read")

    blocks = read_blocks(folder / "open_loop.dat",
                         ["frequency", "gain_re", "gain_im", "gm_re", "gm_im", "y_re", "y_im", "r_re"])
    outputs = read_blocks(folder / "output_impedance.dat", ["frequency", "z_re", "z_im"])
    if len(blocks) != 1 or len(outputs) != 1:
        raise MeasurementError(f"{len(blocks)} open-loop and {len(outputs)} output-impedance records, expected one each")
    middle = points.index(min(points, key=lambda point: abs(point - vdd / 2)))
    figures = loop_figures(blocks[0], gm[middle])
    figures.update(output_figures(outputs[0]))
    figures.update({"points": points, "gm": gm, "steering": steering, "free_cm": free,
                    "swing_high": high, "swing_low": low})
    return figures


def release_figures(columns, vccd):
    """Release of the outputs from the block run: delay, edge, overshoot, settling and the late kick.

    Times run from out_en at the kit buffer's input. The edge starts where the tangent at its
    steepest point leaves the held level. The kick is the largest excursion once the output has
    stayed in its band for QUIET, and it decays to 1/e of its size in the kick time constant.
    """
    time, vd = columns["time"], columns["vd"]
    enable = crossing(time, columns["out_en"], vccd / 2, rising=True)
    if enable > time[-1] - 3 * LEVEL_WINDOW:
        raise MeasurementError("out_en rises too late in the record")
    held = mean_between(time, vd, enable - 5e-9, enable)
    final = mean_between(time, vd, time[-1] - LEVEL_WINDOW, time[-1])
    step = final - held
    if abs(step + 2 * held) > 0.2 * abs(2 * held) or held == 0:
        raise MeasurementError(f"output moved from {held:.3f} V to {final:.3f} V, not to the inverse of its held level")
    direction = 1.0 if step > 0 else -1.0

    # EDGE
    after = [index for index, stamp in enumerate(time) if stamp >= enable]
    reach = next((index for index in after if direction * (vd[index] - final) >= 0), None)
    if reach is None:
        raise MeasurementError("output never reaches its final level")
    steepest, slope = None, 0.0
    for index in range(after[0] + 1, reach + 1):
        rate = direction * (vd[index] - vd[index - 1]) / (time[index] - time[index - 1])
        if rate > slope:
            steepest, slope = index, rate
    if steepest is None:
        raise MeasurementError("output does not move toward its final level")
    middle_time = (time[steepest] + time[steepest - 1]) / 2
    middle_value = (vd[steepest] + vd[steepest - 1]) / 2
    start = middle_time - direction * (middle_value - held) / slope
    if start < enable:
        raise MeasurementError("output moves before out_en")

    # OVERSHOOT
    back = next((index for index in range(reach, len(time)) if direction * (vd[index] - final) < 0), len(time))
    peak = max(direction * (value - final) for value in vd[reach:back])

    # SETTLING
    settle = settle_time(time, vd, enable, final, TOLERANCE, hold=HOLD)

    # LATE KICK
    band = TOLERANCE * abs(final)
    quiet = None
    for index in range(reach, len(time)):
        if abs(vd[index] - final) > band:
            quiet = None
        elif quiet is None:
            quiet = index
        elif time[index] - time[quiet] >= QUIET:
            break
    else:
        raise MeasurementError(f"output never stays within 0.5% for {QUIET * 1e9:g} ns")
    late = [index for index in range(quiet, len(time)) if time[index] <= time[-1] - LEVEL_WINDOW]
    if not late:
        raise MeasurementError("no record left after the release to look for a kick")
    kick = max(late, key=lambda index: abs(vd[index] - final))
    size = vd[kick] - final
    last = max(index for index in range(kick, len(time)) if abs(vd[index] - final) >= abs(size) / math.e)
    if last + 1 < len(time):
        before, now = abs(vd[last] - final), abs(vd[last + 1] - final)
        share = (before - abs(size) / math.e) / (before - now) if before != now else 0.0
        decay = time[last] + share * (time[last + 1] - time[last]) - time[kick]
    else:
        decay = time[last] - time[kick]
    decay = max(decay, time[min(kick + 1, len(time) - 1)] - time[kick])
    return {
        "delay_s": start - enable,
        "slew_v_per_s": slope,
        "overshoot_share": peak / abs(step),
        "settle_s": settle,
        "kick_s": time[kick] - enable,
        "kick_share": size / final,
        "kick_tau_s": decay,
    }


def bias_figures(text):
    shifter_ns, ok_ns = single_row(text, "delays", 2)
    if not 0 < shifter_ns < ok_ns:
        raise MeasurementError(f"shifter delay {shifter_ns:.2f} ns and bias_ok delay {ok_ns:.2f} ns are out of order")
    return {"shifter_s": shifter_ns * 1e-9, "bias_s": ok_ns * 1e-9}


# PARAMETER FILE

def table_function(name, values, unit):
    lines = [f"function automatic real {name}(input int index);  // {unit}", "  case (index)"]
    for index, value in enumerate(values):
        lines.append(f"    {index}: return {value:.6e};")
    lines += [f"    default: return {values[-1]:.6e};", "  endcase", "endfunction"]
    return lines


def parameter_text(environment, amplifier, bias, release):
    vdd = environment["vdd"]
    lines = [
        f"// {environment['corner']}, vdd {vdd:g} V, vccd {environment['vccd']:g} V, {environment['temp']} C, "
        f"written by model/extract.py",
        "",
        "// SUPPLY",
        f"localparam real VDD = {vdd:.6g};",
        f"localparam real VOCM = {vdd / 2:.6g};",
        "",
        "// INPUT STAGE OVER COMMON MODE",
        f"localparam int TABLE_POINTS = {len(amplifier['points'])};",
        f"localparam real TABLE_STEP = {amplifier['points'][1]:.6e};  // V",
    ]
    lines += table_function("table_gm", amplifier["gm"], "S")
    lines += table_function("table_steering", amplifier["steering"], "A")
    lines += [
        "",
        "// LOOP",
        f"localparam real MILLER_C = {amplifier['miller_f']:.6e};  // F",
        f"localparam real MILLER_R = {amplifier['miller_ohm']:.6e};  // Ohm, DC gain {amplifier['dc_gain']:.4g}",
        f"localparam real ZERO_HZ = {amplifier['zero_hz']:.6e};  // right half plane when positive",
        f"localparam real SECOND_POLE_HZ = {amplifier['second_pole_hz']:.6e};  // pole pair",
        f"localparam real SECOND_DAMPING = {amplifier['second_damping']:.6e};",
        f"localparam real INPUT_C = {amplifier['input_f']:.6e};  // F, each input",
        f"localparam real NETWORK_R = {amplifier['network_ohm']:.6e};  // Ohm",
        "",
        "// OUTPUT",
        f"localparam real OUTPUT_R = {amplifier['output_ohm']:.6e};  // Ohm, one side",
        f"localparam real OUTPUT_L = {amplifier['output_h']:.6e};  // H",
        f"localparam real OUTPUT_POLE_HZ = {amplifier['output_pole_hz']:.6e};",
        f"localparam real OUTPUT_DAMPING = {amplifier['output_damping']:.6e};",
        f"localparam real SWING_HIGH = {amplifier['swing_high']:.6e};  // V",
        f"localparam real SWING_LOW = {amplifier['swing_low']:.6e};  // V",
        f"localparam real FREE_CM = {amplifier['free_cm']:.6e};  // V, CMFB off",
        "",
        "// WAKE-UP",
        f"localparam real SHIFTER_DELAY = {bias['shifter_s'] * 1e9:.6g};  // ns, kit buffer and level shifter",
        f"localparam real BIAS_DELAY = {bias['bias_s'] * 1e9:.6g};  // ns, bias_en to bias_ok",
        "",
        "// RELEASE, FROM out_en ON THE vccd SIDE",
        f"localparam real RELEASE_DELAY = {release['delay_s'] * 1e9:.6g};  // ns, to the start of the edge",
        f"localparam real RELEASE_SLEW = {release['slew_v_per_s']:.6e};  // V/s, differential",
        f"localparam real RELEASE_OVERSHOOT = {release['overshoot_share']:.6e};  // share of the step",
        f"localparam real KICK_TIME = {release['kick_s'] * 1e9:.6g};  // ns, end of the cascode gate boost",
        f"localparam real KICK_SHARE = {release['kick_share']:.6e};  // share of the output",
        f"localparam real KICK_TAU = {release['kick_tau_s'] * 1e9:.6g};  // ns",
    ]
    return "\n".join(lines) + "\n"


def environment_from(variables):
    try:
        return {
            "header": Path(variables["SIGNOFF_HEADER"]).resolve(),
            "netlist": Path(variables["SIGNOFF_NETLIST"]).resolve(),
            "vdd": float(variables["SIGNOFF_VDD"]),
            "vccd": float(variables["SIGNOFF_VCCD"]),
            "temp": variables["SIGNOFF_TEMP"],
            "corner": variables.get("SIGNOFF_CORNER", "corner"),
        }
    except (KeyError, ValueError) as error:
        raise MeasurementError(f"SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD, SIGNOFF_VCCD and SIGNOFF_TEMP "
                               f"must be set ({error})") from error


def extract(folder, environment):
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("open_loop.dat", "output_impedance.dat", "release.dat", PARAMETER_FILE):
        (folder / name).unlink(missing_ok=True)
    vdd = environment["vdd"]

    deck = folder / "model_blocks.sp"
    deck.write_text("wisgm blocks for the model, open loop\n"
                    + amplifier_blocks(environment["header"], environment["netlist"])
                    + "\n".join(amplifier_control(vdd, common_modes(vdd))) + "\n")
    text = run_ngspice(folder, deck, NGSPICE_MINUTES)
    amplifier = amplifier_figures(text, folder, vdd)

    deck = folder / "model_bias.sp"
    deck.write_text(bias_deck(environment["header"], environment["netlist"]))
    bias = bias_figures(run_ngspice(folder, deck, NGSPICE_MINUTES))

    deck = folder / "model_release.sp"
    deck.write_text(release_deck(environment["header"], environment["netlist"]))
    run_ngspice(folder, deck, NGSPICE_MINUTES)
    columns = read_table(folder / "release.dat", ["time", "vd", "out_en"])
    release = release_figures(columns, environment["vccd"])

    (folder / PARAMETER_FILE).write_text(parameter_text(environment, amplifier, bias, release))
    return amplifier, bias, release


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: extract.py DIR")
    try:
        environment = environment_from(os.environ)
        amplifier, bias, release = extract(Path(sys.argv[1]).resolve(), environment)
    except MeasurementError as error:
        sys.exit(f"extract: {error}")
    middle = len(amplifier["gm"]) // 2
    print(f"gm at vocm {amplifier['gm'][middle] * 1e6:.1f} uS, Miller capacitance {amplifier['miller_f'] * 1e12:.3f} pF, "
          f"zero {amplifier['zero_hz'] / 1e6:.1f} MHz, pole pair {amplifier['second_pole_hz'] / 1e6:.1f} MHz, "
          f"bias_ok after {bias['bias_s'] * 1e9:.1f} ns, release settled after {release['settle_s'] * 1e9:.1f} ns")


if __name__ == "__main__":
    main()
