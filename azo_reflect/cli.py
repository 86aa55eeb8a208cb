"""azo-reflect: six-port calibration and tester readout"""

import argparse
import json
import math
import sys

from . import __version__
from .detector import DetectorCurve, fit_curve
from .readings import IDX_COLUMNS, PORTS, ReadingError, read_loads, read_readings, read_text
from .reference import REPEAT_SHARE, Reference, correct, read_reference, repeats_reference
from .sixport import (FIT_RMS_LIMIT, MEASURING, ORDER_MIN_LOADS, RESIDUAL_LIMIT, UNIT_CIRCLE_MARGIN, SixPort,
                      fit, order_check)

FORMAT = "azo-reflect-cal 1"


def _say(text):
    print(text, file=sys.stderr, flush=True)


def _powers(curves, readings, row):
    """Equivalent tone power of each port, after the row's own tone-off offsets."""
    offsets = readings.tone_off(row.load)
    return {port: curves[port].power(row.volts[n] - offsets[n]) for n, port in enumerate(PORTS)}


def calibrate(loads_path, det_path, sweep_load="match", ref_path=None, condition=None):
    loads = read_loads(loads_path)
    readings = read_readings(det_path)
    # linearise each detector from the matched sweep
    sweep = [r for r in readings.tone_on() if r.load == sweep_load]
    if not sweep:
        raise ReadingError(f"{det_path}: no sweep rows of load {sweep_load}")
    offsets = readings.tone_off(sweep_load)
    _say(f"read {len(readings.rows)} rows from {det_path}; tone-off offsets of the sweep "
         + " ".join(f"v{p}={o * 1e3:.3f}mV" for p, o in zip(PORTS, offsets)))
    curves = {}
    for n, port in enumerate(PORTS):
        curves[port] = fit_curve(port, [r.tone_dbm for r in sweep], [r.volts[n] - offsets[n] for r in sweep])
    _say(f"linearised four detectors from {len(sweep)} sweep levels")

    # fit the six-port from the known loads
    gammas, ratios, used = [], [], []
    for name, gamma in loads.items():
        rows = [r for r in readings.tone_on() if r.load == name]
        if not rows:
            raise ReadingError(f"{det_path}: no reading of calibration load {name}")
        for row in rows:
            powers = _powers(curves, readings, row)
            gammas.append(gamma)
            ratios.append({i: powers[i] / powers[3] for i in MEASURING})
            used.append(name)
    model, rms, geometry_cond, fit_cond = fit(gammas, ratios)
    _say(f"fitted q, k and q3 from {len(gammas)} readings: rms {rms:.5f}, "
         f"geometry condition {geometry_cond:.1f}, fit condition {fit_cond:.1f}")
    if rms > FIT_RMS_LIMIT:
        raise ReadingError(
            f"the standards miss the fitted six-port by rms {rms:.4f} (limit {FIT_RMS_LIMIT}), "
            "so a standard's name, its known Γ or its reading is wrong"
        )

    cal = {
        "format": FORMAT,
        "version": __version__,
        "sweep_load": sweep_load,
        "detectors": {str(p): curves[p].to_json() for p in PORTS},
        "sixport": model.to_json(),
        "fit_rms": rms,
        "geometry_cond": geometry_cond,
        "fit_cond": fit_cond,
        "loads": used,
    }

    # keep this die's reference state for the correction of other dies
    if ref_path:
        if condition is None:
            raise ReadingError("a kept reference state needs its sort condition (--temp and --vdd)")
        reference = read_reference(ref_path, curves, *condition)
        cal["reference"] = reference.to_json()
        _say(f"kept the reference state {reference.load} at {reference.tone_dbm:g} dBm, "
             f"{reference.temp:g} C and {reference.vdd:g} V: "
             + " ".join(f"P{i}/P3={reference.ratios[i]:.4f}" for i in MEASURING))
    return cal


def load_cal(path, with_reference=False):
    text = read_text(path)
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReadingError(f"{path}: not a calibration file: {error}") from None
    if not isinstance(data, dict) or data.get("format") != FORMAT:
        raise ReadingError(f"{path}: not a calibration file of format {FORMAT}")
    try:
        curves = {p: DetectorCurve.from_json(p, data["detectors"][str(p)]) for p in PORTS}
        model = SixPort.from_json(data["sixport"])
        fit_rms = float(data["fit_rms"])
    except (KeyError, TypeError, ValueError) as error:
        raise ReadingError(f"{path}: calibration file is incomplete: {error}") from None
    if not fit_rms <= FIT_RMS_LIMIT:
        raise ReadingError(f"{path}: its standards miss the fit by rms {fit_rms:.4f} "
                           f"(limit {FIT_RMS_LIMIT}), so the calibration is not believed")
    if not with_reference:
        return curves, model
    try:
        reference = Reference.from_json(data["reference"]) if "reference" in data else None
    except (KeyError, TypeError, ValueError) as error:
        raise ReadingError(f"{path}: its reference state is incomplete: {error}") from None
    return curves, model, reference


def measure(cal_path, det_path, known_path=None, ref_path=None, condition=None):
    curves, model, characterised = load_cal(cal_path, with_reference=True)
    readings = read_readings(det_path)

    # correct K_i from the die's own reference state
    die = None
    if ref_path:
        if characterised is None:
            raise ReadingError(f"{cal_path}: holds no reference state (azo-reflect cal --ref), "
                               "so a die's reference cannot be applied")
        if condition is None:
            raise ReadingError("a die's reference state needs its sort condition (--temp and --vdd)")
        die = read_reference(ref_path, curves, *condition)
        model, moves, level = correct(model, characterised, die)
        _say("reference state applied: " + " ".join(f"P{i}/P3 x{moves[i]:.4f}" for i in MEASURING)
             + f", P3 x{level:.4f}")
    known = read_loads(known_path) if known_path else None
    rows = readings.tone_on()
    if not rows:
        raise ReadingError(f"{det_path}: no tone-on rows")

    results, pooled = [], []
    for row in rows:
        powers = _powers(curves, readings, row)
        ratios = {i: powers[i] / powers[3] for i in MEASURING}
        if die is not None and repeats_reference(ratios, die):
            raise ReadingError(
                f"load {row.load}: its ratios P_i/P_3 repeat the die's reference state within "
                f"{REPEAT_SHARE:.0%}, so it was read with sw_test low and is not the load at com"
            )
        gamma, rms = model.solve(ratios)
        if rms > RESIDUAL_LIMIT:
            raise ReadingError(
                f"load {row.load}: the three circles miss each other by rms {rms:.4f} "
                f"(limit {RESIDUAL_LIMIT}), so the reading is not believed"
            )
        if abs(gamma) > 1 + UNIT_CIRCLE_MARGIN:
            raise ReadingError(
                f"load {row.load}: |Γ| reads {abs(gamma):.4f}, beyond the unit circle by more than "
                f"{UNIT_CIRCLE_MARGIN}, so the reading is not believed"
            )
        result = {"load": row.load, "tone_dbm": row.tone_dbm, "gamma": gamma, "residual": rms}
        if known is not None:
            if row.load not in known:
                raise ReadingError(f"{known_path}: no known gamma for load {row.load}")
            result["ref"] = known[row.load]
            result["err"] = abs(gamma - known[row.load])
        results.append(result)
        pooled.append(powers)

    # judge the detector order on several distinct loads together, or from the recorded idx
    if len({r.load for r in rows}) >= ORDER_MIN_LOADS:
        order_check(model, pooled)
        _say(f"detector order checked on {len(pooled)} loads")
    elif readings.has_idx:
        _say("detector order checked from the idx recorded with each reading")
    else:
        raise ReadingError(
            f"{det_path}: the detector order can be checked on {ORDER_MIN_LOADS} loads or more, or from "
            f"columns {','.join(IDX_COLUMNS)}; this file holds fewer loads and no idx, so it is not read"
        )
    return results


def format_results(results):
    has_ref = any("ref" in r for r in results)
    header = "load,tone_dbm,re,im,mag,deg,residual" + (",ref_re,ref_im,err" if has_ref else "")
    lines = [header]
    for r in results:
        g = r["gamma"]
        line = (f"{r['load']},{r['tone_dbm']:g},{g.real:.6f},{g.imag:.6f},{abs(g):.6f},"
                f"{math.degrees(math.atan2(g.imag, g.real)):.3f},{r['residual']:.6f}")
        if has_ref:
            line += f",{r['ref'].real:.6f},{r['ref'].imag:.6f},{r['err']:.6f}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def _emit(text, out):
    if out:
        with open(out, "w") as handle:
            handle.write(text)
    else:
        sys.stdout.write(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="azo-reflect", description="Six-port calibration and readout.")
    parser.add_argument("--version", action="version", version=__version__)
    commands = parser.add_subparsers(dest="command", required=True)

    cal = commands.add_parser("cal", help="fit detectors and six-port from known loads")
    cal.add_argument("--loads", required=True, help="known calibration loads (load,re,im)")
    cal.add_argument("--det", required=True, help="detector readings (load,tone_dbm,v3..v6)")
    cal.add_argument("--sweep-load", default="match", help="load of the tone sweep (default match)")
    cal.add_argument("--ref", help="this die's reference state, kept for the correction of other dies")
    cal.add_argument("--temp", type=float, help="temperature of the reference state (C), with --ref")
    cal.add_argument("--vdd", type=float, help="VDD of the reference state (V), with --ref")
    cal.add_argument("--out", help="write here instead of standard output")

    gamma = commands.add_parser("gamma", help="read gamma from detector readings")
    gamma.add_argument("--cal", required=True, help="calibration from azo-reflect cal")
    gamma.add_argument("--det", required=True,
                       help="detector readings (load,tone_dbm,v3..v6, and idx3..idx6 for fewer than three loads)")
    gamma.add_argument("--loads", help="known gammas to compare with (load,re,im)")
    gamma.add_argument("--ref", help="this die's reference state, to correct K_i from the calibration's")
    gamma.add_argument("--temp", type=float, help="temperature of the sort (C), with --ref")
    gamma.add_argument("--vdd", type=float, help="VDD of the sort (V), with --ref")
    gamma.add_argument("--out", help="write here instead of standard output")

    args = parser.parse_args(argv)
    condition = None
    if args.temp is not None or args.vdd is not None:
        if args.temp is None or args.vdd is None:
            parser.error("--temp and --vdd go together")
        condition = (args.temp, args.vdd)
    try:
        if args.command == "cal":
            text = json.dumps(calibrate(args.loads, args.det, args.sweep_load, args.ref, condition),
                              indent=1) + "\n"
        else:
            results = measure(args.cal, args.det, args.loads, args.ref, condition)
            text = format_results(results)
            if args.loads:
                _say(f"err_max = {max(r['err'] for r in results):.6f}")
    except ReadingError as error:
        _say(f"azo-reflect: error: {error}")
        return 2
    _emit(text, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
