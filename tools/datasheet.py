#!/usr/bin/env python3
import argparse
import csv
import math
import os
import re
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from ac import read_blocks, response, unity_crossing, unwrapped_phase  # noqa: E402
from settle import MeasurementError, read_table  # noqa: E402
from spectrum import harmonic_power, last_periods  # noqa: E402

plt = None


def pyplot():
    """matplotlib, loaded only for the plots, so that the table and its tests do without it."""
    global plt
    if plt is None:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot
        plt = matplotlib.pyplot
    return plt

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:purple",
           "ff_cold": "tab:green", "ff_hot": "tab:red"}
TABLE_START = ".. figure table start"
TABLE_END = ".. figure table end"
MODEL_START = ".. model table start"
MODEL_END = ".. model table end"
MODEL_FIGURES = [
    ("gm_ratio", "input-stage gm max/min over common mode", "", "model"),
    ("ugf_mhz", "unity-gain frequency at vocm, gm over Miller capacitance", "MHz", "model"),
    ("second_pole_mhz", "second pole of the fitted pole pair", "MHz", "model"),
    ("slew_v_per_us", "differential slew rate, tail current over Miller capacitance", "V/us", "model"),
    ("swing_v", "differential output swing", "V", "model"),
    ("wake_ns", "en to output within 0.5%", "ns", "model"),
    ("transistor_wake_ns", "en to output within 0.5%", "ns", "extracted core"),
    ("model_settle_ns", "0.5 V differential step to 0.5%", "ns", "model"),
    ("transistor_settle_ns", "0.5 V differential step to 0.5%", "ns", "extracted core"),
]
EXTRACTED_MARK = "extracted by Magic"
LOGIC_SOURCES = {"seq": "RTL in Icarus", "flow": "routed block, OpenROAD"}


class DatasheetError(Exception):
    pass


# CONFIGURATION
def read_rows(path, rows=None, config=None):
    """Every [[spec]] of a configuration and the files it includes, by row name."""
    rows = {} if rows is None else rows
    config = config or os.path.splitext(os.path.basename(path))[0]
    try:
        with open(path, "rb") as source:
            data = tomllib.load(source)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        read_rows(name, rows, config)
    for spec in data.get("spec", []):
        if "name" not in spec or "figure" not in spec:
            raise DatasheetError(f"{path}: a row without name or figure")
        rows[spec["name"]] = dict(spec, config=config)
    return rows


def limit_text(spec):
    unit = spec.get("unit", "")
    if unit == "%":
        unit = " %"
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}{' ' + unit.strip() if unit else ''}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}{' ' + unit.strip() if unit else ''}")
    if not parts:
        raise DatasheetError(f"row {spec['name']} has no limit")
    return " and ".join(parts)


# SIGN-OFF VALUES
def read_values(path):
    """Rows of a sign-off run's spec/values.csv, as lists of (where, value, unit, netlist)."""
    values = {}
    try:
        with open(path, newline="") as source:
            reader = csv.DictReader(source)
            if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
                raise DatasheetError(f"{path}: unexpected columns {reader.fieldnames}")
            for line in reader:
                try:
                    value = float(line["value"])
                except ValueError as error:
                    raise DatasheetError(f"{path}: row {line['row']}: {error}") from error
                if not math.isfinite(value):
                    raise DatasheetError(f"{path}: row {line['row']} is not finite")
                entry = (line["where"], value, line["unit"], line["netlist"])
                if entry not in values.setdefault(line["row"], []):
                    values[line["row"]].append(entry)
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def bench_netlist(spec_folder, bench):
    """Whether a bench's runs simulated the drawn core from its extraction."""
    folder = os.path.join(spec_folder, bench)
    if not os.path.isdir(folder):
        raise DatasheetError(f"no runs of bench {bench} in {spec_folder}")
    for run in sorted(os.listdir(folder)):
        cells = os.path.join(folder, run, "cells.spice")
        if os.path.isfile(cells):
            with open(cells) as source:
                head = source.read(4000)
            return "extracted core" if EXTRACTED_MARK in head else "schematic"
    raise DatasheetError(f"bench {bench} left no cells.spice in {folder}")


def source_of(spec, spec_folder, netlist):
    bench = spec["figure"].split(".")[0]
    if bench in LOGIC_SOURCES:
        return LOGIC_SOURCES[bench]
    if netlist == "layout":
        return "extracted core"
    kind = bench_netlist(spec_folder, bench)
    if bench == "model":
        return f"model against {kind}"
    return kind


def pick_worst(spec, entries):
    if "max" in spec:
        return max(entries, key=lambda entry: entry[1])
    return min(entries, key=lambda entry: entry[1])


def typical(spec, entries):
    """The worst value at the typical corner, or None where the row has none there."""
    at_tt = [entry for entry in entries if re.match(r"tt(\b|,| |$)", entry[0])]
    return pick_worst(spec, at_tt) if at_tt else None


def status(spec, value):
    met = ("min" not in spec or value >= spec["min"]) and ("max" not in spec or value <= spec["max"])
    if met:
        return "met"
    return "open (stretch)" if spec.get("stretch") else "missed"


def number(value):
    if value == 0:
        return "0"
    magnitude = abs(value)
    if magnitude >= 1e5 or magnitude < 1e-2:
        return f"{value:.3g}"
    return f"{value:.4g}" if magnitude < 1000 else f"{value:.0f}"


def title(spec):
    text = spec.get("about", spec["name"])
    return f"{text} ({spec['name']}{', stretch' if spec.get('stretch') else ''})"


def figure_rows(specs, runs):
    """One line per row: name, limit, tt, worst and where, source, run."""
    lines = []
    for name, spec in specs.items():
        found = [(run, spec_folder, values[name]) for run, (spec_folder, values) in runs.items()
                 if name in values]
        if not found:
            lines.append([title(spec), limit_text(spec), "", "", "not measured", "", "not built"])
            continue
        run, spec_folder, entries = found[0]
        worst = pick_worst(spec, entries)
        tt_entry = typical(spec, entries)
        unit = worst[2]
        tt_text = f"{number(tt_entry[1])} {unit}".strip() if tt_entry else ""
        where = "" if spec["figure"].split(".")[0] in LOGIC_SOURCES else worst[0]
        lines.append([
            title(spec),
            limit_text(spec),
            tt_text,
            ", ".join(part for part in (f"{number(worst[1])} {unit}".strip(), where) if part),
            source_of(spec, spec_folder, worst[3]),
            run,
            status(spec, worst[1]),
        ])
    return lines


def render_table(lines, heading):
    header = ["Figure (row)", "Limit", "tt", "Worst, where", "Source", "Run", "Status"]
    text = [".. list-table:: " + heading, "   :header-rows: 1", ""]
    for line in [header] + lines:
        for index, cell in enumerate(line):
            text.append(("   * - " if index == 0 else "     - ") + (cell or " "))
    return "\n".join(text) + "\n"


def replace_table(path, table, note, start_mark=TABLE_START, end_mark=TABLE_END):
    try:
        with open(path) as source:
            text = source.read()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    start, end = text.find(start_mark), text.find(end_mark)
    if start < 0 or end < start:
        raise DatasheetError(f"{path}: no '{start_mark}' and '{end_mark}' markers")
    head = text[:start] + start_mark + "\n   " + note + "\n\n"
    with open(path, "w") as target:
        target.write(head + table + "\n" + text[end:])


# MODEL FIGURES
def read_printed(path):
    """Figures that a command bench printed as 'name = number'."""
    figures = {}
    try:
        with open(path) as source:
            for line in source:
                found = re.fullmatch(r"(\w+) = ([-+.0-9eE]+|nan|inf)\s*", line)
                if found:
                    figures[found.group(1)] = float(found.group(2))
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    return figures


def model_rows(spec_folder):
    """One line per model figure, its value at each corner of the model bench."""
    printed = {corner: read_printed(os.path.join(folder, "command.log"))
               for corner, folder in corner_folders(spec_folder, "model").items()}
    lines = []
    for name, text, unit, source in MODEL_FIGURES:
        values = []
        for corner in CORNERS:
            if name not in printed[corner] or not math.isfinite(printed[corner][name]):
                raise DatasheetError(f"model bench printed no {name} at {corner}")
            values.append(number(printed[corner][name]))
        lines.append([f"{text} (model.{name})", unit, source] + values)
    return lines


def render_model_table(lines, run):
    header = ["Figure", "Unit", "Source"] + CORNERS
    text = [f".. list-table:: Model figures at each corner, sign-off run {run}", "   :header-rows: 1", ""]
    for line in [header] + lines:
        for index, cell in enumerate(line):
            text.append(("   * - " if index == 0 else "     - ") + (cell or " "))
    return "\n".join(text) + "\n"


# PLOTS
def corner_folders(spec_folder, bench):
    folders = {}
    for corner in CORNERS:
        folder = os.path.join(spec_folder, bench, corner)
        if not os.path.isdir(folder):
            raise DatasheetError(f"no run of {bench} at {corner} in {spec_folder}")
        folders[corner] = folder
    return folders


def ugf_against_cm(path):
    points = []
    for block in read_blocks(path, ["frequency", "cm", "hre", "him"]):
        frequency, values = response(block, "hre", "him")
        points.append((block["cm"][0], unity_crossing(frequency, values)[0] / 1e6))
    return sorted(points)


def read_gm_table(path):
    """Input-stage gm in uS against input common mode, from the model's parameter file."""
    try:
        with open(path) as source:
            text = source.read()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    step = re.search(r"localparam real TABLE_STEP = ([-+.0-9eE]+);", text)
    function = re.search(r"function automatic real table_gm\(.*?endfunction", text, re.S)
    if not step or not function:
        raise DatasheetError(f"{path}: no TABLE_STEP or table_gm")
    entries = sorted((int(index), float(value)) for index, value in
                     re.findall(r"^\s*(\d+): return ([-+.0-9eE]+);", function.group(0), re.M))
    if len(entries) < 2 or [index for index, _ in entries] != list(range(len(entries))):
        raise DatasheetError(f"{path}: table_gm is not a whole table")
    return [(index * float(step.group(1)), value * 1e6) for index, value in entries]


def plot_gm_ugf(spec_folder, gm_file, label, out):
    pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.4), sharex=True)
    for corner, folder in corner_folders(spec_folder, "ol").items():
        points = ugf_against_cm(os.path.join(folder, "ol.dat"))
        bottom.plot([p[0] for p in points], [p[1] for p in points], "o-", ms=3,
                    color=COLOURS[corner], label=corner)
    for corner, folder in corner_folders(spec_folder, "model").items():
        points = read_gm_table(os.path.join(folder, gm_file))
        top.plot([p[0] for p in points], [p[1] for p in points], "o-", ms=3,
                 color=COLOURS[corner], label=corner)
    top.set_ylabel("input-stage gm (uS)")
    top.set_title(f"gm (model bench's block run) and UGF (ol bench), {label}", fontsize=9)
    top.legend(fontsize=7, ncol=5)
    bottom.axhline(40, color="grey", ls="--", lw=0.8)
    bottom.set_ylabel("unity-gain frequency (MHz)")
    bottom.set_xlabel("input common mode (V)")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    plt.close(figure)


def plot_open_loop(spec_folder, corner, label, out):
    pyplot()
    path = os.path.join(spec_folder, "ol", corner, "ol.dat")
    blocks = read_blocks(path, ["frequency", "cm", "hre", "him"])
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.4), sharex=True)
    middle = min(blocks, key=lambda block: abs(block["cm"][0] - max(b["cm"][0] for b in blocks) / 2))
    for block in blocks:
        frequency, values = response(block, "hre", "him")
        chosen = block is middle
        style = dict(color="black", lw=1.4) if chosen else dict(color="tab:blue", lw=0.5, alpha=0.4)
        top.semilogx(frequency, [20 * math.log10(abs(v)) for v in values], **style)
        bottom.semilogx(frequency, unwrapped_phase(values), **style)
    top.axhline(0, color="grey", lw=0.8)
    top.set_ylabel("gain (dB)")
    top.set_title(f"open loop at {corner}, every input common mode (VDD/2 dark), {label}",
                  fontsize=9)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    for axis in (top, bottom):
        axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    plt.close(figure)


def run_folder(where):
    """A run's folder under its bench, from the where column: 'ss_hot low_cycles=1.0' is
    ss_hot_low_cycles_1.0."""
    return re.sub(r"[ =]", "_", where)


def plot_wake(path, heading, out):
    pyplot()
    columns = read_table(path, ["time", "vd", "en", "ready"])
    time_ns = [stamp * 1e9 for stamp in columns["time"]]
    figure, axis = plt.subplots(figsize=(6, 3.6))
    axis.plot(time_ns, columns["vd"], color="black", label="outp - outm")
    axis.plot(time_ns, columns["en"], color="tab:blue", label="en")
    axis.plot(time_ns, columns["ready"], color="tab:red", label="ready")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("V")
    axis.set_title(heading, fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    plt.close(figure)


def spectrum_dbc(samples, periods, harmonics):
    powers = [harmonic_power(samples, harmonic, periods) for harmonic in range(1, harmonics + 1)]
    if powers[0] == 0:
        raise DatasheetError("no fundamental in the spectrum record")
    return [10 * math.log10(max(power, 1e-30) / powers[0]) for power in powers]


def plot_spectrum(spec_folder, label, out, periods=4, harmonics=9):
    pyplot()
    path = os.path.join(spec_folder, "thd", "tt", "thd.dat")
    columns = read_table(path, ["time", "vd"])
    samples = last_periods(columns["time"], columns["vd"], 1e6, periods)
    levels = spectrum_dbc(samples, periods, harmonics)
    figure, axis = plt.subplots(figsize=(6, 3.4))
    axis.bar(range(1, harmonics + 1), [level + 140 for level in levels], bottom=-140,
             color="tab:blue", width=0.5)
    axis.set_xticks(range(1, harmonics + 1), [f"{h} MHz" for h in range(1, harmonics + 1)],
                    fontsize=7)
    axis.set_ylim(-140, 5)
    axis.set_ylabel("dBc")
    axis.set_title(f"1.2 Vpp differential output at 1 MHz, tt, harmonics, {label}", fontsize=9)
    axis.grid(alpha=0.3, axis="y")
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    plt.close(figure)


# MAIN
def main():
    parser = argparse.ArgumentParser(description="datasheet table and plots from a sign-off run")
    parser.add_argument("--signoff", default="build/signoff", help="folder of the run's configurations")
    parser.add_argument("--run", required=True, help="name of the sign-off run")
    parser.add_argument("--schematic", help="folder of the schematic gm runs, one per corner")
    parser.add_argument("--schematic-run", help="name of the schematic gm runs")
    parser.add_argument("--gm-file", default="wisgm_model_params.svh",
                        help="parameter file in the model bench's folders")
    parser.add_argument("--datasheet", default="doc/datasheet.rst")
    parser.add_argument("--plots", default="doc/plots")
    args = parser.parse_args()

    try:
        whole = os.path.join(args.signoff, "wisgm", "spec")
        core = os.path.join(args.signoff, "core", "spec")
        specs = read_rows("signoff/wisgm.toml")
        specs.update(read_rows("signoff/core.toml"))
        runs = {args.run: (whole, read_values(os.path.join(whole, "values.csv")))}
        runs[args.run][1].update(read_values(os.path.join(core, "values.csv")))
        if args.schematic:
            schematic_values = {}
            for corner in CORNERS:
                path = os.path.join(args.schematic, corner, "spec", "values.csv")
                schematic_values.setdefault("gm_ratio_schematic", []).extend(
                    read_values(path).get("gm_ratio", []))
            if not schematic_values["gm_ratio_schematic"]:
                raise DatasheetError(f"no gm_ratio in {args.schematic}")
            specs["gm_ratio_schematic"] = dict(specs["gm_ratio"], name="gm_ratio_schematic")
            runs[args.schematic_run or "schematic gm runs"] = (
                os.path.join(args.schematic, "tt", "spec"), schematic_values)
        lines = figure_rows(specs, runs)
        note = (f"Written by tools/datasheet.py from sign-off run {args.run}"
                + (f" and {args.schematic_run}" if args.schematic else "") + ".")
        replace_table(args.datasheet, render_table(lines, f"Figures, sign-off run {args.run}"), note)
        replace_table(args.datasheet, render_model_table(model_rows(whole), args.run),
                      f"Written by tools/datasheet.py from the model bench of sign-off run {args.run}.",
                      MODEL_START, MODEL_END)

        os.makedirs(args.plots, exist_ok=True)
        label = f"run {args.run}, extracted core"
        ugf = runs[args.run][1]["ugf"]
        worst_corner = min(ugf, key=lambda entry: entry[1])[0]
        plot_gm_ugf(whole, args.gm_file, label, os.path.join(args.plots, "gm_ugf_cm.png"))
        plot_open_loop(whole, worst_corner, label, os.path.join(args.plots, "open_loop.png"))
        plot_wake(os.path.join(whole, "wake", "tt", "wake.dat"),
                  f"wake-up at tt, 0.5 V differential source, {label}", os.path.join(args.plots, "wake.png"))
        restart = pick_worst(specs["restart_settle"], runs[args.run][1]["restart_settle"])[0]
        plot_wake(os.path.join(whole, "wake_restart", run_folder(restart), "restart.dat"),
                  f"en low after ready, {restart}, {label}", os.path.join(args.plots, "wake_restart.png"))
        plot_spectrum(whole, label, os.path.join(args.plots, "spectrum.png"))
    except (DatasheetError, MeasurementError) as error:
        sys.exit(f"datasheet.py: {error}")


if __name__ == "__main__":
    main()
