#!/usr/bin/env python3
import argparse
import csv
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from circuit import bare_tokens, join_continuations  # noqa: E402
from settle import MeasurementError  # noqa: E402

KIT_PREFIX = "sky130_fd_pr__"
MUTED = "1e12"
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
NGSPICE_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|"
                           r"Timestep too small|no such command|Unable to open|^Undefined parameter|"
                           r"^Too (few|many) parameters|could not find a valid modelname", re.MULTILINE)
NGSPICE_MINUTES = 5
MUTED_TOLERANCE = 1e-3  # in the bench's unit; a muted draw still moves a figure by about 1e-6 of its sigma
# The kit draws every device's threshold and resistance mismatch divided by sqrt(area * mult), and
# mult enters nowhere else in the g5v0d10v5, 01v8, res_high_po and MIM models. A device outside the
# group under test gets mult = 1e12, which leaves its draw in the sequence but scales it by 1e-6.


# NETLIST

class Netlist:
    """Subcircuits and top-level instances of a deck and its cells file."""

    def __init__(self, texts):
        self.texts = {name: join_continuations(text) for name, text in texts.items()}
        self.bodies = {}
        self.top = []
        for source, lines in self.texts.items():
            cell = None
            for index, line in enumerate(lines):
                tokens = line.split()
                if not tokens or tokens[0].startswith("*"):
                    continue
                keyword = tokens[0].lower()
                if keyword == ".subckt":
                    if cell is not None:
                        raise MeasurementError(f"{source}:{index + 1}: nested .subckt")
                    cell = tokens[1].lower()
                    if cell in self.bodies:
                        raise MeasurementError(f"{source}:{index + 1}: {cell} defined twice")
                    self.bodies[cell] = []
                elif keyword == ".ends":
                    if cell is None:
                        raise MeasurementError(f"{source}:{index + 1}: .ends without .subckt")
                    cell = None
                elif keyword.startswith(".") or keyword == ".control":
                    continue
                elif keyword[0] == "x":
                    (self.top if cell is None else self.bodies[cell]).append((source, index))
            if cell is not None:
                raise MeasurementError(f"{source}: {cell} is not closed by .ends")
        if not self.top:
            raise MeasurementError("the deck instantiates no subcircuit")

    def line(self, place):
        source, index = place
        return self.texts[source][index]

    def devices(self):
        """Kit devices of every cell reached from the top, each as a dict, in netlist order."""
        reached = []
        pending = [self.line(place) for place in self.top]
        while pending:
            bare = bare_tokens(pending.pop(0).split())
            if not bare:
                raise MeasurementError("an instance has no subcircuit name")
            name = bare[-1].lower()
            if name in self.bodies and name not in reached:
                reached.append(name)
                pending.extend(self.line(place) for place in self.bodies[name])
        found = []
        for cell in reached:
            for place in self.bodies[cell]:
                tokens = self.line(place).split()
                bare = bare_tokens(tokens)
                model = bare[-1].lower()
                if model in self.bodies:
                    continue
                if not model.startswith(KIT_PREFIX):
                    raise MeasurementError(f"{cell}/{tokens[0]}: {model} is neither a cell of the deck "
                                           f"nor a kit device, so its mismatch cannot be switched")
                found.append(device_record(cell, tokens[0], bare[:-1], model, place))
        if not found:
            raise MeasurementError("no kit device is reached from the top of the deck")
        return found

    def write(self, active):
        """Texts of every source with mult = 1 on the places in active and MUTED on every other kit device."""
        texts = {source: list(lines) for source, lines in self.texts.items()}
        for device in self.devices():
            source, index = device["place"]
            value = "1" if device["place"] in active else MUTED
            texts[source][index] = set_mult(texts[source][index], value)
        return {source: "\n".join(lines) + "\n" for source, lines in texts.items()}


def device_record(cell, name, nodes, model, place):
    if "fet" in model:
        if len(nodes) != 4:
            raise MeasurementError(f"{cell}/{name}: a MOS with {len(nodes)} nodes")
        kind = "nfet" if "nfet" in model else "pfet"
        gate = nodes[1].lower()
    elif "res" in model:
        kind, gate = "resistor", None
    elif "cap" in model:
        kind, gate = "capacitor", None
    else:
        kind, gate = "device", None
    return {"cell": cell, "name": name, "model": model, "kind": kind, "gate": gate, "place": place}


def set_mult(line, value):
    replaced, count = re.subn(r"(?<![\w.])mult\s*=\s*[^\s'\"{}]+", f"mult={value}", line, flags=re.IGNORECASE)
    if count > 1:
        raise MeasurementError(f"more than one mult on: {line}")
    return replaced if count else f"{line} mult={value}"


# GROUPS

def gate_label(gate, gates):
    """Differential gate nets (inp and inm) share one label."""
    for own, other in (("p", "m"), ("m", "p")):
        if gate.endswith(own) and gate[:-1] + other in gates:
            return f"{gate[:-1]}p/{gate[:-1]}m"
    return gate


def cell_groups(devices):
    groups = {}
    for device in devices:
        groups.setdefault(device["cell"], []).append(device)
    return groups


def split_cell(devices):
    """Devices of one cell by gate net and polarity; passives by kind."""
    gates = {device["gate"] for device in devices if device["gate"]}
    groups = {}
    for device in devices:
        if device["gate"]:
            label = f"{device['cell']} {gate_label(device['gate'], gates)} {device['kind']}"
        else:
            label = f"{device['cell']} {device['kind']}s"
        groups.setdefault(label, []).append(device)
    return groups


# STATISTICS

def sigma(values):
    """Sample standard deviation, as the sign-off's sigma statistic."""
    values = list(values)
    if len(values) < 2:
        raise MeasurementError(f"sigma of {len(values)} samples")
    if not all(math.isfinite(value) for value in values):
        raise MeasurementError("a sample is not finite")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def root_sum_square(values):
    return math.sqrt(sum(value * value for value in values))


def largest(table, names):
    """The figure name with the largest value in table, and the value. Fails on no names."""
    if not names:
        raise MeasurementError("no figure to compare")
    name = max(names, key=lambda figure: table[figure])
    return name, table[name]


def additivity(samples, total, none):
    """Rms over samples of the sum of each group's shift from the muted run, less the total's shift."""
    residuals = []
    for index, whole in enumerate(total):
        parts = sum(values[index] - none for values in samples)
        residuals.append(parts - (whole - none))
    return math.sqrt(sum(value * value for value in residuals) / len(residuals))


# RUNS

def read_figures(text, source="log"):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError as error:
            raise MeasurementError(f"{source}: {name} = {value} is not a number") from error
        if not math.isfinite(number):
            raise MeasurementError(f"{source}: {name} is not finite")
        if name in figures:
            raise MeasurementError(f"{source}: {name} printed twice")
        figures[name] = number
    if not figures:
        raise MeasurementError(f"{source}: no line 'name = number'")
    return figures


def with_seed(text, seed):
    replaced, count = re.subn(r"^\.option\s+seed\s*=\s*\d+", f".option seed={seed}", text,
                              flags=re.MULTILINE | re.IGNORECASE)
    if count != 1:
        raise MeasurementError(f"the deck holds {count} seed options, expected one")
    return replaced


def simulate(folder, deck_text, seed):
    deck = folder / f"seed{seed}.sp"
    log = folder / f"seed{seed}.log"
    deck.write_text(with_seed(deck_text, seed))
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=NGSPICE_MINUTES * 60)
    except subprocess.TimeoutExpired as error:
        raise MeasurementError(f"{deck} ran past {NGSPICE_MINUTES} minutes") from error
    text = done.stdout + done.stderr
    log.write_text(text)
    problems = [match.group(0).strip() for match in NGSPICE_ERROR.finditer(text)]
    if done.returncode != 0 or problems:
        cause = problems[0] if problems else f"exit code {done.returncode}"
        raise MeasurementError(f"ngspice failed on {deck} ({cause})")
    return read_figures(done.stdout, str(log))


def slug(label):
    return re.sub(r"[^\w]+", "_", label).strip("_") or "group"


class Runner:
    def __init__(self, netlist, run_name, cells_name, init, folder, seeds, jobs):
        self.netlist = netlist
        self.init = init
        self.run_name = run_name
        self.cells_name = cells_name
        self.folder = folder
        self.seeds = seeds
        self.jobs = jobs

    def group(self, label, devices, seeds=None):
        """Figures of every seed with mismatch on the given devices alone: {figure: [values]}."""
        folder = self.folder / slug(label)
        folder.mkdir(parents=True, exist_ok=True)
        texts = self.netlist.write({device["place"] for device in devices})
        (folder / "cells.spice").write_text(texts[self.cells_name])
        # The sign-off's own settings (ngbehavior among them) change the draws, so every run reads them.
        (folder / ".spiceinit").write_text(self.init)
        deck_text = texts[self.run_name].replace(".include cells.spice", f'.include "{folder / "cells.spice"}"')
        if f'.include "{folder / "cells.spice"}"' not in deck_text:
            raise MeasurementError("the deck does not include cells.spice")
        seeds = seeds or self.seeds
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            results = list(pool.map(lambda seed: simulate(folder, deck_text, seed), seeds))
        names = set(results[0])
        for seed, figures in zip(seeds, results):
            if set(figures) != names:
                raise MeasurementError(f"{label}: seed {seed} printed {sorted(figures)}, seed {seeds[0]} "
                                       f"printed {sorted(names)}")
        return {name: [figures[name] for figures in results] for name in sorted(names)}


# DECK FROM THE SIGN-OFF

def sign_off_deck(config, bench, corner, schematic, folder):
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "2", "--out", str(folder)]
    if schematic:
        command.append("--schematic")
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasurementError(f"{' '.join(command)} failed:\n{done.stdout}{done.stderr}")
    run = folder / "spec" / bench / f"{corner}_sample_1"
    for name in ("run.sp", "cells.spice", "run.log"):
        if not (run / name).is_file():
            raise MeasurementError(f"the sign-off left no {run / name}")
    text = (run / "run.sp").read_text()
    if not re.search(r"^\.param\s+MC_MM_SWITCH\s*=\s*1\b", text, re.MULTILINE | re.IGNORECASE):
        raise MeasurementError(f"{run / 'run.sp'} does not switch mismatch on")
    init = folder / "spice" / ".spiceinit"
    if not init.is_file():
        raise MeasurementError(f"the sign-off left no {init}")
    views = [line for line in done.stdout.splitlines() if line.startswith("Not a sign-off")]
    return run, init.read_text(), views[0] if views else "view not printed"


# REPORT

def table_rows(results, figures):
    rows = []
    for label, entry in results.items():
        row = {"group": label, "devices": " ".join(entry["names"])}
        row.update({figure: entry["sigma"][figure] for figure in figures})
        rows.append(row)
    return rows


def markdown(rows, figures):
    head = "| Group | Devices | " + " | ".join(f"{figure} sigma (mV)" for figure in figures) + " |"
    rule = "|---|---|" + "---|" * len(figures)
    body = [f"| {row['group']} | {row['devices']} | " + " | ".join(f"{row[figure]:.3f}" for figure in figures)
            + " |" for row in rows]
    return "\n".join([head, rule, *body])


def main():
    parser = argparse.ArgumentParser(description="Input offset sigma caused by each group of devices alone")
    parser.add_argument("--config", default="signoff/wisgm.toml")
    parser.add_argument("--bench", default="offset")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--split-above", type=float, default=0.25,
                        help="split a cell by gate net where its sigma exceeds this, in the bench's unit")
    parser.add_argument("--schematic", action="store_true")
    parser.add_argument("--out", default="build/offset")
    arguments = parser.parse_args()
    out = (ROOT / arguments.out).resolve()
    seeds = list(range(1, arguments.samples + 1))

    try:
        run, init, view = sign_off_deck(arguments.config, arguments.bench, arguments.corner, arguments.schematic,
                                  out / "deck")
        netlist = Netlist({"run.sp": (run / "run.sp").read_text(), "cells.spice": (run / "cells.spice").read_text()})
        devices = netlist.devices()
        runner = Runner(netlist, "run.sp", "cells.spice", init, out / "runs", seeds, arguments.jobs)

        # REFERENCES
        total = runner.group("all devices", devices)
        figures = sorted(total)
        reference = read_figures((run / "run.log").read_text(), str(run / "run.log"))
        for figure in figures:
            if figure not in reference or abs(reference[figure] - total[figure][0]) > 1e-6 * max(1.0, abs(reference[figure])):
                raise MeasurementError(f"seed 1 of all devices gives {figure} = {total[figure][0]}, "
                                       f"the sign-off's own sample {reference.get(figure)}")
        muted = runner.group("no device", [], seeds=seeds[:2])
        none = {figure: muted[figure][0] for figure in figures}
        for figure in figures:
            if abs(muted[figure][1] - muted[figure][0]) > MUTED_TOLERANCE:
                raise MeasurementError(f"{figure} moves between seeds with every device muted, "
                                       f"so some mismatch is not switched by mult")

        # CELLS, THEN LARGE CELLS BY GATE NET
        results = {}
        for cell, members in cell_groups(devices).items():
            values = runner.group(cell, members)
            results[cell] = {"names": [f"{len(members)} devices"], "values": values,
                             "sigma": {figure: sigma(values[figure]) for figure in figures}, "level": 1}
            print(f"{cell}: " + ", ".join(f"{figure} {results[cell]['sigma'][figure]:.3f}" for figure in figures),
                  flush=True)
        for cell, members in cell_groups(devices).items():
            name, value = largest(results[cell]["sigma"], figures)
            if value <= arguments.split_above:
                continue
            for label, parts in split_cell(members).items():
                values = runner.group(label, parts)
                results[label] = {"names": [device["name"] for device in parts], "values": values,
                                  "sigma": {figure: sigma(values[figure]) for figure in figures}, "level": 2}
                print(f"  {label}: " + ", ".join(f"{figure} {results[label]['sigma'][figure]:.3f}"
                                                 for figure in figures), flush=True)
    except MeasurementError as error:
        sys.exit(f"offset_contributions: {error}")

    # SUMMARY
    cells = [label for label, entry in results.items() if entry["level"] == 1]
    ordered = sorted(cells, key=lambda label: -largest(results[label]["sigma"], figures)[1])
    rows = []
    for cell in ordered:
        rows.append(table_rows({cell: results[cell]}, figures)[0])
        parts = [label for label, entry in results.items() if entry["level"] == 2 and label.startswith(cell + " ")]
        parts.sort(key=lambda label: -largest(results[label]["sigma"], figures)[1])
        rows.extend(table_rows({label: results[label]}, figures)[0] | {"group": f"  {label}"} for label in parts)
    summary = {"group": "root sum of squares of the cells", "devices": ""}
    summary.update({figure: root_sum_square(results[cell]["sigma"][figure] for cell in cells) for figure in figures})
    whole = {"group": "all devices together", "devices": f"{len(devices)} devices"}
    whole.update({figure: sigma(total[figure]) for figure in figures})
    residual = {"group": "rms of (sum of cell shifts - total shift)", "devices": ""}
    residual.update({figure: additivity([results[cell]["values"][figure] for cell in cells], total[figure],
                                        none[figure]) for figure in figures})
    rows.extend([summary, whole, residual])

    text = markdown(rows, figures)
    header = (f"{arguments.bench} at {arguments.corner}, seeds 1 to {arguments.samples}, {len(devices)} kit devices; "
              f"{view}\nSystematic (every device muted): "
              + ", ".join(f"{figure} {none[figure]:.3f}" for figure in figures))
    (out / "contributions.md").write_text(header + "\n\n" + text + "\n")
    with open(out / "contributions.csv", "w", newline="") as target:
        writer = csv.DictWriter(target, fieldnames=["group", "devices", *figures])
        writer.writeheader()
        writer.writerows(rows)
    print(header)
    print(text)


if __name__ == "__main__":
    main()
