#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
EXTRACT = ROOT / "model" / "extract.py"
MODEL = ROOT / "model" / "wisgm_model.sv"
SEQUENCER = ROOT / "rtl" / "wake_sequencer.sv"
BENCH = ROOT / "benches" / "seq_tb.sv"
RESET_BENCH = ROOT / "benches" / "seq_reset_tb.sv"
PARAMETERS = "wisgm_model_params.svh"
EXTRACT_MINUTES = 20
ICARUS_MINUTES = 15

BENCH_COUNT = "failed checks"
RESET_COUNT = "unknown outputs"


class BenchError(Exception):
    pass


# COUNTS

def read_count(text, label):
    """The count and total of the single line 'label: N of M' that a testbench prints at its end."""
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(label)]
    if len(lines) != 1:
        raise BenchError(f"expected one '{label}' line, found {len(lines)}")
    found = re.fullmatch(re.escape(label) + r": (\d+) of (\d+)", lines[0])
    if not found:
        raise BenchError(f"garbled count line '{lines[0]}'")
    count, total = int(found.group(1)), int(found.group(2))
    if total == 0 or count > total:
        raise BenchError(f"count line '{lines[0]}' reads {count} of {total}")
    return count, total


def listed(text):
    """A testbench's misses and notes, in their order."""
    return [line.strip() for line in text.splitlines() if line.strip().startswith(("MISS ", "note: "))]


# RUNS

def run(command, folder, minutes, what, start=None):
    """Runs command from start (folder when not given) and keeps its output in folder."""
    try:
        done = subprocess.run([str(part) for part in command], cwd=start or folder, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{what} ran past {minutes} minutes") from error
    except OSError as error:
        raise BenchError(f"cannot run {what}: {error}") from error
    (Path(folder) / (what.replace(" ", "_") + ".log")).write_text(done.stdout)
    if done.returncode != 0:
        tail = "\n".join(done.stdout.splitlines()[-10:])
        raise BenchError(f"{what} failed with exit code {done.returncode}:\n{tail}")
    return done.stdout


def testbench(folder, name, sources, includes=(), arguments=()):
    image = folder / name
    flags = [f"-I{path}" for path in includes]
    run(["iverilog", "-g2012", *flags, "-o", image, *sources], folder, ICARUS_MINUTES, f"{name} compile")
    return run(["vvp", "-n", image, *arguments], folder, ICARUS_MINUTES, f"{name} run")


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise BenchError(f"SIGNOFF_DIR and SIGNOFF_VDD must be set ({error})") from error

    # MODEL PARAMETERS
    model_folder = folder / "model"
    model_folder.mkdir(parents=True, exist_ok=True)
    run([sys.executable, EXTRACT, model_folder], folder, EXTRACT_MINUTES, "model extraction", start=ROOT)
    if not (model_folder / PARAMETERS).is_file():
        raise BenchError(f"model extraction wrote no {PARAMETERS}")

    # TESTBENCHES
    bench_text = testbench(folder, "seq_tb", [MODEL, SEQUENCER, BENCH], includes=[model_folder],
                           arguments=[f"+vdd={vdd}"])
    failures, checks = read_count(bench_text, BENCH_COUNT)
    reset_text = testbench(folder, "seq_reset_tb", [SEQUENCER, RESET_BENCH])
    unknown, outputs = read_count(reset_text, RESET_COUNT)

    for line in listed(bench_text) + listed(reset_text):
        print(line)
    print(f"{failures} of {checks} checks failed, {unknown} of {outputs} outputs unknown after reset")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"seq: {error}", file=sys.stderr)
        sys.exit(1)
