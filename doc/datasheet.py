#!/usr/bin/env python3
"""Datasheet tables, plots and Touchstone files from the sign-off runs"""

import argparse
import csv
import fnmatch
import hashlib
import io
import json
import os
import re
import subprocess
import sys
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "doc"))

import results  # noqa: E402
import rfin_term  # noqa: E402
from bench import model_fit  # noqa: E402

CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold")
PAIRS = (3, 4, 5, 6)
BAND_GHZ = (24.0, 24.25)
DPI = 100
COLOURS = ("C0", "C3", "C2", "C1")

# Order of the electrical table, after which any other row of the configuration follows
ORDER = ("rf.gain_min_db", "rf.nf_db", "rf.s11_max_db", "rf.k_min", "gamma.err_max", "main.err",
         "psrr.psrr_min_db", "psrr.ripple_share_max_pct", "settle.settle_ns", "idd.idd_ma", "model.agree_max",
         "model.settle_pred_ns")

EXTRAS = (
    ("rf.gain_peak_ghz", "Frequency of the gain peak, 1 to 60 GHz (GHz)"),
    ("rf.k_min_ghz", "Frequency of the least K (GHz)"),
    ("rf.lna_s12s21_max", "LNA alone at com, greatest \\|S12 S21\\| over the band"),
    ("rf.rfout_shift_open", "Move of the read Γ with RFOUT open, worst over the band"),
    ("rf.rfout_shift_short", "Move of the read Γ with RFOUT shorted, worst over the band"),
    ("rf.rfout_shift_15db", "Move of the read Γ with RFOUT at 15 dB return loss, worst phase"),
    ("rf.rfout_shift_20db", "Move of the read Γ with RFOUT at 20 dB return loss, worst phase"),
    ("rf.rfout_shift_30db", "Move of the read Γ with RFOUT at 30 dB return loss, worst phase"),
)

TERMINATIONS = (
    ("rfout_shift_open", "Open"),
    ("rfout_shift_short", "Shorted"),
    ("rfout_shift_15db", "15 dB return loss, worst phase"),
    ("rfout_shift_20db", "20 dB return loss, worst phase"),
    ("rfout_shift_30db", "30 dB return loss, worst phase"),
)

CORE_WORDS = {"switch_core": "switch", "det_core": "detector"}

WIDE = ("s_1_1", "s_2_1", "s_1_2", "s_2_2", "s_3_3", "s_4_3", "s_3_4", "s_4_4", "k_wide")
PINS_COLUMNS = ("time_ns", "tp_p", "tp_n", "ready", "done")
GAMMA_COLUMNS = ("load", "re", "im", "ref_re", "ref_im", "err")
PENDING_KEY = re.compile(r"^[A-Za-z0-9_.*-]+(:[A-Za-z0-9_.*-]+){0,2}$")


class DatasheetError(Exception):
    """A run folder or file that the datasheet cannot be made from."""


def say(text):
    print(f"datasheet: {text}", file=sys.stderr, flush=True)


def need(path, hint):
    if not os.path.exists(path):
        raise DatasheetError(f"{path}: missing; {hint}")
    return path


# Run files

def read_wrdata(path):
    """Vectors of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector takes two columns under the same name (real, then imaginary) and comes back complex.
    """
    need(path, "the bench writes it at every corner")
    with open(path) as handle:
        names = handle.readline().split()
        if len(names) < 2:
            raise DatasheetError(f"{path}: no header of vector names")
        rows = []
        for number, line in enumerate(handle, start=2):
            if not line.strip():
                continue
            try:
                values = [float(v) for v in line.split()]
            except ValueError:
                raise DatasheetError(f"{path}:{number}: unparsed line: {line.strip()[:60]}") from None
            if len(values) != len(names):
                raise DatasheetError(f"{path}:{number}: {len(values)} columns, the header names {len(names)}")
            rows.append(values)
    if len(rows) < 2:
        raise DatasheetError(f"{path}: fewer than two rows")
    data = np.array(rows)
    vectors, column = {}, 0
    while column < len(names):
        name = names[column]
        if name in vectors:
            raise DatasheetError(f"{path}: vector {name} appears twice")
        if column + 1 < len(names) and names[column + 1] == name:
            vectors[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            vectors[name] = data[:, column]
            column += 1
    return vectors


def wide_sweep(path):
    """rf's wide sweep: frequency in Hz and the eight S entries and K, checked against each other."""
    vectors = read_wrdata(path)
    missing = [n for n in ("frequency",) + WIDE if n not in vectors]
    if missing:
        raise DatasheetError(f"{path}: no vector {', '.join(missing)}")
    frequency = np.real(vectors["frequency"])
    if np.any(np.diff(frequency) <= 0):
        raise DatasheetError(f"{path}: frequency does not rise")

    # Recompute K from the S columns, which catches columns read in the wrong order
    s11, s21, s12, s22 = (vectors[n] for n in ("s_1_1", "s_2_1", "s_1_2", "s_2_2"))
    delta = s11 * s22 - s12 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    if not np.allclose(k, np.real(vectors["k_wide"]), rtol=1e-5, atol=1e-9):
        raise DatasheetError(f"{path}: K of the S columns differs from k_wide")
    return {"frequency": frequency, **{n: vectors[n] for n in WIDE}}


def nf_sweep(path):
    vectors = read_wrdata(path)
    if "nf_sweep_db" not in vectors or "frequency" not in vectors:
        raise DatasheetError(f"{path}: no frequency or nf_sweep_db")
    return np.real(vectors["frequency"]), np.real(vectors["nf_sweep_db"])


def two_port(sweep, which):
    """S of the IP (RFIN to RFOUT) or of the LNA alone at com, as an array of 2 by 2 matrices."""
    names = {"azo": ("s_1_1", "s_1_2", "s_2_1", "s_2_2"), "lna": ("s_3_3", "s_3_4", "s_4_3", "s_4_4")}[which]
    s = np.empty((len(sweep["frequency"]), 2, 2), complex)
    for (i, j), name in zip(((0, 0), (0, 1), (1, 0), (1, 1)), names):
        s[:, i, j] = sweep[name]
    return s


def write_touchstone(path, frequency, s, comment):
    """Write a 2-port in 50 ohm as real and imaginary parts to `path`, which ends in .s2p."""
    import skrf

    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=50, comments=comment)
    network.write_touchstone(path[: -len(".s2p")] if path.endswith(".s2p") else path)


def read_csv(path, columns, hint):
    need(path, hint)
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or any(c not in reader.fieldnames for c in columns):
            raise DatasheetError(f"{path}: expected the columns {','.join(columns)}, found {reader.fieldnames}")
        rows = []
        for number, row in enumerate(reader, start=2):
            parsed = {}
            for column in columns:
                cell = row.get(column)
                if column == "load":
                    parsed[column] = cell
                    continue
                try:
                    parsed[column] = float(cell)
                except (TypeError, ValueError):
                    raise DatasheetError(f"{path}:{number}: {column} is {cell!r}, not a number") from None
            rows.append(parsed)
    if len(rows) < 2:
        raise DatasheetError(f"{path}: fewer than two rows")
    return rows


def read_pending(path):
    """Rows of the pending list as (key, reason), each row being a key, white space and its reason."""
    need(path, "the pending list is signoff/pending")
    rows, seen = [], set()
    with open(path, encoding="utf-8") as handle:
        for number, line in enumerate(handle, start=1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            parts = text.split(None, 1)
            if len(parts) != 2 or not PENDING_KEY.match(parts[0]):
                raise DatasheetError(f"{path}:{number}: expected a key and its reason, found {text[:60]!r}")
            if parts[0] in seen:
                raise DatasheetError(f"{path}:{number}: {parts[0]} appears twice")
            seen.add(parts[0])
            rows.append((parts[0], parts[1].strip()))
    return rows


def read_config(path):
    """Spec rows and benches of a configuration with its included limits, as signoff reads them."""
    need(path, "the sign-off configuration")
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    specs, benches = list(config.get("spec", [])), {b["name"]: b for b in config.get("bench", [])}
    corners = [c["name"] for c in config.get("corner", [])]
    if "include" in config:
        included = read_config(os.path.join(ROOT, config["include"]))
        specs = included["spec"] + specs
        benches = included["bench"] | benches
        corners = included["corners"] + corners
    return {"spec": specs, "bench": benches, "corners": corners}


def read_report(folder):
    path = need(os.path.join(folder, "report.json"), "run signoff run on its configuration first")
    with open(path) as handle:
        return json.load(handle)


def stale_inputs(report):
    """Inputs recorded by a run whose files in this tree differ from what the run read."""
    stale = []
    for name, digest in sorted(report.get("inputs", {}).items()):
        path = os.path.join(ROOT, name)
        if not os.path.exists(path) or hashlib.sha256(open(path, "rb").read()).hexdigest() != digest:
            stale.append(name)
    return stale


def figures(folder):
    """Figures of every bench run by bench and corner, with the mismatch samples of a corner in a list."""
    need(os.path.join(folder, "spec"), "expected a signoff run folder with spec/BENCH/CORNER inside")
    found = {}
    for bench, runs in results.collect(folder).items():
        found[bench] = {corner: [{k: float(v) for k, v in f.items()} for f in samples]
                        for corner, samples in results.by_corner(runs).items()}
    return found


def run_folder(root, bench, corner):
    """Run folder of a bench at a corner, or of its first mismatch sample there."""
    path = os.path.join(root, "spec", bench, corner)
    if not os.path.isdir(path) and os.path.isdir(f"{path}_sample_1"):
        return f"{path}_sample_1"
    return need(path, f"the run has no {bench} bench at {corner}")


def extracted_cells(folder):
    """Cells that the bench simulated from an extracted layout, as its cells.spice names them."""
    path = need(os.path.join(folder, "cells.spice"), "signoff writes it into every run folder")
    with open(path) as handle:
        return [m[1] for m in re.finditer(r"^\* (\w+), extracted by ", handle.read(), re.M)]


def netlist_source(folder, core_run):
    cells = [CORE_WORDS.get(c, c) for c in extracted_cells(folder)]
    if core_run:
        if not cells:
            raise DatasheetError(f"{folder}: the core run simulated no extracted layout")
        return f"extracted {' and '.join(cells)} core layout (signoff/core.toml)"
    if not cells:
        return "schematic"
    return f"schematic with the extracted {' and '.join(cells)} cores"


def source_of(bench, name, folder, core_run=False):
    base = netlist_source(folder, core_run)
    if (bench, name) == ("model", "agree_max"):
        return f"model against the {base}"
    if (bench, name) == ("model", "settle_pred_ns"):
        return "model, with filters from block runs on the " + base
    return base


# Values over corners

def spread(values):
    """Least, typical (tt) and greatest of the values by corner, or None where there is none.

    A figure from one corner alone has no least or greatest.
    """
    present = [v for v in values.values() if v is not None]
    if len(present) < 2:
        return None, values.get("tt"), None
    return min(present), values.get("tt"), max(present)


def worst(samples, lower_is_worse):
    return min(samples) if lower_is_worse else max(samples)


def corner_values(found, bench, name, corners, lower_is_worse=False, where=""):
    """One value a corner: the figure, or its worst over the mismatch samples."""
    values = {}
    for corner in corners:
        runs = found.get(bench, {}).get(corner)
        if runs is None:
            values[corner] = None
            continue
        samples = [f[name] for f in runs if name in f]
        if len(samples) != len(runs):
            raise DatasheetError(f"{where}{bench} at {corner}: {len(runs) - len(samples)} of {len(runs)} runs "
                                 f"printed no {name}")
        values[corner] = worst(samples, lower_is_worse)
    return values


def number(value, absent="not run"):
    return absent if value is None else f"{value:.4g}"


def limit_text(row, all_corners):
    bound = f"at least {row['min']:g}" if "min" in row else f"at most {row['max']:g}"
    corners = row.get("corners", all_corners)
    if set(corners) != set(all_corners):
        bound += " at " + ", ".join(corners)
    if row.get("stretch"):
        bound += " (stretch)"
    return bound


def merged_limits(rows, all_corners):
    """Limits of the rows that judge one figure, leaving out a row that another covers at more corners."""
    texts = []
    for row in rows:
        covered = any(other is not row and other.get("min") == row.get("min") and other.get("max") == row.get("max")
                      and bool(other.get("stretch")) == bool(row.get("stretch"))
                      and set(row.get("corners", all_corners)) < set(other.get("corners", all_corners))
                      for other in rows)
        if not covered:
            texts.append(limit_text(row, all_corners))
    return "; ".join(texts)


# Tables

def list_table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def write_rst(path, note, lines):
    with open(path, "w", encoding="utf-8") as handle:
        handle.write("..\n" + "".join(f"   {line}\n" for line in note) + "\n")
        handle.write("\n".join(lines) + "\n")
    say(f"wrote {os.path.relpath(path, ROOT)}")


def rfin(folder):
    """Move of the reading with RFIN open or shorted, through the model's switch in the test state."""
    header = ["Corner", "abs(S ant to com)", "RFIN open or shorted, any phase", "RFIN with 10 dB return loss"]
    rows = [[corner, f"{coupling:.3f}", f"{full:.4f}", f"{ten:.4f}"]
            for corner, coupling, full, ten in rfin_term.table(folder, CORNERS)]
    return list_table("Move of the read reflection with RFIN's termination (from the switch's S-matrix "
                      "of the model bench's block runs)", header, rows)


def electrical(runs, core, config, core_config):
    """Every spec row on a bench with corners, then the extra figures, at each corner."""
    header = ["Figure", "Limit", *CORNERS, "Min", "Typ", "Max", "Bench", "Source"]
    rows = []
    groups = []
    for folder, found, conf, core_run in ((runs["folder"], runs["found"], config, False),
                                          (core["folder"], core["found"], core_config, True)):
        by_figure = {}
        for spec in conf["spec"]:
            bench = spec["figure"].split(".")[0]
            if "no_corners" in conf["bench"].get(bench, {}):
                continue
            by_figure.setdefault(spec["figure"], []).append(spec)
        order = [f for f in ORDER if f in by_figure] + [f for f in by_figure if f not in ORDER]
        groups += [(folder, found, conf, core_run, figure, by_figure[figure]) for figure in order]

    for folder, found, conf, core_run, figure, specs in groups:
        bench, name = figure.split(".")
        judged = [s for s in specs if not s.get("stretch")]
        main_row = max(judged, key=lambda s: len(s.get("corners", conf["corners"])))
        lower = "min" in main_row
        values = corner_values(found, bench, name, CORNERS, lower_is_worse=lower, where=f"{folder}: ")
        for spec in specs:
            for corner in spec.get("corners", conf["corners"]):
                if values.get(corner) is None:
                    raise DatasheetError(f"{folder}: row {spec['name']} has no {figure} at {corner}")
        samples = max(len(found[bench][c]) for c in CORNERS if c in found[bench])
        label = main_row["about"] + (f" ({main_row['unit']})" if main_row.get("unit") else "")
        if samples > 1:
            label += f", worst of {samples} samples"
        corner = next(c for c in CORNERS if values[c] is not None)
        rows.append([label, merged_limits(specs, conf["corners"]), *[number(values[c]) for c in CORNERS],
                     *[number(v, "") for v in spread(values)], bench,
                     source_of(bench, name, run_folder(folder, bench, corner), core_run)])

    for figure, label in EXTRAS:
        bench, name = figure.split(".")
        ran = [c for c in CORNERS if c in runs["found"].get(bench, {})]
        if not ran:
            raise DatasheetError(f"{runs['folder']}: no {bench} run at any corner")
        values = corner_values(runs["found"], bench, name, CORNERS, where=f"{runs['folder']}: ")
        rows.append([label, "", *[number(values[c]) for c in CORNERS], *[number(v, "") for v in spread(values)], bench,
                     source_of(bench, name, run_folder(runs["folder"], bench, ran[0]))])
    return list_table("Electrical characteristics", header, rows)


def sort_conditions(runs, open_runs):
    """Move of the read Γ for each RFOUT termination, and main's reading with RFOUT open."""
    header = ["RFOUT", "Figure", *CORNERS, "Worst", "Bench", "Source"]
    rows = []
    for name, label in TERMINATIONS:
        values = corner_values(runs["found"], "rf", name, CORNERS, where=f"{runs['folder']}: ")
        if any(v is None for v in values.values()):
            raise DatasheetError(f"{runs['folder']}: rf did not run at every corner")
        rows.append([label, "Move of the read Γ (the LNA's S11 at com) from its value with RFOUT in 50 ohm, "
                     "greatest over 24.0 to 24.25 GHz",
                     *[number(values[c]) for c in CORNERS], number(max(values.values())), "rf",
                     source_of("rf", name, run_folder(runs["folder"], "rf", "tt"))])
    if open_runs:
        if not open_runs["found"].get("main"):
            raise DatasheetError(f"{open_runs['folder']}: no main run")
        for name, label in (("err", "with RFOUT open"), ("err_50ohm", "with RFOUT in 50 ohm")):
            values = corner_values(open_runs["found"], "main", name, CORNERS, where=f"{open_runs['folder']}: ")
            if all(v is None for v in values.values()):
                raise DatasheetError(f"{open_runs['folder']}: main printed no {name}, so it did not run with "
                                     "RFOUT open (AZO_RFOUT=open)")
            corner = next(c for c in CORNERS if values[c] is not None)
            rows.append(["Open", f"Γ read through the whole top, error against the LNA's S11 at 24.125 GHz {label}",
                         *[number(values[c]) for c in CORNERS],
                         number(max(v for v in values.values() if v is not None)), "main, AZO_RFOUT=open",
                         source_of("main", name, run_folder(open_runs["folder"], "main", corner))])
    return list_table("Read Γ with RFOUT not in 50 ohm", header, rows)


READING_NOISE = [
    ("noise10_nv", "Noise density of TP_P minus TP_N at 10 Hz (nV/rtHz)"),
    ("noise1k_nv", "Noise density of TP_P minus TP_N at 1 kHz (nV/rtHz)"),
    ("repeat_rms_uv", "Two back-to-back 1 ms readings of a pair, rms difference (uV)"),
    ("onoff_rms_uv", "A tone-off and a tone-on reading 16 ms apart, rms difference (uV)"),
    ("refused_pct", "Die files refused by azo-reflect, with a ±2 uV meter (% of 400)"),
]


def reading_noise(runs):
    """The die's own noise at the pins in test mode, worst pair, and the die files it gets refused."""
    header = ["Figure", *CORNERS, "Worst", "Bench", "Source"]
    rows = []
    for name, label in READING_NOISE:
        values = corner_values(runs["found"], "noise", name, CORNERS, where=f"{runs['folder']}: ")
        if any(v is None for v in values.values()):
            raise DatasheetError(f"{runs['folder']}: noise did not run at every corner")
        rows.append([label, *[number(values[c]) for c in CORNERS], number(max(values.values())), "noise",
                     source_of("noise", name, run_folder(runs["folder"], "noise", "tt"))])
    return list_table("The die's own noise at the test pins", header, rows)


def supply(runs, config):
    """Supply current in normal and test mode from the idd bench."""
    corners = [c for c in CORNERS if c in runs["found"].get("idd", {})]
    if not corners:
        raise DatasheetError(f"{runs['folder']}: no idd run")
    limit = {s["figure"]: limit_text(s, config["corners"]) for s in config["spec"] if s["figure"].startswith("idd.")}
    header = ["Mode", "Conditions", *[f"{c} (mA)" for c in corners], "Limit", "Bench", "Source"]
    rows = []
    for name, mode, conditions in (
            ("idd_ma", "Normal", "VDD current, sw_test, det_en and every sel low, RF ports in 50 ohm, no tone"),
            ("idd_test_ma", "Test", "VDD current, sw_test, det_en and sel3 high (pair 3 on the pins), RF ports in "
                                    "50 ohm, no tone")):
        values = corner_values(runs["found"], "idd", name, corners, where=f"{runs['folder']}: ")
        rows.append([mode, conditions, *[number(values[c]) for c in corners], limit.get(f"idd.{name}", ""), "idd",
                     source_of("idd", name, run_folder(runs["folder"], "idd", corners[0]))])
    return list_table("Supply current", header, rows)


def cell_extents(paths):
    """Width and height of each GDS's top cell, read by layout/extent.py under $PYTHON_EXE (KLayout)."""
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise DatasheetError("PYTHON_EXE is not set; it names the Python with the klayout module")
    result = subprocess.run([python, os.path.join(ROOT, "layout", "extent.py"), *paths],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise DatasheetError(f"layout/extent.py failed: {result.stderr.strip()}")
    rows = list(csv.DictReader(result.stdout.splitlines()))
    return {r["cell"]: (float(r["width_um"]), float(r["height_um"])) for r in rows}


def drawn(core, gds_folder):
    """Width, height and area of each drawn cell, from the GDS, against the area that the core run recorded."""
    recorded = {k[: -len(".area_um2")]: v for k, v in core["report"]["figures"].items() if k.endswith(".area_um2")}
    if not recorded:
        raise DatasheetError(f"{core['folder']}/report.json: no cell area recorded")
    paths = [need(os.path.join(gds_folder, f"{cell}.gds"), "make core draws it") for cell in recorded]
    extents = cell_extents(paths)
    inputs = core["report"].get("inputs", {})
    header = ["Cell", "Width (µm)", "Height (µm)", "Area (µm²)", "Area recorded by the core run (µm²)", "GDS"]
    rows = []
    for cell, path in zip(recorded, paths):
        if cell not in extents:
            raise DatasheetError(f"{path}: top cell is not {cell}")
        width, height = extents[cell]
        area = width * height
        if abs(area - recorded[cell]) > 1e-3 * recorded[cell]:
            raise DatasheetError(f"{path}: bounding box {area:.1f} um2, but the core run recorded "
                                 f"{recorded[cell]:.1f} um2, so it is not the layout that was checked")
        name = os.path.relpath(path, ROOT)
        digest = hashlib.sha256(open(path, "rb").read()).hexdigest()
        same = "the file that the core run checked" if inputs.get(name) == digest else \
            "not byte for byte the file that the core run checked, same bounding box"
        rows.append([cell, f"{width:.2f}", f"{height:.2f}", f"{area:,.0f}", f"{recorded[cell]:,.0f}",
                     f"{name}, {same}"])
    return list_table("Drawn cells, bounding box of each GDS read with KLayout", header, rows)


def missed_items(report):
    """Items of a report that failed: (name, check, item, text)."""
    return [(report["name"], check, item["name"], item["text"])
            for check, body in report["checks"].items() for item in body.get("items", [])
            if item.get("status") == "fail"]


def pending_for(key, pending):
    name, check, item = key
    for pattern, reason in pending:
        parts = pattern.split(":")
        if len(parts) == 3 and all(fnmatch.fnmatchcase(v, p) for v, p in zip((name, check, item), parts)):
            return pattern, reason
        if len(parts) == 2 and fnmatch.fnmatchcase(name, parts[0]) and parts[1] == check:
            return pattern, reason
    return None, None


def not_met(reports, pending):
    """Every missed item of the reports and every row of the pending list."""
    header = ["Item", "Figure in these runs", "Reason"]
    rows, shown = [], set()
    for report in reports:
        for name, check, item, text in missed_items(report):
            pattern, reason = pending_for((name, check, item), pending)
            shown.add(pattern)
            rows.append([f"{name}:{check}:{item}", f"missed: {text}", reason or "not on the pending list"])
    judged = {(r["name"], check, item["name"]): item["text"]
              for r in reports for check, body in r["checks"].items() for item in body.get("items", [])}
    for pattern, reason in pending:
        if pattern in shown:
            continue
        texts = [text for key, text in judged.items()
                 if ":" in pattern and all(fnmatch.fnmatchcase(v, p) for v, p in zip(key, pattern.split(":")))]
        figure = f"met: {texts[0]}" if texts else "not judged by the sign-off"
        rows.append([pattern, figure, reason])
    return list_table("Rows not met and parts not built", header, rows)


# Plots

def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3, "lines.linewidth": 1.2})
    return plt


def save(plt, figure, path, source):
    """Write a figure as a PNG of at most 256 colours, which keeps it small.

    The octree quantizer is used because median cut merges the small coloured markers into the grey grid.
    """
    from PIL import Image, PngImagePlugin

    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)
    buffer.seek(0)
    info = PngImagePlugin.PngInfo()
    info.add_text("Description", source)
    image = Image.open(buffer).convert("RGB").quantize(colors=256, method=Image.Quantize.FASTOCTREE)
    image.save(path, optimize=True, pnginfo=info)
    say(f"wrote {os.path.relpath(path, ROOT)} ({os.path.getsize(path) / 1000:.0f} kB)")


def spec_bound(config, figure):
    row = next((s for s in config["spec"] if s["figure"] == figure and not s.get("stretch")), None)
    if row is None:
        raise DatasheetError(f"no spec row judges {figure}")
    return row.get("min", row.get("max"))


def plot_band(plt, sweeps, noise, config, path, source):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.2), height_ratios=(2, 1))
    for corner, colour in zip(CORNERS, COLOURS):
        sweep = sweeps[corner]
        ghz = sweep["frequency"] / 1e9
        keep = (ghz >= 18) & (ghz <= 30)
        top.plot(ghz[keep], 20 * np.log10(abs(sweep["s_2_1"][keep])), color=colour, label=f"S21 {corner}")
        top.plot(ghz[keep], 20 * np.log10(abs(sweep["s_1_1"][keep])), color=colour, linestyle="--",
                 label=f"S11 {corner}")
        frequency, nf = noise[corner]
        bottom.plot(frequency / 1e9, nf, color=colour, marker=".", label=corner)
    for axes in (top, bottom):
        axes.axvspan(*BAND_GHZ, color="0.85")
    top.axhline(spec_bound(config, "rf.gain_min_db"), color="k", linestyle=":", linewidth=0.8)
    top.axhline(spec_bound(config, "rf.s11_max_db"), color="k", linestyle=":", linewidth=0.8)
    bottom.axhline(spec_bound(config, "rf.nf_db"), color="k", linestyle=":", linewidth=0.8)
    top.set_ylabel("S21 (solid), S11 (dashed) (dB)")
    top.set_title("RFIN to RFOUT in normal mode, 50 ohm (band shaded, limits dotted)")
    top.legend(ncol=4, fontsize=7, loc="lower left")
    bottom.set_ylabel("Noise figure (dB)")
    bottom.set_xlabel("Frequency (GHz)")
    bottom.set_xlim(18, 30)
    bottom.legend(ncol=4, fontsize=7, loc="upper left")
    figure.tight_layout()
    save(plt, figure, path, source)


def plot_k(plt, sweeps, config, path, source):
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for corner, colour in zip(CORNERS, COLOURS):
        sweep = sweeps[corner]
        axes.semilogy(sweep["frequency"] / 1e9, np.real(sweep["k_wide"]), color=colour, label=corner)
    axes.axhline(spec_bound(config, "rf.k_min"), color="k", linestyle=":", linewidth=1, label="limit")
    axes.set_xlim(1, 60)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Rollett K")
    axes.set_title("Stability factor, RFIN to RFOUT in normal mode")
    axes.legend(ncol=5, fontsize=7)
    figure.tight_layout()
    save(plt, figure, path, source)


def detector_curves(params_path):
    """Each pair's swept levels (dBm) and its reading less the tone-off reading (V)."""
    need(params_path, "the model bench writes it from its block runs")
    try:
        values = model_fit.read_parameters(params_path)
        curves = {}
        for pair in PAIRS:
            count = int(values[f"det{pair}_points"])
            dbm = [values[f"det{pair}_dbm_{k}"] for k in range(count)]
            volts = [values[f"det{pair}_v_{k}"] - values[f"det{pair}_off_v"] for k in range(count)]
            curves[pair] = (np.array(dbm), np.array(volts))
    except model_fit.ModelError as error:
        raise DatasheetError(str(error)) from None
    except KeyError as error:
        raise DatasheetError(f"{params_path}: no parameter {error}") from None
    return curves


def plot_detectors(plt, curves, path, source):
    figure, grid = plt.subplots(2, 2, sharex=True, sharey=True, figsize=(6.4, 4.8))
    for axes, pair in zip(grid.flat, PAIRS):
        for corner, colour in zip(CORNERS, COLOURS):
            dbm, volts = curves[corner][pair]
            axes.semilogy(dbm, abs(volts) * 1e3, color=colour, marker="o", markersize=3, label=corner)
        dbm, volts = curves["tt"][pair]
        axes.semilogy(dbm, abs(volts[0]) * 1e3 * 10 ** ((dbm - dbm[0]) / 10), color="k", linestyle=":",
                      linewidth=0.8, label="square law")
        axes.set_title(f"Pair {pair}")
    for axes in grid[1]:
        axes.set_xlabel("Available power from 50 ohm (dBm)")
    for axes in grid[:, 0]:
        axes.set_ylabel("|change from tone off| (mV)")
    grid[0, 0].legend(fontsize=7)
    figure.suptitle("Detector pairs, lit less dummy output, from the model bench's block runs (the output falls)",
                    fontsize=9)
    figure.tight_layout()
    save(plt, figure, path, source)


def plot_smith(plt, tables, path, source):
    import skrf

    figure, axes = plt.subplots(figsize=(5.2, 5.2))
    skrf.plotting.smith(ax=axes, draw_labels=False, ref_imm=1.0, chart_type="z")
    reference = tables["tt"]
    axes.plot([r["ref_re"] for r in reference], [r["ref_im"] for r in reference], "o", markersize=9,
              markerfacecolor="none", color="k", label="test load")
    for row in reference:
        axes.annotate(row["load"], (row["ref_re"], row["ref_im"]), xytext=(6, 4), textcoords="offset points",
                      fontsize=7)
    for corner, colour in zip(CORNERS, COLOURS):
        rows = tables[corner]
        axes.plot([r["re"] for r in rows], [r["im"] for r in rows], "x", color=colour, markersize=5,
                  label=f"{corner}, worst error {max(r['err'] for r in rows):.4f}")
    axes.set_xlim(-1.05, 1.05)
    axes.set_ylim(-1.05, 1.05)
    axes.set_aspect("equal")
    axes.grid(False)
    axes.legend(fontsize=7, loc="lower left")
    axes.set_title("Nine test loads at com and their calibrated readings")
    figure.tight_layout()
    save(plt, figure, path, source)


def read_pins(path):
    rows = read_csv(path, PINS_COLUMNS, "main keeps the pins of its tone-on pass")
    time = np.array([r["time_ns"] for r in rows])
    if np.any(np.diff(time) <= 0):
        raise DatasheetError(f"{path}: time does not rise")
    return {c: np.array([r[c] for r in rows]) for c in PINS_COLUMNS}


def plot_pins(plt, pins, title, path, source):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.4), height_ratios=(2, 1))
    top.plot(pins["time_ns"], (pins["tp_p"] - pins["tp_n"]) * 1e3, color="C0")
    top.set_ylabel("TP_P - TP_N (mV)")
    top.set_title(title)
    bottom.plot(pins["time_ns"], pins["ready"], color="C1", label="ready")
    bottom.plot(pins["time_ns"], pins["done"], color="C2", label="done")
    bottom.set_ylabel("V")
    bottom.set_xlabel("Time (ns)")
    bottom.set_xlim(pins["time_ns"][0], pins["time_ns"][-1])
    bottom.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    save(plt, figure, path, source)


# Whole datasheet

def load_runs(folder, report=True):
    need(folder, "give the folder of a signoff run")
    return {"folder": folder, "report": read_report(folder) if report else None, "found": figures(folder)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder of signoff run signoff/azo.toml, such as build/signoff/azo")
    parser.add_argument("--core", required=True, help="folder of signoff run signoff/core.toml")
    parser.add_argument("--rfout-open", help="folder of a main run with AZO_RFOUT=open")
    parser.add_argument("--out", required=True, help="folder of the tables and plots")
    parser.add_argument("--touchstone", required=True, help="folder of the Touchstone files")
    parser.add_argument("--gds", default=os.path.join(ROOT, "build", "gds"))
    parser.add_argument("--source", required=True, help="a sentence naming the runs")
    args = parser.parse_args()

    try:
        make(args)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)


def make(args):
    # Read the runs and the configurations
    runs = load_runs(args.runs)
    core = load_runs(args.core)
    open_runs = load_runs(args.rfout_open, report=False) if args.rfout_open else None
    config = read_config(os.path.join(ROOT, "signoff", "azo.toml"))
    core_config = read_config(os.path.join(ROOT, "signoff", "core.toml"))
    pending = read_pending(os.path.join(ROOT, "signoff", "pending"))
    os.makedirs(args.out, exist_ok=True)
    os.makedirs(args.touchstone, exist_ok=True)

    # Note where the figures come from in every table
    names = [os.path.relpath(os.path.abspath(f), ROOT) for f in (args.runs, args.core, args.rfout_open) if f]
    note = [f"Generated by make datasheet (doc/datasheet.py) from {', '.join(names)}. Do not edit."]
    for folder, report in ((args.runs, runs["report"]), (args.core, core["report"])):
        stale = stale_inputs(report)
        if stale:
            note.append(f"Inputs of {os.path.relpath(os.path.abspath(folder), ROOT)} that differ in this tree: "
                        + ", ".join(stale) + ".")
    for line in note[1:]:
        say(line)

    # Write the tables, each followed by the sentence that names the runs
    tables = {
        "characteristics.rst": electrical(runs, core, config, core_config),
        "sort.rst": sort_conditions(runs, open_runs),
        "noise.rst": reading_noise(runs),
        "rfin.rst": rfin(args.runs),
        "supply.rst": supply(runs, config),
        "area.rst": drawn(core, args.gds),
        "unmet.rst": not_met([runs["report"], core["report"]], pending),
    }
    for name, lines in tables.items():
        write_rst(os.path.join(args.out, name), note, lines + ["", args.source])
    write_rst(os.path.join(args.out, "source.rst"), note, [args.source])

    # Read the sweeps and write the Touchstone files
    sweeps, noise = {}, {}
    for corner in CORNERS:
        folder = run_folder(args.runs, "rf", corner)
        sweeps[corner] = wide_sweep(os.path.join(folder, "rf_wide.dat"))
        noise[corner] = nf_sweep(os.path.join(folder, "rf_nf.dat"))
        for which, what in (("azo", "RFIN (port 1) to RFOUT (port 2), normal mode"),
                            ("lna", "the LNA alone at com (port 1) to RFOUT (port 2)")):
            path = os.path.join(args.touchstone, f"{which}_{corner}.s2p")
            comment = f"azo-reflect-lna at {corner}: {what}, 50 ohm\nGenerated by make datasheet from {folder}"
            write_touchstone(path, sweeps[corner]["frequency"], two_port(sweeps[corner], which), comment)
            say(f"wrote {os.path.relpath(path, ROOT)}")

    # Draw the plots
    plt = pyplot()
    out = args.out
    plot_band(plt, sweeps, noise, config, os.path.join(out, "sparams.png"), args.source)
    plot_k(plt, sweeps, config, os.path.join(out, "stability.png"), args.source)
    curves = {c: detector_curves(os.path.join(run_folder(args.runs, "model", c), f"params_{c}.txt"))
              for c in CORNERS}
    plot_detectors(plt, curves, os.path.join(out, "detectors.png"), args.source)
    tables = {c: read_csv(os.path.join(run_folder(args.runs, "gamma", c), "gamma9.csv"), GAMMA_COLUMNS,
                          "the gamma bench writes it") for c in CORNERS}
    plot_smith(plt, tables, os.path.join(out, "smith.png"), args.source)

    # Take the pins from the run, or from the RFOUT-open run when the run kept none
    pins_path = os.path.join(run_folder(args.runs, "main", "tt"), "pins.csv")
    title = "Pins during the sequence at tt, tone on, RFOUT in 50 ohm"
    if not os.path.exists(pins_path) and open_runs:
        pins_path = os.path.join(run_folder(args.rfout_open, "main", "tt"), "pins.csv")
        title = "Pins during the sequence at tt, tone on, RFOUT open"
        say(f"{args.runs} kept no pins.csv at tt, so the pins come from {pins_path}")
    plot_pins(plt, read_pins(pins_path), title, os.path.join(out, "pins.png"), args.source)


if __name__ == "__main__":
    main()
