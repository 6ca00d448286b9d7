# =============================================================================
# test_model.py : fits of the behavioural model on known parameters
# =============================================================================

import numpy as np
import pytest

from talvo import model
from talvo.waveform import MeasurementError

KNOWN_PASS = {"kp": 0.02, "vth": 0.55, "slope": 0.07, "alpha": 2.1, "lambda": 0.1, "dibl": 0.01, "kdsat": 0.3}


def pass_sweep(params):
    vsg, vsd = np.meshgrid(np.arange(0.35, 1.21, 0.01), np.concatenate([np.arange(0.5, 0.91, 0.05), [0.59, 0.61]]))
    vsg, vsd = vsg.ravel(), vsd.ravel()
    return vsg, vsd, model.pass_current(params, vsg, vsd)


def test_pass_fit_returns_the_known_law():
    vsg, vsd, current = pass_sweep(KNOWN_PASS)
    params, worst = model.fit_pass(vsg, vsd, current)
    assert worst < 0.005
    probe = np.array([0.6, 0.8, 1.0])
    assert model.pass_current(params, probe, 0.6) == pytest.approx(model.pass_current(KNOWN_PASS, probe, 0.6), rel=0.02)


def test_pass_fit_sees_a_doubled_current():
    vsg, vsd, current = pass_sweep(KNOWN_PASS)
    params, _ = model.fit_pass(vsg, vsd, 2 * current)
    ratio = model.pass_current(params, 0.8, 0.6) / model.pass_current(KNOWN_PASS, 0.8, 0.6)
    assert ratio == pytest.approx(2.0, rel=0.02)


def test_pass_fit_keeps_the_output_conductance():
    vsg, vsd, current = pass_sweep(KNOWN_PASS)
    params, _ = model.fit_pass(vsg, vsd, current)

    def conductance(law):
        return (model.pass_current(law, 1.05, 0.61) - model.pass_current(law, 1.05, 0.59)) / 0.02

    assert conductance(params) == pytest.approx(conductance(KNOWN_PASS), rel=0.02)
    steeper = {**KNOWN_PASS, "lambda": 2 * KNOWN_PASS["lambda"]}
    params, _ = model.fit_pass(*pass_sweep(steeper))
    assert conductance(params) == pytest.approx(conductance(steeper), rel=0.02)


def test_gate_capacitance_through_two_points():
    points = {"cg0": 0.1e-12, "cg1": 0.8e-12}
    vsg = np.array([0.63, 1.06])
    shape = 1.0 / (1.0 + np.exp(-(vsg - KNOWN_PASS["vth"]) / KNOWN_PASS["slope"]))
    fitted = model.fit_gate_capacitance(KNOWN_PASS, vsg, points["cg0"] + points["cg1"] * shape)
    assert fitted["cg0"] == pytest.approx(points["cg0"], rel=0.01)
    assert fitted["cg1"] == pytest.approx(points["cg1"], rel=0.01)
    with pytest.raises(MeasurementError):
        model.fit_gate_capacitance(KNOWN_PASS, vsg, [0.8e-12, -0.9e-12])


KNOWN_BIAS = {"bfloor": 0.12, "ibknee": 0.4e-3, "bsharp": 3.0, "ibfit": 5e-3}
BIAS_CURRENTS = np.array([10e-6, 25e-6, 45e-6, 80e-6, 150e-6, 250e-6, 400e-6, 600e-6, 1e-3, 2.5e-3, 5.5e-3])


def test_bias_law_fit_returns_the_known_law():
    swing = 27e-6 * model.bias_share(KNOWN_BIAS, BIAS_CURRENTS)
    params, worst = model.fit_bias_law(BIAS_CURRENTS, swing, KNOWN_BIAS["ibfit"])
    assert worst < 1e-3
    for name in ("bfloor", "ibknee", "bsharp"):
        assert params[name] == pytest.approx(KNOWN_BIAS[name], rel=0.02)
    assert model.bias_share(params, KNOWN_BIAS["ibfit"]) == pytest.approx(1.0)


def test_bias_law_fit_sees_a_doubled_floor():
    doubled = {**KNOWN_BIAS, "bfloor": 2 * KNOWN_BIAS["bfloor"]}
    params, _ = model.fit_bias_law(BIAS_CURRENTS, model.bias_share(doubled, BIAS_CURRENTS), doubled["ibfit"])
    assert params["bfloor"] == pytest.approx(doubled["bfloor"], rel=0.02)
    ratio = model.bias_share(params, 1e-9) / model.bias_share(KNOWN_BIAS, 1e-9)
    assert ratio == pytest.approx(2.0, rel=0.05)


def test_bias_law_fit_refuses_bad_sweeps():
    swing = model.bias_share(KNOWN_BIAS, BIAS_CURRENTS)
    with pytest.raises(MeasurementError):
        model.fit_bias_law(BIAS_CURRENTS[:3], swing[:3], 5e-3)
    with pytest.raises(MeasurementError):
        model.fit_bias_law(BIAS_CURRENTS, -swing, 5e-3)
    with pytest.raises(MeasurementError):
        model.fit_bias_law(BIAS_CURRENTS, swing, 10e-3)


def test_quiescent_law_through_two_loads():
    low, high = 45e-6, 545e-6
    share_low, share_high = (float(model.bias_share(KNOWN_BIAS, value)) for value in (low, high))
    law = {"iq": 120e-6, "iqa": 40e-6}
    quiescent = [law["iq"] + law["iqa"] * (share - 1.0) for share in (share_low, share_high)]
    fitted = model.quiescent_law(KNOWN_BIAS, (low, high), quiescent)
    assert fitted["iq"] == pytest.approx(law["iq"], rel=1e-6)
    assert fitted["iqa"] == pytest.approx(law["iqa"], rel=1e-6)
    fixed = model.quiescent_law({**KNOWN_BIAS, "bfloor": 1.0}, (low, high), [100e-6, 101e-6])
    assert fixed == {"iq": 101e-6, "iqa": 0.0}


def test_gate_source_inverts_the_pass_law():
    for current in (45e-6, 5e-3):
        vsg = model.pass_gate_source(KNOWN_PASS, current, 0.6)
        assert model.pass_current(KNOWN_PASS, vsg, 0.6) == pytest.approx(current, rel=1e-6)
    with pytest.raises(MeasurementError):
        model.pass_gate_source(KNOWN_PASS, 10.0, 0.6)


def test_pass_fit_needs_points_in_its_region():
    with pytest.raises(MeasurementError):
        model.fit_pass([0.3, 0.4], [0.6, 0.6], [1e-9, 2e-9])
    with pytest.raises(MeasurementError):
        model.fit_pass([0.5, 0.6, 0.7], [0.6, 0.6], [1e-4, 2e-4, 3e-4])


def solve_nodes(t, s, fb, vin, vout, ncasl, pbias, sinkb, gate=None, load=0.0, igate=0.0, ifold=0.0):
    """Node voltages f2, f1, mirror and gate from the model's own balances at one frequency."""
    conductance = t["gmc"] + t["gf"] + t["gcd"]
    matrix = np.array([
        [-(conductance + s * (t["cf"] + t["cc"] + t["cff"] + t["ccd"])), 0, 0, t["gcd"] + s * t["ccd"]],
        [0, -(conductance + s * (t["cf"] + t["ccd"])), t["gcd"] + s * t["ccd"], 0],
        [0, t["gmc"] + t["gcd"] + s * t["ccd"], -(t["gload"] + t["gcd"] + s * (t["cm"] + t["cmg"] + t["ccd"])), 0],
        [t["gmc"] + t["gcd"] + s * t["ccd"], 0, -t["gload"],
         -(t["gcd"] + t["ggg"] + s * (t["ccd"] + t["cgv"] + t["cgg"] + t["cgo"])) - load],
    ], dtype=complex)
    bias = t["gtail"] * (vin - pbias) - t["gsink"] * sinkb
    right = -np.array([
        t["gm1"] * fb + t["gmn"] * ncasl + bias + s * (t["cc"] * vout + t["cff"] * vin) + ifold,
        -t["gm1"] * fb + t["gmn"] * ncasl + bias,
        (t["gload"] + s * t["cm"]) * vin - t["gmn"] * ncasl,
        (t["gload"] + t["gvi"] + s * t["cgv"]) * vin - t["gmn"] * ncasl + s * t["cgo"] * vout + igate,
    ], dtype=complex)
    if gate is not None:
        right[:3] -= matrix[:3, 3] * gate
        f2, f1, mirror = np.linalg.solve(matrix[:3, :3], right[:3])
        return f2, f1, mirror, gate
    return tuple(np.linalg.solve(matrix, right))


def synthetic_runs(truth):
    """AC runs of the amplifier's own equations, free and with the gate held, as the model bench makes them."""
    frequency = np.logspace(3, 8, 51)
    runs = []
    # fb, vin, vout (the Cc return), gate when held, injections; the pass gate is 1 pF
    cases = (
        dict(fb=1.0, vin=0.0, vout=0.0), dict(fb=0.0, vin=1.0, vout=0.0), dict(fb=0.3, vin=0.0, vout=1.0),
        dict(fb=0.0, vin=0.0, vout=0.0, igate=1e-6),
        dict(fb=0.0, vin=0.0, vout=0.0, gate=0.0, ifold=1e-6, held=True),
        dict(fb=0.2, vin=0.0, vout=0.1, gate=1.0, held=True),
        dict(fb=0.5, vin=1.0, vout=0.2, gate=0.0, held=True),
        dict(fb=0.0, vin=1.0, vout=0.0, gate=0.0, held=True, output_held=True),
    )
    for case in cases:
        values = {name: np.zeros(frequency.size, dtype=complex) for name in ("f1", "f2", "mirror", "gate", "iout")}
        # ncasl follows VIN up to 1 MHz and fb a little; the sources' drive
        # (VIN less pbias) rises from 0.5% to 5% and sinkb lags it
        ncasl = 0.1 * case["vin"] / (1 + 1j * frequency / 1e6) + 0.05 * case["fb"]
        drive = 0.005 * case["vin"] * (1 + 1j * frequency / 1e5) / (1 + 1j * frequency / 1e6)
        pbias = case["vin"] - drive
        sinkb = 2 * drive / (1 + 1j * frequency / 2e6)
        for index, hertz in enumerate(frequency):
            s = 2j * np.pi * hertz
            load = s * 1e-12
            f2, f1, mirror, gate = solve_nodes(truth, s, case["fb"], case["vin"], case["vout"], ncasl[index],
                                               pbias[index], sinkb[index], case.get("gate"), 0.0 if case.get("held") else load,
                                               case.get("igate", 0.0), case.get("ifold", 0.0))
            for name, value in (("f1", f1), ("f2", f2), ("mirror", mirror), ("gate", gate)):
                values[name][index] = value
        run = {"frequency": frequency, "ncasl": ncasl, "pbias": pbias * np.ones(frequency.size), "sinkb": sinkb,
               "igate": np.full(frequency.size, case.get("igate", 0.0)),
               "ifold": np.full(frequency.size, case.get("ifold", 0.0)),
               "held": case.get("held", False), "output_held": case.get("output_held", False), **values}
        for name in ("fb", "vin", "vout"):
            run[name] = np.full(frequency.size, case[name], dtype=complex)
        if case.get("held"):
            run["iout"] = model.held_gate_current(truth, {**run, "s": 2j * np.pi * frequency})
        else:
            run["iout"] = 2j * np.pi * frequency * 1e-12 * run["gate"]
        runs.append(run)
    return runs


TRUTH = {"gm1": 30e-6, "gmc": 600e-6, "gmn": 480e-6, "gf": 2e-6, "gtail": 20e-6, "gsink": 50e-6, "gcd": 10e-6, "cf": 0.2e-12,
         "cc": 3.6e-12, "cff": 0.45e-12, "ccd": 0.1e-12, "gload": 85e-6, "cm": 0.5e-12, "cmg": 0.2e-12,
         "gvi": -0.3e-6, "ggg": 0.1e-6, "cgv": 0.06e-12, "cgg": 0.15e-12, "cgo": 0.03e-12}

# Every parameter is checked relative to its own value. The default absolute
# tolerance of pytest.approx (1e-12) exceeds every capacitance here, so it is
# set to zero.
FIT_TOLERANCE = 0.01


def assert_recovered(params, truth):
    for name, value in truth.items():
        assert params[name] == pytest.approx(value, rel=FIT_TOLERANCE, abs=0), name


def test_amplifier_fit_returns_the_known_parameters():
    params, residual = model.fit_amplifier(synthetic_runs(TRUTH))
    # the conductances are read below 10 kHz, where the capacitances still carry a little
    assert residual < 1e-3
    assert_recovered(params, TRUTH)


def test_amplifier_fit_follows_a_doubled_cc_and_sink():
    truth = {**TRUTH, "cc": 2 * TRUTH["cc"], "gf": 2 * TRUTH["gf"]}
    params, _ = model.fit_amplifier(synthetic_runs(truth))
    assert_recovered(params, truth)


def test_amplifier_fit_follows_each_doubled_capacitance():
    for name in ("cgv", "cgg", "cgo", "cmg", "cff"):
        truth = {**TRUTH, name: 2 * TRUTH[name]}
        params, _ = model.fit_amplifier(synthetic_runs(truth))
        assert_recovered(params, truth)


def test_amplifier_fit_needs_its_runs():
    with pytest.raises(MeasurementError):
        model.fit_amplifier([])
    runs = synthetic_runs(TRUTH)
    with pytest.raises(MeasurementError):
        model.fit_amplifier([run for run in runs if not np.any(run["ifold"] != 0)])
    with pytest.raises(MeasurementError):
        model.fit_amplifier([run for run in runs if not run["output_held"]])
    del runs[0]["ncasl"]
    with pytest.raises(KeyError):
        model.fit_amplifier(runs)


def test_pass_gate_capacitances_in_either_order():
    frequency = np.logspace(5, 7, 11)
    s = 2j * np.pi * frequency
    runs = []
    for pgate, vin, vout in ((1.0, 0.01, -0.3), (0.9, 1.0, 0.02)):
        current = s * 0.9e-12 * (pgate - vin) + s * 0.12e-12 * (pgate - vout)
        runs.append({"frequency": frequency, "pgate": np.full(11, pgate, dtype=complex),
                     "vin": np.full(11, vin, dtype=complex), "vout": np.full(11, vout, dtype=complex),
                     "iout": current})
    for order in (runs, runs[::-1]):
        cgs, cgd = model.fit_pass_gate(order)
        assert cgs == pytest.approx(0.9e-12, rel=1e-3)
        assert cgd == pytest.approx(0.12e-12, rel=1e-3)
    for run in runs:
        run["iout"] = -run["iout"]
    with pytest.raises(MeasurementError):
        model.fit_pass_gate(runs)


def test_garbled_table_raises(tmp_path):
    from talvo.modelbench import step_undershoot
    path = tmp_path / "step_model.txt"
    path.write_text("time v(vout) v(stim)\n0 1.2 0.5\n1e-9 nonsense 0.5\n")
    with pytest.raises(MeasurementError):
        step_undershoot(path)
    with pytest.raises(MeasurementError):
        step_undershoot(tmp_path / "missing.txt")


def test_garbled_operating_point_raises(tmp_path):
    from talvo.modelbench import write_nodeset
    with pytest.raises(MeasurementError):
        write_nodeset(tmp_path)
    (tmp_path / "amp_op.raw").write_text("Title: x\nNo. Variables: 2\nVariables:\n\t0\tv(x)\tvoltage\n"
                                         "\t1\tv(y)\tvoltage\nValues:\n 0\t0.7\n\tnonsense\n")
    with pytest.raises(MeasurementError):
        write_nodeset(tmp_path)
    (tmp_path / "amp_op.raw").write_text("Title: x\nNo. Variables: 2\nVariables:\n\t0\tv(x)\tvoltage\n"
                                         "\t1\tv(n.x#i)\tvoltage\nValues:\n 0\t0.7\n\t0.2\n")
    write_nodeset(tmp_path)
    assert (tmp_path / "amp_nodeset.sp").read_text() == ".nodeset v(x)=0.7\n"


def test_node_capacitance_through_the_loop():
    frequency = np.logspace(3, 7, 41)
    s = 2j * np.pi * frequency
    loop = 1e6 / (1 + s / (2 * np.pi * 1e3))
    for capacitance in (1.2e-12, 2.4e-12):
        held = -s * capacitance * (1 + loop)
        assert model.node_capacitance(frequency, held, loop) == pytest.approx(capacitance, rel=1e-6)
    with pytest.raises(MeasurementError):
        model.node_capacitance(frequency, s * 1.2e-12 * (1 + loop), loop)
    with pytest.raises(MeasurementError):
        model.node_capacitance(frequency[:2], held[:2], loop[:2])


def test_lag_fit_returns_the_known_lag():
    frequency = np.logspace(5, 6.5, 16)
    s = 2j * np.pi * frequency
    gain, tau = model.fit_lag(frequency, 2.0 / (1 + s * 80e-9))
    assert gain == pytest.approx(2.0, rel=1e-6)
    assert tau == pytest.approx(80e-9, rel=1e-6)
    gain, tau = model.fit_lag(frequency, 4.0 / (1 + s * 160e-9))
    assert gain == pytest.approx(4.0, rel=1e-6)
    assert tau == pytest.approx(160e-9, rel=1e-6)
    with pytest.raises(MeasurementError):
        model.fit_lag(frequency, 2.0 * (1 + s * 80e-9))
    with pytest.raises(MeasurementError):
        model.fit_lag(frequency, np.full(frequency.size, np.nan))


def test_lag_fit_separates_two_inputs():
    frequency = np.logspace(5, 6.5, 16)
    s = 2j * np.pi * frequency
    drive = 0.02 * (1 + s * 1e-6) / (1 + s * 0.2e-6)
    replica = np.ones(frequency.size, dtype=complex)
    for gains in ((2.0, 0.04), (0.5, -0.08)):
        node = (gains[0] * drive + gains[1] * replica) / (1 + s * 90e-9)
        fitted, tau = model.fit_lag_inputs(frequency, node, [drive, replica])
        assert fitted == pytest.approx(list(gains), rel=1e-6)
        assert tau == pytest.approx(90e-9, rel=1e-6)
    with pytest.raises(MeasurementError):
        model.fit_lag_inputs(frequency, node, [drive, replica[:-1]])
    with pytest.raises(MeasurementError):
        model.fit_lag_inputs(frequency[:3], node[:3], [drive[:3], replica[:3]])


def cascode_bias_runs(truth):
    """ncasl from its own balance, in a run with VIN moving and one with the gate stepped."""
    frequency = np.logspace(5, 6.5, 16)
    s = 2j * np.pi * frequency
    runs = []
    for vin, gate in ((1.0, 0.0), (0.02, 1.0)):
        drive = 0.005 * vin * (1 + s / (2 * np.pi * 1e5)) / (1 + s / (2 * np.pi * 1e6))
        mirror = 0.9 * vin + 0.01 * gate
        ncasl = ((truth["gnp"] * drive + s * (truth["cgn"] * gate + truth["cmn"] * mirror))
                 / (10e-6 + s * (truth["cng"] + truth["cgn"] + truth["cmn"])))
        runs.append({"frequency": frequency, "vin": np.full(16, vin, dtype=complex), "pbias": vin - drive,
                     "ncasl": ncasl, "gate": np.full(16, gate, dtype=complex), "mirror": mirror})
    return runs


def test_cascode_bias_fit_returns_the_known_node():
    truth = {"gnp": 30e-6, "cng": 5e-12, "cgn": 20e-15, "cmn": 0.1e-12}
    for scale in (1.0, 2.0):
        fitted = model.fit_cascode_bias(cascode_bias_runs({name: scale * value for name, value in truth.items()}))
        for name, value in truth.items():
            assert fitted[name] == pytest.approx(scale * value, rel=1e-3), name
    runs = cascode_bias_runs(truth)
    runs[0]["ncasl"] = runs[0]["ncasl"] * np.nan
    with pytest.raises(MeasurementError):
        model.fit_cascode_bias(runs)
    with pytest.raises(MeasurementError):
        model.fit_cascode_bias([])
