#!/usr/bin/env python3
"""Records of the real-number model at the corners"""

import argparse
import cmath
import contextlib
import io
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "bench"))

from azo_reflect import cli  # noqa: E402
from azo_reflect.readings import ReadingError  # noqa: E402
from bench import model_fit as fit  # noqa: E402
import model as model_bench  # noqa: E402
import testpath as tp  # noqa: E402

CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold")
RINGS = (0.0, 0.3, 0.5, 0.7, 0.8, 0.9)
ANGLES = 12


def say(text):
    print(text, file=sys.stderr, flush=True)


def grid():
    """Loads on rings of |Γ| out to 0.9, twelve angles a ring."""
    loads = {"g0": 0j}
    for ring in RINGS[1:]:
        for step in range(ANGLES):
            loads[f"g{int(ring * 10)}_{step}"] = cmath.rect(ring, 2 * math.pi * step / ANGLES)
    return loads


def write_loads(path, loads):
    with open(path, "w") as handle:
        handle.write("load,re,im\n")
        for name, gamma in loads.items():
            handle.write(f"{name},{gamma.real:.9f},{gamma.imag:.9f}\n")


def grid_errors(work, params):
    """Greatest Γ error of the calibrated model on each ring, and the loads that the calibration refused."""
    cal_loads = tp.read_loads("bench/cal6.csv")
    loads = grid()
    states = [("match", None, 0j)] + [("match", dbm, 0j) for dbm in tp.SWEEP_DBM]
    states += [(name, tp.TONE_DBM, gamma) for name, gamma in list(cal_loads.items()) + list(loads.items())]
    path = os.path.join(work, "model_states.txt")
    with open(path, "w") as handle:
        for name, dbm, gamma in states:
            handle.write(f"{name} {'off' if dbm is None else f'{dbm:g}'} {gamma.real:.9g} {gamma.imag:.9g}\n")
    tau = max(fit.read_parameters(params)[f"det{p}_tau_ns"] for p in tp.PAIRS)
    model_bench.icarus(work, params, path, max(20.0, model_bench.WAIT_TAU * tau), 10 * tau + 20)
    rows = model_bench.model_rows(os.path.join(work, "model_rows.txt"), len(states))

    # calibrate as the tester does, then read each grid load on its own
    cal_count = 1 + len(tp.SWEEP_DBM) + len(cal_loads)
    off = rows[0] | {"load": "off"}
    cal_csv = os.path.join(work, "cal.csv")
    tp.write_readings(cal_csv, [off] + rows[1:cal_count])
    cal_json = os.path.join(work, "cal.json")
    subprocess.run([sys.executable, "-m", "azo_reflect", "cal", "--loads", "bench/cal6.csv", "--det", cal_csv,
                    "--out", cal_json], cwd=ROOT, check=True, capture_output=True)
    loads_csv = os.path.join(work, "grid.csv")
    write_loads(loads_csv, loads)
    worst = {ring: 0.0 for ring in RINGS}
    refused = []
    for row in rows[cal_count:]:
        det_csv = os.path.join(work, "one.csv")
        tp.write_readings(det_csv, [off, row])
        try:
            with contextlib.redirect_stderr(io.StringIO()):
                result = cli.measure(cal_json, det_csv, loads_csv)[0]
        except ReadingError:
            refused.append(row["load"])
            continue
        ring = min(RINGS, key=lambda r: abs(r - abs(loads[row["load"]])))
        worst[ring] = max(worst[ring], result["err"])
    return worst, refused


def linearity(params):
    """Departure of each swept level from square law, in dB against the lowest level, for pair 3."""
    values = fit.read_parameters(params)
    offset = values["det3_off_v"]
    levels = [values[f"det3_dbm_{k}"] for k in range(int(values["det3_points"]))]
    readings = [values[f"det3_v_{k}"] - offset for k in range(len(levels))]
    base = readings[0] / 10 ** (levels[0] / 10)
    return [(dbm, v, 10 * math.log10((v / 10 ** (dbm / 10)) / base)) for dbm, v in zip(levels, readings)]


def printed(folder):
    """Figures of one model bench run: CPU of the transistors' fifteen-load run and of the model's,
    agreement, and the turn-on after det_en."""
    text = open(os.path.join(folder, "command.log")).read()
    found = {}
    for name in ("transistor_cpu_s", "icarus_cpu_s", "agree_max", "den_settle_ns", "den_settle_pred_ns",
                 "den_settle_ratio", "den_timepoints", "den_cpu_s"):
        match = re.search(rf"^{name} = (\S+)$", text, re.M)
        if not match:
            raise SystemExit(f"{folder}/command.log: no {name}")
        found[name] = float(match[1])
    return found


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append("   * - " + str(row[0]))
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder with one model bench run folder a corner, named as the corner")
    parser.add_argument("--out", required=True)
    parser.add_argument("--source", required=True, help="a sentence naming the runs")
    args = parser.parse_args()

    errors, refusals, lines_of, speeds = {}, {}, {}, {}
    for corner in CORNERS:
        folder = os.path.abspath(os.path.join(args.runs, corner))
        params = os.path.join(folder, f"params_{corner}.txt")
        if not os.path.exists(params):
            raise SystemExit(f"{params}: missing; run signoff sim signoff/azo.toml model --corner {corner} first")
        work = os.path.join(folder, "records")
        os.makedirs(work, exist_ok=True)
        say(f"records at {corner}: the calibrated model on {len(grid())} loads")
        errors[corner], refusals[corner] = grid_errors(work, params)
        lines_of[corner] = linearity(params)
        speeds[corner] = printed(folder)

    text = [
        ".. Written by model/records.py (make model). Do not edit.",
        "",
        "Real-number model",
        "=================",
        "",
        "The model in ``model/`` describes the test path at 24.125 GHz in SystemVerilog for Icarus",
        "(``iverilog -g2012``). Every RF port carries the complex amplitudes of its incident and",
        "reflected power waves, in square root of mW. The six-port, the switch in each state of",
        "sw_test and the LNA at its test-mode bias are S-matrices. Each detector pair reflects",
        "its input wave, turns the incident power into its lit and dummy outputs by the curve of",
        "a block sweep, and reaches them through a first-order filter. The mux charges the pins",
        "through its path resistance. Each block passes a new outgoing wave on after 1 fs and",
        "only when it has moved by more than 1e-12, so the network relaxes to its steady state",
        "and then schedules nothing.",
        "",
        "The detectors take far longer to turn on than their filter. When det_en rises, the",
        "transistors charge the base feeds from dref, and the pairs hardly move for the first",
        "60 ns and take 90 ns or more to settle to 1 %. The model therefore moves each pair's",
        "outputs away from VDD by a share of their swing, taken from a short table against the",
        "time since det_en rose. The table comes from a block run that steps det_en on the test",
        "path with the tone at -10 dBm into the matched load at com, once with sw_test high and",
        "once low, and each pair's share is the mean of the two states. Straight lines between",
        "its points stay within 0.1 % of the transistors' curve, or within 0.2 ns of it in time,",
        "and its last point is the settled output. A det_en that falls takes the swing back",
        "through the output filter, and a rise during that decay resumes the table at the share",
        "already reached. A det_en that is high at time 0 rises at time 0, so a testbench that",
        "reads the pairs at once must first wait out the table.",
        "",
        "The parameters are read at time 0 from a file of ``name value`` lines. The model bench",
        "(``bench/model.py``) writes one a corner from its own block runs at that corner, so the",
        "model and the transistors share no fitted number. ``model/params_tt.txt`` is the file",
        "of the typical corner.",
        "",
        "Ports of azo_model",
        "------------------",
        "",
    ]
    text += table(["Port", "Direction", "Meaning"], [
        ["sw_test", "input", "1 puts the six-port on com"],
        ["det_en", "input", "1 turns the detectors on"],
        ["sel[3:0]", "input", "sel[0] puts pair 3 on the pins, up to sel[3] for pair 6"],
        ["tone_on, tone_dbm", "input", "tone and its available power from 50 ohm (dBm)"],
        ["lna_at_com", "input", "1 joins the LNA to com, 0 terminates com in load_re + j load_im"],
        ["rfout_re, rfout_im", "input", "reflection of RFOUT's termination (0 for 50 ohm)"],
        ["o3 ... o6d", "output", "lit and dummy detector outputs (V)"],
        ["tp_p, tp_n", "output", "test pins, with the tester's 10 Mohm (V)"],
    ])
    text += [
        "Icarus 13 accepts an override of the string parameter PARAMS only as a literal or a",
        "macro, not from another parameter.",
        "",
        "Parameters",
        "----------",
        "",
        "S-parameters are named by port numbers, sIJ being the wave out of port I for a wave into",
        "port J, each with a real (_re) and an imaginary (_im) part. K is the pair (3 to 6).",
        "",
    ]
    text += table(["Name", "Meaning"], [
        ["sixport_sIJ", "six-port, ports tone, dut, p3, p4, p5, p6"],
        ["switch_test_sIJ, switch_normal_sIJ", "switch with sw_test high and low, ports ant, test, com"],
        ["lna_sIJ", "LNA at its test-mode bias, port 1 at com and port 2 at RFOUT"],
        ["detK_s11", "input reflection of pair K at its bias"],
        ["detK_off_v, detK_dummy_off_v", "pair reading and dummy output with the tone off (V)"],
        ["detK_dbm_N, detK_v_N, detK_dummy_v_N", "swept level from 50 ohm (dBm), pair reading and dummy output (V)"],
        ["detK_tau_ns", "time constant of the output filter, from the block run's 1% settling after a tone step"],
        ["det_on_points, det_on_ns_N", "points of the turn-on table, and their times after det_en rises (ns)"],
        ["detK_on_N", "pair K's share of its settled swing from VDD at each of those times"],
        ["mux_r_on_ohm, det_r_out_ohm", "path from a pair's output to its pin, and the output's own part"],
        ["pin_c_pf, tester_r_ohm", "pin capacitance with the pad and the tester's 10 pF, and the tester's load"],
        ["vdd", "detector outputs with det_en low"],
    ])
    text += [
        "Records",
        "-------",
        "",
        args.source,
        "",
        "Γ over the Smith chart",
        "----------------------",
        "",
        "The model is calibrated on the six calibration loads as the tester does and then reads",
        f"{len(grid())} loads on rings out to \\|Γ\\| = 0.9. The table gives the greatest error on each",
        "ring. A load whose reading the calibration refuses is counted under refused.",
        "",
    ]
    rows = [[f"{ring:.1f}"] + [f"{errors[c][ring]:.4f}" for c in CORNERS] for ring in RINGS]
    rows.append(["refused"] + [str(len(refusals[c])) for c in CORNERS])
    text += table(["\\|Γ\\|"] + list(CORNERS), rows)
    text += [
        "Detector linearity",
        "------------------",
        "",
        "Pair 3's reading less its tone-off offset, from the block sweep of each corner, and its",
        "departure from square law against the lowest level.",
        "",
    ]
    levels = [dbm for dbm, _, _ in lines_of[CORNERS[0]]]
    rows = []
    for k, dbm in enumerate(levels):
        rows.append([f"{dbm:g}"] + [f"{lines_of[c][k][1] * 1e3:.4f} mV, {lines_of[c][k][2]:+.2f} dB" for c in CORNERS])
    text += table(["Available power (dBm)"] + list(CORNERS), rows)
    text += [
        "Turn-on after det_en",
        "--------------------",
        "",
        "Time after det_en rises from which the slowest pair stays within 1 % of its settled",
        "value, the worse of the test and the reference state. The transistors' figure",
        "(den_settle_ns) comes from the model bench's det_en block run, and the model's",
        "(den_settle_pred_ns) from the same step in Icarus. Each record lasts 250 ns after the",
        "edge, and its settled value is its mean over the last 5 ns. The model bench refuses a",
        "transistor record whose mean still moves by more than 0.02 % of it over those 5 ns.",
        "",
    ]
    rows = [["Transistors (ns)"] + [f"{speeds[c]['den_settle_ns']:.1f}" for c in CORNERS],
            ["Model (ns)"] + [f"{speeds[c]['den_settle_pred_ns']:.1f}" for c in CORNERS],
            ["Model over transistors"] + [f"{speeds[c]['den_settle_ratio']:.3f}" for c in CORNERS],
            ["Block run, time points"] + [f"{speeds[c]['den_timepoints']:.0f}" for c in CORNERS],
            ["Block run, CPU (s)"] + [f"{speeds[c]['den_cpu_s']:.1f}" for c in CORNERS]]
    text += table(["Figure"] + list(CORNERS), rows)
    text += [
        "Speed",
        "-----",
        "",
        "CPU seconds of the fifteen-load run (tone off, sweep, six calibration and nine test",
        "loads), on the transistors in ngspice and on the model in Icarus (compile and run, with",
        "its two det_en steps and its tone step), as one model bench run measured them at each",
        "corner.",
        "",
    ]
    rows = [["Transistors (s)"] + [f"{speeds[c]['transistor_cpu_s']:.1f}" for c in CORNERS],
            ["Model (s)"] + [f"{speeds[c]['icarus_cpu_s']:.2f}" for c in CORNERS],
            ["Ratio"] + [f"{speeds[c]['transistor_cpu_s'] / speeds[c]['icarus_cpu_s']:.0f}" for c in CORNERS],
            ["agree_max in that run"] + [f"{speeds[c]['agree_max']:.4f}" for c in CORNERS]]
    text += table(["Run"] + list(CORNERS), rows)
    with open(args.out, "w") as handle:
        handle.write("\n".join(text).rstrip() + "\n")
    say(f"wrote {args.out}")


if __name__ == "__main__":
    main()
