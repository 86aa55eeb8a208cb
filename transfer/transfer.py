#!/usr/bin/env python3
"""Calibration carried from the characterised die"""

import argparse
import glob
import os
import re
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "doc"))

import carry  # noqa: E402
import results  # noqa: E402
from azo_reflect.cli import load_cal  # noqa: E402
from azo_reflect.readings import ReadingError, read_loads, read_readings  # noqa: E402
from azo_reflect.sixport import RESIDUAL_LIMIT  # noqa: E402

CONFIG = "transfer/azo_transfer.toml"
CI_ROOT = "/work/ci3"
SAMPLES = 4
CORES = 3

# Conditions of the transistors' runs, tt first
TRANSISTOR_CORNERS = ["tt", "ff", "ss", "tt_85c", "tt_m40c", "tt_1v08", "tt_1v32"]
LABELS = {
    "tt": "tt", "ff": "ff", "ss": "ss", "fs": "fs", "sf": "sf",
    "res_bcs": "res bcs", "res_wcs": "res wcs", "cap_bcs": "cap bcs", "cap_wcs": "cap wcs",
    "hbt_bcs": "hbt bcs", "hbt_wcs": "hbt wcs",
    "tt_85c": "tt at 85 C", "tt_m40c": "tt at -40 C", "tt_1v08": "tt at 1.08 V", "tt_1v32": "tt at 1.32 V",
}

# The model's steps, each axis alone
TEMPERATURES = [-40, -25, -10, 5, 15, 27, 40, 55, 70, 85]
SUPPLIES = [1.08, 1.11, 1.14, 1.17, 1.2, 1.23, 1.26, 1.29, 1.32]
PROCESS = ["tt", "ff", "ss", "fs", "sf", "res_bcs", "res_wcs", "cap_bcs", "cap_wcs", "hbt_bcs", "hbt_wcs"]
NAMED_TEMPERATURE = {27: "tt", 85: "tt_85c", -40: "tt_m40c"}
NAMED_SUPPLY = {1.2: "tt", 1.08: "tt_1v08", 1.32: "tt_1v32"}

# Limits tried on the residual, besides the lowest that accepts every good reading
LIMITS = [0.002, 0.005, 0.01, 0.015, 0.02, 0.025, 0.03]

START = time.time()
LOCK = threading.Lock()
RESUME = False
COMMIT = "unknown"


def say(text):
    with LOCK:
        print(f"transfer: {text}", flush=True)


def model_conditions():
    """Every step of the model's sweep: axis, value, label, and the job that runs it."""
    steps = []
    for temp in TEMPERATURES:
        named = NAMED_TEMPERATURE.get(temp)
        steps.append({"axis": "temperature", "value": temp, "label": f"{temp} C", "corner": named or "tt",
                      "job": f"model_{named}" if named else f"model_temp_{temp}",
                      "at": None if named else f"temp={temp}"})
    for vdd in SUPPLIES:
        named = NAMED_SUPPLY.get(vdd)
        steps.append({"axis": "supply", "value": vdd, "label": f"{vdd:.2f} V", "corner": named or "tt",
                      "job": f"model_{named}" if named else f"model_vdd_{vdd:.2f}",
                      "at": None if named else f"vdd={vdd:.2f}"})
    for corner in PROCESS:
        steps.append({"axis": "process", "value": corner, "label": LABELS[corner], "corner": corner,
                      "job": f"model_{corner}", "at": None})
    return steps


def jobs():
    """Every signoff sim, the longest first."""
    # The samples' run holds tt without mismatch too, the characterised die
    listed = [{"name": "gamma_tt", "bench": "gamma", "corner": "tt", "options": ["--samples", str(SAMPLES)]}]
    listed += [{"name": f"gamma_{c}", "bench": "gamma", "corner": c, "options": []} for c in TRANSISTOR_CORNERS[1:]]
    names = set()
    for step in model_conditions():
        if step["job"] in names:
            continue
        names.add(step["job"])
        options = ["--at", step["at"]] if step["at"] else []
        listed.append({"name": step["job"], "bench": "model_alone", "corner": step["corner"], "options": options})
    return listed


def simulate(work, job):
    """One signoff sim on one core into its own folder; returns the job with its exit, CPU and times."""
    out = os.path.join(work, job["name"])
    log_path = out + ".log"
    done = re.compile(r"^transfer: exit (-?\d+) cpu ([0-9.]+) start ([0-9.]+) end ([0-9.]+) commit (\S+)$", re.M)
    if RESUME and os.path.isdir(out) and os.path.exists(log_path):
        found = done.findall(open(log_path).read())
        if found:
            status, cpu, start, end, ran_on = found[-1]
            say(f"{job['name']}: read from the earlier run (exit {status})")
            return job | {"status": int(status), "cpu": float(cpu), "start": float(start), "end": float(end),
                          "commit": ran_on, "resumed": True}
    command = ["signoff", "sim", CONFIG, job["bench"], "--corner", job["corner"], "-j", "1", "--out", out,
               *job["options"]]
    say(f"start {job['name']}: {' '.join(command[1:])}")
    start = time.time() - START
    with open(log_path, "w") as log:
        child = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(child.pid, 0)
    status = os.waitstatus_to_exitcode(status)
    end = time.time() - START
    cpu = usage.ru_utime + usage.ru_stime
    with open(log_path, "a") as log:
        log.write(f"transfer: exit {status} cpu {cpu:.1f} start {start:.1f} end {end:.1f} commit {COMMIT}\n")
    say(f"end {job['name']}: exit {status}, {cpu:.0f} CPU s, {end - start:.0f} s")
    return job | {"status": status, "cpu": cpu, "start": start, "end": end, "commit": COMMIT, "resumed": False}


def run_folders(work, job):
    """Run folders of one job with their figures, by run name."""
    out = os.path.join(work, job["name"])
    figures = results.collect(out).get(job["bench"], {})
    folders = {}
    for folder in sorted(glob.glob(os.path.join(out, "spec", job["bench"], "*"))):
        if os.path.isdir(folder):
            name = os.path.basename(folder)
            folders[name] = {"dir": folder, "figures": figures.get(name, {})}
    return folders


def header_seed(folder):
    text = open(os.path.join(folder, "header.spice")).read()
    match = re.search(r"\.option seed=(\d+)", text)
    return int(match[1]) if match else None, "_mismatch" in text


def carried(cal_json, folder, prefix, known):
    """tt's calibration on one run's readings, or the reason it could not be applied."""
    try:
        return carry.carry(cal_json, os.path.join(folder, f"{prefix}cal.csv"), os.path.join(folder, f"{prefix}test9.csv"),
                           known)
    except (carry.CarryError, ReadingError, OSError) as error:
        return {"failed": str(error)}


def fmt(value, digits=3):
    return "-" if value is None else f"{value:.{digits}f}"


def summary(found):
    """Worst error (load), refused loads and order check of one way of carrying."""
    load, err = found["worst"]
    text = f"{fmt(err)} ({load})"
    if found["refused"]:
        text += f", {len(found['refused'])} refused"
    if found["order_refused"]:
        text += ", order refused"
    return text


def residual_span(loads):
    values = [r["residual"] for r in loads if r["residual"] is not None]
    return (min(values), max(values)) if values else (None, None)


def print_case(label, found):
    if "failed" in found:
        say(f"{label}: not carried: {found['failed']}")
        return
    for way in ("as_is", "refit"):
        data = found[way]
        say(f"{label}, {'as is' if way == 'as_is' else 'K_i refitted'}: worst {summary(data)}")
        for r in data["results"]:
            verdict = f"refused ({r['refused']})" if r["refused"] else "accepted"
            say(f"    {r['load']}: error {fmt(r['err'], 4)}, residual {fmt(r['residual'], 4)}, {verdict}")


def same_die_residuals(work, done, ci_root):
    """Residuals of good same-die readings on the transistors, by source, and the model's apart."""
    good = {}
    ci_runs = os.path.join(ci_root, "build/signoff/azo/spec")
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ci_root, capture_output=True, text=True) \
        if os.path.isdir(ci_root) else None
    ci = f"CI run of {head.stdout.strip()}" if head and head.returncode == 0 else "CI run"
    for job in done:
        if job["bench"] == "gamma":
            for run in run_folders(work, job).values():
                path = os.path.join(run["dir"], "gamma9.csv")
                if os.path.exists(path):
                    good.setdefault("make transfer, gamma bench", []).extend(carry.gamma_residuals(path).values())
    for source, pattern in ((f"{ci}, gamma bench", "gamma/*/gamma9.csv"),
                            (f"{ci}, model bench's transistors", "model/*/transistors_gamma9.csv")):
        for path in sorted(glob.glob(os.path.join(ci_runs, pattern))):
            good.setdefault(source, []).extend(carry.gamma_residuals(path).values())
    for folder in sorted(glob.glob(os.path.join(ci_runs, "main", "*"))):
        residual = main_residual(folder)
        if residual is not None:
            good.setdefault(f"{ci}, main bench (the LNA through the pads)", []).append(residual)

    model = []
    for job in done:
        if job["bench"] == "model_alone":
            for run in run_folders(work, job).values():
                path = os.path.join(run["dir"], "model_gamma9.csv")
                if os.path.exists(path):
                    model += carry.gamma_residuals(path).values()
    for path in sorted(glob.glob(os.path.join(ci_runs, "model", "*", "model_gamma9.csv"))):
        model += carry.gamma_residuals(path).values()
    return good, model


def main_residual(folder):
    """Residual of main's LNA reading with main's own calibration."""
    cal, readings = os.path.join(folder, "cal.json"), os.path.join(folder, "lna.csv")
    if not (os.path.exists(cal) and os.path.exists(readings)):
        return None
    curves, model = load_cal(cal)
    return max(r["residual"] for r in carry.read_each(model, curves, read_readings(readings)))


def step_good(entry):
    found = entry["found"]
    return "failed" not in found and not found["as_is"]["refused"] and found["as_is"]["worst"][1] <= carry.ERR_LIMIT


def axis_text(axis, rows, nominal, unit):
    """Range of one axis about the characterised die, in a sentence."""
    ordered = sorted(rows, key=lambda r: r["value"])
    index = next(k for k, r in enumerate(ordered) if r["value"] == nominal)
    low = high = index
    while low > 0 and step_good(ordered[low - 1]):
        low -= 1
    while high < len(ordered) - 1 and step_good(ordered[high + 1]):
        high += 1
    held = ordered[low:high + 1]
    worst = max(held, key=lambda r: r["found"]["as_is"]["worst"][1])
    value = f"the worst being {worst['found']['as_is']['worst'][1]:.3f} at {worst['label']}"
    if len(held) == len(ordered):
        return (f"Over {axis}, every step of the whole range from {ordered[0]['label']} to {ordered[-1]['label']} "
                f"is accepted and within 0.05, {value}.")
    ends = []
    for inside, outside in ((ordered[low], ordered[low - 1] if low > 0 else None),
                            (ordered[high], ordered[high + 1] if high < len(ordered) - 1 else None)):
        if outside is not None:
            ends.append(f"{outside['label']} fails" + crossing(inside, outside, unit))
    return (f"Over {axis}, the steps from {ordered[low]['label']} to {ordered[high]['label']} are accepted and "
            f"within 0.05, {value}, and " + " and ".join(ends) + ".")


def crossing(inside, outside, unit):
    """Where the carried error reaches 0.05 between a good and a bad step, on a straight line."""
    if "failed" in outside["found"]:
        return ""
    a, b = inside["found"]["as_is"]["worst"][1], outside["found"]["as_is"]["worst"][1]
    if b <= carry.ERR_LIMIT or b <= a:
        return ""
    value = inside["value"] + (outside["value"] - inside["value"]) * (carry.ERR_LIMIT - a) / (b - a)
    return f" (0.05 is reached near {value:.3g} {unit} on a straight line)"


def share_of_step(entry):
    """Share of the way from tt to a process corner at which the carried error reaches 0.05, on a straight line."""
    found = entry["found"]
    if entry["value"] == "tt" or "failed" in found or found["as_is"]["worst"][1] <= carry.ERR_LIMIT:
        return "-"
    return f"{100 * carry.ERR_LIMIT / found['as_is']['worst'][1]:.0f} %"


def rst_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        # Set run names in literals, since RST reads a word that ends in an underscore as a link
        name = str(row[0])
        lines.append(f"   * - ``{name}``" if "_" in name and " " not in name else f"   * - {name}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def case_row(label, found, same_die):
    if "failed" in found:
        return [label, f"not carried ({found['failed']})", "", "", "", "", fmt(same_die, 4)]
    as_is, refit = found["as_is"], found["refit"]
    low, high = residual_span(as_is["results"])
    accepted = len(as_is["results"]) - len(as_is["refused"])
    return [label, summary(as_is), f"{accepted} of {len(as_is['results'])}", fmt(as_is["worst_accepted"][1]),
            f"{fmt(low, 4)} to {fmt(high, 4)}", summary(refit), fmt(same_die, 4)]


def load_cell(result):
    if result["err"] is None:
        return "refused (range)"
    return f"{result['err']:.3f}" + (" refused" if result["refused"] else "")


def conditions_table():
    """The corners of the transistors' runs, as the side configuration gives them."""
    corners = {c["name"]: c for c in tomllib.load(open(os.path.join(ROOT, CONFIG), "rb"))["corner"]}
    rows = []
    for name in TRANSISTOR_CORNERS:
        c = corners[name]
        passives = ", ".join(f"{key} {c[key]}" for key in ("res", "cap", "hbt") if key in c) or "typical"
        rows.append([name, c["process"], passives, f"{c['temp']}", f"{c['vdd']}", f"{c['params']['vddio']}"])
    return rst_table(["Corner", "MOS", "res, cap, hbt", "Temperature (C)", "VDD (V)", "vddio (V)"], rows)


def write_doc(path, c):
    title = "Calibration carried from a characterised die"
    lines = [
        ".. Generated by transfer/transfer.py (make transfer). Do not edit.", "",
        title, "=" * len(title), "",
        "In production the LNA sits at com, so the tester cannot place known loads there, and the q_i, "
        "K_i, w and detector curves that azo-reflect applies come from a characterised die. This page "
        "gives what that costs. The characterised die is tt at 27 C and 1.2 V without mismatch, and its "
        "calibration (the gamma bench's cal.json at tt) is applied to the readings of every other case in "
        "two ways:", "",
        "- as it is, with only the die's own tone-off offsets taken out, which is what production can do today.",
        "- with K_i refitted on the die from its own reading of the matched load at -10 dBm, keeping tt's "
        "q_i, w and detector curves (K_i = \\|q_i\\|² P_3/P_i).", "",
        "The second needs a matched load at com, which wafer sort does not have. It shows what one matched "
        "standard held on the chip could recover. A load is refused when its three circles miss one "
        f"another by more than RESIDUAL_LIMIT = {RESIDUAL_LIMIT} rms, or when a detector reads outside its "
        "characterised curve (range). \"Order refused\" means that azo-reflect would refuse the whole "
        "nine-load file because another order of v4 to v6 fits nearly as well. That check needs three "
        "distinct loads, and the tester reads one load a die (the LNA), so in production only the "
        "residual limit applies. The error limit is the specification's 0.05, over the nine test loads "
        "of ``bench/test9.csv``.", "",
        "What was run", "-" * len("What was run"), "",
        f"These figures come from ``make transfer`` on commit {c['commit']}, with the side configuration "
        f"``{CONFIG}``. Each signoff sim ran on one core, at most {CORES} at a time, into its own folder "
        "under ``build/transfer``. The transistor figures come from the gamma bench (the fifteen loads "
        "at com) on the schematic with the extracted switch and detector cores, at these corners:", "",
    ]
    lines += conditions_table()
    lines += [
        f"The run at tt draws {SAMPLES} mismatch samples beside the nominal die (``--samples {SAMPLES}``). "
        f"Their headers give seeds {c['seeds']}, and each sample keeps its own readings. The model's "
        "figures come from the real-number model, whose parameters are taken from the block runs at each "
        "condition (``bench/model.py --alone``, which leaves out the transistors' fifteen-load run), and "
        "the model is calibrated on its own readings at tt.", "",
        "Carried on the transistors", "-" * len("Carried on the transistors"), "",
        "Each worst error over the nine test loads is given with its load. The worst accepted error is "
        "the largest that the residual limit lets through, and the residuals are those of the readings "
        "carried as they are. The last column is the same die calibrated on itself.", "",
    ]
    lines += rst_table(["Readings from", "Carried as is, worst (load)", "Accepted loads", "Worst accepted",
                        "Residuals", "K_i refitted, worst (load)", "Same-die error"], c["case_rows"])
    lines += ["Each load carried as it is (s1 to s4 are the mismatch samples):", ""]
    lines += rst_table(["Load"] + c["case_labels"], c["load_rows"])
    lines += ["Each load with K_i refitted:", ""]
    lines += rst_table(["Load"] + c["case_labels"], c["load_rows_refit"])
    lines += [
        "Model sweep", "-" * len("Model sweep"), "",
        "Temperature, supply and process are each moved alone from the characterised die, and the "
        "model's calibration at tt is carried to the model's readings at each step. Between 1.08 and "
        "1.32 V the pads' vddio stays at 3.3 V except at the two ends, since the pads bias only the "
        "readout, which these benches do not read through.", "",
    ]
    for axis, rows in c["axes"].items():
        header = ["Step", "Carried as is, worst (load)", "Residual, greatest", "K_i refitted, worst (load)",
                  "Same-die error"]
        if axis == "process":
            lines += ["Process, at 27 C and 1.2 V. ff and ss take the res, cap and hbt corners of the locked "
                      "fast and slow corners (bcs and wcs), fs and sf move the MOS alone, and each res, cap "
                      "and hbt row moves that library alone with the MOS at tt. The last column is the share "
                      "of the way from tt to the corner at which the carried error would reach 0.05, on a "
                      "straight line.", ""]
            header.append("0.05 reached at")
        else:
            lines += [f"{axis.capitalize()}, at tt:", ""]
        lines += rst_table(header, rows)
    lines += c["range_text"] + [""]
    lines += [
        "Model against the transistors", "-" * len("Model against the transistors"), "",
        "At the conditions that both ran, each is carried from its own calibration at tt.", "",
    ]
    lines += rst_table(["Condition", "Model, as is", "Transistors, as is", "Model, K_i refitted",
                        "Transistors, K_i refitted"], c["versus_rows"])
    lines += c["versus_text"] + [""]
    lines += ["Residual check", "-" * len("Residual check"), ""]
    lines += c["residual_text"] + [""]
    lines += rst_table(["Good same-die readings", "Readings", "Greatest residual"], c["good_rows"])
    lines += c["limit_intro"] + [""]
    lines += rst_table(["Residual limit", "Good same-die refused", "Wrong as is refused",
                        "Wrong with K_i refitted refused", "Within 0.05 as is refused"], c["limit_rows"])
    lines += c["recommendation"] + [""]
    lines += [
        "What production needs", "-" * len("What production needs"), "",
        "A calibration on each die is not possible at com, because the known loads cannot be placed "
        "where the LNA is. The coefficients carried from the characterised die are therefore the limit "
        "of the reading, and the cases above give that limit on the schematic with the extracted cores.", "",
    ] + c["production_text"] + [""]
    lines += [
        "Runs", "-" * len("Runs"), "",
        "The CPU of each signoff sim counts every child that it ran. Bench cpu_s and time points are "
        "the sums of what the bench printed over the sim's runs, and start and end are minutes from the "
        f"start of make transfer. The whole run took {c['wall_min']:.1f} minutes and "
        f"{c['cpu_min']:.1f} CPU-minutes.", "",
    ]
    lines += rst_table(["Run", "signoff sim", "Exit", "CPU s", "Bench cpu_s", "Time points", "Start (min)",
                        "End (min)"], c["run_rows"])
    with open(path, "w") as handle:
        handle.write("\n".join(lines).rstrip() + "\n")


def analyse(work, done, known, ci_root):
    """Every carried reading, the model's sweep, the comparison and the residual study."""
    by_name = {job["name"]: job for job in done}
    context = {}

    # Find the characterised die: tt without mismatch
    folders = run_folders(work, by_name["gamma_tt"])
    tt = folders.get("tt")
    if tt is None or not os.path.exists(os.path.join(tt["dir"], "cal.json")):
        raise SystemExit("transfer: the gamma run at tt left no calibration")
    if header_seed(tt["dir"])[1]:
        raise SystemExit(f"transfer: {tt['dir']} draws mismatch, so it is not the characterised die")
    cal_tt = os.path.join(tt["dir"], "cal.json")

    # Carry tt's calibration to every transistor case
    cases = []
    samples = {name: run for name, run in folders.items() if name != "tt"}
    if len(samples) != SAMPLES:
        raise SystemExit(f"transfer: {len(samples)} sample folders at tt, expected {SAMPLES}")
    seeds = []
    for name, run in sorted(samples.items(), key=lambda item: sample_number(item[0])):
        seed, mismatch = header_seed(run["dir"])
        if not mismatch:
            raise SystemExit(f"transfer: {run['dir']} has no mismatch libraries")
        seeds.append(str(seed))
        cases.append({"label": f"sample {sample_number(name)} at tt", "short": f"s{sample_number(name)}",
                      "condition": None, "run": run, "found": carried(cal_tt, run["dir"], "", known)})
    for corner in TRANSISTOR_CORNERS:
        run = folders["tt"] if corner == "tt" else run_folders(work, by_name[f"gamma_{corner}"]).get(corner)
        found = carried(cal_tt, run["dir"], "", known) if run else {"failed": "no run folder"}
        label = "tt, the characterised die" if corner == "tt" else \
            (f"{corner} at 27 C and 1.2 V" if corner in ("ff", "ss") else LABELS[corner])
        cases.append({"label": label, "short": corner, "condition": corner, "run": run, "found": found})
    for case in cases:
        print_case(case["label"], case["found"])
    context["seeds"] = ", ".join(seeds)

    def same_die(run):
        value = run and run["figures"].get("err_max")
        return float(value) if value else None

    context["case_rows"] = [case_row(c["label"], c["found"], same_die(c["run"])) for c in cases]
    context["case_labels"] = [c["short"] for c in cases]
    for key, way in (("load_rows", "as_is"), ("load_rows_refit", "refit")):
        rows = []
        for load in known:
            row = [load]
            for case in cases:
                if "failed" in case["found"]:
                    row.append("-")
                    continue
                row.append(load_cell(next(r for r in case["found"][way]["results"] if r["load"] == load)))
            rows.append(row)
        context[key] = rows

    # Carry the model's calibration at tt to every step
    model_tt = run_folders(work, by_name["model_tt"]).get("tt")
    if model_tt is None or not os.path.exists(os.path.join(model_tt["dir"], "model_cal.json")):
        raise SystemExit("transfer: the model run at tt left no calibration")
    cal_model = os.path.join(model_tt["dir"], "model_cal.json")
    by_job = {}
    for step in model_conditions():
        if step["job"] not in by_job:
            run = next(iter(run_folders(work, by_name[step["job"]]).values()), None)
            by_job[step["job"]] = {"run": run, "found": carried(cal_model, run["dir"], "model_", known)
                                   if run else {"failed": "no run folder"}}
            print_case(f"model at {step['label']}", by_job[step["job"]]["found"])
    model_found = [step | by_job[step["job"]] for step in model_conditions()]

    def model_row(entry):
        found = entry["found"]
        same = entry["run"] and entry["run"]["figures"].get("model_err_max")
        same = fmt(float(same), 4) if same else "-"
        if "failed" in found:
            row = [entry["label"], f"not carried ({found['failed']})", "", "", same]
        else:
            row = [entry["label"], summary(found["as_is"]), fmt(residual_span(found["as_is"]["results"])[1], 4),
                   summary(found["refit"]), same]
        return row + ([share_of_step(entry)] if entry["axis"] == "process" else [])

    axes, range_text = {}, []
    for axis, nominal, unit in (("temperature", 27, "C"), ("supply", 1.2, "V"), ("process", "tt", "")):
        rows = sorted((e for e in model_found if e["axis"] == axis),
                      key=lambda e: PROCESS.index(e["value"]) if axis == "process" else e["value"])
        axes[axis] = [model_row(e) for e in rows]
        if axis == "process":
            good = [e["label"] for e in rows if step_good(e)]
            bad = [e for e in rows if not step_good(e)]
            text = (f"Over process, the carried reading is accepted and within 0.05 at {', '.join(good)}. "
                    f"It is refused or wrong by more than 0.05 at {', '.join(e['label'] for e in bad) or 'no corner'}")
            text += "."
            shares = sorted((e for e in bad if share_of_step(e) != "-"), key=lambda e: e["found"]["as_is"]["worst"][1])
            if shares:
                text += (f" On a straight line from tt, the error reaches 0.05 between {share_of_step(shares[-1])} "
                         f"({shares[-1]['label']}) and {share_of_step(shares[0])} ({shares[0]['label']}) of the way "
                         "to these corners.")
        else:
            text = axis_text(axis, rows, nominal, unit)
        range_text.append(text)
        say(text)
    context["axes"] = axes
    context["range_text"] = [" ".join(range_text)]

    # Set the model beside the transistors where both ran
    versus, gaps = [], []
    for corner in TRANSISTOR_CORNERS:
        case = next(c for c in cases if c["condition"] == corner)
        entry = by_job[f"model_{corner}"]
        cells = [case["label"]]
        for way in ("as_is", "refit"):
            for found in (entry["found"], case["found"]):
                cells.append("-" if "failed" in found else summary(found[way]))
        versus.append(cells)
        if "failed" not in entry["found"] and "failed" not in case["found"]:
            gaps.append((case["label"], entry["found"]["as_is"]["worst"][1], case["found"]["as_is"]["worst"][1]))
        say(f"model against transistors at {case['label']}: " + "; ".join(cells[1:]))
    context["versus_rows"] = versus
    context["versus_text"] = [versus_sentence(gaps)]

    # Study the residual limit
    good, model_good = same_die_residuals(work, done, ci_root)
    context.update(residual_context(good, model_good, cases, by_job))
    context["production_text"] = production_text(cases, model_found)
    return context


def sample_number(name):
    match = re.search(r"_sample_(\d+)$", name)
    if not match:
        raise SystemExit(f"transfer: {name} is no sample folder")
    return int(match[1])


def versus_sentence(gaps):
    if not gaps:
        return "No condition ran on both."
    far = max(gaps, key=lambda g: abs(g[1] - g[2]))
    disagree = [g[0] for g in gaps if (g[1] > carry.ERR_LIMIT) != (g[2] > carry.ERR_LIMIT)]
    text = (f"The model's carried error lies within {abs(far[1] - far[2]):.3f} of the transistors' at every "
            f"condition that both ran (the farthest at {far[0]}: {far[1]:.3f} against {far[2]:.3f}), ")
    if disagree:
        return text + f"but the two fall on different sides of 0.05 at {', '.join(disagree)}."
    return text + "and both fall on the same side of 0.05 at each."


def residual_context(good, model_good, cases, by_job):
    """Good same-die residuals against those of carried readings, and what a tighter limit would do."""
    every_good = [r for values in good.values() for r in values]
    groups = {"wrong_as_is": [], "wrong_refit": [], "fine_as_is": []}
    wrong_cases = {}
    for case in cases:
        if case["condition"] == "tt" or "failed" in case["found"]:
            continue
        for way in ("as_is", "refit"):
            for r in case["found"][way]["results"]:
                if r["err"] is None:
                    continue
                if r["err"] > carry.ERR_LIMIT:
                    groups[f"wrong_{way}"].append(r["residual"])
                    if way == "as_is":
                        wrong_cases.setdefault(case["label"], []).append(r)
                elif way == "as_is":
                    groups["fine_as_is"].append(r["residual"])
    model_wrong = [r["residual"] for entry in by_job.values() if "failed" not in entry["found"]
                   for r in entry["found"]["as_is"]["results"] if r["err"] is not None and r["err"] > carry.ERR_LIMIT]

    refused_all = [c["label"] for c in cases if "failed" not in c["found"]
                   and len(c["found"]["as_is"]["refused"]) == len(c["found"]["as_is"]["results"])]
    context = {"good_rows": [[source, str(len(values)), f"{max(values):.4f}"] for source, values in good.items()]}
    context["good_rows"].append(["The model's own readings, shown apart", str(len(model_good)),
                                 f"{max(model_good):.4f}" if model_good else "-"])
    lowest, _ = carry.separating_limit(every_good, groups["wrong_as_is"] + groups["wrong_refit"])
    rows = carry.limit_study({"good": every_good, **groups}, [lowest] + LIMITS)
    context["limit_rows"] = [[f"{r['limit']:.4f}" if k == 0 else f"{r['limit']:g}",
                              f"{r['good']} of {len(every_good)}", f"{r['wrong_as_is']} of {len(groups['wrong_as_is'])}",
                              f"{r['wrong_refit']} of {len(groups['wrong_refit'])}",
                              f"{r['fine_as_is']} of {len(groups['fine_as_is'])}"] for k, r in enumerate(rows)]

    # Name the wrong readings that today's limit lets through
    missed = []
    for label, wrong in wrong_cases.items():
        through = [r for r in wrong if not r["refused"]]
        if through:
            missed.append(f"- {label}, {len(through)} of its {len(wrong)} wrong loads, up to "
                          f"{max(r['err'] for r in through):.3f}")
    context["residual_text"] = [
        f"The good same-die readings on the transistors number {len(every_good)}, with residuals up to "
        f"{lowest:.4f}. They are this run's and those of the CI run at the four locked corners, read from "
        "its run folders. The CI run's model bench reads its transistors with the gamma bench's deck at the "
        "same corners, so its readings repeat the gamma bench's. Carried from tt, "
        f"{len(groups['wrong_as_is'])} readings are wrong by more than 0.05 as they are and "
        f"{len(groups['wrong_refit'])} with K_i refitted, and {len(groups['fine_as_is'])} are within 0.05 as "
        f"they are. The model's carried readings add {len(model_wrong)} wrong ones"
        + (f", with residuals from {min(model_wrong):.4f} to {max(model_wrong):.4f}" if model_wrong else "")
        + ", which are left out of the table below.",
        "",
    ]
    if missed:
        context["residual_text"] += ["At today's limit of 0.03 the check lets these wrong readings through, "
                                     "carried as they are:", ""] + missed + [""]
    context["residual_text"] += [
        (f"It refuses every load of {', '.join(refused_all)}, where the circles lie far apart. " if refused_all else "")
        + "Wrong readings pass because an error e on one circle moves Γ by about 2e/3 and leaves a residual of "
        "only e/3, and a common error of the K_i leaves none."
    ]
    context["limit_intro"] = [
        "Each limit below is applied to every reading. The first is the lowest that accepts every good "
        "same-die reading."
    ]

    wrong_as_is = groups["wrong_as_is"]
    answer = (f"A limit between {lowest:.4f} and {min(wrong_as_is):.4f} would refuse every reading carried "
              "as it is and wrong by more than 0.05 here, and accept every good same-die reading"
              if wrong_as_is and min(wrong_as_is) > lowest else
              "No limit below 0.03 refuses every reading carried as it is and wrong by more than 0.05 while "
              "accepting every good same-die reading")
    refit_through = sum(1 for r in groups["wrong_refit"] if r <= lowest)
    if refit_through:
        answer += f", while {refit_through} of the wrong readings with K_i refitted lie below any such limit"
    fine_refused = sum(1 for r in groups["fine_as_is"] if r > lowest)
    answer += (f". The same limit refuses {fine_refused} of the {len(groups['fine_as_is'])} carried readings "
               "that are within 0.05.")
    context["recommendation"] = [answer, "", recommendation(cases)]
    return context


def recommendation(cases):
    """The case that reads well with large residuals against the one that reads wrong with small ones."""
    fine, wrong = [], []
    for case in cases:
        if case["condition"] == "tt" or "failed" in case["found"]:
            continue
        loads = case["found"]["as_is"]["results"]
        if all(r["err"] is not None and r["err"] <= carry.ERR_LIMIT for r in loads):
            fine.append((case["label"], max(r["err"] for r in loads), residual_span(loads)))
        wrong += [(case["label"], r) for r in loads if r["err"] is not None and r["err"] > carry.ERR_LIMIT]
    text = ""
    if fine and wrong:
        best = max(fine, key=lambda f: f[2][0])
        low = min(wrong, key=lambda w: w[1]["residual"])
        if best[2][0] > low[1]["residual"]:
            text = (f"The residual does not follow the error: {best[0]} reads within {best[1]:.3f} with residuals of "
                    f"{best[2][0]:.4f} to {best[2][1]:.4f}, while {low[0]} reads load {low[1]['load']} "
                    f"{low[1]['err']:.3f} off with a residual of {low[1]['residual']:.4f}. ")
    refused_all = [c["label"] for c in cases if "failed" not in c["found"]
                   and len(c["found"]["as_is"]["refused"]) == len(c["found"]["as_is"]["results"])]
    return text + (
        "A tighter limit therefore refuses dies that read within the specification along with those that do "
        "not, since every die carries mismatch, and it cannot refuse a common error of the K_i at all. The "
        "recommendation is to keep RESIDUAL_LIMIT at 0.03 in azo_reflect, where it still refuses readings "
        "whose circles lie far apart"
        + (f" ({', '.join(refused_all)} here)" if refused_all else "")
        + ", and to bound the carried error by a per-die correction, not by the residual. The good readings "
        "here come from simulation, without the tester's noise, which would only narrow the room for a "
        "tighter limit.")


def production_text(cases, model_found):
    mismatch = [c for c in cases if c["condition"] is None and "failed" not in c["found"]]
    process = [c for c in cases if c["condition"] in ("ff", "ss") and "failed" not in c["found"]]
    drift = [c for c in cases if c["condition"] in ("tt_85c", "tt_m40c", "tt_1v08", "tt_1v32")
             and "failed" not in c["found"]]
    text = []
    if mismatch:
        as_is = max(c["found"]["as_is"]["worst"][1] for c in mismatch)
        refit = max(c["found"]["refit"]["worst"][1] for c in mismatch)
        text.append(f"Mismatch alone puts up to {as_is:.3f} into the reading of a die at tt, and a matched "
                    f"standard on the chip that refits the K_i would bring that to {refit:.3f}.")
    if drift:
        worst = max(c["found"]["as_is"]["worst"][1] for c in drift)
        text.append(f"Temperature or supply alone, over its whole range, moves the reading of the tt die by at most "
                    f"{worst:.3f}, so coefficients taken at 27 C and 1.2 V serve the whole range of each.")
    if process:
        refit = max(c["found"]["refit"]["worst"][1] for c in process)
        text.append(f"Across process the q_i move too, so refitting the K_i alone still leaves up to {refit:.3f} at "
                    "ff or ss.")
        libraries = []
        for library in ("res", "cap", "hbt"):
            steps = [e for e in model_found if str(e["value"]).startswith(library + "_") and "failed" not in e["found"]]
            if steps:
                libraries.append(f"{max(e['found']['as_is']['worst'][1] for e in steps):.3f} as is and "
                                 f"{max(e['found']['refit']['worst'][1] for e in steps):.3f} refitted at the "
                                 f"{library} corners")
        if libraries:
            text.append("In the model, one library at a time gives " + ", ".join(libraries) + ".")
        text.append("Process therefore needs more standards on the chip or a characterisation for each lot.")
    text.append("A per-die correction from standards that the chip holds is later work.")
    return [" ".join(text)]


def commit():
    """Short hash of HEAD, marked when tracked files differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return (head.stdout.strip() or "unknown") + ("+changes" if dirty else "")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=os.path.join(ROOT, "build/transfer"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc/transfer.rst"))
    parser.add_argument("--ci", default=CI_ROOT, help="clone whose build/signoff/azo holds a CI run's folders")
    parser.add_argument("--resume", action="store_true", help="read runs that ended earlier instead of rerunning them")
    args = parser.parse_args()
    global RESUME, COMMIT
    RESUME = args.resume
    COMMIT = commit()
    os.makedirs(args.work, exist_ok=True)
    known = read_loads(os.path.join(ROOT, "bench/test9.csv"))

    # Run every signoff sim, three at a time
    listed = jobs()
    say(f"{len(listed)} signoff sims on at most {CORES} cores")
    with ThreadPoolExecutor(max_workers=CORES) as pool:
        done = list(pool.map(lambda job: simulate(args.work, job), listed))
    failed = [job["name"] for job in done if job["status"] != 0]
    if failed:
        say(f"runs that exited non-zero: {', '.join(failed)}")

    context = analyse(args.work, done, known, args.ci)

    # Record the runs
    context["commit"] = ", ".join(sorted({job["commit"] for job in done}))
    rows = []
    for job in done:
        folders = run_folders(args.work, job)
        bench_cpu = sum(float(f["figures"].get("cpu_s", 0)) for f in folders.values())
        points = sum(int(float(f["figures"].get("timepoints", 0))) for f in folders.values())
        rows.append([job["name"], " ".join([job["bench"], "--corner", job["corner"], *job["options"]]),
                     str(job["status"]), f"{job['cpu']:.0f}", f"{bench_cpu:.0f}", str(points),
                     f"{job['start'] / 60:.1f}", f"{job['end'] / 60:.1f}"])
    context["run_rows"] = rows
    context["cpu_min"] = sum(job["cpu"] for job in done) / 60
    context["wall_min"] = max(job["end"] for job in done) / 60
    write_doc(args.out, context)
    say(f"{context['cpu_min']:.1f} CPU-minutes over {context['wall_min']:.1f} minutes; "
        f"written {os.path.relpath(args.out, ROOT)}")
    if failed:
        raise SystemExit(f"transfer: {len(failed)} runs failed; see the table")


if __name__ == "__main__":
    main()
