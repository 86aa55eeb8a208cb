"""The real-number model in Icarus against a direct solution of its own network"""

import math
import os
import subprocess

import numpy as np
import pytest

from bench import model_fit as fit

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["azo_model_pkg.sv", "sixport.sv", "spdt_switch.sv", "lna.sv", "detector.sv", "test_mux.sv",
           "azo_model.sv", "readout_tb.sv"]
LEVELS = [-50.0, -40.0, -30.0, -20.0]
RFOUT = complex(0.3, -0.2)

# Turn-on after det_en: a delay, an overshoot and a slow tail, with pair 5 the slowest
ON_NS = [0.0, 20.0, 22.0, 25.0, 40.0, 60.0]
ON_SHARES = {3: [0.0, 0.0, 1.3, 0.9, 0.995, 1.0], 4: [0.0, 0.0, 1.2, 0.9, 0.99, 1.0],
             5: [0.0, 0.01, 1.1, 0.8, 0.97, 1.0], 6: [0.0, 0.0, 1.0, 0.95, 0.999, 1.0]}
ENABLE_NS = 80


def passive(rng, size, scale=0.9):
    matrix = rng.normal(size=(size, size)) + 1j * rng.normal(size=(size, size))
    return matrix * scale / np.linalg.norm(matrix, 2)


def network():
    rng = np.random.default_rng(7)
    lna = np.array([[0.25 - 0.5j, 0.02 + 0.01j], [2.5 + 1.5j, 0.3 + 0.1j]])
    blocks = {"sixport": passive(rng, 6), "switch_test": passive(rng, 3), "switch_normal": passive(rng, 3),
              "lna": lna, "det": np.diag(passive(rng, 4).diagonal())}
    values = {"vdd": 1.2}
    for name, matrix in blocks.items():
        if name == "det":
            continue
        for i in range(matrix.shape[0]):
            for j in range(matrix.shape[0]):
                values[f"{name}_s{i + 1}{j + 1}_re"] = matrix[i, j].real
                values[f"{name}_s{i + 1}{j + 1}_im"] = matrix[i, j].imag
    for k, pair in enumerate(fit.PAIRS):
        values[f"det{pair}_s11_re"] = blocks["det"][k, k].real
        values[f"det{pair}_s11_im"] = blocks["det"][k, k].imag
        values[f"det{pair}_off_v"] = 0.001 * k
        values[f"det{pair}_dummy_off_v"] = 1.0
        values[f"det{pair}_points"] = len(LEVELS)
        for n, dbm in enumerate(LEVELS):
            values[f"det{pair}_dbm_{n}"] = dbm
            values[f"det{pair}_v_{n}"] = 0.001 * k - (1 + 0.1 * k) * 0.025 * 10 ** ((dbm + 30) / 10) * (1 - 0.01 * n * n)
            values[f"det{pair}_dummy_v_{n}"] = 1.0 - 1e-5 * n
        values[f"det{pair}_tau_ns"] = 1.0 + 0.5 * k
        for n, share in enumerate(ON_SHARES[pair]):
            values[f"det{pair}_on_{n}"] = share
    values["det_on_points"] = len(ON_NS)
    for n, time in enumerate(ON_NS):
        values[f"det_on_ns_{n}"] = time
    values |= {"mux_r_on_ohm": 600.0, "det_r_out_ohm": 2000.0, "pin_c_pf": 11.0, "tester_r_ohm": 1e7}
    return blocks, values


def solve(blocks, dbm, load, lna_at_com):
    """Incident power at each detector, from (I - C S) a = a_source over every block port."""
    # ports: six-port 0-5, switch 6-8 (ant, test, com), detectors 9-12, LNA 13-14
    s = np.zeros((15, 15), complex)
    s[0:6, 0:6] = blocks["sixport"]
    s[6:9, 6:9] = blocks["switch_test"]
    s[9:13, 9:13] = blocks["det"]
    s[13:15, 13:15] = blocks["lna"]
    c = np.zeros((15, 15), complex)
    c[1, 7] = c[7, 1] = 1
    for k in range(4):
        c[2 + k, 9 + k] = c[9 + k, 2 + k] = 1
    if lna_at_com:
        c[8, 13] = c[13, 8] = 1
    else:
        c[8, 8] = load
    c[14, 14] = RFOUT
    source = np.zeros(15, complex)
    source[0] = 10 ** (dbm / 20)
    incident = np.linalg.solve(np.eye(15) - c @ s, source)
    return np.abs(incident[9:13]) ** 2


def reading(values, pair, power):
    """Pair reading of the model: tone-off offset plus a straight line in log-log between levels."""
    offset = values[f"det{pair}_off_v"]
    shifts = [values[f"det{pair}_v_{n}"] - offset for n in range(len(LEVELS))]
    level = 10 * math.log10(power)
    k = 0
    while k < len(LEVELS) - 2 and level > LEVELS[k + 1]:
        k += 1
    fraction = (level - LEVELS[k]) / (LEVELS[k + 1] - LEVELS[k])
    low, high = math.log10(abs(shifts[k])), math.log10(abs(shifts[k + 1]))
    return offset - 10 ** (low + fraction * (high - low))


def run_model(tmp_path, values, states):
    params = tmp_path / "params.txt"
    fit.write_parameters(str(params), values, "Written by tests/test_model_icarus.py")
    (tmp_path / "states.txt").write_text("".join(f"{n} {t} {g.real} {g.imag}\n" for n, t, g in states))
    vvp = tmp_path / "model.vvp"
    subprocess.run(["iverilog", "-g2012", f"-DMODEL_PARAMS=\"{params}\"", "-s", "readout_tb", "-o", str(vvp),
                    *[os.path.join(ROOT, "model", s) for s in SOURCES]], check=True)
    result = subprocess.run(["vvp", "-n", str(vvp), f"+states={tmp_path}/states.txt",
                             f"+readings={tmp_path}/rows.txt", f"+step={tmp_path}/step.txt", "+wait_ns=80",
                             "+step_ns=40", "+step_dbm=-10", f"+rfout_re={RFOUT.real}", f"+rfout_im={RFOUT.imag}",
                             f"+enable={tmp_path}/enable", f"+enable_ns={ENABLE_NS}"],
                            capture_output=True, text=True, check=True)
    assert "error" not in result.stdout.lower()
    rows = {}
    for line in (tmp_path / "rows.txt").read_text().splitlines():
        cells = line[4:].split(",")
        rows[cells[0]] = [float(v) for v in cells[2:]]
    return rows


def test_model_reads_its_own_network(tmp_path):
    print("model readings against a direct solution, bench loads and the LNA at com")
    blocks, values = network()
    states = [("off", "off", 0j), ("match", "-10", 0j), ("high", "-4", 0.6 + 0.3j),
              ("edge", "-10", -0.1 - 0.88j), ("lna", "-10", 0j)]
    rows = run_model(tmp_path, values, states)
    assert rows["off"] == pytest.approx([0.0, 0.001, 0.002, 0.003], abs=1e-12)
    for name, tone, load in states[1:]:
        powers = solve(blocks, float(tone), load, name == "lna")
        expected = [reading(values, pair, p) for pair, p in zip(fit.PAIRS, powers)]
        print(name, rows[name], expected)
        assert rows[name] == pytest.approx(expected, rel=1e-7)


def test_lna_reverse_path_moves_the_reading(tmp_path):
    print("the LNA's reverse transmission carries RFOUT's termination to com")
    blocks, _ = network()
    with_rfout = solve(blocks, -10, 0j, True)
    blocks["lna"][0, 1] = 0
    assert not np.allclose(solve(blocks, -10, 0j, True), with_rfout, rtol=1e-4)


def test_model_settles_at_its_slowest_time_constant(tmp_path):
    print("tone step: the slowest pair (2.5 ns) settles to 1% in 11.5 ns")
    _, values = network()
    run_model(tmp_path, values, [("match", "-10", 0j)])
    assert fit.model_settling(str(tmp_path / "step.txt")) == pytest.approx(2.5e-9 * math.log(100), abs=0.15e-9)


def test_model_follows_its_turn_on_table(tmp_path):
    print("det_en step: each pair follows its table in both states, and pair 5 settles last")
    _, values = network()
    rows = run_model(tmp_path, values, [("match", "-10", 0j)])
    for state in ("test", "reference"):
        time, pairs = fit.model_turn_on(str(tmp_path / f"enable_{state}.txt"))
        assert time[-1] == pytest.approx(ENABLE_NS * 1e-9)
        for pair, value in zip(fit.PAIRS, pairs):
            settled = value[-1]
            if state == "test":
                assert settled == pytest.approx(rows["match"][fit.PAIRS.index(pair)], rel=1e-9)
            expected = settled * np.interp(time, np.array(ON_NS) * 1e-9, ON_SHARES[pair])
            # the pair moves in steps of a 25th of its filter's time constant, so it may lag by one
            lag = (1.0 + 0.5 * fit.PAIRS.index(pair)) * 1e-9 / 25
            earlier = settled * np.interp(time - lag, np.array(ON_NS) * 1e-9, ON_SHARES[pair])
            assert np.all(np.abs(value - expected) <= np.abs(expected - earlier) + 1e-9 * abs(settled))
        settling = fit.turn_on_settling(time, pairs, drift=None)
        print(state, {p: round(t * 1e9, 2) for p, t in settling.items()})
        # pair 5's table reaches 0.99 at 40 + 20 * 0.02 / 0.03 ns
        assert max(settling, key=settling.get) == 5
        assert settling[5] == pytest.approx(53.33e-9, abs=0.2e-9)
        assert settling[4] == pytest.approx(40e-9, abs=0.2e-9)


@pytest.mark.parametrize("name, value, message", [
    ("det_on_ns_3", 21.0, "det_on_ns does not start at 0 and rise"),
    ("det4_on_5", 0.98, "det4 turn-on does not end at 1"),
    ("det_on_points", 1, "det_on_points is 1"),
])
def test_model_refuses_a_garbled_turn_on(tmp_path, name, value, message):
    print(f"a turn-on table with {name} = {value}")
    _, values = network()
    with pytest.raises(subprocess.CalledProcessError) as refused:
        run_model(tmp_path, values | {name: value}, [("match", "-10", 0j)])
    assert message in refused.value.stdout
