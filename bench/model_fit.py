"""Model parameters from the block runs, and the model's Γ against the transistors'"""

import csv
import io
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import numpy as np  # noqa: E402

from bench.measure import MeasureError, period_average, read_wrdata, settle_time  # noqa: E402

PAIRS = (3, 4, 5, 6)
PERIOD = 1 / 24.125e9

# A passive block's S entries may exceed 1 by this much before the extraction is refused
PASSIVE_MARGIN = 1.02

# Turn-on after det_en: the settled value is a pair's mean over the record's last 5 ns,
# and a record whose mean still moves by 0.02 % of it from the 5 ns before is refused.
# The table's straight lines stay within 0.1 % of it, or within 0.2 ns of the curve in
# time, which keeps the steep edge to a few points.
TURN_ON_FINAL = 5e-9
TURN_ON_DRIFT = 2e-4
TURN_ON_SAMPLE = 0.1e-9
TURN_ON_SHARE_TOL = 1e-3
TURN_ON_TIME_TOL = 0.2e-9
TURN_ON_MAX_POINTS = 64


class ModelError(ValueError):
    """Block results or files from which no model parameter can be taken."""


def s_matrix(runs, nodes, run_of_port):
    """S of one block from its port voltages, each run driving one port with 1 V behind 50 ohm.

    A driven port carries a = 1/(2 sqrt(Z0)) and b = (2 V - 1)/(2 sqrt(Z0)); every other port
    is matched, so its b is V/sqrt(Z0).
    """
    count = len(nodes)
    matrix = np.zeros((count, count), complex)
    for j in range(count):
        volts = runs[run_of_port[j]]
        for i in range(count):
            matrix[i, j] = 2 * volts[nodes[i]] - (1 if i == j else 0)
    return matrix


def check_passive(name, matrix):
    """Refuse a passive block whose extracted S gains power."""
    gain = float(np.linalg.norm(matrix, 2))
    if not math.isfinite(gain) or gain > PASSIVE_MARGIN:
        raise ModelError(f"{name}: S has a gain of {gain:.4f}, so the block run is not a passive network")
    return matrix


def readout(pin_ac, pin_dc, probe_a, freq, tester_ohm):
    """Path resistance from a pair's output to its pin, the output's own resistance, and the pin's capacitance."""
    conductance, susceptance = pin_ac
    pin0, out0, pin1, out1 = pin_dc
    measured = (pin1 - pin0) / probe_a
    own = (out1 - out0) / probe_a
    if not (0 < own < measured < tester_ohm) or susceptance <= 0 or conductance <= 0:
        raise ModelError(f"readout probes out of range: pin {measured:.4g} ohm, output {own:.4g} ohm, "
                         f"pin admittance {conductance:.4g} + j{susceptance:.4g} S")
    path = 1 / (1 / measured - 1 / tester_ohm)
    return {"mux_r_on_ohm": path - own, "det_r_out_ohm": own,
            "pin_c_pf": susceptance / (2 * math.pi * freq) * 1e12, "tester_r_ohm": tester_ohm}


def detector_curves(rows):
    """Tone-off offsets and swept readings of every pair from the detector deck's rows."""
    off, sweep = rows[0], rows[1:]
    levels = [r["dbm"] for r in sweep]
    if off["dbm"] is not None or any(d is None for d in levels) or sorted(levels) != levels or len(levels) < 2:
        raise ModelError("the detector sweep needs a tone-off row and rising tone levels")
    curves = {}
    for pair in PAIRS:
        offset, dummy_off = off["outputs"][pair]
        shift = [r["outputs"][pair][0] - offset for r in sweep]
        if any(s * shift[0] <= 0 for s in shift):
            raise ModelError(f"detector {pair}: swept readings change sign or equal the tone-off offset")
        if any(abs(b) <= abs(a) for a, b in zip(shift, shift[1:])):
            raise ModelError(f"detector {pair}: swept readings do not grow with the tone")
        curves[pair] = {"off_v": offset, "dummy_off_v": dummy_off, "dbm": levels,
                        "v": [r["outputs"][pair][0] for r in sweep], "dummy_v": [r["outputs"][pair][1] for r in sweep]}
    return curves


def time_constants(path, start=0.0):
    """Time constant of each pair, from its 1% settling after a tone step at `start`.

    The first-order filter of the model is given the time constant that settles to 1% when
    the transistors' detector does, since that is the settling that the tester must wait for.
    """
    try:
        time, values = read_wrdata(path, len(PAIRS))
        taus = {}
        for pair, value in zip(PAIRS, values):
            smooth = period_average(time, value, PERIOD)
            settle, _ = settle_time(time, smooth, max(start, float(time[1])))
            taus[pair] = settle / math.log(100)
    except MeasureError as error:
        raise ModelError(str(error)) from None
    return taus


def model_settling(path):
    """Greatest 1% settling of the model's pairs after the tone step at the file's first sample."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: cannot read the model's step: {error}") from None
    if data.shape[1] != 1 + len(PAIRS) or data.shape[0] < 10:
        raise ModelError(f"{path}: expected {1 + len(PAIRS)} columns and some rows, found {data.shape}")
    time = data[:, 0]
    try:
        return max(settle_time(time, data[:, k], time[0] + 1e-15)[0] for k in range(1, 1 + len(PAIRS)))
    except MeasureError as error:
        raise ModelError(f"{path}: {error}") from None


def turn_on(path, start):
    """Pair differences after det_en rose at `start`, with the tone's ripple averaged out.

    Returns the time from the edge and one array a pair.
    """
    try:
        time, values = read_wrdata(path, len(PAIRS))
    except MeasureError as error:
        raise ModelError(str(error)) from None
    after = time >= start
    if np.count_nonzero(after) < 10:
        raise ModelError(f"{path}: no record after det_en rose")
    return time[after] - start, [period_average(time, value, PERIOD)[after] for value in values]


def model_turn_on(path):
    """The model's record after det_en rose: time from the edge and one array a pair."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: cannot read the model's det_en step: {error}") from None
    if data.shape[1] != 1 + len(PAIRS) or data.shape[0] < 10 or np.any(np.diff(data[:, 0]) <= 0):
        raise ModelError(f"{path}: expected {1 + len(PAIRS)} columns and rising times, found {data.shape}")
    return data[:, 0], [data[:, k] for k in range(1, 1 + len(PAIRS))]


def turn_on_settling(time, values, drift=TURN_ON_DRIFT):
    """Time from det_en's rise after which each pair stays within 1% of its settled value, by pair.

    drift=None leaves out the refusal of a record still moving at its end. The model's record
    needs that, because its table ends on a straight line that may climb the last 0.1 %.
    """
    settling = {}
    last = time >= time[-1] - TURN_ON_FINAL
    before = (time >= time[-1] - 2 * TURN_ON_FINAL) & ~last
    for pair, value in zip(PAIRS, values):
        settled, earlier = float(np.mean(value[last])), float(np.mean(value[before]))
        if drift is not None and abs(settled - earlier) > drift * abs(settled):
            raise ModelError(f"det_en step, pair {pair}: not settled by the end of the record, its mean moved "
                             f"by {abs(settled - earlier) / abs(settled) * 100:.3f} % in its last {TURN_ON_FINAL * 1e9:g} ns")
        try:
            settle, _ = settle_time(time, value, float(time[1]), final_window=TURN_ON_FINAL)
        except MeasureError as error:
            raise ModelError(f"det_en step, pair {pair}: {error}") from None
        settling[pair] = settle + float(time[1] - time[0])
    return settling


def turn_on_table(records):
    """A short table of each pair's turn-on, shared by the states of `records`.

    records holds (time, values) of each state, as turn_on returns them. A pair's shape is its
    difference over its settled value, averaged over the states. Returns the times of the table
    from det_en's rise and each pair's shares, the last being 1.
    """
    stop = min(float(time[-1]) for time, _ in records)
    fine = np.arange(0.0, stop, TURN_ON_SAMPLE)
    shapes = np.zeros((len(PAIRS), len(fine)))
    for time, values in records:
        for k, value in enumerate(values):
            settled = float(np.mean(value[time >= time[-1] - TURN_ON_FINAL]))
            if settled == 0 or not math.isfinite(settled):
                raise ModelError(f"det_en step: pair {PAIRS[k]} settles at {settled}")
            shapes[k] += np.interp(fine, time, value / settled) / len(records)

    # Band that each straight line must keep to, widened by the time tolerance
    reach = int(round(TURN_ON_TIME_TOL / TURN_ON_SAMPLE))
    padded = np.pad(shapes, ((0, 0), (reach, reach)), mode="edge")
    windows = np.lib.stride_tricks.sliding_window_view(padded, 2 * reach + 1, axis=1)
    upper = windows.max(axis=2) + TURN_ON_SHARE_TOL
    lower = windows.min(axis=2) - TURN_ON_SHARE_TOL

    def fits(first, last):
        span = fine[first:last + 1]
        line = shapes[:, first:first + 1] + (shapes[:, last:last + 1] - shapes[:, first:first + 1]) \
            * (span - span[0]) / (span[-1] - span[0])
        return bool(np.all((line <= upper[:, first:last + 1]) & (line >= lower[:, first:last + 1])))

    # Lengthen each line as far as it fits, doubling and then halving
    grid = [0]
    end = len(fine) - 1
    while grid[-1] < end:
        first = grid[-1]
        length = 1
        while first + 2 * length <= end and fits(first, first + 2 * length):
            length *= 2
        good, bad = first + length, min(end, first + 2 * length)
        if bad == good or fits(first, bad):
            good = bad
        else:
            while bad - good > 1:
                middle = (good + bad) // 2
                good, bad = (middle, bad) if fits(first, middle) else (good, middle)
        grid.append(good)
    if len(grid) > TURN_ON_MAX_POINTS:
        raise ModelError(f"det_en step: the turn-on needs {len(grid)} points, more than {TURN_ON_MAX_POINTS}")
    shares = {pair: [float(shapes[k, n]) for n in grid] for k, pair in enumerate(PAIRS)}
    for pair in PAIRS:
        shares[pair][-1] = 1.0
    return [float(fine[n]) for n in grid], shares


def read_turn_on(values):
    """The turn-on table of a parameter set: times from det_en's rise (s) and shares by pair."""
    try:
        count = int(values["det_on_points"])
        times = [values[f"det_on_ns_{n}"] * 1e-9 for n in range(count)]
        shares = {pair: [values[f"det{pair}_on_{n}"] for n in range(count)] for pair in PAIRS}
    except KeyError as error:
        raise ModelError(f"the turn-on table has no {error.args[0]}") from None
    if not 2 <= count <= TURN_ON_MAX_POINTS or count != values["det_on_points"]:
        raise ModelError(f"det_on_points is {values['det_on_points']:g}, not a whole number of 2 to {TURN_ON_MAX_POINTS}")
    if times[0] != 0 or any(b <= a for a, b in zip(times, times[1:])):
        raise ModelError("the turn-on times must start at 0 and rise")
    for pair in PAIRS:
        if shares[pair][-1] != 1:
            raise ModelError(f"pair {pair}'s turn-on ends at {shares[pair][-1]:g}, not 1")
    return times, shares


def parameters(vdd, blocks, curves, taus, readout_values, turn_on_values):
    """Every model parameter by name, in file order; the detectors' S goes in as det{pair}_s11."""
    values = {"vdd": vdd}
    for name, matrix in blocks.items():
        if name == "det":
            continue
        count = matrix.shape[0]
        for i in range(count):
            for j in range(count):
                values[f"{name}_s{i + 1}{j + 1}_re"] = matrix[i, j].real
                values[f"{name}_s{i + 1}{j + 1}_im"] = matrix[i, j].imag
    for index, pair in enumerate(PAIRS):
        curve = curves[pair]
        values[f"det{pair}_s11_re"] = blocks["det"][index, index].real
        values[f"det{pair}_s11_im"] = blocks["det"][index, index].imag
        values[f"det{pair}_off_v"] = curve["off_v"]
        values[f"det{pair}_dummy_off_v"] = curve["dummy_off_v"]
        values[f"det{pair}_points"] = len(curve["dbm"])
        for k, (dbm, v, dummy) in enumerate(zip(curve["dbm"], curve["v"], curve["dummy_v"])):
            values[f"det{pair}_dbm_{k}"] = dbm
            values[f"det{pair}_v_{k}"] = v
            values[f"det{pair}_dummy_v_{k}"] = dummy
        values[f"det{pair}_tau_ns"] = taus[pair] * 1e9
    times, shares = turn_on_values
    values["det_on_points"] = len(times)
    for n, time in enumerate(times):
        values[f"det_on_ns_{n}"] = time * 1e9
    for pair in PAIRS:
        for n, share in enumerate(shares[pair]):
            values[f"det{pair}_on_{n}"] = share
    values.update(readout_values)
    return values


def write_parameters(path, values, note):
    with open(path, "w") as handle:
        handle.write(f"# {note}\n")
        for name, value in values.items():
            handle.write(f"{name} {value:.12g}\n")


def read_parameters(path):
    """Parameters of a model file: 'name value' lines, '#' comments and blank lines."""
    values = {}
    try:
        text = open(path, encoding="utf-8").read()
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: cannot read: {error}") from None
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2:
            raise ModelError(f"{path}:{number}: expected 'name value', found {line!r}")
        try:
            value = float(words[1])
        except ValueError:
            raise ModelError(f"{path}:{number}: {words[1]!r} is not a number") from None
        if not math.isfinite(value) or words[0] in values:
            raise ModelError(f"{path}:{number}: {words[0]} is not finite or appears twice")
        values[words[0]] = value
    if not values:
        raise ModelError(f"{path}: no parameters")
    return values


def gamma_table(text):
    """Γ of each load from the table that azo-reflect gamma prints."""
    rows = list(csv.DictReader(io.StringIO(text)))
    if not rows or any(k not in rows[0] for k in ("load", "re", "im")):
        raise ModelError("azo-reflect printed no Γ table")
    table = {}
    for row in rows:
        try:
            table[row["load"]] = complex(float(row["re"]), float(row["im"]))
        except (TypeError, ValueError):
            raise ModelError(f"unparsed Γ of load {row.get('load')}") from None
    return table


def agreement(model, transistors):
    """Greatest |Γ_model - Γ_transistors| over the loads of both tables, and the load where it lies."""
    if not transistors or set(model) != set(transistors):
        raise ModelError(f"the model read loads {sorted(model)} and the transistors {sorted(transistors)}")
    worst = max(transistors, key=lambda load: abs(model[load] - transistors[load]))
    return abs(model[worst] - transistors[worst]), worst


def reading_difference(model_rows, transistor_rows):
    """Greatest relative difference of the tone-on pair readings, model against transistors."""
    model = {(r["load"], r["tone"]): r["pairs"] for r in model_rows if r["tone"] != ""}
    transistors = {(r["load"], r["tone"]): r["pairs"] for r in transistor_rows if r["tone"] != ""}
    if not transistors or set(model) != set(transistors):
        raise ModelError("the model and the transistors read different states")
    return max(abs(m - t) / abs(t) for key in transistors for m, t in zip(model[key], transistors[key]))
