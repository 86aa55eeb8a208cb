#!/usr/bin/env python3
"""The characterised die's calibration for the carry bench"""

import argparse
import json
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from azo_reflect.cli import load_cal  # noqa: E402
from azo_reflect.readings import ReadingError  # noqa: E402


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True)
    if head.returncode != 0:
        return "unknown"
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="gamma bench run folder at tt, holding cal.json with its reference state")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    # check that the calibration reads and kept its reference state
    path = os.path.join(args.run, "cal.json")
    try:
        _, _, reference = load_cal(path, with_reference=True)
    except ReadingError as error:
        raise SystemExit(f"characterise: {error}") from None
    if reference is None:
        raise SystemExit(f"characterise: {path} kept no reference state")

    data = json.load(open(path))
    data["generated_by"] = "bench/characterise.py (make characterised); do not edit"
    data["source"] = (f"gamma bench at tt, 27 C and 1.2 V, on commit {commit()}, schematic with the "
                      "extracted switch and detector cores")
    with open(args.out, "w") as handle:
        json.dump(data, handle, indent=1)
        handle.write("\n")
    print(f"characterise: wrote {args.out} from {path}", flush=True)


if __name__ == "__main__":
    main()
