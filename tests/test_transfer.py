"""Carried calibration: the K_i refit, refusals, the worst error and the residual study"""

import cmath
import json
import math

import pytest

import synth
from azo_reflect import cli
from azo_reflect.detector import DetectorCurve
from azo_reflect.readings import ReadingError, Readings, Row
from azo_reflect.sixport import MEASURING, RESIDUAL_LIMIT, SixPort
from transfer import carry

Q = {4: cmath.rect(1.4, 0.0), 5: cmath.rect(1.9, math.radians(120)), 6: cmath.rect(2.4, math.radians(-120))}
W = 1 / cmath.rect(6.0, math.radians(75))


def linear_curves():
    """Detectors that read 1 V a mW, so a reading is its port's power."""
    return {p: DetectorCurve(p, 1.0, [10.0], 1e-3, 10.0) for p in (3, 4, 5, 6)}


def die(rows, offsets=(0.0, 0.0, 0.0, 0.0)):
    readings = Readings("die.csv", [Row("off", None, offsets)])
    for load, dbm, volts in rows:
        readings.rows.append(Row(load, dbm, tuple(v + o for v, o in zip(volts, offsets))))
    return readings


def reading_of(model, gamma, p3=1.0, scale=None):
    """Port powers that the model gives for gamma, with P_3 = p3 and each ratio scaled."""
    ratios = model.ratios(gamma)
    scale = scale or {}
    return (p3, *(p3 * ratios[i] * scale.get(i, 1.0) for i in MEASURING))


def test_refit_k_known_answer():
    print("K_i = |q_i|^2 P_3/P_i from the matched load, q and w kept")
    model = SixPort(dict(Q), {4: 9.0, 5: 9.0, 6: 9.0}, W)
    offsets = (0.002, -0.003, 0.001, 0.004)
    readings = die([("match", -10.0, (0.01, 0.02, 0.04, 0.005)), ("match", -4.0, (1.0, 1.0, 1.0, 1.0))], offsets)
    refit = carry.refit_k(model, linear_curves(), readings)
    assert refit.k[4] == pytest.approx(1.96 * 0.5, rel=1e-9)
    assert refit.k[5] == pytest.approx(3.61 * 0.25, rel=1e-9)
    assert refit.k[6] == pytest.approx(5.76 * 2.0, rel=1e-9)
    assert refit.q == model.q and refit.w == model.w


def test_refit_k_reads_the_matched_load_exactly():
    print("a die whose K_i all differ reads the matched load and the others exactly after the refit")
    tt = SixPort(dict(Q), {4: 1.0, 5: 1.0, 6: 1.0}, W)
    other = SixPort(dict(Q), {4: 1.3, 5: 0.8, 6: 1.1}, W)
    loads = {"match": 0j, "a": cmath.rect(0.4, 1.0), "b": cmath.rect(0.6, -2.0)}
    readings = die([(name, -10.0, reading_of(other, gamma)) for name, gamma in loads.items()])
    curves = linear_curves()
    as_is = carry.read_each(tt, curves, readings, loads)
    refit = carry.read_each(carry.refit_k(tt, curves, readings), curves, readings, loads)
    assert max(r["err"] for r in as_is) > 0.05
    assert max(r["err"] for r in refit) < 1e-6


def test_refit_k_needs_one_matched_reading():
    print("no matched load at -10 dBm, or two of them, must fail")
    model = SixPort(dict(Q), {4: 1.0, 5: 1.0, 6: 1.0}, W)
    with pytest.raises(carry.CarryError):
        carry.refit_k(model, linear_curves(), die([("a", -10.0, (1.0, 1.0, 1.0, 1.0))]))
    with pytest.raises(carry.CarryError):
        carry.refit_k(model, linear_curves(), die([("match", -4.0, (1.0, 1.0, 1.0, 1.0))]))
    with pytest.raises(carry.CarryError):
        carry.refit_k(model, linear_curves(), die([("match", -10.0, (0.0, 1.0, 1.0, 1.0))]))


def test_residual_and_range_refusals():
    print("one circle off by 0.12 in radius is refused by its residual; a dead detector by range")
    model = SixPort(dict(Q), {4: 1.0, 5: 1.0, 6: 1.0}, W)
    gamma = cmath.rect(0.3, 0.5)
    radius = abs(gamma - Q[4]) / abs(1 - W * gamma)
    stretched = ((radius + 0.12) / radius) ** 2
    known = {"good": gamma, "off": gamma, "dead": gamma}
    readings = die([("good", -10.0, reading_of(model, gamma)),
                    ("off", -10.0, reading_of(model, gamma, scale={4: stretched})),
                    ("dead", -10.0, (1.0, 0.0, 1.0, 1.0))])
    found = {r["load"]: r for r in carry.read_each(model, linear_curves(), readings, known)}
    assert found["good"]["refused"] is None and found["good"]["err"] < 1e-6
    assert found["off"]["refused"] == "residual"
    assert found["off"]["residual"] > RESIDUAL_LIMIT
    assert 0.04 < found["off"]["err"] < 0.12
    assert found["dead"]["refused"] == "range" and found["dead"]["err"] is None
    assert carry.refused(list(found.values())) == ["off", "dead"]


def test_worst_in_both_orders():
    print("the worst error, and the worst accepted one, whatever the order of the loads")
    results = [{"load": "a", "err": 0.02, "refused": None}, {"load": "b", "err": 0.31, "refused": "residual"},
               {"load": "c", "err": 0.07, "refused": None}, {"load": "d", "err": None, "refused": "range"}]
    for ordered in (results, list(reversed(results))):
        assert carry.worst(ordered) == ("b", 0.31)
        assert carry.worst(ordered, accepted_only=True) == ("c", 0.07)


def test_worst_refuses_missing_errors():
    print("no readings, or a reading without its error, must fail")
    with pytest.raises(carry.CarryError):
        carry.worst([])
    with pytest.raises(carry.CarryError):
        carry.worst([{"load": "a", "err": None, "refused": None}])
    with pytest.raises(carry.CarryError):
        carry.worst([{"load": "a", "err": "0.02", "refused": None}])
    assert carry.worst([{"load": "a", "err": None, "refused": "range"}]) == (None, None)


def test_unknown_load_fails():
    print("a reading of a load with no known gamma must fail")
    model = SixPort(dict(Q), {4: 1.0, 5: 1.0, 6: 1.0}, W)
    readings = die([("x", -10.0, reading_of(model, 0.2j))])
    with pytest.raises(carry.CarryError):
        carry.read_each(model, linear_curves(), readings, {"y": 0.2j})
    with pytest.raises(carry.CarryError):
        carry.read_each(model, linear_curves(), die([]), {})


@pytest.fixture
def characterised(tmp_path):
    """Synthetic characterised die: its calibration file and its own readings."""
    loads = tmp_path / "cal6.csv"
    loads.write_text(synth.loads_file(synth.CAL_LOADS))
    det = tmp_path / "cal.csv"
    det.write_text(synth.cal_file())
    path = tmp_path / "cal.json"
    path.write_text(json.dumps(cli.calibrate(str(loads), str(det))))
    return path


def test_carry_from_files(characterised, tmp_path):
    print("a die with port 4 coupled 20 % higher: wrong as is, exact with K_i refitted")
    coupling = dict(synth.COUPLING)
    coupling[4] *= 1.2
    cal = tmp_path / "die_cal.csv"
    cal.write_text(synth.cal_file(coupling=coupling))
    test = tmp_path / "die_test9.csv"
    test.write_text(synth.test_file(coupling=coupling))
    found = carry.carry(str(characterised), str(cal), str(test), synth.TEST_LOADS)
    assert found["as_is"]["worst"][1] > 0.03
    assert found["refit"]["worst"][1] < 2e-3
    assert not found["refit"]["refused"]
    same = carry.carry(str(characterised), str(tmp_path / "cal.csv"), str(tmp_path / "die_test9.csv"),
                       synth.TEST_LOADS)
    assert same["refit"]["worst"][1] > 0.03


def test_carry_refuses_garbled_files(characterised, tmp_path):
    print("a garbled reading file or one without its matched load must fail")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("load,tone_dbm,v3,v4,v5,v6\noff,,0,0,zero,0\n")
    good = tmp_path / "test9.csv"
    good.write_text(synth.test_file())
    with pytest.raises(ReadingError):
        carry.carry(str(characterised), str(garbled), str(good), synth.TEST_LOADS)
    with pytest.raises(ReadingError):
        carry.carry(str(characterised), str(tmp_path / "missing.csv"), str(good), synth.TEST_LOADS)
    no_match = tmp_path / "no_match.csv"
    no_match.write_text(synth.test_file())
    with pytest.raises(carry.CarryError):
        carry.carry(str(characterised), str(no_match), str(good), synth.TEST_LOADS)


def test_gamma_residuals(tmp_path):
    print("residuals from azo-reflect's table; a garbled one must fail")
    table = tmp_path / "gamma9.csv"
    table.write_text("load,tone_dbm,re,im,mag,deg,residual\nt1,-10,0.1,0,0.1,0,0.000253\nt2,-10,0,0.2,0.2,90,0.0125\n")
    assert carry.gamma_residuals(str(table)) == {"t1": 0.000253, "t2": 0.0125}
    table.write_text("load,tone_dbm,re,im,mag,deg,residual\nt1,-10,0.1,0,0.1,0,n/a\n")
    with pytest.raises(carry.CarryError):
        carry.gamma_residuals(str(table))
    table.write_text("load,tone_dbm,re,im,mag,deg\nt1,-10,0.1,0,0.1,0\n")
    with pytest.raises(carry.CarryError):
        carry.gamma_residuals(str(table))


def test_limit_study_in_both_orders():
    print("the lowest limit that accepts every good reading, and what each limit refuses")
    good, bad = [0.0007, 0.002, 0.0003], [0.0015, 0.012, 0.021, 0.0]
    for g, b in ((good, bad), (good[::-1], bad[::-1])):
        assert carry.separating_limit(g, b) == (0.002, 2)
        rows = carry.limit_study({"good": g, "bad": b}, [0.001, 0.015, 0.03])
        assert [(r["limit"], r["good"], r["bad"]) for r in rows] == [(0.001, 1, 3), (0.015, 0, 1), (0.03, 0, 0)]
    with pytest.raises(carry.CarryError):
        carry.separating_limit([], bad)
    with pytest.raises(carry.CarryError):
        carry.limit_study({"good": good, "bad": []}, [0.01])
