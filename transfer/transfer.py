#!/usr/bin/env python3
"""Calibration carried from the characterised die"""

import argparse
import glob
import os
import re
import statistics
import subprocess
import sys
import threading
import time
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
CI_RUNS = "/work/ci3/build/signoff/azo/spec"
SAMPLES = 4
CORES = 3

# Conditions of the transistors' runs, tt first
TRANSISTOR_CORNERS = ["tt", "ff", "ss", "tt_85c", "tt_m40c", "tt_1v08", "tt_1v32"]
LABELS = {
    "tt": "tt, 27 C, 1.2 V", "ff": "ff, 27 C, 1.2 V", "ss": "ss, 27 C, 1.2 V",
    "fs": "fs, 27 C, 1.2 V", "sf": "sf, 27 C, 1.2 V",
    "res_bcs": "res bcs at tt", "res_wcs": "res wcs at tt", "cap_bcs": "cap bcs at tt",
    "cap_wcs": "cap wcs at tt", "hbt_bcs": "hbt bcs at tt", "hbt_wcs": "hbt wcs at tt",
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
    listed = [{"name": "gamma_samples", "bench": "gamma", "corner": "tt", "options": ["--samples", str(SAMPLES)]}]
    listed += [{"name": f"gamma_{c}", "bench": "gamma", "corner": c, "options": []} for c in TRANSISTOR_CORNERS]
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
            status, cpu, start, end, commit = found[-1]
            say(f"{job['name']}: read from the earlier run (exit {status})")
            return job | {"status": int(status), "cpu": float(cpu), "start": float(start), "end": float(end),
                          "commit": commit, "resumed": True}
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
    return int(match[1]) if match else None, "mismatch" in text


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


def residual_span(results):
    values = [r["residual"] for r in results if r["residual"] is not None]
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


def same_die_residuals(work, done):
    """Residuals of good same-die readings: this run's own and the CI run's, by source."""
    good = {}

    def add(source, values):
        good.setdefault(source, []).extend(values)

    for job in done:
        if job["bench"] != "gamma":
            continue
        for name, run in run_folders(work, job).items():
            path = os.path.join(run["dir"], "gamma9.csv")
            if os.path.exists(path):
                add("make transfer, gamma bench", carry.gamma_residuals(path).values())
    for path in sorted(glob.glob(os.path.join(CI_RUNS, "gamma", "*", "gamma9.csv"))):
        add("CI, gamma bench", carry.gamma_residuals(path).values())
    for path in sorted(glob.glob(os.path.join(CI_RUNS, "model", "*", "transistors_gamma9.csv"))):
        add("CI, model bench's transistors", carry.gamma_residuals(path).values())
    for folder in sorted(glob.glob(os.path.join(CI_RUNS, "main", "*"))):
        main_residual = main_reading(folder)
        if main_residual is not None:
            add("CI, main bench (the LNA through the pads)", [main_residual])
    model = []
    for job in done:
        if job["bench"] == "model_alone":
            for run in run_folders(work, job).values():
                path = os.path.join(run["dir"], "model_gamma9.csv")
                if os.path.exists(path):
                    model += carry.gamma_residuals(path).values()
    for path in sorted(glob.glob(os.path.join(CI_RUNS, "model", "*", "model_gamma9.csv"))):
        model += carry.gamma_residuals(path).values()
    return good, model


def main_reading(folder):
    """Residual of main's LNA reading with main's own calibration."""
    cal, readings = os.path.join(folder, "cal.json"), os.path.join(folder, "lna.csv")
    if not (os.path.exists(cal) and os.path.exists(readings)):
        return None
    curves, model = load_cal(cal)
    found = carry.read_each(model, curves, read_readings(readings))
    return max(r["residual"] for r in found)


def axis_range(rows, nominal):
    """Steps on each side of the nominal value that keep every load accepted and within the limit."""
    def good(row):
        data = row["found"]
        return "failed" not in data and not data["as_is"]["refused"] and not data["as_is"]["order_refused"] \
            and data["as_is"]["worst"][1] <= carry.ERR_LIMIT

    ordered = sorted(rows, key=lambda r: r["value"])
    index = next(k for k, r in enumerate(ordered) if r["value"] == nominal)
    low = high = index
    while low > 0 and good(ordered[low - 1]):
        low -= 1
    while high < len(ordered) - 1 and good(ordered[high + 1]):
        high += 1
    first_bad_low = ordered[low - 1] if low > 0 else None
    first_bad_high = ordered[high + 1] if high < len(ordered) - 1 else None
    return ordered[low], ordered[high], first_bad_low, first_bad_high


def crossing(inside, outside):
    """Value where the carried error crosses the limit, between a good and a bad step, by straight line."""
    if outside is None or "failed" in outside["found"]:
        return None
    a, b = inside["found"]["as_is"]["worst"][1], outside["found"]["as_is"]["worst"][1]
    if b <= a or b <= carry.ERR_LIMIT:
        return None
    return inside["value"] + (outside["value"] - inside["value"]) * (carry.ERR_LIMIT - a) / (b - a)


def rst_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(w) for w in widths))
    lines.append("")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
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


def write_doc(path, context):
    c = context
    title = "Calibration carried from a characterised die"
    lines = [
        ".. Generated by transfer/transfer.py (make transfer). Do not edit.", "",
        title, "=" * len(title), "",
        "In production the LNA sits at com, so the tester cannot place known loads there, and the "
        "q_i, K_i, w and detector curves that azo-reflect applies come from a characterised die. This "
        "page holds what that costs. The characterised die is tt at 27 C and 1.2 V without mismatch, "
        "and its calibration (the gamma bench's cal.json at tt) is applied to the readings of every "
        "other case in two ways:", "",
        "- as it is, with only the die's own tone-off offsets taken out, which is what production can do today;",
        "- with K_i refitted on the die from its own reading of the matched load at -10 dBm, keeping tt's "
        "q_i, w and detector curves (K_i = |q_i|² P_3/P_i).", "",
        "The second needs a matched load at com and is not possible at wafer sort. It shows what one "
        "matched standard held on the chip could recover. A load counts as refused when its three "
        f"circles miss one another by more than RESIDUAL_LIMIT = {RESIDUAL_LIMIT} rms, or when a detector "
        "reads outside its characterised curve (range). The error limit is the specification's 0.05 over "
        "the nine test loads of ``bench/test9.csv``.", "",
        "What was run", "-" * len("What was run"), "",
        f"These figures come from ``make transfer`` on commit {c['commit']}, with "
        f"``{CONFIG}``. Every signoff sim ran on one core, at most {CORES} at a time, each into its own "
        "folder under ``build/transfer``. The transistor figures come from the gamma bench (the "
        "fifteen loads at com) on the schematic with the extracted switch and detector cores. The "
        f"mismatch samples are {SAMPLES} samples at tt of one signoff sim (``--samples {SAMPLES}``), "
        f"drawn with seeds {c['seeds']} as their headers state, and each keeps its own readings. "
        "The model figures come from the real-number model, with every parameter taken from the "
        "block runs at that condition (``bench/model.py --alone``, on the same cores), calibrated on "
        "the model's own readings at tt.", "",
        "Cases on the transistors", "-" * len("Cases on the transistors"), "",
        "The worst error over the nine test loads is given with its load. The worst accepted "
        "error is the largest that azo-reflect would report as a reading, and the residuals are "
        "those of the carried readings. The last column is the same die calibrated on itself.", "",
    ]
    lines += rst_table(["Readings from", "Carried as is, worst (load)", "Accepted loads", "Worst accepted",
                        "Residual of the carried readings", "K_i refitted, worst (load)", "Same-die error"],
                       c["case_rows"])
    lines += ["Every load's error when carried as it is:", ""]
    lines += rst_table(["Load"] + c["case_labels"], c["load_rows"])
    lines += ["With K_i refitted:", ""]
    lines += rst_table(["Load"] + c["case_labels"], c["load_rows_refit"])
    lines += [
        "Model sweep", "-" * len("Model sweep"), "",
        "Each of temperature, supply and process is moved alone from the characterised die, and the "
        "model's calibration at tt is carried to the model's readings at each step. ff and ss take "
        "the passives and HBTs of the locked fast and slow corners (bcs and wcs), fs and sf move the "
        "MOS alone, and the res, cap and hbt rows move one library at a time with MOS at tt. Between "
        "1.08 and 1.32 V the pads' vddio stays at 3.3 V except at the two ends, since vddio biases "
        "only the pads, which the reading does not pass through in these benches.", "",
    ]
    for axis, rows in c["axes"].items():
        lines += [f"{axis.capitalize()}:", ""]
        lines += rst_table(["Step", "Carried as is, worst (load)", "Residual, greatest", "K_i refitted, worst (load)",
                            "Same-die error"], rows)
    lines += c["range_text"] + [""]
    lines += [
        "Model against the transistors", "-" * len("Model against the transistors"), "",
        "At the conditions that both ran, the model's carried error is set beside the transistors'. "
        "Each is carried from its own calibration at tt.", "",
    ]
    lines += rst_table(["Condition", "Model, as is", "Transistors, as is", "Model, K_i refitted",
                        "Transistors, K_i refitted"], c["versus_rows"])
    lines += c["versus_text"] + [""]
    lines += ["Residual check", "-" * len("Residual check"), ""]
    lines += c["residual_text"] + [""]
    lines += rst_table(["Source of the good same-die readings", "Readings", "Greatest residual"], c["good_rows"])
    lines += rst_table(["Residual limit", "Good readings refused", "Bad carried readings refused"], c["limit_rows"])
    lines += c["recommendation"] + [""]
    lines += [
        "What production needs", "-" * len("What production needs"), "",
        "A calibration on each die is not possible at com, because the known loads cannot be placed "
        "where the LNA is. The coefficients carried from the characterised die are therefore the "
        "limit of the reading, and the table of cases above is that limit on the schematic with the "
        "extracted cores.",
    ] + c["production_text"] + [""]
    lines += [
        "Runs", "-" * len("Runs"), "",
        "CPU is that of each signoff sim with every child it ran, and the bench's own cpu_s and time "
        "points are those that the bench printed. Start and end are minutes from the start of make "
        f"transfer. The whole run took {c['wall_min']:.1f} minutes and {c['cpu_min']:.1f} CPU-minutes.", "",
    ]
    lines += rst_table(["Run", "Options", "Exit", "CPU s", "Bench cpu_s", "Time points", "Start (min)", "End (min)"],
                       c["run_rows"])
    with open(path, "w") as handle:
        handle.write("\n".join(lines).rstrip() + "\n")


def analyse(work, done, known):
    """Every carried reading, the model's sweep, the comparison and the residual study."""
    by_name = {job["name"]: job for job in done}
    context = {}

    # Characterised die: tt without mismatch
    tt = run_folders(work, by_name["gamma_tt"]).get("tt")
    if tt is None or not os.path.exists(os.path.join(tt["dir"], "cal.json")):
        raise SystemExit("transfer: the gamma run at tt left no calibration")
    cal_tt = os.path.join(tt["dir"], "cal.json")

    # Carry tt's calibration to every transistor case
    cases = []
    samples = run_folders(work, by_name["gamma_samples"])
    seeds = []
    for name, run in sorted(samples.items(), key=lambda item: carry_sample(item[0])):
        seed, mismatch = header_seed(run["dir"])
        seeds.append(seed)
        if not mismatch:
            raise SystemExit(f"transfer: {run['dir']} has no mismatch libraries")
        label = f"sample {carry_sample(name)} at tt"
        cases.append({"label": label, "short": f"s{carry_sample(name)}", "condition": None, "run": run,
                      "found": carried(cal_tt, run["dir"], "", known)})
    for corner in TRANSISTOR_CORNERS:
        run = run_folders(work, by_name[f"gamma_{corner}"]).get(corner)
        found = carried(cal_tt, run["dir"], "", known) if run else {"failed": "no run folder"}
        cases.append({"label": LABELS[corner], "short": corner, "condition": corner, "run": run, "found": found})
    for case in cases:
        print_case(case["label"], case["found"])
    context["seeds"] = ", ".join(str(s) for s in seeds)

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
                result = next(r for r in case["found"][way]["results"] if r["load"] == load)
                row.append(load_cell(result))
            rows.append(row)
        context[key] = rows

    # Model: tt's calibration of the model carried to every step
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
            return [entry["label"], f"not carried ({found['failed']})", "", "", same]
        return [entry["label"], summary(found["as_is"]), fmt(residual_span(found["as_is"]["results"])[1], 4),
                summary(found["refit"]), same]

    axes = {}
    range_text = []
    for axis, nominal, unit in (("temperature", 27, "C"), ("supply", 1.2, "V"), ("process", "tt", "")):
        rows = sorted((e for e in model_found if e["axis"] == axis),
                      key=lambda e: PROCESS.index(e["value"]) if axis == "process" else e["value"])
        axes[axis] = [model_row(e) for e in rows]
        if axis == "process":
            bad = [e["label"] for e in rows if not step_good(e)]
            good = [e["label"] for e in rows if step_good(e)]
            text = (f"Over process, the carried reading stays accepted and within 0.05 at {', '.join(good)}, "
                    f"and is refused or wrong by more than 0.05 at {', '.join(bad) or 'none'}.")
        else:
            low, high, bad_low, bad_high = axis_range(rows, nominal)
            parts = []
            for inside, outside in ((low, bad_low), (high, bad_high)):
                if outside is None:
                    parts.append(f"out to {inside['label']}, the end of the range")
                else:
                    edge = crossing(inside, outside)
                    estimate = f" (about {edge:.3g} {unit} on a straight line)" if edge is not None else ""
                    parts.append(f"to {inside['label']}, and fails at {outside['label']}{estimate}")
            text = f"Over {axis}, the carried reading holds " + " and ".join(parts) + "."
        range_text.append(text)
        say(text)
    context["axes"] = axes
    context["range_text"] = [" ".join(range_text)]

    # Model against transistors where both ran
    versus, gaps = [], []
    for corner in TRANSISTOR_CORNERS:
        case = next(c for c in cases if c["condition"] == corner)
        entry = by_job[f"model_{corner}"]
        cells = [LABELS[corner]]
        for way in ("as_is", "refit"):
            for found in (entry["found"], case["found"]):
                cells.append("-" if "failed" in found else summary(found[way]))
        versus.append(cells)
        if "failed" not in entry["found"] and "failed" not in case["found"]:
            gaps.append((LABELS[corner], entry["found"]["as_is"]["worst"][1], case["found"]["as_is"]["worst"][1]))
        say(f"model against transistors at {LABELS[corner]}: " + "; ".join(cells[1:]))
    context["versus_rows"] = versus
    context["versus_text"] = [versus_sentence(gaps)]

    # Residual study
    good, model_good = same_die_residuals(work, done)
    bad = []
    for case in cases:
        for way in ("as_is", "refit"):
            if "failed" in case["found"]:
                continue
            bad += [(case["label"], way, r) for r in case["found"][way]["results"]
                    if r["err"] is not None and r["err"] > carry.ERR_LIMIT]
    model_bad = []
    for entry in by_job.values():
        if "failed" not in entry["found"]:
            model_bad += [r for r in entry["found"]["as_is"]["results"] if r["err"] is not None and r["err"] > carry.ERR_LIMIT]
    context.update(residual_context(good, model_good, bad, model_bad))
    context["production_text"] = production_text(cases)
    return context


def carry_sample(name):
    match = re.search(r"_sample_(\d+)$", name)
    if not match:
        raise SystemExit(f"transfer: {name} is no sample folder")
    return int(match[1])


def step_good(entry):
    found = entry["found"]
    return "failed" not in found and not found["as_is"]["refused"] and not found["as_is"]["order_refused"] \
        and found["as_is"]["worst"][1] <= carry.ERR_LIMIT


def versus_sentence(gaps):
    if not gaps:
        return "No condition ran on both."
    far = max(gaps, key=lambda g: abs(g[1] - g[2]))
    both_bad = [g[0] for g in gaps if g[1] > carry.ERR_LIMIT and g[2] > carry.ERR_LIMIT]
    disagree = [g[0] for g in gaps if (g[1] > carry.ERR_LIMIT) != (g[2] > carry.ERR_LIMIT)]
    text = (f"The carried errors of the model and the transistors lie at most {abs(far[1] - far[2]):.3f} apart "
            f"(at {far[0]}: {far[1]:.3f} against {far[2]:.3f}). ")
    if disagree:
        text += f"They disagree on the 0.05 limit at {', '.join(disagree)}. "
    else:
        text += "They agree on which side of 0.05 every condition lies. "
    if both_bad:
        text += f"Both exceed it at {', '.join(both_bad)}."
    return text.strip()


def residual_context(good, model_good, bad, model_bad):
    every_good = [r for values in good.values() for r in values]
    bad_values = [r["residual"] for _, _, r in bad]
    context = {"good_rows": [[source, str(len(values)), f"{max(values):.6f}"] for source, values in good.items()]}
    context["good_rows"].append(["model's same-die readings (shown apart, not in the limit)", str(len(model_good)),
                                 f"{max(model_good):.6f}" if model_good else "-"])
    if not every_good or not bad_values:
        context["limit_rows"] = []
        context["residual_text"] = ["There were no good or no bad readings to compare."]
        context["recommendation"] = []
        return context
    lowest, refused = carry.separating_limit(every_good, bad_values)
    rows = carry.limit_study(every_good, bad_values, [lowest] + LIMITS)
    context["limit_rows"] = [[f"{r['limit']:.6f}" if k == 0 else f"{r['limit']:g}",
                              f"{r['good_refused']} of {r['good']}", f"{r['bad_refused']} of {r['bad']}"]
                             for k, r in enumerate(rows)]
    missed = [(label, way, r) for label, way, r in bad if r["residual"] <= lowest]
    missed_cases = sorted({f"{label} ({'as is' if way == 'as_is' else 'K_i refitted'})" for label, way, _ in missed})
    as_is = [r["residual"] for _, way, r in bad if way == "as_is"]
    text = [
        f"{len(every_good)} good same-die readings were found, with residuals up to {lowest:.6f}. "
        f"{len(bad_values)} carried readings on the transistors are wrong by more than 0.05 "
        f"({len(as_is)} as is, {len(bad_values) - len(as_is)} with K_i refitted), with residuals from "
        f"{min(bad_values):.4f} to {max(bad_values):.4f} (median {statistics.median(bad_values):.4f}). "
        f"The model's carried readings add {len(model_bad)} wrong ones"
        + (f", with residuals from {min(r['residual'] for r in model_bad):.4f} to "
           f"{max(r['residual'] for r in model_bad):.4f}" if model_bad else "")
        + ", which are not counted below."
    ]
    context["residual_text"] = text
    context["lowest_limit"] = lowest
    if refused == len(bad_values):
        advice = (f"A limit between {lowest:.4f} and the least bad residual {min(bad_values):.4f} refuses every bad "
                  "carried reading and accepts every good one found here.")
    else:
        advice = (f"No limit below 0.03 refuses every bad carried reading while accepting every good one: the "
                  f"lowest limit that accepts all the good readings, {lowest:.4f}, still accepts "
                  f"{len(bad_values) - refused} of the {len(bad_values)} bad ones.")
    context["recommendation"] = [
        advice + " " + recommendation(lowest, bad_values, missed_cases)
    ]
    return context


def recommendation(lowest, bad_values, missed_cases):
    suggested = max(0.005, round(2 * lowest + 0.0005, 3))
    caught = sum(1 for r in bad_values if r > suggested)
    text = (f"A limit of {suggested:g}, twice the greatest good residual and more, would refuse {caught} of the "
            f"{len(bad_values)} bad carried readings here. ")
    if missed_cases:
        text += ("The check cannot catch the rest, because a common scale error of the K_i leaves no residual and "
                 "an error shared by the circles leaves little; those cases are " + ", ".join(missed_cases) + ". ")
    text += ("RESIDUAL_LIMIT is left at 0.03 in azo_reflect, since a tighter limit does not make a carried "
             "calibration safe and the good readings found here come from simulation alone, without the "
             "tester's noise.")
    return text


def production_text(cases):
    mismatch = [c for c in cases if c["condition"] is None and "failed" not in c["found"]]
    process = [c for c in cases if c["condition"] in ("ff", "ss") and "failed" not in c["found"]]
    text = []
    if mismatch:
        worst_as_is = max(c["found"]["as_is"]["worst"][1] for c in mismatch)
        worst_refit = max(c["found"]["refit"]["worst"][1] for c in mismatch)
        text.append(f"Mismatch alone carries up to {worst_as_is:.3f} into the reading at tt, and a matched "
                    f"standard on the chip that refits the K_i would bring that to {worst_refit:.3f}.")
    if process:
        worst_refit = max(c["found"]["refit"]["worst"][1] for c in process)
        text.append(f"Across process the q_i move too, so refitting the K_i alone still leaves up to {worst_refit:.3f} "
                    "at ff or ss, and process needs more standards or a characterisation for each lot.")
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

    context = analyse(args.work, done, known)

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
