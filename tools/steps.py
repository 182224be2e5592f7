#!/usr/bin/env python3
import os
import sys

from settle import MeasurementError, crossing, read_table, settle_time

LEVEL_WINDOW = 40e-9    # averaging window for the levels before and after a step
GUARD = 2e-9            # gap between a window and the event that ends it
CM_MOVE = 1e-3          # a source common-mode change larger than this ends a plateau
STEP_TOLERANCE = 0.2    # the output step must be the source step within this share
PLATEAUS = ("low", "mid", "high")


def mean_between(time, values, start, stop):
    chosen = [value for stamp, value in zip(time, values) if start <= stamp <= stop]
    if len(chosen) < 2:
        raise MeasurementError(f"too few points between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return sum(chosen) / len(chosen)


def source_edges(time, source):
    """Times at which the differential source crosses zero, with the direction of each."""
    edges = []
    for index in range(1, len(time)):
        before, now = source[index - 1], source[index]
        if (before < 0 <= now) or (before > 0 >= now):
            fraction = -before / (now - before)
            edges.append((time[index - 1] + fraction * (time[index] - time[index - 1]), now > before))
    return edges


def plateau_end(time, common_mode, edge, later_edges):
    """End of the interval after an edge: the next edge, the next common-mode move or the record's end."""
    end = time[-1]
    if later_edges:
        end = min(end, later_edges[0])
    start_level = None
    for stamp, value in zip(time, common_mode):
        if stamp < edge:
            continue
        if start_level is None:
            start_level = value
        elif abs(value - start_level) > CM_MOVE:
            return min(end, stamp)
    return end


def step_figures(path):
    columns = read_table(path, ["time", "vd", "srcd", "srccm", "vic"])
    time, vd = columns["time"], columns["vd"]
    edges = source_edges(time, columns["srcd"])
    if len(edges) != 2 * len(PLATEAUS):
        raise MeasurementError(f"{len(edges)} source steps, expected {2 * len(PLATEAUS)}")
    steps = []
    for number, (edge, source_rising) in enumerate(edges):
        end = plateau_end(time, columns["srccm"], edge, [stamp for stamp, _ in edges[number + 1:]])
        if end - edge < 3 * LEVEL_WINDOW:
            raise MeasurementError(f"step at {edge * 1e9:.1f} ns has no settled interval after it")
        before = mean_between(time, vd, edge - LEVEL_WINDOW, edge - GUARD)
        after = mean_between(time, vd, end - LEVEL_WINDOW, end - GUARD)
        source_step = (mean_between(time, columns["srcd"], end - LEVEL_WINDOW, end - GUARD)
                       - mean_between(time, columns["srcd"], edge - LEVEL_WINDOW, edge - GUARD))
        swing = after - before
        if abs(abs(swing) - abs(source_step)) > STEP_TOLERANCE * abs(source_step):
            raise MeasurementError(f"step at {edge * 1e9:.1f} ns: output moved {swing:.3f} V for a "
                                   f"{source_step:.3f} V source step")
        rising = swing > 0
        low = crossing(time, vd, before + 0.1 * swing, rising, after=edge)
        high = crossing(time, vd, before + 0.9 * swing, rising, after=edge)
        if high <= low:
            raise MeasurementError(f"step at {edge * 1e9:.1f} ns: 90% reached before 10%")
        inside = [index for index, stamp in enumerate(time) if edge - GUARD <= stamp <= end - GUARD]
        settle = settle_time([time[index] for index in inside], [vd[index] for index in inside], edge,
                             after, 0.005, hold=LEVEL_WINDOW / 2)
        common_mode = mean_between(time, columns["vic"], edge - LEVEL_WINDOW, edge - GUARD)
        steps.append({"rising": rising, "common_mode": common_mode, "slew": 0.8 * abs(swing) / (high - low),
                      "settle": settle})

    # Plateaus are named by their input common mode; each must hold one rising and one falling step.
    steps.sort(key=lambda step: step["common_mode"])
    figures = {}
    for index, name in enumerate(PLATEAUS):
        pair = steps[2 * index:2 * index + 2]
        if sorted(step["rising"] for step in pair) != [False, True]:
            raise MeasurementError(f"the {name} common mode does not hold one rising and one falling step")
        if abs(pair[0]["common_mode"] - pair[1]["common_mode"]) > 0.05:
            raise MeasurementError(f"the {name} plateau's two steps sit at different common modes")
        for step in pair:
            edge = "rise" if step["rising"] else "fall"
            figures[f"slew_{edge}_{name}_v_us"] = step["slew"] * 1e-6
        figures[f"vicm_{name}_v"] = pair[0]["common_mode"]
    figures["slew_min_v_us"] = min(step["slew"] for step in steps) * 1e-6
    figures["settle_max_ns"] = max(step["settle"] for step in steps) * 1e9
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = step_figures(os.path.join(folder, "steps.dat"))
    except MeasurementError as error:
        sys.exit(f"steps: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
