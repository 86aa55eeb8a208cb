#!/usr/bin/env python3
"""One die read as production reads it, with the characterised die's calibration"""

import json
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gamma as gamma_bench  # noqa: E402
import testpath as tp  # noqa: E402

CHARACTERISED = "bench/characterised_cal.json"


def azo_reflect(*args):
    """azo-reflect's table, or None with its reason when it refuses the die."""
    result = subprocess.run([sys.executable, "-m", "azo_reflect", *args], cwd=tp.ROOT,
                            capture_output=True, text=True)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        return None, result.stderr.strip().splitlines()[-1] if result.stderr.strip() else "no reason given"
    return result.stdout, None


def worst_error(table):
    errors = [float(line.split(",")[-1]) for line in table.splitlines()[1:]]
    if len(errors) != 9:
        raise SystemExit(f"azo-reflect read {len(errors)} test loads, not 9")
    return max(errors)


def main():
    env = tp.corner()
    work = env["dir"]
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
    test_csv, ref_csv = os.path.join(work, "test9.csv"), os.path.join(work, "ref.csv")
    tp.write_readings(test_csv, [off] + rows[1:1 + len(test_loads)])
    tp.write_readings(ref_csv, [off] + rows[1 + len(test_loads):])
    tp.say(f"simulated {len(rows)} states in {cpu:.0f} CPU seconds")

    # carry the calibration as it is, then corrected from the die's reference state
    as_is, reason = azo_reflect("gamma", "--cal", CHARACTERISED, "--det", test_csv, "--loads", "bench/test9.csv")
    if as_is is None:
        tp.say(f"carried as it is, the die is refused: {reason}")
    corrected, reason = azo_reflect("gamma", "--cal", CHARACTERISED, "--ref", ref_csv, "--temp", env["temp"],
                                    "--vdd", env["vdd"], "--det", test_csv, "--loads", "bench/test9.csv")
    if corrected is None:
        raise SystemExit(f"carry: the corrected reading refused the die: {reason}")
    with open(os.path.join(work, "carried9.csv"), "w") as handle:
        handle.write(corrected)

    if as_is is not None:
        print(f"as_is_err_max = {worst_error(as_is):.6f}")
    print(f"err_max = {worst_error(corrected):.6f}")
    print(f"timepoints = {sum(r['points'] for r in rows)}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
