#!/usr/bin/env python3
"""Mismatch runs of psrr, gamma and main at the corners"""

import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))
import results  # noqa: E402

CONFIG = "signoff/azo.toml"
CORNERS = ["tt", "slow_hot", "slow_cold", "fast_cold"]
PSRR_MIN_DB = 36
SHARE_MAX_PCT = 0.25
ERR_MAX = 0.05


def say(text):
    print(f"mc: {text}", flush=True)


RESUME = False


def simulate(out, bench, corner, *options, seed=None):
    """One signoff sim into its own folder; returns its figures by run and whether it exited 0.

    With --resume, a run whose log already ends in its exit status is read, not run again.
    """
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", out, *options]
    environment = dict(os.environ, AZO_MC_SEED=str(seed)) if seed else None
    done = re.compile(r"^mc: exit (\d+)$", re.M)
    if RESUME and os.path.isdir(out) and os.path.exists(out + ".log"):
        found = done.findall(open(out + ".log").read())
        if found:
            say(f"{bench} at {corner} {' '.join(options)}: read from the earlier run (exit {found[-1]})")
            return results.collect(out).get(bench, {}), found[-1] == "0"
    say(" ".join(command[1:]) + (f" with AZO_MC_SEED={seed}" if seed else ""))
    start = time.time()
    with open(out + ".log", "w") as log:
        status = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, env=environment).returncode
    with open(out + ".log", "a") as log:
        log.write(f"mc: exit {status}\n")
    say(f"{bench} at {corner} {' '.join(options)}: exit {status} after {time.time() - start:.0f} s")
    return results.collect(out).get(bench, {}), status == 0


def header_seed(out, bench):
    """Seed and mismatch libraries of main's own header, to show that AZO_MC_SEED drew mismatch."""
    for folder, _, files in os.walk(os.path.join(out, "spec", bench)):
        if "header_mc.spice" in files:
            text = open(os.path.join(folder, "header_mc.spice")).read()
            match = re.search(r"\.option seed=(\d+)", text)
            return (int(match[1]) if match else None), "_mismatch" in text
    return None, False


def sample_of(run):
    match = re.search(r"_sample_(\d+)$", run)
    return int(match[1]) if match else None


def figure(runs, name):
    """{sample: value} of one figure over a bench's runs."""
    found = {}
    for run, figures in runs.items():
        if name in figures and sample_of(run) is not None:
            found[sample_of(run)] = float(figures[name])
    return found


def worst(values, low_is_bad):
    if not values:
        return None, None
    seed = (min if low_is_bad else max)(values, key=values.get)
    return seed, values[seed]


def run_corner(work, corner, samples, gamma_samples, jobs, skip_main=False, skip_gamma=False):
    """psrr at 10 MHz and 1 MHz, then main on the worst and best psrr seeds beside gamma."""
    base = os.path.join(work, corner)
    os.makedirs(base, exist_ok=True)
    row = {"corner": corner, "failed": []}

    # Run the long 1 MHz samples on every core first, then the 10 MHz ones
    psrr = {
        "1mhz": simulate(os.path.join(base, "psrr_1mhz"), "psrr", corner,
                         "--samples", str(samples), "--at", "ripple_hz=1e6", "-j", str(jobs)),
        "10mhz": simulate(os.path.join(base, "psrr_10mhz"), "psrr", corner,
                          "--samples", str(samples), "-j", str(jobs)),
    }
    for label, (runs, _) in psrr.items():
        values = figure(runs, "psrr_min_db")
        if len(values) < samples:
            row["failed"].append(f"psrr {label} ({len(values)} of {samples} samples)")
        row[f"psrr_{label}"] = worst(values, True) + (len(values),)
        row[f"share_{label}"] = worst(figure(runs, "ripple_share_max_pct"), False)

    values = figure(psrr["10mhz"][0], "psrr_min_db")
    if not values:
        raise SystemExit(f"mc: psrr at {corner} printed no psrr_min_db; no seed for main")
    worst_seed = min(values, key=values.get)
    best_seed = max(values, key=values.get)
    if best_seed == worst_seed:
        best_seed = 1 if worst_seed != 1 else 2
    row["seeds"] = (worst_seed, best_seed)

    with ThreadPoolExecutor(max_workers=3) as pool:
        seeds = () if skip_main else (worst_seed, best_seed)
        mains = {seed: pool.submit(simulate, os.path.join(base, f"main_seed{seed}"), "main", corner, seed=seed)
                 for seed in seeds}
        if skip_main:
            row["failed"].append("main not run (--skip-main)")
        gamma = None
        if skip_gamma:
            row["failed"].append("gamma not run (--skip-gamma)")
        else:
            gamma = pool.submit(simulate, os.path.join(base, "gamma"), "gamma", corner,
                                "--samples", str(gamma_samples), "-j", str(jobs if skip_main else max(1, jobs - 4)))
        for seed, future in mains.items():
            runs, _ = future.result()
            figures = next(iter(runs.values()), {})
            drawn_seed, mismatch = header_seed(os.path.join(base, f"main_seed{seed}"), "main")
            if "err" not in figures:
                row["failed"].append(f"main seed {seed} (no err)")
            elif drawn_seed != seed or not mismatch:
                row["failed"].append(f"main seed {seed} (header without seed {seed} and mismatch)")
            row[f"main_{seed}"] = figures
        runs, _ = gamma.result() if gamma else ({}, False)
        values = figure(runs, "err_max")
        if gamma and len(values) < gamma_samples:
            row["failed"].append(f"gamma ({len(values)} of {gamma_samples} samples)")
        row["gamma"] = worst(values, False) + (len(values),)
    return row


def text(value, digits=4):
    return "missing" if value is None else f"{value:.{digits}g}"


def verdict(value, limit, low_is_bad):
    if value is None:
        return "not measured"
    return "met" if (value >= limit if low_is_bad else value <= limit) else "missed"


def report(rows, samples, gamma_samples, path):
    title = "Mismatch at the corners"
    lines = [
        title, "=" * len(title), "",
        ".. Generated by mc/mc.py (make mc). Do not edit.", "",
        f"Each corner runs psrr with {samples} mismatch samples at a logic ripple of 10 MHz and of 1 MHz, "
        f"gamma with {gamma_samples} samples, and main on the seeds of the worst and the best psrr "
        "sample at 10 MHz, except where the last column says that a run was left out. Sample k is "
        "seed k, and every deck of a run draws its mismatch in the same block order. The figures come "
        "from the schematic with the extracted switch and detector cores, and main joins the clamp "
        "fingers of the pads as it does in CI.",
        "",
        ".. list-table::", "   :header-rows: 1", "",
        "   * - Corner", "     - psrr 10 MHz, worst (seed)", "     - psrr 1 MHz, worst (seed)",
        "     - Ripple share, worst (seed)", "     - gamma err_max, worst (seed)",
        "     - main err (seed)", "     - offset_delta_uv (seed)", "     - Runs left out or failed",
    ]
    for row in rows:
        psrr10, psrr1, share, gamma = row["psrr_10mhz"], row["psrr_1mhz"], row["share_10mhz"], row["gamma"]
        share_1 = row["share_1mhz"]
        mains = [(seed, row.get(f"main_{seed}", {})) for seed in row["seeds"]]
        lines += [
            f"   * - {row['corner']}",
            f"     - {text(psrr10[1])} dB ({psrr10[0]}), {verdict(psrr10[1], PSRR_MIN_DB, True)}",
            f"     - {text(psrr1[1])} dB ({psrr1[0]}), {verdict(psrr1[1], PSRR_MIN_DB, True)}",
            f"     - {text(share[1], 3)} % ({share[0]}) at 10 MHz, {text(share_1[1], 3)} % ({share_1[0]}) "
            f"at 1 MHz, {verdict(_larger(share[1], share_1[1]), SHARE_MAX_PCT, False)}",
            f"     - {text(gamma[1])} ({gamma[0]}), {verdict(gamma[1], ERR_MAX, False)}",
            "     - " + ", ".join(f"{text(_value(f, 'err'))} ({s})" for s, f in mains),
            "     - " + ", ".join(f"{text(_value(f, 'offset_delta_uv'))} ({s})" for s, f in mains),
            f"     - {', '.join(row['failed']) or 'none'}",
        ]
    lines += ["", "The limits are 36 dB for psrr, 0.05 for the gamma and main errors, and the project's own "
              "0.25 % for the ripple share.", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def _larger(first, second):
    if first is None or second is None:
        return None
    return max(first, second)


def _value(figures, name):
    return float(figures[name]) if name in figures else None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("--samples", type=int, default=8, help="psrr samples at each ripple")
    parser.add_argument("--gamma-samples", type=int, default=4)
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--work", default=os.path.join(ROOT, "build/mc"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc/mc.rst"))
    parser.add_argument("--resume", action="store_true", help="read runs that ended earlier instead of rerunning them")
    parser.add_argument("--skip-main", nargs="+", default=[], metavar="CORNER",
                        help="leave main out at these corners, for a short record")
    parser.add_argument("--skip-gamma", nargs="+", default=[], metavar="CORNER",
                        help="leave gamma out at these corners, for a short record")
    args = parser.parse_args()
    global RESUME
    RESUME = args.resume

    rows = []
    for corner in args.corners:
        rows.append(run_corner(args.work, corner, args.samples, args.gamma_samples, args.jobs,
                               corner in args.skip_main, corner in args.skip_gamma))
        report(rows, args.samples, args.gamma_samples, args.out)
        say(f"{corner} done; table in {os.path.relpath(args.out, ROOT)}")
    if any(row["failed"] for row in rows):
        raise SystemExit("mc: some runs failed; see the table")


if __name__ == "__main__":
    main()
