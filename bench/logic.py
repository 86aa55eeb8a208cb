#!/usr/bin/env python3
"""Sequencer testbench and reset test in Icarus"""

import glob
import os
import re
import subprocess
import sys
from dataclasses import dataclass

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PARAMS = "model/params_tt.txt"


@dataclass
class Run:
    name: str
    top: str
    sources: tuple
    figure: str
    model: bool = False


RUNS = (
    Run("bench", "azo_seq_tb", ("tb/azo_seq_tb.sv", "rtl/azo_seq.sv"), "failures", model=True),
    Run("reset", "azo_seq_reset_tb", ("tb/azo_seq_reset_tb.sv", "rtl/azo_seq.sv"), "unknown_outputs"),
)


class RunError(Exception):
    pass


def say(text):
    print(text, file=sys.stderr, flush=True)


def summary(text, figure):
    """The figure from a run's own summary, which also counts the checks made."""
    values = {}
    for name in ("checks", figure):
        lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\s*=", line)]
        if not lines:
            raise RunError(f"no '{name} =' line in the summary")
        if len(lines) > 1:
            raise RunError(f"{len(lines)} '{name} =' lines in the summary")
        match = re.fullmatch(rf"{name} = (\d+)", lines[0])
        if not match:
            raise RunError(f"garbled summary line: {lines[0]!r}")
        values[name] = int(match[1])
    if values["checks"] == 0:
        raise RunError("the run made no checks")
    return values[figure]


def judge(text, status, figure):
    """The figure, if the run's exit status agrees with it."""
    value = summary(text, figure)
    if (status != 0) != (value > 0):
        raise RunError(f"exit status {status} disagrees with {figure} = {value}")
    return value


def model_sources():
    """The model's packages first, then its other files, without its own testbenches."""
    for path in ("model/azo_model.sv", PARAMS):
        if not os.path.isfile(os.path.join(ROOT, path)):
            raise RunError(f"missing {path}")
    files = sorted(os.path.relpath(path, ROOT) for path in glob.glob(os.path.join(ROOT, "model", "*.sv")))
    files = [path for path in files if not path.endswith("_tb.sv")]
    return [path for path in files if path.endswith("_pkg.sv")] + [path for path in files if not path.endswith("_pkg.sv")]


def simulate(run, work):
    missing = [path for path in run.sources if not os.path.isfile(os.path.join(ROOT, path))]
    if missing:
        raise RunError("missing " + ", ".join(missing))
    sources = list(run.sources) + (model_sources() if run.model else [])
    vvp = os.path.join(work, f"{run.name}.vvp")
    log = os.path.join(work, f"{run.name}.log")

    # Compile
    command = ["iverilog", "-g2012", "-o", vvp, "-s", run.top, f'-DAZO_PARAMS="{os.path.join(ROOT, PARAMS)}"']
    command += [os.path.join(ROOT, path) for path in sources]
    built = subprocess.run(command, capture_output=True, text=True)
    if built.returncode != 0:
        raise RunError(f"iverilog failed:\n{built.stdout}{built.stderr}")

    # Simulate
    finished = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True, cwd=work)
    with open(log, "w") as handle:
        handle.write(finished.stdout + finished.stderr)
    return finished.stdout + finished.stderr, finished.returncode


def main():
    work = os.environ.get("SIGNOFF_DIR")
    if not work:
        raise SystemExit("run me through signoff: SIGNOFF_DIR is not set")
    figures, errors = {}, []
    for run in RUNS:
        say(f"logic: {run.name} ({run.top}) in Icarus")
        try:
            text, status = simulate(run, work)
            for line in text.splitlines():
                if line.startswith(("FAIL", "UNKNOWN", "case ", "failed cases", "  ")):
                    say(line)
            figures[run.figure] = judge(text, status, run.figure)
        except (OSError, RunError) as error:
            errors.append(f"{run.name}: {error}")

    for name, value in figures.items():
        print(f"{name} = {value}")
    for error in errors:
        say(f"logic: {error}")
    if errors:
        sys.exit(1)


if __name__ == "__main__":
    main()
