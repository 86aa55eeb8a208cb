#!/usr/bin/env python3
"""One die read as production reads it, with the characterised die's calibration"""

import csv
import json
import os
import random
import subprocess
import sys
import zlib

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gamma as gamma_bench  # noqa: E402
import reading_noise as rn  # noqa: E402
import testpath as tp  # noqa: E402

sys.path.insert(0, tp.ROOT)
from azo_reflect.readings import METER_ACCURACY  # noqa: E402

CHARACTERISED = "bench/characterised_cal.json"

# Meter error and the die's own noise: each state is read REPEATS times, each reading within
# METER_ACCURACY of the pair's settled value and moved by the pair's noise at its time in the
# sort flow, over TRIALS seeded draws of the die
REPEATS = rn.READS
TRIALS = 50

def azo_reflect(*args):
    """azo-reflect's table, or None with its reason when it refuses the die."""
    result = subprocess.run([sys.executable, "-m", "azo_reflect", *args], cwd=tp.ROOT,
                            capture_output=True, text=True)
    tp.forward(result.stderr)
    if result.returncode != 0:
        return None, result.stderr.strip().splitlines()[-1] if result.stderr.strip() else "no reason given"
    return result.stdout, None


def worst_error(table, count=9):
    rows = list(csv.DictReader(table.splitlines()))
    if len(rows) != count or any("err" not in row for row in rows):
        raise SystemExit(f"azo-reflect read {len(rows)} test loads with errors, not {count}")
    return max(float(row["err"]) for row in rows)


def meter_seed(die, trial):
    """Seed of one draw of the meter's errors, fixed by the die's name and the draw's number."""
    return zlib.crc32(f"{die} {trial}".encode())


def noise_deck(env, path):
    """The carry deck's test path in test mode with the tone off, one pair on the mux after another."""
    vdd = float(env["vdd"])
    lines = ["* azo carry: noise of each pair at the mux outputs, tone off",
             f".include {env['header']}", f".include {env['netlist']}", *tp.wrappers()]
    lines += tp.test_path()
    lines += ["* supply", "vdd vdd 0 {vdd}"]
    # ngspice's noise analysis needs an AC magnitude on its input source
    lines += [("vtone tsrc 0 dc 0 ac 1" if line.startswith("vtone ") else line)
              for line in tp.bench_sources(tp.POINTS, controls={"swt": 1, "den": 1})]
    lines.append(".control")
    for pair in rn.PAIRS:
        lines += [f"alter vc_sel{other} = {vdd if other == pair else 0.0:g}" for other in rn.PAIRS]
        lines += rn.noise_commands(pair, os.path.join(os.path.dirname(path), f"spectrum{pair}.dat"))
    lines += [".endc", ".end"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def noise_of_rows(matrices, loads, rng, reads=REPEATS):
    """The die's own noise on every reading of the carry file, by (load, repeat) and pair.

    matrices hold each pair's covariance over reading_noise.sort_starts with `reads`. The
    tone-off row is the tone-off test pass, whose first reading the others are drawn against,
    and the reference row the tone-on reference pass; both are drawn once. Each load's
    tone-on readings are drawn beside them, as the sort flow would read that load on a die
    of its own.
    """
    off = rn.pass_reads(("off", "test"), reads)
    given = off[1:] + rn.pass_reads(("on", "ref"), reads)
    wanted = rn.pass_reads(("on", "test"), reads)
    noise = {}
    for pair, matrix in matrices.items():
        shared = rn.draws(matrix[np.ix_(given, given)], 1, rng)[0] if given else np.zeros(0)
        values = {("off", 0): 0.0}
        values.update({("off", n + 1): v for n, v in enumerate(shared[:reads - 1])})
        values.update({(gamma_bench.REFERENCE, n): v for n, v in enumerate(shared[reads - 1:])})
        for load in loads:
            own = rn.conditional_draws(matrix, given, wanted, shared, 1, rng)[0]
            values.update({(load, n): v for n, v in enumerate(own)})
        for key, value in values.items():
            noise.setdefault(key, {})[pair] = value
    return noise


def pair_noise(work, reads=REPEATS):
    """Each pair's covariance over the sort flow, from the spectra that this bench wrote."""
    matrices = {}
    for pair in rn.PAIRS:
        freq, density = rn.read_spectrum(os.path.join(work, f"spectrum{pair}.dat"))
        matrices[pair] = rn.covariance(freq, density, rn.sort_starts(pair, reads))
    return matrices


def with_meter(source, target, seed, accuracy=METER_ACCURACY, repeats=REPEATS, noise=None):
    """A copy of a reading file with each row read `repeats` times, each off by a seeded meter
    error and, when given, by the die's own noise on that reading."""
    draw = random.Random(seed)
    with open(source) as handle:
        lines = handle.read().splitlines()
    out = [lines[0]]
    for line in lines[1:]:
        cells = line.split(",")
        for repeat in range(repeats):
            moved = noise[(cells[0], repeat)] if noise else {}
            noisy = [f"{float(v) + draw.uniform(-accuracy, accuracy) + moved.get(pair, 0.0):.9g}"
                     for pair, v in zip(rn.PAIRS, cells[2:6])]
            out.append(",".join(cells[:2] + noisy + cells[6:]))
    with open(target, "w") as handle:
        handle.write("\n".join(out) + "\n")


def figures(as_is, corrected, meter_errors, meter_refused, points, cpu):
    """This bench's figure lines, each name once."""
    lines = [f"as_is_err_max = {worst_error(as_is):.6f}"] if as_is is not None else []
    lines += [f"err_max = {worst_error(corrected):.6f}", f"err_meter_max = {max(meter_errors):.6f}",
              f"meter_refused = {meter_refused}", f"timepoints = {points}", f"cpu_s = {cpu:.1f}"]
    return lines


def main():
    env = tp.corner()
    work = env["dir"]
    die = os.path.basename(work.rstrip("/"))
    test_loads = tp.read_loads("bench/test9.csv")
    source = json.load(open(os.path.join(tp.ROOT, CHARACTERISED))).get("source", "unknown")
    tp.say(f"carry at {env['corner']}: calibration of the characterised die ({source})")

    # read the nine test loads and the reference state, without the die's own standards
    path = os.path.join(work, "carry.sp")
    with open(path, "w") as handle:
        handle.write(gamma_bench.deck(env, {}, test_loads, reference=[tp.TONE_DBM], sweep=()))
    text, cpu = tp.run_ngspice(path, os.path.join(work, "carry.log"))
    extra = [label for label, _ in gamma_bench.LIT_VCE]
    rows = tp.parse_rows(text, 2 + len(test_loads), extra)
    off = rows[0] | {"load": "off"}
    die_csv = os.path.join(work, "die.csv")
    tp.write_readings(die_csv, [off] + rows[1:], die, reference={gamma_bench.REFERENCE})
    tp.say(f"simulated {len(rows)} states in {cpu:.0f} CPU seconds; die {die} in die.csv with its reference state")

    # carry the calibration as it is, then corrected from the die's reference state
    condition = ["--temp", env["temp"], "--vdd", env["vdd"]]
    as_is, reason = azo_reflect("gamma", "--cal", CHARACTERISED, "--det", die_csv, "--uncorrected",
                                "--loads", "bench/test9.csv")
    if as_is is None:
        tp.say(f"carried as it is, the die is refused: {reason}")
    corrected, reason = azo_reflect("gamma", "--cal", CHARACTERISED, "--det", die_csv, *condition,
                                    "--loads", "bench/test9.csv")
    if corrected is None:
        raise SystemExit(f"carry: the corrected reading refused the die: {reason}")
    with open(os.path.join(work, "carried9.csv"), "w") as handle:
        handle.write(corrected)

    # take each pair's noise at the mux outputs, weighed by the sort flow's timing
    noise_path = os.path.join(work, "noise.sp")
    noise_deck(env, noise_path)
    _, noise_cpu = tp.run_ngspice(noise_path, os.path.join(work, "noise.log"))
    cpu += noise_cpu
    matrices = pair_noise(work)
    for pair, matrix in matrices.items():
        tone_on = rn.pass_reads(("on", "test"))[0]
        tp.say(f"pair {pair}: tone-off to tone-on readings differ by {matrix[tone_on, tone_on] ** 0.5 * 1e6:.2f} uV "
               "rms from the die's own noise")

    # read it again through a meter of the stated accuracy, with the die's noise, over seeded draws
    meter_errors, meter_refused = [], 0
    noisy = os.path.join(work, "die_meter.csv")
    for trial in range(TRIALS):
        rng = np.random.default_rng(meter_seed(die, trial))
        noise = noise_of_rows(matrices, list(test_loads), rng)
        with_meter(die_csv, noisy, meter_seed(die, trial), noise=noise)
        table, reason = azo_reflect("gamma", "--cal", CHARACTERISED, "--det", noisy, *condition,
                                    "--loads", "bench/test9.csv")
        if table is None:
            meter_refused += 1
            tp.say(f"meter draw {trial}: refused: {reason}")
            continue
        meter_errors.append(worst_error(table))
    if not meter_errors:
        raise SystemExit(f"carry: every one of {TRIALS} meter draws was refused")
    tp.say(f"meter of +-{METER_ACCURACY * 1e6:g} uV and the die's noise, {REPEATS} readings a state: worst error over "
           f"{len(meter_errors)} draws {max(meter_errors):.4f}, {meter_refused} refused")

    for line in figures(as_is, corrected, meter_errors, meter_refused, sum(r["points"] for r in rows), cpu):
        print(line)

if __name__ == "__main__":
    main()
