#!/usr/bin/env python3
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from circuit import (SUPPLY_NETS, bench_environment, check_walk, closed_loop_circuit,  # noqa: E402
                     closed_loop_walk, device_table, read_circuit, read_rows, run_ngspice, signal_devices,
                     transient_points)
from settle import MeasurementError  # noqa: E402

INPUT_CELL = "input_stage"
OUTPUT_CELL = "output_stage"
OUTPUTS = ("outp", "outm")
INPUTS = ("inp", "inm")
PARAMETERS = ["id"]
STRIDE = 0.05
NGSPICE_MINUTES = 10


# DEVICES BY TOPOLOGY

def branch_devices(devices, instances):
    """Cascodes and output devices of each side, as {output net: {"branch": [...], "output": [...]}}.

    A cascode joins a fold node (a drain of an input pair in the input stage) to a port of an output
    stage, so current sources that feed a fold node from a supply are not counted. An output device
    joins an output stage's output to a supply.
    """
    signal = signal_devices(devices, instances)
    # An extracted pair may list a finger's drain and source either way round, so the fold node is
    # the channel net that is not the pair's body (its tail).
    folds = {net for device in devices if device.top_cell == INPUT_CELL and device.gate in INPUTS
             for net in (device.drain, device.source) if net != device.body}
    if len(folds) != 4:
        raise MeasurementError(f"the input pairs drive {len(folds)} fold nodes, expected 4")
    stages = [instance for instance in instances if instance.cell == OUTPUT_CELL]
    sides = {}
    for stage in stages:
        nets = set(stage.nets.values())
        output = [net for net in OUTPUTS if net in nets]
        if len(output) != 1:
            raise MeasurementError(f"{stage.path} drives {output}, expected one of {OUTPUTS}")
        side = sides.setdefault(output[0], {"branch": [], "output": []})
        for device in signal:
            channel = {device.drain, device.source}
            if device.top_cell != INPUT_CELL and channel & folds and (channel - folds) & nets \
                    and not channel & SUPPLY_NETS:
                side["branch"].append(device)
            if device.path.startswith(stage.path + ".") and output[0] in channel and channel & SUPPLY_NETS:
                side["output"].append(device)
    if sorted(sides) != sorted(OUTPUTS):
        raise MeasurementError(f"output stages drive {sorted(sides)}, expected {sorted(OUTPUTS)}")
    for net, side in sides.items():
        if len(side["branch"]) < 2 or len(side["output"]) < 2:
            raise MeasurementError(f"side {net}: {len(side['branch'])} cascodes and {len(side['output'])} "
                                   f"output devices, expected two or more of each")
    return sides


# FIGURES

def common_modes(vdd, stride=STRIDE):
    count = round(vdd / stride)
    if abs(count * stride - vdd) > 1e-9:
        raise MeasurementError(f"vdd {vdd} V is not a whole number of {stride} V steps")
    return [step * stride for step in range(count + 1)]


def figures(vdd, points, nodes, sides, currents):
    """Branch and output figures over the sweep.

    currents[name][point] is the magnitude of each device's drain current; nodes[point] holds the
    input and output common mode reached.
    """
    ratios = []
    lowest = []
    for side in sides.values():
        for device in side["branch"]:
            values = currents[device.name]
            if min(values) <= 0:
                raise MeasurementError(f"{device.name} carries no current at some point")
            ratios.append(max(values) / min(values))
            lowest.append(min(values))
    middle = min(range(len(points)), key=lambda index: abs(points[index] - vdd / 2))
    result = {
        "branch_min_ua": min(lowest) * 1e6,
        "branch_max_ua": max(max(currents[device.name]) for side in sides.values()
                             for device in side["branch"]) * 1e6,
        "branch_ratio": max(ratios),
    }
    for net, side in sorted(sides.items()):
        result[f"{net}_quiescent_ua"] = min(currents[device.name][middle] for device in side["output"]) * 1e6
    result["output_floor_ua"] = min(min(currents[device.name]) for side in sides.values()
                                    for device in side["output"]) * 1e6
    result["cm_error_mv"] = max(abs(vout - vdd / 2) for _, vout in nodes) * 1e3
    result["input_cm_low_v"] = min(vin for vin, _ in nodes)
    result["input_cm_high_v"] = max(vin for vin, _ in nodes)
    return result


def main():
    try:
        environment = bench_environment()
        texts = [environment["netlist"].read_text(), (ROOT / "spice" / "wisgm.spice").read_text()]
        _, devices, instances = read_circuit(texts)
        sides = branch_devices(devices, instances)
        chosen = [device for side in sides.values() for group in side.values() for device in group]
        points = common_modes(environment["vdd"])
        lines = ["wisgm branch and output currents over input common mode, gain-one loop",
                 closed_loop_circuit(environment["header"], environment["netlist"], ROOT),
                 ".control", "set num_threads=1"]
        lines += closed_loop_walk(environment["vdd"], points, chosen, PARAMETERS, STRIDE)
        lines += [".endc", ".end"]
        environment["folder"].mkdir(parents=True, exist_ok=True)
        deck = environment["folder"] / "branch.sp"
        deck.write_text("\n".join(lines) + "\n")
        # A point whose operating point fell back to a transient one is kept and counted.
        text = run_ngspice(environment["folder"], deck, NGSPICE_MINUTES, transient_op=True)
        check_walk(text, environment["vdd"], points)
        table = device_table(text, chosen, PARAMETERS, len(points))
        rows = read_rows(text, "nodes", 3)
        if [int(row[0]) for row in rows] != list(range(len(points))):
            raise MeasurementError("common-mode values missing for some points")
        nodes = [(row[1], row[2]) for row in rows]
        currents = {device.name: [abs(table[point][number]["id"]) for point in range(len(points))]
                    for number, device in enumerate(chosen)}
        result = figures(environment["vdd"], points, nodes, sides, currents)
        result["transient_points"] = len(transient_points(text))
    except (MeasurementError, OSError) as error:
        sys.exit(f"branch: {error}")
    for net, side in sorted(sides.items()):
        print(f"side {net}: cascodes {' '.join(device.name for device in side['branch'])}, "
              f"output devices {' '.join(device.name for device in side['output'])}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
