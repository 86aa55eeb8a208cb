#!/usr/bin/env python3
"""Time points and analysis time of a deck's run, from its ngspice log"""

import os
import re
import sys


def stats(log_text):
    """Last totals that 'rusage time' and 'rusage tranpoints' printed (both are cumulative)."""
    seconds = re.findall(r"^Total analysis time \(seconds\) = ([\d.eE+-]+)", log_text, re.M)
    points = re.findall(r"^Transient timepoints = (\d+)", log_text, re.M)
    if not seconds:
        raise ValueError("the log has no 'Total analysis time' line; the deck must end with 'rusage time'")
    return (int(points[-1]) if points else 0), float(seconds[-1])


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        with open(path, errors="replace") as handle:
            points, seconds = stats(handle.read())
    except (OSError, ValueError) as error:
        print(f"run_stats: {path}: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"timepoints = {points}")
    print(f"analysis_s = {seconds:.1f}")


if __name__ == "__main__":
    main()
