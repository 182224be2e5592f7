#!/usr/bin/env python3
import argparse
import datetime
import shlex
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from crossings import _format, git_revision, parse_output

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/runs.toml"
RECORD = ROOT / "runs" / "review_runs.md"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]

# CHECKS
# figure, "max" or "min", limit, where the limit comes from
WAKE_CHECKS = [
    ("settle_ns", "max", 500, "the specification's wake-up row"),
    ("ready_margin_ns", "min", 0, "project row ready_margin"),
]
RAMP_CHECKS = [
    ("unsettled_ns", "max", 0, "project row supply_ramp_ready"),
]

# RUNS
# group, title, bench, corner, --at or None, checks
RUNS = (
    [("steps", corner, "steps", corner, None, []) for corner in CORNERS]
    + [("zener_margin", corner, "zener_margin", corner, None, []) for corner in CORNERS]
    + [("cm_step", corner, "cm_step", corner, None, []) for corner in CORNERS]
    + [("wake_source_cm", f"{corner}, source common mode {label}", "wake_source_cm", corner,
        f"source_share={share}", WAKE_CHECKS)
       for corner in CORNERS for share, label in ((0, "0 V"), (1, "VDD"))]
    + [("supply_ramp", f"{corner}, {label} ramp", "supply_ramp", corner, f"ramp_time={time}", RAMP_CHECKS)
       for corner in ("ss_cold", "ff_hot") for time, label in (("1e-7", "100 ns"), ("1e-5", "10 us"))]
)

GROUPS = {
    "steps": ("Differential steps at three input common modes",
              "The gain-one loop takes 0.5 V differential source steps, up and back, at input common mode "
              "VDD/2, 0.5 V and VDD-0.5 V, each held by a servo in the bench. Slews are 10% to 90% in "
              "V/us, and settle_max_ns is the slowest entry into 0.5% of the final step."),
    "zener_margin": ("Zener current, pair overdrive and tail margin",
                     "The gain-one loop's input common mode is walked from 0 V to VDD in 50 mV steps. The "
                     "figures hold over the zener's region, where it carries at least half its peak "
                     "current: overdrive is |vgs| - |vth| of one device of each pair, tail margin is "
                     "|vds| - vdsat of each tail. Every step's row is in command.log in the run's folder."),
    "cm_step": ("Source common-mode steps through both transitions",
                "The source common mode steps by 50 mV and back at fourteen input common modes, 0.6 to "
                "1.5 V and VDD-1.5 to VDD-0.6 V. peak_max_mv is the largest move of the output common "
                "mode, shift_max_mv its largest lasting change, and settle_max_ns the slowest return "
                "within 1 mV of final. Every step's line is in post.log in the run's folder."),
    "wake_source_cm": ("Wake at source common mode 0 V and VDD",
                       "The whole circuit wakes from power-down into the gain-one loop with the source "
                       "held at a rail and 0.5 V differential. release_cm_v is the output common mode "
                       "as out_en rises, pin_held_ua the largest mean current into an input or output "
                       "pin over the 40 ns before, and pin_peak_ua its peak over the enable edges."),
    "supply_ramp": ("Supply ramps with en held high",
                    "vdd rises from 0 V to the corner's supply in 100 ns or 10 us with vccd up, en high "
                    "and the clock running. unsettled_ns is the time with ready high and the differential "
                    "output outside 0.5% of final, ready_margin_ns the time from the output's entry into "
                    "that band to ready."),
}


def command_for(bench, corner, at):
    folder = f"build/review/{bench}/{corner}" + (f"_{at.replace('=', '_')}" if at else "")
    setting = ["--at", at] if at else []
    return ["signoff", "sim", CONFIG, bench, "--corner", corner, *setting, "--out", folder, "-j", "1"]


def run(entry):
    group, title, bench, corner, at, checks = entry
    command = command_for(bench, corner, at)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    figures, errors, _ = parse_output(result.stdout + result.stderr, [bench])
    return entry, command, figures.get(bench), errors.get(bench)


def judge(figures, checks):
    """(text, missed) for each check; a figure that is absent counts as missed."""
    verdicts = []
    for name, sense, limit, source in checks:
        value = figures.get(name)
        if value is None or isinstance(value, tuple):
            verdicts.append((f"{name}: not printed ({source})", True))
            continue
        missed = value > limit if sense == "max" else value < limit
        word = "at most" if sense == "max" else "at least"
        verdicts.append((f"{name} {_format(value)}, {word} {limit} ({source}): {'missed' if missed else 'met'}",
                         missed))
    return verdicts


def write_record(results, revision):
    lines = [
        "# Review runs",
        "",
        "Written by `tools/review_runs.py` (`make review-runs`) from `signoff sim benches/runs.toml`, with",
        "the input core from its extraction and every other block schematic, on",
        f"{datetime.date.today().isoformat()} at commit {revision}. Each run's command",
        "is given with its figures.",
        "",
    ]
    for group, (heading, text) in GROUPS.items():
        lines += [f"## {heading}", "", text, "", "| Run | Command | Figures | Checks |", "|---|---|---|---|"]
        for (entry_group, title, _, _, _, checks), command, figures, error in results:
            if entry_group != group:
                continue
            shown = f"`{shlex.join(command)}`"
            if error:
                lines.append(f"| {title} | {shown} | failed: {error} | not judged |")
                continue
            body = ", ".join(f"{key} = {_format(value)}" for key, value in figures.items())
            checked = "; ".join(verdict for verdict, _ in judge(figures, checks)) or "printed only"
            lines.append(f"| {title} | {shown} | {body} | {checked} |")
        lines.append("")
    RECORD.write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--parallel", type=int, default=2, help="runs at once, one core each")
    arguments = parser.parse_args()
    revision = git_revision()
    with ThreadPoolExecutor(arguments.parallel) as pool:
        results = list(pool.map(run, RUNS))
    write_record(results, revision)
    failed = sum(error is not None for _, _, _, error in results)
    missed = sum(missed for (*_, checks), _, figures, error in results if not error
                 for _, missed in judge(figures, checks))
    print(f"review runs: {failed} failed, {missed} checks missed; record in {RECORD.relative_to(ROOT)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
