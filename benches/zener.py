#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from ac import read_blocks  # noqa: E402
from settle import MeasurementError  # noqa: E402

TEMPLATE = ROOT / "benches" / "zener_loop.sp"
CELL = "input_stage"
PORTS = ["vdd", "vss", "inp", "inm", "nb", "pb", "dnp", "dnm", "dpp", "dpm"]
SENSE_NODE = "zx"
PROBE_NODE = "zgate"
VOLTAGE_RECORD = "zener_voltage.dat"
CURRENT_RECORD = "zener_current.dat"
NGSPICE_MINUTES = 10

NGSPICE_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|"
                           r"Timestep too small|no such command|is not a valid .* line|"
                           r"Unable to open|^Undefined parameter|Warning from checkvalid|"
                           r"Transient op finished|^Too (few|many) parameters", re.MULTILINE)


# NETLIST SURGERY

def join_continuations(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def mos_nodes(tokens):
    """Drain, gate, source, body and model of a MOS line, or None for any other line."""
    name = tokens[0].lower()
    if name[0] not in "xm":
        return None
    bare = []
    for token in tokens[1:]:
        if "=" in token:
            break
        bare.append(token)
    if len(bare) != 5 or not re.search(r"[np]fet", bare[4], re.IGNORECASE):
        return None
    return bare


def cut_netlist(text):
    """The cell as input_stage_cut, with every PMOS gate on zx moved to the probe node.

    Returns the new text and the names of the devices that were cut.
    """
    lines = join_continuations(text)
    begin = [index for index, line in enumerate(lines)
             if re.match(rf"\.subckt\s+{CELL}\s", line, re.IGNORECASE)]
    if len(begin) != 1:
        raise MeasurementError(f"the netlist holds {len(begin)} definitions of {CELL}, expected one")
    start = begin[0]
    end = next((index for index in range(start + 1, len(lines))
                if re.match(r"\.ends\b", lines[index], re.IGNORECASE)), None)
    if end is None:
        raise MeasurementError(f"{CELL} is not closed by .ends")

    header = lines[start].split()
    ports = [port.lower() for port in header[2:] if "=" not in port]
    parameters = [word for word in header[2:] if "=" in word]
    if sorted(ports) != sorted(PORTS):
        raise MeasurementError(f"{CELL} has ports {' '.join(ports)}, expected {' '.join(PORTS)}")
    if SENSE_NODE in ports or PROBE_NODE in ports:
        raise MeasurementError(f"{SENSE_NODE} or {PROBE_NODE} is already a port of {CELL}")

    body = lines[start + 1:end]
    cut = []
    nodes_seen = set()
    for index, line in enumerate(body):
        tokens = line.split()
        if not tokens or tokens[0].startswith("*") or tokens[0].startswith("."):
            continue
        nodes = mos_nodes(tokens)
        if nodes is None:
            continue
        nodes_seen.update(node.lower() for node in nodes[:4])
        if nodes[1].lower() == SENSE_NODE and "pfet" in nodes[4].lower():
            tokens[2] = PROBE_NODE
            body[index] = " ".join(tokens)
            cut.append(tokens[0])
    if PROBE_NODE in nodes_seen:
        raise MeasurementError(f"{CELL} already has a node {PROBE_NODE}")
    if not cut:
        raise MeasurementError(f"{CELL} has no PMOS gate on {SENSE_NODE}, so the control loop cannot be cut")

    # Ports are written in the contract's order, since an extracted cell may list them in another.
    new_header = " ".join([f".subckt {CELL}_cut", *PORTS, SENSE_NODE, PROBE_NODE, *parameters])
    cell = [new_header, *body, f".ends {CELL}_cut"]
    return "\n".join(lines[:start] + cell + lines[end + 1:]) + "\n", cut


# LOOP GAIN AND MARGIN

def loop_gain(zx, gate, probe_current):
    """Tian's loop gain from the voltage and the current injection at the cut.

    zx and gate are the node voltages of the voltage run, probe_current is i(vprobe) of the current run.
    """
    zx, gate, probe_current = (np.asarray(values, dtype=complex) for values in (zx, gate, probe_current))
    voltage_gain = -zx / gate
    # i(vprobe) flows from zgate through the probe into zx, so the gate side takes its negative.
    gate_current = -probe_current
    current_gain = (1 - gate_current) / gate_current
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def margin(frequency, gain):
    """Low-frequency gain in dB, unity frequency and phase margin of a loop gain.

    The margin is the lowest at any unity crossing. Returns None where the gain stays below unity.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if len(frequency) < 3 or len(gain) != len(frequency):
        raise MeasurementError("too few points in the loop gain")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency does not increase")
    magnitude = np.abs(gain)
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude == 0):
        raise MeasurementError("loop gain is zero or not finite")
    low_db = 20 * math.log10(magnitude[0])
    if magnitude.max() <= 1:
        return None
    if magnitude[0] <= 1:
        raise MeasurementError("loop gain rises above unity only above the lowest frequency")
    if gain[0].real <= 0:
        raise MeasurementError("loop gain is not positive at low frequency, so the loop is not negative")
    if magnitude[-1] >= 1:
        raise MeasurementError("loop gain is still above unity at the highest frequency")

    phase = np.degrees(np.unwrap(np.angle(gain)))
    level = np.log10(magnitude)
    log_frequency = np.log10(frequency)
    crossings = []
    for index in np.nonzero((level[:-1] > 0) != (level[1:] > 0))[0]:
        fraction = level[index] / (level[index] - level[index + 1])
        unity = 10 ** (log_frequency[index] + fraction * (log_frequency[index + 1] - log_frequency[index]))
        phase_there = phase[index] + fraction * (phase[index + 1] - phase[index])
        crossings.append((180 - abs(phase_there), unity))
    pm_deg, unity = min(crossings)
    return {"gain_db": low_db, "unity_hz": unity, "pm_deg": pm_deg}


def read_points(voltage_path, current_path):
    """(common mode, frequency, loop gain) for each block of the two records."""
    voltage = read_blocks(voltage_path, ["frequency", "cm", "zx_re", "zx_im", "gate_re", "gate_im"])
    current = read_blocks(current_path, ["frequency", "cm", "probe_re", "probe_im"])
    if len(voltage) != len(current):
        raise MeasurementError(f"{len(voltage)} voltage runs but {len(current)} current runs")
    points = []
    for forward, backward in zip(voltage, current):
        frequency = np.array(forward["frequency"])
        if len(backward["frequency"]) != len(frequency) or not np.allclose(backward["frequency"], frequency):
            raise MeasurementError("the two runs of a point have different frequencies")
        if not np.allclose(forward["cm"], forward["cm"][0]) or not np.allclose(backward["cm"], forward["cm"][0]):
            raise MeasurementError("the two runs of a point have different common modes")
        zx = np.array(forward["zx_re"]) + 1j * np.array(forward["zx_im"])
        gate = np.array(forward["gate_re"]) + 1j * np.array(forward["gate_im"])
        probe = np.array(backward["probe_re"]) + 1j * np.array(backward["probe_im"])
        if np.any(gate == 0) or np.any(probe == 0):
            raise MeasurementError("a probe run has no signal")
        points.append((forward["cm"][0], frequency, loop_gain(zx, gate, probe)))
    return points


def evaluate(points):
    """Text for each point and the worst margin of those that cross unity."""
    lines = []
    found = []
    for common_mode, frequency, gain in points:
        result = margin(frequency, gain)
        if result is None:
            low_db = 20 * math.log10(abs(gain[0]))
            lines.append(f"vicm {common_mode:.3f} V: loop gain {low_db:.1f} dB, "
                         f"below unity throughout, zener off, skipped")
            continue
        lines.append(f"vicm {common_mode:.3f} V: loop gain {result['gain_db']:.1f} dB, "
                     f"unity at {result['unity_hz'] / 1e6:.1f} MHz, margin {result['pm_deg']:.1f} deg")
        found.append((result["pm_deg"], common_mode, result["unity_hz"]))
    if not found:
        raise MeasurementError("the loop gain crosses unity at no common mode, so the zener never conducted")
    pm_deg, common_mode, unity = min(found)
    return lines, {"pm_deg": pm_deg, "ugf_mhz": unity / 1e6, "vicm_v": common_mode}


# SIMULATION

def fractions(template):
    found = re.search(r"^\s*foreach\s+fraction\s+(.+)$", template, re.MULTILINE)
    if not found:
        raise MeasurementError(f"{TEMPLATE.name} has no foreach over the common-mode fractions")
    return [float(word) for word in found.group(1).split()]


def write_deck(folder, header, netlist_path):
    template = TEMPLATE.read_text()
    deck = template
    for placeholder, path in ((".include header.spice", header), (".include input_stage_cut.spice", netlist_path)):
        if placeholder not in deck:
            raise MeasurementError(f"{TEMPLATE.name} has no line {placeholder}")
        deck = deck.replace(placeholder, f'.include "{path}"', 1)
    path = folder / "zener_loop.sp"
    path.write_text(deck)
    return path, fractions(template)


def simulate(folder, deck):
    for name in (VOLTAGE_RECORD, CURRENT_RECORD):
        (folder / name).unlink(missing_ok=True)
    log = folder / "zener_loop.log"
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=NGSPICE_MINUTES * 60)
    except subprocess.TimeoutExpired as error:
        raise MeasurementError(f"ngspice ran past {NGSPICE_MINUTES} minutes") from error
    text = done.stdout + done.stderr
    log.write_text(text)
    problems = [match.group(0).strip() for match in NGSPICE_ERROR.finditer(text)]
    if done.returncode != 0 or problems:
        cause = problems[0] if problems else f"exit code {done.returncode}"
        raise MeasurementError(f"ngspice failed ({cause}), see {log}")
    return folder / VOLTAGE_RECORD, folder / CURRENT_RECORD


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        sys.exit(f"zener: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD must be set ({error})")
    try:
        if not header.is_file():
            raise MeasurementError(f"no header {header}")
        try:
            text = netlist.read_text()
        except OSError as error:
            raise MeasurementError(f"cannot read {netlist}: {error}") from error
        folder.mkdir(parents=True, exist_ok=True)
        cut_text, cut = cut_netlist(text)
        cut_path = folder / "input_stage_cut.spice"
        cut_path.write_text(cut_text)
        held = re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)
        print(f"netlist {netlist} holds {' '.join(held)}, "
              f"gate of {' '.join(cut)} moved from {SENSE_NODE} to the probe")

        deck, steps = write_deck(folder, header, cut_path)
        voltage, current = simulate(folder, deck)
        points = read_points(voltage, current)
        # The common modes show that the header's vdd is the corner's.
        simulated = [common_mode for common_mode, _, _ in points]
        expected = [fraction * vdd for fraction in steps]
        if len(simulated) != len(expected) or not np.allclose(simulated, expected, rtol=1e-6):
            raise MeasurementError(f"common modes {simulated} simulated, expected {expected}")
        lines, figures = evaluate(points)
    except MeasurementError as error:
        sys.exit(f"zener: {error}")
    for line in lines:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
