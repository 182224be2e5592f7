#!/usr/bin/env python3
import cmath
import math
import os
import sys

from settle import MeasurementError, parse_row


def read_blocks(path, names):
    """Blocks of an appended ngspice wrdata file, each a dict of real columns.

    Every block starts with its own header line (wr_vecnames with appendwrite).
    """
    try:
        with open(path) as source:
            lines = [line.split() for line in source if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    blocks = []
    header = None
    for number, fields in enumerate(lines, start=1):
        if not _is_number(fields[0]):
            header = fields
            missing = [name for name in names if name not in header]
            if missing:
                raise MeasurementError(f"{path}:{number}: no column {', '.join(missing)}")
            blocks.append({name: [] for name in header})
            continue
        if header is None:
            raise MeasurementError(f"{path}:{number}: data before a header")
        for name, value in zip(header, parse_row(path, number, fields, len(header))):
            blocks[-1][name].append(value)
    if not blocks or any(len(block[header[0]]) < 3 for block in blocks):
        raise MeasurementError(f"{path}: no complete block")
    return blocks


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def response(block, real, imaginary):
    frequency = block["frequency"]
    values = [complex(re, im) for re, im in zip(block[real], block[imaginary])]
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
        raise MeasurementError("frequency does not increase")
    return frequency, values


def unwrapped_phase(values):
    """Phase in degrees, continuous from the first point."""
    phases = []
    offset = 0.0
    previous = None
    for value in values:
        if value == 0:
            raise MeasurementError("zero response, phase undefined")
        phase = math.degrees(cmath.phase(value))
        if previous is not None:
            while phase + offset - previous > 180:
                offset -= 360
            while phase + offset - previous < -180:
                offset += 360
        previous = phase + offset
        phases.append(previous)
    return phases


def unity_crossing(frequency, values):
    """First frequency at which |H| falls through 1, with the phase there.

    Magnitude and phase are interpolated in log frequency.
    """
    magnitudes = [abs(value) for value in values]
    phases = unwrapped_phase(values)
    if magnitudes[0] <= 1:
        raise MeasurementError("response starts below unity")
    for index in range(1, len(frequency)):
        if magnitudes[index] <= 1 < magnitudes[index - 1]:
            low, high = math.log10(magnitudes[index - 1]), math.log10(magnitudes[index])
            fraction = low / (low - high)
            log_low, log_high = math.log10(frequency[index - 1]), math.log10(frequency[index])
            unity = 10 ** (log_low + fraction * (log_high - log_low))
            phase = phases[index - 1] + fraction * (phases[index] - phases[index - 1])
            return unity, phase
    raise MeasurementError("response never falls to unity")


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees of a loop gain that is positive at low frequency."""
    if loop_gain[0].real <= 0:
        raise MeasurementError("loop gain is not positive at low frequency, check the sign")
    _, phase = unity_crossing(frequency, loop_gain)
    return 180.0 + phase


def gain_db(values):
    return 20.0 * math.log10(abs(values[0]))


def worst(items, key, pick):
    """The item with the worst figure; pick is min or max. Fails on an empty list."""
    if not items:
        raise MeasurementError("nothing to pick the worst from")
    return pick(items, key=key)


def ol_figures(path, vdd, margin=0.2):
    """Open-loop figures over the common-mode sweep."""
    blocks = read_blocks(path, ["frequency", "cm", "hre", "him"])
    unity = []
    gains = []
    for block in blocks:
        frequency, values = response(block, "hre", "him")
        common_mode = block["cm"][0]
        unity.append((common_mode, unity_crossing(frequency, values)[0]))
        if margin - 1e-9 <= common_mode <= vdd - margin + 1e-9:
            gains.append((common_mode, gain_db(values)))
    lowest = worst(unity, lambda item: item[1], min)[1]
    highest = worst(unity, lambda item: item[1], max)[1]
    return {
        "ugf_min_mhz": lowest / 1e6,
        "ugf_max_mhz": highest / 1e6,
        "ugf_ratio": highest / lowest,
        "gain_min_db": worst(gains, lambda item: item[1], min)[1],
    }


def loop_figures(path):
    """Worst phase margin of the loop gain over the common-mode sweep."""
    blocks = read_blocks(path, ["frequency", "cm", "tre", "tim"])
    margins = []
    for block in blocks:
        frequency, values = response(block, "tre", "tim")
        margins.append((block["cm"][0], phase_margin(frequency, values)))
    return {"pm_min_deg": worst(margins, lambda item: item[1], min)[1]}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("ol", "loop", "cmloop"):
        sys.exit("usage: ac.py ol|loop|cmloop   (reads BENCH.dat in $SIGNOFF_DIR)")
    bench = sys.argv[1]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, f"{bench}.dat")
    try:
        if bench == "ol":
            vdd = float(os.environ["SIGNOFF_VDD"])
            figures = ol_figures(path, vdd)
        else:
            figures = loop_figures(path)
    except (MeasurementError, KeyError, ValueError) as error:
        sys.exit(f"{bench}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
