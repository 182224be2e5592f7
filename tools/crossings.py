#!/usr/bin/env python3
import argparse
import datetime
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "runs/crossings.toml"
RECORD = ROOT / "runs" / "crossings.md"

# CROSSINGS
# name, corner, supply override
CROSSINGS = [
    ("ss_cold at 3.6 V", "ss_cold", "vdd=3.6"),
    ("ff_hot at 3.0 V", "ff_hot", "vdd=3.0"),
    ("ff_hot at 3.3 V", "ff_hot", "vdd=3.3"),
    ("ss_cold, res and cap low", "ss_cold_rc_low", None),
    ("ss_hot, res and cap low", "ss_hot_rc_low", None),
    ("ff_cold, res and cap high", "ff_cold_rc_high", None),
    ("ff_hot, res and cap high", "ff_hot_rc_high", None),
]

BENCHES = ["gm", "ol", "loop", "cmloop", "zener", "startup", "wake", "shifter", "hold"]

FIGURES = re.compile(r"^(?P<bench>\w+) (?P<where>\S+(?: \S+=\S+)?): (?P<body>.*)$")
ROW = re.compile(r"^row (?P<row>\w+), (?P<verdict>met|missed)[^:]*: (?P<value>\S+)(?: (?P<unit>[^ (]+))? \((?P<limit>[^)]*)\)")


class CrossingError(Exception):
    pass


def parse_output(text, benches):
    """Figures of each bench and the verdict of each row from the output of signoff sim.

    Every bench must print either figures or an error; a bench that says nothing is an error.
    """
    figures = {}
    errors = {}
    rows = {}
    for line in text.splitlines():
        line = line.strip()
        row = ROW.match(line)
        if row:
            rows[row["row"]] = (row["verdict"], row["value"], row["limit"])
            continue
        match = FIGURES.match(line)
        if not match or match["bench"] not in benches:
            continue
        body = match["body"]
        pairs = [item.split("=", 1) for item in body.split(", ")]
        if all(len(pair) == 2 and _is_figure(pair[1]) for pair in pairs):
            figures[match["bench"]] = {name: _figure(value) for name, value in pairs}
        else:
            errors[match["bench"]] = body
    silent = [bench for bench in benches if bench not in figures and bench not in errors]
    for bench in silent:
        errors[bench] = "no figures and no error in the output"
    return figures, errors, rows


# A figure that a bench prints at several instants comes as its range, low..high.
def _figure(text):
    if ".." in text:
        low, high = text.split("..", 1)
        return (float(low), float(high))
    return float(text)


def _is_figure(text):
    try:
        _figure(text)
    except ValueError:
        return False
    return True


def _format(value):
    if isinstance(value, tuple):
        return f"{value[0]:.4g} to {value[1]:.4g}"
    return f"{value:.4g}"


def git_revision():
    """Short hash of the checked-out commit, for the records."""
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    return result.stdout.strip() or "unknown"


def run_crossing(name, corner, at, benches, cores):
    out = ROOT / "build" / "crossings" / corner.replace(" ", "_") / (at or "own").replace("=", "_")
    command = ["signoff", "sim", CONFIG, *benches, "--corner", corner, "--out", str(out), "-j", str(cores)]
    if at:
        command += ["--at", at]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return name, corner, at, parse_output(result.stdout + result.stderr, benches)


def write_record(results, benches, revision):
    lines = [
        "# Crossings",
        "",
        "Written by `tools/crossings.py` (`make crossings`) from `signoff sim runs/crossings.toml`, each",
        "bench once at each crossing, with the input core from its extraction and every other block",
        f"schematic, on {datetime.date.today().isoformat()} at commit {revision}.",
        "A row missed here, or a bench that failed, is either a project row at its crossing or a line",
        "in `signoff/pending`.",
        "",
    ]
    for name, corner, at, (figures, errors, rows) in results:
        lines += [f"## {name}", "", f"`--corner {corner}" + (f" --at {at}`" if at else "`"), ""]
        lines += ["| Bench | Figures |", "|---|---|"]
        for bench in benches:
            if bench in errors:
                lines.append(f"| {bench} | failed: {errors[bench]} |")
            else:
                text = ", ".join(f"{key} = {_format(value)}" for key, value in figures[bench].items())
                lines.append(f"| {bench} | {text} |")
        missed = [f"{row} {value} ({limit})" for row, (verdict, value, limit) in sorted(rows.items())
                  if verdict == "missed"]
        lines += ["", "Rows missed: " + ("; ".join(missed) if missed else "none") + ".", ""]
    RECORD.write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--benches", nargs="+", default=BENCHES)
    parser.add_argument("--parallel", type=int, default=2, help="crossings run at once")
    parser.add_argument("--cores", type=int, default=2, help="cores for each crossing")
    arguments = parser.parse_args()
    revision = git_revision()
    with ThreadPoolExecutor(arguments.parallel) as pool:
        jobs = [pool.submit(run_crossing, *crossing, arguments.benches, arguments.cores)
                for crossing in CROSSINGS]
        results = [job.result() for job in jobs]
    write_record(results, arguments.benches, revision)
    failed = sum(len(errors) for _, _, _, (_, errors, _) in results)
    missed = sum(verdict == "missed" for _, _, _, (_, _, rows) in results for verdict, _, _ in rows.values())
    print(f"crossings: {failed} bench failures, {missed} rows missed; record in {RECORD.relative_to(ROOT)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
