#!/usr/bin/env python3
import argparse
import csv
import datetime
import fnmatch
import sys
import tomllib
from pathlib import Path

from settle import MeasurementError

LIMIT_MV = 100.0
COMMON_MODES = ["0", "0.2", "VDD/2", "VDD-0.2", "VDD"]
FIELDS = ["corner", "vdd", "temp", "cm", "cm_v", "op", "vin_cm", "vout_cm", "device", "cell", "polarity", "size",
          "vds", "vdsat", "id"]


# RECORDS

def read_record(path):
    """Rows of one headroom.csv as dicts with floats, checked for completeness."""
    try:
        with open(path, newline="") as source:
            rows = list(csv.DictReader(source))
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if not rows:
        raise MeasurementError(f"{path}: no rows")
    missing = [name for name in FIELDS if name not in rows[0]]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)}")
    for number, row in enumerate(rows, start=2):
        try:
            for name in ("vdd", "cm_v", "vin_cm", "vout_cm", "vds", "vdsat", "id"):
                row[name] = float(row[name])
        except (TypeError, ValueError) as error:
            raise MeasurementError(f"{path}:{number}: {error}") from error
        if any(row[name] != row[name] for name in ("vds", "vdsat", "id")):
            raise MeasurementError(f"{path}:{number}: value is not finite")
    devices = list(dict.fromkeys(row["device"] for row in rows))
    seen = {(row["device"], row["cm"]) for row in rows}
    labels = list(dict.fromkeys(row["cm"] for row in rows))
    if labels != COMMON_MODES:
        raise MeasurementError(f"{path}: common modes {labels}, expected {COMMON_MODES}")
    if len(seen) != len(rows) or len(rows) != len(devices) * len(labels):
        raise MeasurementError(f"{path}: {len(rows)} rows for {len(devices)} devices at {len(labels)} points")
    if any(row["op"] not in ("newton", "transient") for row in rows):
        raise MeasurementError(f"{path}: operating point neither newton nor transient")
    if len({(row["corner"], row["vdd"]) for row in rows}) != 1:
        raise MeasurementError(f"{path}: rows from more than one run")
    return rows


def netlist_kind(record):
    """'schematic' when every cell of the run was simulated from its schematic, else the cells that were not.

    The record sits in OUT/spec/headroom/CORNER/ and signoff keeps the run's netlists in OUT/netlists/.
    """
    folder = Path(record).resolve().parents[3] / "netlists"
    files = sorted(path.name for path in folder.glob("*.spice"))
    if not files:
        raise MeasurementError(f"no netlists beside {record} in {folder}")
    other = [name for name in files if not name.endswith(".schematic.spice")]
    return "schematic" if not other else "not schematic: " + ", ".join(other)


def margin_mv(row):
    return (abs(row["vds"]) - row["vdsat"]) * 1e3


# WRITTEN REASONS

def read_reasons(path):
    try:
        with open(path, "rb") as source:
            entries = tomllib.load(source).get("reason", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    for number, entry in enumerate(entries, start=1):
        unknown = set(entry) - {"devices", "common_modes", "share_below", "text"}
        if unknown or not entry.get("devices") or not entry.get("text"):
            raise MeasurementError(f"{path}: reason {number} needs devices and text, and has {sorted(unknown)}")
        if any(label not in COMMON_MODES for label in entry.get("common_modes", COMMON_MODES)):
            raise MeasurementError(f"{path}: reason {number} names a common mode outside {COMMON_MODES}")
    return entries


def reason_for(row, largest, reasons):
    """The written reason that covers a device below the limit, or None.

    A reason with share_below holds only while the device carries less than that share of the
    largest current it carries in the same run, so a reason cannot hide a device that conducts.
    """
    for entry in reasons:
        if not any(fnmatch.fnmatchcase(row["device"], pattern) for pattern in entry["devices"]):
            continue
        if row["cm"] not in entry.get("common_modes", COMMON_MODES):
            continue
        share = abs(row["id"]) / largest if largest > 0 else 0.0
        if "share_below" in entry and share >= entry["share_below"]:
            continue
        return entry["text"]
    return None


def judge(rows, reasons):
    """(flagged, excused): rows below the limit without and with a written reason."""
    largest = {}
    for row in rows:
        largest[row["device"]] = max(largest.get(row["device"], 0.0), abs(row["id"]))
    flagged, excused = [], []
    for row in rows:
        if margin_mv(row) >= LIMIT_MV:
            continue
        text = reason_for(row, largest[row["device"]], reasons)
        if text is None:
            flagged.append(row)
        else:
            excused.append((row, text))
    return flagged, excused


# TABLE

def table(header, widths, body):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for row in [header, *body]:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return lines + [""]


def title(text, mark):
    return [text, mark * len(text), ""]


def run_label(rows):
    first = rows[0]
    return f"{first['corner']}, {first['vdd']:.1f} V"


def device_rows(rows, flagged):
    marked = {(row["device"], row["cm"]) for row in flagged}
    by_key = {(row["device"], row["cm"]): row for row in rows}
    body = []
    for device in dict.fromkeys(row["device"] for row in rows):
        first = by_key[(device, COMMON_MODES[0])]
        cells = [f"``{device}``", f"{first['polarity']}fet, {first['size']}"]
        for label in COMMON_MODES:
            row = by_key[(device, label)]
            text = f"{margin_mv(row):.0f} / {abs(row['id']) * 1e6:.1f}"
            cells.append(f"**{text}**" if (device, label) in marked else text)
        body.append(cells)
    return body


def render(runs, reasons, command, date, kinds):
    lines = title("Headroom", "=")
    lines += [
        "The table gives vds minus vdsat in mV and the drain current in uA of every signal-path device of",
        "the whole circuit, closed at gain one in its 1 kOhm network with zero differential input, at five",
        "input common modes. The source common mode is 2 Vicm - vocm with vocm at VDD/2. Devices come from",
        "the built netlists. Switches (a gate on an enable line), MOS capacitors and the bias and level-shifter",
        f"cells are left out. Every device must keep {LIMIT_MV:.0f} mV above saturation, unless a written reason",
        "below says that it is meant to leave saturation there. Figures in bold miss that margin.",
        "",
        f"This file is generated by ``tools/headroom_table.py`` from the runs below ({date}), on "
        f"{'the schematic netlists' if set(kinds) == {'schematic'} else 'netlists that are ' + '; '.join(kinds)}. "
        "Command of each run:",
        "",
        "::",
        "",
        f"   {command}",
        "",
    ]
    lines += table(["Run", "Corner", "vdd", "Temperature", "Devices"], [20, 12, 10, 12, 10],
                   [[run_label(rows), rows[0]["corner"], f"{rows[0]['vdd']:.1f} V", f"{rows[0]['temp']} C",
                     str(len({row['device'] for row in rows}))] for rows in runs])

    lines += title("Devices short of headroom", "-")
    failures = []
    notes = []
    for rows in runs:
        flagged, excused = judge(rows, reasons)
        failures += [(run_label(rows), row) for row in flagged]
        notes += [(run_label(rows), row, text) for row, text in excused]
    if failures:
        grouped = {}
        for label, row in failures:
            grouped.setdefault((row["device"], label), []).append(row)
        lines.append(f"{len(failures)} device points at {len(grouped)} device and run pairs keep less than "
                     f"{LIMIT_MV:.0f} mV with no written reason. Each entry gives the input common mode and "
                     "the margin in mV.")
        lines.append("")
        lines += table(["Device", "Run", "Margin, mV, at Vicm"], [22, 18, 50],
                       [[f"``{device}``", label, ", ".join(f"{row['cm']}: {margin_mv(row):.0f}" for row in group)]
                        for (device, label), group in sorted(grouped.items())])
    else:
        lines += [f"Every device keeps {LIMIT_MV:.0f} mV or has a written reason.", ""]

    lines += title("Devices out of saturation by design", "-")
    if notes:
        lines += table(["Device", "Run", "Vicm", "Margin, mV", "Current, uA", "Reason"],
                       [16, 14, 8, 8, 8, 46],
                       [[f"``{row['device']}``", label, row["cm"], f"{margin_mv(row):.0f}",
                         f"{abs(row['id']) * 1e6:.1f}", text] for label, row, text in notes])
    else:
        lines += ["None.", ""]

    for rows in runs:
        flagged, _ = judge(rows, reasons)
        lines += title(run_label(rows), "-")
        fallback = [label for label in COMMON_MODES
                    if any(row["op"] == "transient" for row in rows if row["cm"] == label)]
        if fallback:
            lines += [f"At Vicm {', '.join(fallback)} Newton's method did not converge from the neighbouring point, "
                      "and ngspice took the operating point from a transient. Those columns are marked (t).", ""]
        first = {row["cm"]: row for row in reversed(rows)}
        lines += ["Input and output common mode reached at each point, in V: " + ", ".join(
            f"Vicm {label} gives {first[label]['vin_cm']:.3f} and {first[label]['vout_cm']:.3f}"
            for label in COMMON_MODES) + ".", ""]
        lines += table(["Device", "Size", *(f"Vicm {label}{' (t)' if label in fallback else ''}"
                                            for label in COMMON_MODES)],
                       [18, 18, 11, 11, 11, 11, 11], device_rows(rows, flagged))
    return "\n".join(lines).rstrip() + "\n", failures


def main():
    parser = argparse.ArgumentParser(description="Headroom table from the headroom bench's records.")
    parser.add_argument("records", nargs="+", type=Path, help="headroom.csv of each run, in table order")
    parser.add_argument("--reasons", type=Path, required=True)
    parser.add_argument("--command", required=True, help="command that made each run")
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args()
    try:
        runs = [read_record(path) for path in arguments.records]
        reasons = read_reasons(arguments.reasons)
        date = datetime.date.today().isoformat()
        kinds = [netlist_kind(path) for path in arguments.records]
        text, failures = render(runs, reasons, arguments.command, date, kinds)
    except MeasurementError as error:
        sys.exit(f"headroom: {error}")
    arguments.out.write_text(text)
    print(f"{arguments.out}: {len(failures)} device points short of {LIMIT_MV:.0f} mV")


if __name__ == "__main__":
    main()
