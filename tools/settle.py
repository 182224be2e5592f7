#!/usr/bin/env python3
import math
import os
import sys


class MeasurementError(Exception):
    pass


def parse_row(path, number, fields, width):
    """Finite values of one data line, which must hold exactly width fields."""
    if len(fields) != width:
        raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {width}")
    try:
        values = [float(field) for field in fields]
    except ValueError as error:
        raise MeasurementError(f"{path}:{number}: {error}") from error
    if not all(math.isfinite(value) for value in values):
        raise MeasurementError(f"{path}:{number}: value is not finite")
    return values


def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as source:
            lines = [line.split() for line in source if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasurementError(f"{path}: too few lines")
    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)}")
    columns = {name: [] for name in header}
    for number, fields in enumerate(lines[1:], start=2):
        for name, value in zip(header, parse_row(path, number, fields, len(header))):
            columns[name].append(value)
    time = columns[header[0]]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasurementError(f"{path}: time does not increase")
    return columns


def crossing(time, values, level, rising, after=0.0):
    """First time after `after` at which values cross level in the given direction."""
    for index in range(1, len(time)):
        if time[index] < after:
            continue
        before, now = values[index - 1], values[index]
        if rising and before < level <= now or not rising and before > level >= now:
            fraction = (level - before) / (now - before)
            return time[index - 1] + fraction * (time[index] - time[index - 1])
    direction = "rising" if rising else "falling"
    raise MeasurementError(f"no {direction} crossing of {level:g}")


def logic_threshold(values, name):
    """Half the highest level of a logic signal, which must reach a logic high."""
    half = max(values) / 2
    if half < 0.5:
        raise MeasurementError(f"{name} never reaches a logic high")
    return half


def final_value(time, values, window):
    """Mean over the last `window` seconds of the record."""
    end = time[-1]
    tail = [value for stamp, value in zip(time, values) if stamp >= end - window]
    if len(tail) < 2:
        raise MeasurementError("too few points in the final window")
    return sum(tail) / len(tail)


def settle_time(time, values, start, final, tolerance, settled_before_start=False, hold=0.0):
    """Time from start until values stay within tolerance (a fraction) of final.

    The record must end settled and stay inside the band for its last `hold`
    seconds. A signal already settled at start is an error, unless
    settled_before_start allows it, and then the time is zero.
    """
    if final == 0:
        raise MeasurementError("final value is zero, so a relative band is undefined")
    band = abs(final) * tolerance
    if abs(values[-1] - final) > band:
        raise MeasurementError("record does not end inside the band")
    last_outside = None
    for index in range(len(time) - 1, -1, -1):
        if abs(values[index] - final) > band:
            last_outside = index
            break
    if last_outside is None or time[last_outside] < start:
        if settled_before_start:
            return 0.0
        raise MeasurementError("signal was inside the band before the start")
    # interpolate the entry into the band between last_outside and the next point
    before, after = values[last_outside], values[last_outside + 1]
    edge = final + math.copysign(band, before - final)
    fraction = (edge - before) / (after - before) if after != before else 0.0
    entry = time[last_outside] + fraction * (time[last_outside + 1] - time[last_outside])
    # An oscillation about its own mean can end on a sample inside the band.
    if time[-1] - entry < hold:
        raise MeasurementError(f"record is not settled over its last {hold:g} s")
    return entry - start


def wake_figures(path):
    """Figures of the wake bench from its record: settle, gain error and ready margin."""
    columns = read_table(path, ["time", "vd", "en", "ready", "srcd"])
    time = columns["time"]
    logic_half = logic_threshold(columns["en"], "en")
    start = crossing(time, columns["en"], logic_half, rising=True)
    final = final_value(time, columns["vd"], 20e-9)
    source = final_value(time, columns["srcd"], 20e-9)
    settle = settle_time(time, columns["vd"], start, final, 0.005, hold=20e-9)
    ready = crossing(time, columns["ready"], logic_half, rising=True, after=start)
    gain_error = (abs(final / source) - 1.0) * 100.0
    return {
        "settle_ns": settle * 1e9,
        "gain_error_pct": abs(gain_error),
        "ready_margin_ns": (ready - start - settle) * 1e9,
    }


def ramp_figures(path):
    """Time that ready is high while the output is outside 0.5% of final, on a supply ramp."""
    columns = read_table(path, ["time", "vd", "ready", "srcd", "supply"])
    time, vd, ready = columns["time"], columns["vd"], columns["ready"]
    logic_half = logic_threshold(ready, "ready")
    rise = crossing(time, ready, logic_half, rising=True)
    final = final_value(time, vd, 200e-9)
    band = 0.005 * abs(final)
    unsettled = 0.0
    for index in range(1, len(time)):
        high = ready[index - 1] > logic_half and ready[index] > logic_half
        outside = abs(vd[index - 1] - final) > band or abs(vd[index] - final) > band
        if high and outside:
            unsettled += time[index] - time[index - 1]
    last_outside = max(stamp for stamp, value in zip(time, vd) if abs(value - final) > band)
    supply = columns["supply"]
    ready_supply = next(value for stamp, value in zip(time, supply) if stamp >= rise)
    return {
        "unsettled_ns": unsettled * 1e9,
        "ready_margin_ns": (rise - last_outside) * 1e9,
        "ready_vdd_v": ready_supply,
        "gain_error_pct": abs(abs(final / final_value(time, columns["srcd"], 200e-9)) - 1.0) * 100.0,
    }


def level_before(time, values, instant):
    """Value at the last sample at or before instant."""
    before = [value for stamp, value in zip(time, values) if stamp <= instant]
    if not before:
        raise MeasurementError(f"no sample before {instant:g} s")
    return before[-1]


def restart_figures(path):
    """Figures of a wake that en restarts after ready: settle, gain error and ready margin.

    en rises, falls while ready is high, and rises once more. Settling and ready are timed from that
    last rise, and ready must be high again at the end of the record. An output that never leaves
    the band after the last rise settles in zero time. The network inverts, so the gain error is
    read against minus the source, and outputs that follow the source read 200%.
    """
    columns = read_table(path, ["time", "vd", "en", "ready", "srcd"])
    time, en, ready = columns["time"], columns["en"], columns["ready"]
    logic_half = logic_threshold(en, "en")
    first = crossing(time, en, logic_half, rising=True)
    fall = crossing(time, en, logic_half, rising=False, after=first)
    start = crossing(time, en, logic_half, rising=True, after=fall)
    if any(level < logic_half for stamp, level in zip(time, en) if stamp > start):
        raise MeasurementError("en falls again after its last rise")
    if level_before(time, ready, fall) < logic_half:
        raise MeasurementError("ready is not high when en falls")
    if ready[-1] < logic_half:
        raise MeasurementError("ready is not high again at the end of the record")

    low = [stamp for stamp, level in zip(time, ready) if stamp >= start and level < logic_half]
    returned = crossing(time, ready, logic_half, rising=True, after=low[-1]) if low else start
    final = final_value(time, columns["vd"], 20e-9)
    source = final_value(time, columns["srcd"], 20e-9)
    settle = settle_time(time, columns["vd"], start, final, 0.005, settled_before_start=True, hold=20e-9)
    return {
        "settle_ns": settle * 1e9,
        "gain_error_pct": abs(final / source + 1.0) * 100.0,
        "ready_margin_ns": (returned - start - settle) * 1e9,
    }


BENCHES = {"wake": wake_figures, "ramp": ramp_figures, "restart": restart_figures}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit("usage: settle.py wake|ramp|restart   (reads BENCH.dat in $SIGNOFF_DIR)")
    bench = sys.argv[1]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = BENCHES[bench](os.path.join(folder, f"{bench}.dat"))
    except MeasurementError as error:
        sys.exit(f"{bench}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
