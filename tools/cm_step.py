#!/usr/bin/env python3
import os
import sys

from settle import MeasurementError, read_table, settle_time
from steps import GUARD, LEVEL_WINDOW, mean_between

WINDOW = 400e-9         # each step is judged up to the next edge, this long after it
STEP = 0.05             # source common-mode step
BAND = 1e-3             # output common mode settled within this of its final value
POINTS = 14             # input common modes, each stepped up and back


def step_edges(time, step):
    """Times at which the step source crosses half its height, and whether it rises."""
    half = STEP / 2
    edges = []
    for index in range(1, len(time)):
        before, now = step[index - 1], step[index]
        if (before < half <= now) or (before >= half > now):
            fraction = (half - before) / (now - before)
            edges.append((time[index - 1] + fraction * (time[index] - time[index - 1]), now > before))
    return edges


def step_figures(path):
    columns = read_table(path, ["time", "outcm", "vic", "srccm", "step"])
    time, outcm = columns["time"], columns["outcm"]
    edges = step_edges(time, columns["step"])
    if len(edges) != 2 * POINTS:
        raise MeasurementError(f"{len(edges)} source steps, expected {2 * POINTS}")
    if [rising for _, rising in edges] != [True, False] * POINTS:
        raise MeasurementError("the source steps do not alternate up and down")
    results = []
    for edge, rising in edges:
        end = edge + WINDOW - GUARD
        if end > time[-1]:
            raise MeasurementError(f"the record ends before the step at {edge * 1e9:.1f} ns has settled")
        before = mean_between(time, outcm, edge - LEVEL_WINDOW, edge - GUARD)
        after = mean_between(time, outcm, end - LEVEL_WINDOW, end)
        inside = [index for index, stamp in enumerate(time) if edge <= stamp <= end]
        if len(inside) < 2:
            raise MeasurementError(f"too few points after the step at {edge * 1e9:.1f} ns")
        peak = max(abs(outcm[index] - before) for index in inside)
        # A settled band relative to a move of a few millivolts would be noise, so it is absolute.
        stamps = [time[index] for index in inside]
        values = [outcm[index] for index in inside]
        if after == 0:
            raise MeasurementError(f"output common mode is zero after the step at {edge * 1e9:.1f} ns")
        settle = settle_time(stamps, values, edge, after, BAND / abs(after), settled_before_start=True,
                             hold=LEVEL_WINDOW / 2)
        # A down step belongs to the point of the up step before it.
        vicm = (mean_between(time, columns["vic"], edge - LEVEL_WINDOW, edge - GUARD) if rising
                else results[-1]["vicm"])
        results.append({
            "rising": rising,
            "vicm": vicm,
            "peak": peak,
            "shift": abs(after - before),
            "settle": settle,
        })
    worst_peak = max(results, key=lambda result: result["peak"])
    lines = [f"vicm {result['vicm']:.3f} V {'up' if result['rising'] else 'down'}: peak {result['peak'] * 1e3:.2f} mV, "
             f"shift {result['shift'] * 1e3:.2f} mV, settle {result['settle'] * 1e9:.1f} ns" for result in results]
    return lines, {
        "peak_max_mv": worst_peak["peak"] * 1e3,
        "peak_vicm_v": worst_peak["vicm"],
        "shift_max_mv": max(result["shift"] for result in results) * 1e3,
        "settle_max_ns": max(result["settle"] for result in results) * 1e9,
        "vicm_min_v": min(result["vicm"] for result in results),
        "vicm_max_v": max(result["vicm"] for result in results),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        lines, figures = step_figures(os.path.join(folder, "cm_step.dat"))
    except MeasurementError as error:
        sys.exit(f"cm_step: {error}")
    for line in lines:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
