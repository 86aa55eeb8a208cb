"""Model extraction, parameter files and the comparison with the transistors"""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from bench import model_fit as fit


def thru_runs(series_ohm, shunt_ohm):
    """Port voltages of a series resistor then a shunt resistor at port 2, each port driven in turn."""
    def driven(first):
        # node voltages with 1 V behind 50 ohm at the driven port and 50 ohm at the other
        z0 = 50.0
        if first:
            load = 1 / (1 / shunt_ohm + 1 / z0)
            v1 = (series_ohm + load) / (z0 + series_ohm + load)
            return {"n1": v1, "n2": v1 * load / (series_ohm + load)}
        load = series_ohm + z0
        far = 1 / (1 / shunt_ohm + 1 / load)
        v2 = far / (z0 + far)
        return {"n1": v2 * z0 / load, "n2": v2}
    return {1: driven(True), 2: driven(False)}


def test_s_matrix_of_a_series_resistor():
    print("50 ohm in series between two 50 ohm ports")
    s = fit.s_matrix(thru_runs(50.0, 1e12), ["n1", "n2"], [1, 2])
    assert s[0, 0] == pytest.approx(1 / 3)
    assert s[1, 0] == pytest.approx(2 / 3)
    assert s[0, 1] == pytest.approx(2 / 3)
    assert s[1, 1] == pytest.approx(1 / 3)


def test_s_matrix_keeps_its_ports_apart():
    print("a shunt at port 2 only, so S11 and S22 differ")
    s = fit.s_matrix(thru_runs(25.0, 100.0), ["n1", "n2"], [1, 2])
    swapped = fit.s_matrix(thru_runs(25.0, 100.0), ["n2", "n1"], [2, 1])
    assert abs(s[0, 0] - s[1, 1]) > 0.1
    assert swapped[0, 0] == pytest.approx(s[1, 1])
    # a passive reciprocal network
    assert s[0, 1] == pytest.approx(s[1, 0])
    assert np.linalg.norm(s, 2) < 1


def test_gain_refused_for_a_passive_block():
    print("an S that gains power is no passive block")
    with pytest.raises(fit.ModelError):
        fit.check_passive("sixport", np.array([[0, 1.2], [1.2, 0]], complex))
    fit.check_passive("sixport", np.array([[0, 0.99], [0.99, 0]], complex))


def test_readout_resistance_and_capacitance():
    print("2 kohm output, 600 ohm mux, 11 pF pin, 10 Mohm tester")
    own, mux, tester, cap, freq, probe = 2000.0, 600.0, 10e6, 11e-12, 1e6, 1e-6
    path = own + mux
    measured = 1 / (1 / path + 1 / tester)
    pin_ac = (1 / measured, 2 * math.pi * freq * cap)
    pin_dc = (1.0, 0.9, 1.0 + probe * measured, 0.9 + probe * own)
    values = fit.readout(pin_ac, pin_dc, probe, freq, tester)
    assert values["mux_r_on_ohm"] == pytest.approx(mux, rel=1e-6)
    assert values["det_r_out_ohm"] == pytest.approx(own)
    assert values["pin_c_pf"] == pytest.approx(11.0)
    with pytest.raises(fit.ModelError):
        fit.readout(pin_ac, (1.0, 0.9, 1.0 - probe * measured, 0.9 + probe * own), probe, freq, tester)


def write_step(path, taus, stop=60e-9, points=20000, ripple=2e-4):
    time = np.linspace(0, stop, points)
    columns = []
    for tau in taus:
        value = -0.02 * (1 - np.exp(-time / tau)) + ripple * np.sin(2 * math.pi * 24.125e9 * time)
        columns += [time, value]
    np.savetxt(path, np.column_stack(columns))


def test_time_constant_from_a_step(tmp_path):
    print("four pairs at 1, 2, 4 and 2 ns, with the tone's ripple")
    path = tmp_path / "step.dat"
    write_step(path, [1e-9, 2e-9, 4e-9, 2e-9])
    taus = fit.time_constants(str(path))
    assert taus[3] == pytest.approx(1e-9, rel=0.03)
    assert taus[5] == pytest.approx(4e-9, rel=0.03)
    assert max(taus, key=taus.get) == 5


def test_unsettled_step_refused(tmp_path):
    print("a pair still moving at the end of the step")
    path = tmp_path / "step.dat"
    write_step(path, [2e-9, 2e-9, 30e-9, 2e-9])
    with pytest.raises(fit.ModelError):
        fit.time_constants(str(path))
    with pytest.raises(fit.ModelError):
        fit.time_constants(str(tmp_path / "missing.dat"))


def sweep_rows(shift=lambda dbm: -0.025 * 10 ** ((dbm + 30) / 10)):
    rows = [{"dbm": None, "outputs": {p: (0.001, 1.0) for p in fit.PAIRS}, "points": 400}]
    for dbm in (-50, -40, -30, -20):
        rows.append({"dbm": dbm, "outputs": {p: (0.001 + shift(dbm), 1.0 - 1e-6) for p in fit.PAIRS},
                     "points": 4400})
    return rows


def test_detector_curves_keep_offsets():
    print("a square-law sweep with a 1 mV pair offset")
    curves = fit.detector_curves(sweep_rows())
    assert curves[4]["off_v"] == pytest.approx(0.001)
    assert curves[4]["v"][2] == pytest.approx(0.001 - 0.025)
    assert curves[4]["dbm"] == [-50, -40, -30, -20]


@pytest.mark.parametrize("shift", [lambda dbm: 0.001 if dbm == -50 else -0.01,
                                   lambda dbm: -0.01])
def test_detector_curve_refused(shift):
    print("a sweep that changes sign or does not grow")
    with pytest.raises(fit.ModelError):
        fit.detector_curves(sweep_rows(shift))


def test_parameter_file_round_trip(tmp_path):
    print("parameters written and read again")
    path = tmp_path / "params.txt"
    fit.write_parameters(str(path), {"vdd": 1.2, "det3_tau_ns": 1.8517}, "Generated for a test")
    assert path.read_text().startswith("# Generated for a test\n")
    assert fit.read_parameters(str(path)) == {"vdd": 1.2, "det3_tau_ns": 1.8517}


@pytest.mark.parametrize("text", ["vdd 1.2 volts\n", "vdd one\n", "vdd 1.2\nvdd 1.3\n", "vdd nan\n", "# only\n"])
def test_garbled_parameter_file_refused(tmp_path, text):
    print(f"garbled parameter file: {text!r}")
    path = tmp_path / "params.txt"
    path.write_text(text)
    with pytest.raises(fit.ModelError):
        fit.read_parameters(str(path))


def test_missing_parameter_file_refused(tmp_path):
    with pytest.raises(fit.ModelError):
        fit.read_parameters(str(tmp_path / "none.txt"))


def test_agreement_finds_the_worst_load_in_both_orders():
    print("greatest distance between two Γ tables")
    model = {"t1": 0.1 + 0.1j, "t2": -0.3 + 0j, "t3": 0.5j}
    transistors = {"t1": 0.1 + 0.11j, "t2": -0.33 + 0j, "t3": 0.5j}
    assert fit.agreement(model, transistors) == (pytest.approx(0.03), "t2")
    assert fit.agreement(transistors, model) == (pytest.approx(0.03), "t2")
    with pytest.raises(fit.ModelError):
        fit.agreement({"t1": 0j}, transistors)


def test_gamma_table_parsed():
    text = "load,tone_dbm,re,im,mag,deg,residual\nt1,-10,0.021,-0.5,0.5,-87,0.001\n"
    assert fit.gamma_table(text) == {"t1": complex(0.021, -0.5)}
    with pytest.raises(fit.ModelError):
        fit.gamma_table("load,tone_dbm,re,im\nt1,-10,x,0.1\n")
    with pytest.raises(fit.ModelError):
        fit.gamma_table("")


def test_reading_difference_is_relative():
    print("pair readings 2% apart on one pair")
    transistors = [{"load": "off", "tone": "", "pairs": [0, 0, 0, 0]},
                   {"load": "t1", "tone": "-10", "pairs": [-0.01, -0.02, -0.01, -0.01]}]
    model = [{"load": "off", "tone": "", "pairs": [1e-4, 0, 0, 0]},
             {"load": "t1", "tone": "-10", "pairs": [-0.01, -0.0204, -0.01, -0.01]}]
    assert fit.reading_difference(model, transistors) == pytest.approx(0.02)


def test_model_settling_of_a_first_order_step(tmp_path):
    print("the model's step at 2 ns time constant settles to 1% in 9.21 ns")
    time = np.arange(0, 60e-9, 10e-12)
    value = -0.007 * (1 - np.exp(-(time - 10e-12).clip(0) / 2e-9))
    path = tmp_path / "model_step.txt"
    np.savetxt(path, np.column_stack([time, value, value, 2 * value, value]))
    assert fit.model_settling(str(path)) == pytest.approx(2e-9 * math.log(100) + 10e-12, abs=20e-12)
    path.write_text("0 1 2\n")
    with pytest.raises(fit.ModelError):
        fit.model_settling(str(path))


def load_records():
    path = Path(__file__).resolve().parent.parent / "model" / "records.py"
    spec = importlib.util.spec_from_file_location("records", path)
    records = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(records)
    return records


def test_records_grid_reaches_0_9():
    print("grid of loads for the model's records")
    records = load_records()
    loads = records.grid()
    assert len(loads) == 1 + 5 * 12
    assert max(abs(g) for g in loads.values()) == pytest.approx(0.9)
    assert abs(loads["g3_3"] - 0.3j) < 1e-12


def test_linearity_against_square_law(tmp_path):
    print("a reading 1 dB short of square law at the top level")
    records = load_records()
    path = tmp_path / "params.txt"
    values = {"det3_off_v": 0.002, "det3_points": 3}
    for k, (dbm, scale) in enumerate(((-50, 1.0), (-35, 1.0), (-20, 10 ** -0.1))):
        values[f"det3_dbm_{k}"] = dbm
        values[f"det3_v_{k}"] = 0.002 - 0.025 * 10 ** ((dbm + 30) / 10) * scale
    fit.write_parameters(str(path), values, "test")
    table = records.linearity(str(path))
    assert [round(d, 6) for _, _, d in table] == [0.0, 0.0, -1.0]


def test_parameters_name_each_entry():
    print("S entries by port numbers, detector reflections from the diagonal")
    blocks = {"lna": np.array([[0.1 + 0.2j, 0.01j], [3 - 1j, 0.3]]), "det": np.diag([0.1, 0.2j, -0.3, 0.4])}
    curves = fit.detector_curves(sweep_rows())
    turn_on_values = ([0.0, 60e-9, 150e-9], {p: [0.0, 0.5 + 0.1 * p, 1.0] for p in fit.PAIRS})
    values = fit.parameters(1.08, blocks, curves, {p: 2e-9 for p in fit.PAIRS}, {"pin_c_pf": 11.0}, turn_on_values)
    assert values["lna_s21_re"] == 3 and values["lna_s21_im"] == -1
    assert values["lna_s12_im"] == 0.01
    assert values["det4_s11_im"] == 0.2 and values["det5_s11_re"] == -0.3
    assert values["det6_tau_ns"] == pytest.approx(2.0)
    assert values["det3_points"] == 4 and values["det3_dbm_3"] == -20
    assert values["vdd"] == 1.08 and values["pin_c_pf"] == 11.0
    assert values["det_on_points"] == 3 and values["det_on_ns_1"] == pytest.approx(60.0)
    assert values["det4_on_1"] == pytest.approx(0.9) and values["det6_on_2"] == 1.0


def turn_on_shape(time, delay=60e-9, edge=1e-9, tail=15e-9):
    """Normalised pair difference after det_en: nothing, a steep edge to 1.3, and a slow tail to 1."""
    after = np.clip(time - delay, 0, None)
    rise = 1 - np.exp(-after / edge)
    return rise * (1 - 0.3 * np.exp(-after / (3 * edge)) + 0.6 * (np.exp(-after / (3 * edge)) - np.exp(-after / tail)))


def write_enable(path, settled, stop=250e-9, start=1e-9, **shape):
    time = np.arange(0, stop + start, 1 / 24.125e9 / 8)
    columns = []
    for value in settled:
        wave = value * turn_on_shape(time - start, **shape) * (time >= start)
        columns += [time, wave + 2e-4 * value * np.sin(2 * math.pi * 24.125e9 * time)]
    np.savetxt(path, np.column_stack(columns))


def test_turn_on_settling_after_det_en(tmp_path):
    print("a delayed step with an overshoot and a 15 ns tail, with the tone's ripple")
    path = tmp_path / "enable_test.dat"
    write_enable(path, [-0.007, -0.0055, -0.0064, -0.0071], tail=15e-9)
    time, values = fit.turn_on(str(path), 1e-9)
    assert time[0] == pytest.approx(0, abs=1e-15)
    settling = fit.turn_on_settling(time, values)
    fine = np.arange(0, 250e-9, 1e-12)
    outside = np.nonzero(np.abs(turn_on_shape(fine) - 1) > 0.01)[0][-1]
    print({p: round(t * 1e9, 2) for p, t in settling.items()}, fine[outside] * 1e9)
    for pair in fit.PAIRS:
        assert settling[pair] == pytest.approx(fine[outside], abs=0.1e-9)


def test_unsettled_turn_on_refused(tmp_path):
    print("a tail too slow for the record")
    path = tmp_path / "enable_test.dat"
    write_enable(path, [-0.007] * 4, tail=60e-9)
    with pytest.raises(fit.ModelError, match="not settled"):
        fit.turn_on_settling(*fit.turn_on(str(path), 1e-9))
    fit.turn_on_settling(*fit.turn_on(str(path), 1e-9), drift=None)
    with pytest.raises(fit.ModelError):
        fit.turn_on(str(tmp_path / "missing.dat"), 1e-9)


def test_turn_on_table_is_short_and_close(tmp_path):
    print("a table shared by two states, each pair within 0.1 % or 0.2 ns of its mean shape")
    records = []
    for name, delay in (("test", 60e-9), ("reference", 60.4e-9)):
        path = tmp_path / f"enable_{name}.dat"
        write_enable(path, [-0.007, -0.0055, -0.0064, -0.0071], delay=delay)
        records.append(fit.turn_on(str(path), 1e-9))
    times, shares = fit.turn_on_table(records)
    print(len(times), [round(t * 1e9, 1) for t in times])
    assert times[0] == 0 and times[-1] == pytest.approx(250e-9, abs=0.2e-9)
    assert len(times) <= 32
    fine = np.arange(0, times[-1], 0.01e-9)
    mean = (turn_on_shape(fine, delay=60e-9) + turn_on_shape(fine, delay=60.4e-9)) / 2
    # the band 0.25 ns either side, which leaves room for the half period of the ripple's average
    windows = np.lib.stride_tricks.sliding_window_view(np.pad(mean, 25, mode="edge"), 51)
    for pair in fit.PAIRS:
        assert shares[pair][-1] == 1.0
        line = np.interp(fine, times, shares[pair])
        assert np.all(line <= windows.max(axis=1) + 2e-3) and np.all(line >= windows.min(axis=1) - 2e-3)


def turn_on_parameters():
    values = {"det_on_points": 3, "det_on_ns_0": 0.0, "det_on_ns_1": 66.5, "det_on_ns_2": 250.0}
    for pair in fit.PAIRS:
        values |= {f"det{pair}_on_0": 0.0, f"det{pair}_on_1": 0.12, f"det{pair}_on_2": 1.0}
    return values


def test_turn_on_parameters_round_trip(tmp_path):
    print("the turn-on table written and read again")
    path = tmp_path / "params.txt"
    fit.write_parameters(str(path), turn_on_parameters(), "Generated for a test")
    times, shares = fit.read_turn_on(fit.read_parameters(str(path)))
    assert times == pytest.approx([0.0, 66.5e-9, 250e-9])
    assert shares[5] == [0.0, 0.12, 1.0]


@pytest.mark.parametrize("change", [{"det_on_points": 2.5}, {"det_on_points": 1}, {"det_on_ns_2": 66.5},
                                    {"det_on_ns_0": 1.0}, {"det4_on_2": 0.99}, {"det_on_points": 4}])
def test_garbled_turn_on_refused(change):
    print(f"garbled turn-on table: {change}")
    with pytest.raises(fit.ModelError):
        fit.read_turn_on(turn_on_parameters() | change)


def test_model_turn_on_record(tmp_path):
    print("the model's det_en record: time from the edge and four pairs")
    path = tmp_path / "model_enable_test.txt"
    time = np.arange(0, 250.05e-9, 0.1e-9)
    np.savetxt(path, np.column_stack([time] + [-0.007 * turn_on_shape(time)] * 4))
    settling = fit.turn_on_settling(*fit.model_turn_on(str(path)), drift=None)
    assert max(settling.values()) == pytest.approx(min(settling.values()))
    path.write_text("0 1 2 3\n")
    with pytest.raises(fit.ModelError):
        fit.model_turn_on(str(path))


@pytest.mark.parametrize("settle, printed", [(115.5e-9, {"den_settle_ns", "den_settle_pred_ns", "den_settle_ratio"}),
                                              (None, {"den_settle_pred_ns"})])
def test_turn_on_figures(capsys, settle, printed):
    print("the transistors' figure and the ratio are left out when their record has not settled")
    bench = load_records().model_bench
    bench.print_enable({"enable": {"settle": settle, "cpu": 262.9, "points": 92910}, "enable_pred": 116.3e-9})
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert {name for name in lines if name.startswith("den_settle")} == printed
    assert lines["den_timepoints"] == "92910"
    if settle:
        assert float(lines["den_settle_ratio"]) == pytest.approx(116.3 / 115.5, abs=1e-4)
