#!/usr/bin/env python3
import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from circuit import (bench_environment, check_walk, closed_loop_circuit, closed_loop_walk,  # noqa: E402
                     device_table, read_circuit, read_rows, run_ngspice, signal_devices, transient_points)
from settle import MeasurementError  # noqa: E402

PARAMETERS = ["vds", "vdsat", "id", "vgs", "vth"]
RECORD = "headroom.csv"
NGSPICE_MINUTES = 10


def common_modes(vdd):
    return [("0", 0.0), ("0.2", 0.2), ("VDD/2", vdd / 2), ("VDD-0.2", vdd - 0.2), ("VDD", vdd)]


def margin(values):
    """vds minus vdsat in volts; a device conducting backwards counts its |vds|."""
    return abs(values["vds"]) - values["vdsat"]


def write_deck(environment, devices, targets):
    lines = ["wisgm operating point of every signal-path device in the gain-one loop",
             closed_loop_circuit(environment["header"], environment["netlist"], ROOT),
             ".control", "set num_threads=1"]
    lines += closed_loop_walk(environment["vdd"], targets, devices, PARAMETERS)
    lines += [".endc", ".end"]
    deck = environment["folder"] / "headroom.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def node_table(text, count):
    """(input common mode, output common mode) at each point, from the 'nodes' rows."""
    rows = read_rows(text, "nodes", 3)
    if [int(row[0]) for row in rows] != list(range(count)):
        raise MeasurementError(f"node values for {len(rows)} of {count} points")
    return [(row[1], row[2]) for row in rows]


def write_record(environment, devices, labels, table, fallback, nodes):
    path = environment["folder"] / RECORD
    with open(path, "w", newline="") as target:
        writer = csv.writer(target)
        writer.writerow(["corner", "vdd", "temp", "cm", "cm_v", "op", "vin_cm", "vout_cm", "device", "cell",
                         "polarity", "size", "gate", "drain", "source", *PARAMETERS])
        for point, ((label, value), row, (vin, vout)) in enumerate(zip(labels, table, nodes)):
            solution = "transient" if point in fallback else "newton"
            for device, values in zip(devices, row):
                writer.writerow([environment["corner"], environment["vdd"], environment["temp"], label,
                                 f"{value:.6g}", solution, f"{vin:.6g}", f"{vout:.6g}", device.name,
                                 device.cell, device.polarity, device.size_text(), device.gate, device.drain,
                                 device.source, *(f"{values[name]:.6g}" for name in PARAMETERS)])
    return path


def main():
    try:
        environment = bench_environment()
        texts = [environment["netlist"].read_text(), (ROOT / "spice" / "wisgm.spice").read_text()]
        _, devices, instances = read_circuit(texts)
        devices = signal_devices(devices, instances)
        labels = common_modes(environment["vdd"])
        targets = [value for _, value in labels]
        environment["folder"].mkdir(parents=True, exist_ok=True)
        deck = write_deck(environment, devices, targets)
        # Where Newton's method fails from the last point, ngspice falls back to a transient operating
        # point; the table marks such points rather than dropping the run.
        text = run_ngspice(environment["folder"], deck, NGSPICE_MINUTES, transient_op=True)
        check_walk(text, environment["vdd"], targets)
        table = device_table(text, devices, PARAMETERS, len(targets))
        fallback = transient_points(text)
        nodes = node_table(text, len(targets))
        write_record(environment, devices, labels, table, fallback, nodes)
    except (MeasurementError, OSError) as error:
        sys.exit(f"headroom: {error}")
    margins = [margin(values) for row in table for values in row]
    print(f"devices = {len(devices)}")
    print(f"margin_min_mv = {min(margins) * 1e3:.4g}")
    print(f"below_100mv = {sum(value < 0.1 for value in margins)}")
    print(f"transient_points = {len(fallback)}")


if __name__ == "__main__":
    main()
