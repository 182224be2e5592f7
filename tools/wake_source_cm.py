#!/usr/bin/env python3
import os
import sys

from settle import MeasurementError, crossing, logic_threshold, read_table, wake_figures

PINS = ["pin_inp", "pin_inm", "pin_outp", "pin_outm"]
GUARD = 5e-9    # the pins' current is judged until this long before out_en rises
HOLD = 40e-9    # the held current is the mean over this window before out_en rises


def release_figures(path):
    """Wake figures, the output common mode as out_en rises, and the pins' current before it.

    The peak holds the enable edges' displacement currents; the held current, a mean over the last
    HOLD before release, is the static current that a forward junction would show.
    """
    figures = wake_figures(path)
    columns = read_table(path, ["time", "out_en", "outcm", *PINS])
    time = columns["time"]
    logic_half = logic_threshold(columns["out_en"], "out_en")
    release = crossing(time, columns["out_en"], logic_half, rising=True)
    index = next(index for index, stamp in enumerate(time) if stamp >= release)
    held = [position for position, stamp in enumerate(time) if stamp <= release - GUARD]
    if len(held) < 2:
        raise MeasurementError("too few points before out_en rises")
    window = [position for position in held if time[position] >= release - GUARD - HOLD]
    if len(window) < 2:
        raise MeasurementError("too few points in the held window before out_en rises")
    peak = max(abs(columns[pin][position]) for pin in PINS for position in held)
    steady = max(abs(sum(columns[pin][position] for position in window) / len(window)) for pin in PINS)
    figures["release_cm_v"] = columns["outcm"][index]
    figures["pin_peak_ua"] = peak * 1e6
    figures["pin_held_ua"] = steady * 1e6
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = release_figures(os.path.join(folder, "wake.dat"))
    except MeasurementError as error:
        sys.exit(f"wake_source_cm: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
