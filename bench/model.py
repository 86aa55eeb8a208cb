#!/usr/bin/env python3
"""Real-number model against the transistors on the fifteen bench loads"""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gamma as gamma_bench  # noqa: E402
import model_blocks as blocks  # noqa: E402
import model_fit as fit  # noqa: E402
import testpath as tp  # noqa: E402

SOURCES = ["azo_model_pkg.sv", "sixport.sv", "spdt_switch.sv", "lna.sv", "detector.sv", "test_mux.sv",
           "azo_model.sv", "readout_tb.sv"]
TESTER_OHM = 10e6

# The model waits this many detector time constants in each state, so its filters have
# reached their targets exactly
WAIT_TAU = 30


def run(work, name, text):
    path = os.path.join(work, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    return tp.run_ngspice(path, os.path.join(work, f"{name}.log"), notes_apart=True)


def extract(env, work, pad):
    """Block runs at this corner, then every parameter of the model."""
    ac_text, ac_cpu = run(work, "blocks", blocks.ac_deck(env, pad))
    det_text, det_cpu = run(work, "detector", blocks.detector_deck(env))
    enable_text, enable_cpu = run(work, "enable", blocks.enable_deck(env))
    try:
        runs, pin_ac, pin_dc = blocks.parse_ac(ac_text)
        rows = blocks.parse_detector(det_text)
        enable_points = blocks.parse_enable(enable_text)
    except ValueError as error:
        raise SystemExit(f"block runs: {error}") from None
    nodes = blocks.port_nodes()
    matrices = {
        "sixport": fit.check_passive("sixport", fit.s_matrix(runs, nodes["sixport"], [1, 2, 3, 4, 5, 6])),
        "switch_test": fit.check_passive("switch_test", fit.s_matrix(runs, nodes["switch_test"], [1, 2, 3])),
        "switch_normal": fit.check_passive("switch_normal", fit.s_matrix(runs, nodes["switch_normal"], [1, 2, 3])),
        "lna": fit.s_matrix(runs, nodes["lna"], [4, 5]),
        "det": fit.check_passive("det", fit.s_matrix(runs, nodes["det"], [1, 2, 3, 6])),
    }
    curves = fit.detector_curves(rows)
    taus = fit.time_constants(os.path.join(work, "step.dat"))
    readout = fit.readout(pin_ac, pin_dc, blocks.PIN_PROBE_A, blocks.PIN_FREQ, TESTER_OHM)

    # Turn-on after det_en in each state, and its table
    records = {name: fit.turn_on(os.path.join(work, f"enable_{name}.dat"), blocks.ENABLE_AT_NS * 1e-9)
               for name, _ in blocks.ENABLE_STATES}
    table = fit.turn_on_table(list(records.values()))
    tp.say(f"det_en step: a turn-on table of {len(table[0])} points")

    # An unsettled record leaves out the transistors' figure rather than stopping the bench,
    # so the other rows are still judged and model_den_settle fails for want of a value
    try:
        settling = {name: fit.turn_on_settling(*record) for name, record in records.items()}
    except fit.ModelError as error:
        tp.say(f"{error}; den_settle_ns and den_settle_ratio are left out")
        settling = None
    for name, pairs in (settling or {}).items():
        tp.say(f"det_en step, {name} state: 1% settling " + ", ".join(f"pair {p} {t * 1e9:.1f} ns" for p, t in pairs.items()))

    values = fit.parameters(float(env["vdd"]), matrices, curves, taus, readout, table)
    points = sum(r["points"] for r in rows)
    tp.say(f"block runs: small-signal {ac_cpu:.1f} CPU s; detectors {det_cpu:.1f} CPU s and {points} time points; "
           f"det_en step {enable_cpu:.1f} CPU s and {sum(enable_points.values())} time points")
    enable = {"settle": max(max(pairs.values()) for pairs in settling.values()) if settling else None,
              "cpu": enable_cpu, "points": sum(enable_points.values())}
    return values, ac_cpu + det_cpu + enable_cpu, points + enable["points"], enable


def icarus(work, params, states, wait_ns, step_ns):
    """Compile the model with its readout bench and run it on the states; returns its CPU seconds.

    The det_en steps go to model_enable_test.txt and model_enable_reference.txt, the readings to
    model_rows.txt and the tone step to model_step.txt in `work`.
    """
    vvp = os.path.join(work, "model.vvp")
    sources = [os.path.join(tp.ROOT, "model", name) for name in SOURCES]
    cpu = 0.0
    open(os.path.join(work, "icarus.log"), "w").close()
    commands = [
        ["iverilog", "-g2012", f"-DMODEL_PARAMS=\"{params}\"", "-s", "readout_tb", "-o", vvp, *sources],
        ["vvp", "-n", vvp, f"+states={states}", f"+readings={work}/model_rows.txt", f"+step={work}/model_step.txt",
         f"+wait_ns={wait_ns:g}", f"+step_ns={step_ns:g}", f"+step_dbm={tp.TONE_DBM}",
         f"+enable={work}/model_enable", f"+enable_ns={blocks.ENABLE_NS:g}"],
    ]
    for command in commands:
        with open(os.path.join(work, "icarus.log"), "a") as log:
            child = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, cwd=work)
            _, status, usage = os.wait4(child.pid, 0)
        cpu += usage.ru_utime + usage.ru_stime
        if os.waitstatus_to_exitcode(status) != 0:
            raise SystemExit(f"{command[0]} failed; see {work}/icarus.log")
    text = open(os.path.join(work, "icarus.log")).read()
    if re.search(r"error|fatal", text, re.I):
        raise SystemExit(f"Icarus reported trouble; see {work}/icarus.log")
    return cpu


def model_rows(path, count):
    rows = []
    for line in open(path):
        cells = line.strip()[4:].split(",") if line.startswith("row ") else None
        if not cells or len(cells) != 2 + len(tp.PAIRS):
            raise SystemExit(f"{path}: unparsed line: {line.strip()}")
        try:
            rows.append({"load": cells[0], "tone": cells[1], "pairs": [float(c) for c in cells[2:]]})
        except ValueError:
            raise SystemExit(f"{path}: unparsed line: {line.strip()}") from None
    if len(rows) != count:
        raise SystemExit(f"{path}: expected {count} rows, found {len(rows)}")
    return rows


def azo_reflect(label, *args):
    """Run azo-reflect with its messages prefixed by `label`.

    azo-reflect prints err_max on stderr, which signoff would take as a figure of this bench.
    """
    result = subprocess.run([sys.executable, "-m", "azo_reflect", *args], cwd=tp.ROOT, capture_output=True, text=True)
    for line in result.stderr.splitlines():
        tp.say(f"azo-reflect ({label}): {line}")
    if result.returncode != 0:
        raise SystemExit(f"azo-reflect {args[0]} refused the {label} readings")
    return result.stdout


def read_gamma(work, label, rows, cal_count):
    """Calibrate on the first rows and read the test loads, as the gamma bench does."""
    cal_csv = os.path.join(work, f"{label}_cal.csv")
    test_csv = os.path.join(work, f"{label}_test9.csv")
    off = rows[0] | {"load": "off"}
    tp.write_readings(cal_csv, [off] + rows[1:cal_count])
    tp.write_readings(test_csv, [off] + rows[cal_count:])
    cal_json = os.path.join(work, f"{label}_cal.json")
    azo_reflect(label, "cal", "--loads", "bench/cal6.csv", "--det", cal_csv, "--out", cal_json)
    table = azo_reflect(label, "gamma", "--cal", cal_json, "--det", test_csv, "--loads", "bench/test9.csv")
    with open(os.path.join(work, f"{label}_gamma9.csv"), "w") as handle:
        handle.write(table)
    return fit.gamma_table(table), table


def states_of(cal_loads, test_loads):
    states = [("match", None, 0j)] + [("match", dbm, 0j) for dbm in tp.SWEEP_DBM]
    states += [(name, tp.TONE_DBM, gamma) for name, gamma in list(cal_loads.items()) + list(test_loads.items())]
    return states


def model_enable_settling(work):
    """The model's slowest 1% settling after det_en, over both states and every pair."""
    settling = {}
    for name, _ in blocks.ENABLE_STATES:
        record = fit.model_turn_on(os.path.join(work, f"model_enable_{name}.txt"))
        settling[name] = fit.turn_on_settling(*record, drift=None)
        tp.say(f"model's det_en step, {name} state: 1% settling "
               + ", ".join(f"pair {p} {t * 1e9:.1f} ns" for p, t in settling[name].items()))
    return max(max(pairs.values()) for pairs in settling.values())


def characterise(env, work, pad, states, command):
    """Block runs, the parameter file and the model's readings of the states."""
    corner = env["corner"]
    values, block_cpu, block_points, enable = extract(env, work, pad)

    params = os.path.join(work, f"params_{corner}.txt")
    fit.write_parameters(params, values, f"Generated by bench/model.py from the block runs at {corner} ({command})")
    tau = max(values[f"det{p}_tau_ns"] for p in tp.PAIRS)
    tp.say(f"parameters in {params}; largest detector time constant {tau:.3f} ns")

    # Run the model on the same states
    path = os.path.join(work, "model_states.txt")
    with open(path, "w") as handle:
        for name, dbm, gamma in states:
            handle.write(f"{name} {'off' if dbm is None else f'{dbm:g}'} {gamma.real:.9g} {gamma.imag:.9g}\n")
    wait_ns = max(20.0, WAIT_TAU * tau)
    icarus_cpu = icarus(work, params, path, wait_ns, 10 * tau + 20)
    rows = model_rows(os.path.join(work, "model_rows.txt"), len(states))
    return {"rows": rows, "tau": tau, "block_cpu": block_cpu, "block_points": block_points, "icarus_cpu": icarus_cpu,
            "enable": enable, "enable_pred": model_enable_settling(work)}


def print_enable(model):
    """Figures of the turn-on after det_en, transistors' block run and model."""
    enable = model["enable"]
    if enable["settle"] is not None:
        print(f"den_settle_ns = {enable['settle'] * 1e9:.2f}")
    print(f"den_settle_pred_ns = {model['enable_pred'] * 1e9:.2f}")
    if enable["settle"] is not None:
        print(f"den_settle_ratio = {model['enable_pred'] / enable['settle']:.4f}")
    print(f"den_timepoints = {enable['points']}")
    print(f"den_cpu_s = {enable['cpu']:.1f}")


def model_alone():
    """The block runs and the model on the fifteen loads, without the transistors' run."""
    env = tp.corner()
    work = env["dir"]
    pad = tp.joined_pad(env["netlist"], work)
    cal_loads = tp.read_loads("bench/cal6.csv")
    test_loads = tp.read_loads("bench/test9.csv")
    states = states_of(cal_loads, test_loads)

    tp.say(f"model at {env['corner']}: block runs and the model, without the transistors")
    model = characterise(env, work, pad, states,
                         f"bench/model.py --alone at {env['corner']}, {env['temp']} C and {env['vdd']} V")
    gamma_model, _ = read_gamma(work, "model", model["rows"], 1 + len(tp.SWEEP_DBM) + len(cal_loads))

    print(f"model_err_max = {max(abs(gamma_model[k] - test_loads[k]) for k in test_loads):.6f}")
    print(f"det_tau_ns = {model['tau']:.4f}")
    print_enable(model)
    print(f"timepoints = {model['block_points']}")
    print(f"cpu_s = {model['block_cpu']:.1f}")
    print(f"block_cpu_s = {model['block_cpu']:.1f}")
    print(f"icarus_cpu_s = {model['icarus_cpu']:.2f}")


def main():
    env = tp.corner()
    work = env["dir"]
    corner = env["corner"]
    pad = tp.joined_pad(env["netlist"], work)
    cal_loads = tp.read_loads("bench/cal6.csv")
    test_loads = tp.read_loads("bench/test9.csv")
    states = states_of(cal_loads, test_loads)
    cal_count = 1 + len(tp.SWEEP_DBM) + len(cal_loads)

    # Run the transistors' fifteen loads beside the block runs, one ngspice thread each
    tp.say(f"model at {corner}: the transistors' fifteen-load run beside the block runs")
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        transistor_future = pool.submit(run, work, "gamma", gamma_bench.deck(env, cal_loads, test_loads))
        model = characterise(env, work, pad, states, f"signoff sim signoff/azo.toml model --corner {corner}")
        transistor_text, transistor_cpu = transistor_future.result()
    rows_model, tau = model["rows"], model["tau"]
    block_cpu, block_points, icarus_cpu = model["block_cpu"], model["block_points"], model["icarus_cpu"]

    # Read the transistors as the gamma bench does
    extra = [label for label, _ in gamma_bench.LIT_VCE]
    rows_transistors = tp.parse_rows(transistor_text, len(states), extra)
    transistor_points = sum(r["points"] for r in rows_transistors)
    tp.say(f"transistors: {transistor_cpu:.1f} CPU s and {transistor_points} time points; "
           f"Icarus {icarus_cpu:.2f} CPU s")

    # Calibrate each and compare them on the nine test loads
    gamma_model, _ = read_gamma(work, "model", rows_model, cal_count)
    gamma_transistors, _ = read_gamma(work, "transistors", rows_transistors, cal_count)
    agree, worst = fit.agreement(gamma_model, gamma_transistors)
    difference = fit.reading_difference(rows_model, rows_transistors)
    for load in test_loads:
        tp.say(f"{load}: model {gamma_model[load]:.5f}, transistors {gamma_transistors[load]:.5f}, "
               f"apart {abs(gamma_model[load] - gamma_transistors[load]):.5f}")

    # Time the model's own settling after a tone step
    settle = fit.model_settling(os.path.join(work, "model_step.txt"))
    tp.say(f"largest difference at load {worst}")

    print(f"agree_max = {agree:.6f}")
    print(f"model_err_max = {max(abs(gamma_model[k] - test_loads[k]) for k in test_loads):.6f}")
    print(f"transistor_err_max = {max(abs(gamma_transistors[k] - test_loads[k]) for k in test_loads):.6f}")
    print(f"det_tau_ns = {tau:.4f}")
    print(f"settle_pred_ns = {settle * 1e9:.3f}")
    print_enable(model)
    print(f"reading_diff_max_pct = {difference * 100:.3f}")
    print(f"timepoints = {transistor_points + block_points}")
    print(f"cpu_s = {transistor_cpu + block_cpu:.1f}")
    print(f"block_cpu_s = {block_cpu:.1f}")
    print(f"transistor_cpu_s = {transistor_cpu:.1f}")
    print(f"icarus_cpu_s = {icarus_cpu:.2f}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--alone", action="store_true", help="block runs and the model only, without the transistors")
    try:
        model_alone() if parser.parse_args().alone else main()
    except fit.ModelError as error:
        raise SystemExit(f"model: {error}") from None
