# =============================================================================
# model.py : parameter fits of the behavioural regulator model
# =============================================================================

import numpy as np

from talvo.waveform import MeasurementError

# Pass-device fit region, where the model must stay within 2%: the
# regulator's loads at 1.8 V input plus the divider's 44 uA, and the
# source-drain voltages of a 1.20 V output and its dips.
FIT_MIN_CURRENT = 30e-6   # A
FIT_MAX_CURRENT = 6e-3    # A
FIT_MIN_VSD = 0.5         # V
FIT_MAX_VSD = 0.95        # V

SLOPE_STEP = 0.03         # V, sweeps this close give an output conductance
SLOPE_WEIGHT = 0.2        # a 10% slope error costs as much as a 2% current error
VDMIN = 0.05              # V, the current's turn-over through zero VSD at no drive, as in the model
PASS_NAMES = ("kp", "vth", "slope", "alpha", "lambda", "dibl", "kdsat")


# ------------------------------------------------------------------------------
# Pass device
# ------------------------------------------------------------------------------

def softplus(x):
    return np.where(x > 30.0, x, np.log1p(np.exp(np.minimum(x, 30.0))))


def pass_current(params, vsg, vsd):
    """Drain current of the pass device: a power law of a softplus drive, with DIBL and output slope.

    The saturation voltage grows with the drive (kdsat), which sets the
    output conductance near 5 mA, where VSD is little above it. The
    Verilog-A model carries the same expression.
    """
    kp, vth, slope, alpha, lam, dibl, kdsat = (params[name] for name in PASS_NAMES)
    vsd = np.asarray(vsd, dtype=float)
    drive = slope * softplus((np.asarray(vsg, dtype=float) - vth + dibl * vsd) / slope)
    return kp * drive**alpha * (1.0 + lam * vsd) * np.tanh(vsd / (VDMIN + kdsat * drive))


def _levenberg_marquardt(residual, start, iterations=200):
    """Least squares by Levenberg-Marquardt with a finite-difference Jacobian."""
    # a trial step far out may overflow; its cost is then not finite and the step is refused
    with np.errstate(over="ignore", invalid="ignore", divide="ignore"):
        return _levenberg_marquardt_steps(residual, start, iterations)


def _levenberg_marquardt_steps(residual, start, iterations):
    x = np.array(start, dtype=float)
    damping = 1e-3
    error = residual(x)
    cost = float(error @ error)
    for _ in range(iterations):
        jacobian = np.empty((error.size, x.size))
        for index in range(x.size):
            step = 1e-6 * max(abs(x[index]), 1e-3)
            shifted = x.copy()
            shifted[index] += step
            jacobian[:, index] = (residual(shifted) - error) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        improved = False
        for _ in range(20):
            trial = x - np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), gradient)
            trial_error = residual(trial)
            trial_cost = float(trial_error @ trial_error)
            if np.isfinite(trial_cost) and trial_cost < cost:
                improved = True
                break
            damping *= 10.0
        if not improved:
            break
        change = abs(cost - trial_cost) / max(cost, 1e-300)
        x, error, cost = trial, trial_error, trial_cost
        damping = max(damping / 10.0, 1e-12)
        if change < 1e-12:
            break
    return x


def pass_region(vsd, current):
    return (current >= FIT_MIN_CURRENT) & (current <= FIT_MAX_CURRENT) & (vsd >= FIT_MIN_VSD) & (vsd <= FIT_MAX_VSD)


def _output_slopes(vsg, vsd, current):
    """Pairs of points at one VSG on sweeps at most SLOPE_STEP apart in VSD, with their measured slope."""
    pairs = []
    levels = np.unique(vsd)
    for lower, upper in zip(levels[:-1], levels[1:]):
        if upper - lower > SLOPE_STEP:
            continue
        low = np.nonzero(vsd == lower)[0]
        high = np.nonzero(vsd == upper)[0]
        for index in low:
            match = high[np.abs(vsg[high] - vsg[index]) < 1e-9]
            if match.size:
                pairs.append((index, match[0]))
    if not pairs:
        return np.zeros(0, dtype=int), np.zeros(0, dtype=int), np.zeros(0)
    low, high = (np.array(column) for column in zip(*pairs))
    return low, high, (current[high] - current[low]) / (vsd[high] - vsd[low])


def fit_pass(vsg, vsd, current):
    """Fit the pass-device law to a DC sweep; returns (params, worst relative error).

    Where two sweeps lie close in VSD, their difference is fitted too: the
    output conductance at the operating point sets the supply rejection,
    and a fit of the current alone can leave it more than 10% off.
    """
    vsg, vsd, current = (np.asarray(values, dtype=float) for values in (vsg, vsd, current))
    if not (vsg.size == vsd.size == current.size) or vsg.size == 0:
        raise MeasurementError("pass sweep: vectors of unequal or zero length")
    inside = pass_region(vsd, current)
    if np.count_nonzero(inside) < 20:
        raise MeasurementError("pass sweep: fewer than 20 points inside the fit region")
    vsg, vsd, current = vsg[inside], vsd[inside], current[inside]
    low, high, slope = _output_slopes(vsg, vsd, current)
    usable = slope > 0
    low, high, slope = low[usable], high[usable], slope[usable]

    # kp, slope and kdsat in the log domain, so that they stay positive
    def unpack(x):
        return dict(zip(PASS_NAMES, (np.exp(x[0]), x[1], np.exp(x[2]), x[3], x[4], x[5], np.exp(x[6]))))

    def current_error(x):
        return pass_current(unpack(x), vsg, vsd) / current - 1.0

    def residual(x):
        model = pass_current(unpack(x), vsg, vsd)
        model_slope = (model[high] - model[low]) / (vsd[high] - vsd[low])
        return np.concatenate([model / current - 1.0, SLOPE_WEIGHT * (model_slope / slope - 1.0)])

    best = None
    for vth in (0.3, 0.45, 0.6, 0.75):
        for kdsat in (0.05, 0.3, 1.0):
            x = _levenberg_marquardt(residual, [np.log(0.02), vth, np.log(0.07), 1.8, 0.1, 0.0, np.log(kdsat)])
            cost = float(np.sum(residual(x) ** 2))
            if best is None or cost < best[1]:
                best = (x, cost)
    params = {name: float(value) for name, value in unpack(best[0]).items()}
    return params, float(np.max(np.abs(current_error(best[0]))))


def pass_gate_source(params, current, vsd, lowest=0.0, highest=2.0):
    """VSG at which the pass-device law carries the given current, by bisection."""
    if not pass_current(params, lowest, vsd) < current < pass_current(params, highest, vsd):
        raise MeasurementError(f"pass law: {current:.3g} A lies outside VSG {lowest} to {highest} V")
    for _ in range(60):
        middle = 0.5 * (lowest + highest)
        if pass_current(params, middle, vsd) < current:
            lowest = middle
        else:
            highest = middle
    return 0.5 * (lowest + highest)


# ------------------------------------------------------------------------------
# Load-adaptive bias
# ------------------------------------------------------------------------------

BIAS_NAMES = ("bfloor", "ibknee", "bsharp")


def _knee(ratio, sharpness):
    ratio = np.maximum(np.asarray(ratio, dtype=float), 0.0)
    return ratio / (1.0 + ratio**sharpness) ** (1.0 / sharpness)


def bias_share(params, current):
    """The amplifier's bias at a replica current as a share of its value at ibfit; the model's own law."""
    floor, knee, sharpness, fit = (params[name] for name in BIAS_NAMES + ("ibfit",))
    def level(value):
        return floor + (1.0 - floor) * _knee(np.asarray(value, dtype=float) / knee, sharpness)
    return level(current) / level(fit)


def fit_bias_law(current, swing, fit_current):
    """Fit the adaptive bias to the amplifier's output swing over the pass current; returns (params, worst error).

    The swing is read with the gate and the output held, so it follows the
    tail at each held gate. The law is a floor plus a share that rises in
    proportion to the current and saturates at a knee of fitted sharpness,
    normalised at fit_current, the pass current of the model's fit point.
    """
    current, swing = (np.asarray(values, dtype=float) for values in (current, swing))
    if current.size != swing.size or current.size < 5:
        raise MeasurementError("bias law: fewer than five points, or unequal vectors")
    if np.any(current <= 0) or np.any(swing <= 0):
        raise MeasurementError("bias law: a current or a swing is not positive")
    if not current.min() < fit_current < current.max():
        raise MeasurementError(f"bias law: the fit point {fit_current:.3g} A lies outside the sweep")

    # floor as a logistic share, knee and sharpness in the log domain
    def unpack(x):
        return {"bfloor": 1.0 / (1.0 + np.exp(-x[0])), "ibknee": np.exp(x[1]), "bsharp": np.exp(x[2]),
                "ibfit": fit_current}

    def residual(x):
        params = unpack(x)
        return np.exp(x[3]) * bias_share(params, current) / swing - 1.0

    best = None
    with np.errstate(over="ignore", invalid="ignore"):
        for floor in (-3.0, -1.0, 1.0, 4.0):
            for knee in (0.2e-3, 1e-3, 3e-3):
                start = [floor, np.log(knee), np.log(2.0), np.log(float(np.interp(fit_current, current, swing)))]
                x = _levenberg_marquardt(residual, start)
                cost = float(np.sum(residual(x) ** 2))
                if np.isfinite(cost) and (best is None or cost < best[1]):
                    best = (x, cost)
    if best is None:
        raise MeasurementError("bias law: no fit converged")
    params = {name: float(value) for name, value in unpack(best[0]).items()}
    return params, float(np.max(np.abs(residual(best[0]))))


def quiescent_law(params, currents, quiescent):
    """Quiescent current at the fit point and its adaptive part, from two loads' pass currents.

    Returns iq, the input current less load and divider at a bias share of
    1, and iqa, its change per unit of share. Where the two shares hardly
    differ the bias is fixed, and iqa is zero.
    """
    (low, high), (iq_low, iq_high) = currents, quiescent
    share_low, share_high = (float(bias_share(params, value)) for value in (low, high))
    if abs(share_high - share_low) < 0.02:
        return {"iq": float(iq_high), "iqa": 0.0}
    adaptive = (iq_high - iq_low) / (share_high - share_low)
    return {"iq": float(iq_high + adaptive * (1.0 - share_high)), "iqa": float(adaptive)}


# ------------------------------------------------------------------------------
# Gate capacitance
# ------------------------------------------------------------------------------

def fit_pass_gate(runs, lowest=1e5, highest=1e7):
    """Gate-source and gate-drain capacitance of the pass device as wired, from AC runs.

    Each run holds frequency, pgate, vin, vout and iout (the current into the
    pass gate). Returns (cgs, cgd) in F.
    """
    rows, right = [], []
    for run in runs:
        frequency = np.asarray(run["frequency"], dtype=float)
        inside = (frequency >= lowest) & (frequency <= highest)
        s = 2j * np.pi * frequency[inside]
        pgate, vin, vout, current = (np.asarray(run[name], dtype=complex)[inside]
                                     for name in ("pgate", "vin", "vout", "iout"))
        weight = 1.0 / np.maximum(np.abs(current), 1e-300)
        rows.append(np.column_stack([s * (pgate - vin), s * (pgate - vout)]) * weight[:, None])
        right.append(current * weight)
    if not rows or sum(row.shape[0] for row in rows) < 4:
        raise MeasurementError("pass gate: too few points")
    matrix, right = np.vstack(rows), np.concatenate(right)
    (cgs, cgd), *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                     np.concatenate([right.real, right.imag]), rcond=None)
    if not (np.isfinite(cgs) and np.isfinite(cgd)) or cgs <= 0 or cgd < 0:
        raise MeasurementError(f"pass gate: unphysical capacitances (cgs {cgs:.3g} F, cgd {cgd:.3g} F)")
    return float(cgs), float(cgd)


def fit_gate_capacitance(params, vsg, capacitance):
    """Gate capacitance to VIN as cg0 plus cg1 switched in with the channel, both at or above zero."""
    vsg, capacitance = np.asarray(vsg, dtype=float), np.asarray(capacitance, dtype=float)
    if vsg.size < 2 or vsg.size != capacitance.size:
        raise MeasurementError("gate capacitance: too few points")
    if not (np.all(np.isfinite(capacitance)) and np.all(capacitance > 0)):
        raise MeasurementError("gate capacitance: a value is not positive")
    shape = 1.0 / (1.0 + np.exp(-np.clip((vsg - params["vth"]) / params["slope"], -60, 60)))
    matrix = np.column_stack([np.ones_like(vsg), shape]) / capacitance[:, None]
    scale = 1e-12
    cg0, cg1 = nonnegative_least_squares(matrix * scale, np.ones_like(vsg)) * scale
    if cg0 + cg1 <= 0:
        raise MeasurementError("gate capacitance: no fit")
    return {"cg0": float(cg0), "cg1": float(cg1)}


# ------------------------------------------------------------------------------
# Amplifier
# ------------------------------------------------------------------------------

def nonnegative_least_squares(matrix, right, signed=()):
    """Least squares with every coefficient not in signed kept at zero or above (Lawson and Hanson)."""
    count = matrix.shape[1]
    signed = set(signed)
    passive = set(signed)

    def solve(columns):
        solution = np.zeros(count)
        if columns:
            ordered = sorted(columns)
            solution[ordered] = np.linalg.lstsq(matrix[:, ordered], right, rcond=None)[0]
        return solution

    solution = solve(passive)
    for _ in range(3 * count):
        gradient = matrix.T @ (right - matrix @ solution)
        candidates = [index for index in range(count)
                      if index not in passive and gradient[index] > 1e-12 * np.max(np.abs(gradient))]
        if not candidates:
            break
        passive.add(max(candidates, key=lambda index: gradient[index]))
        for _ in range(count):
            trial = solve(passive)
            negative = [index for index in passive if index not in signed and trial[index] <= 0]
            if not negative:
                solution = trial
                break
            step = min(solution[index] / (solution[index] - trial[index]) for index in negative)
            solution = solution + step * (trial - solution)
            passive = {index for index in passive if index in signed or solution[index] > 0}
    return solution


def _node_fit(blocks, names, signed=()):
    """Fit one node's current balance over several runs; returns (values by name, relative residual).

    blocks holds (columns, right side) per run, complex over frequency. Each
    row is scaled to unit length so that every frequency and run weighs alike.
    """
    matrix = np.vstack([np.column_stack(columns) for columns, _ in blocks])
    right = np.concatenate([np.asarray(side, dtype=complex) for _, side in blocks])
    if not (np.all(np.isfinite(matrix)) and np.all(np.isfinite(right))):
        raise MeasurementError("amplifier fit: a value is not finite")
    norms = np.linalg.norm(np.column_stack([matrix, right]), axis=1)
    keep = norms > 0
    if np.count_nonzero(keep) < 2 * len(names):
        raise MeasurementError("amplifier fit: too few rows with a signal")
    matrix, right = matrix[keep] / norms[keep, None], right[keep] / norms[keep]
    scale = np.linalg.norm(matrix, axis=0)
    scale[scale == 0] = 1.0
    real_matrix = np.vstack([(matrix / scale).real, (matrix / scale).imag])
    real_right = np.concatenate([right.real, right.imag])
    solution = nonnegative_least_squares(real_matrix, real_right, [names.index(name) for name in signed]) / scale
    residual = float(np.linalg.norm(matrix @ solution - right) / max(np.linalg.norm(right), 1e-300))
    return dict(zip(names, (float(value) for value in solution))), residual


def _run_vectors(run):
    frequency = np.asarray(run["frequency"], dtype=float)
    values = {name: np.asarray(run[name], dtype=complex)
              for name in ("fb", "f1", "f2", "mirror", "gate", "vin", "vout", "ncasl", "pbias", "sinkb", "iout")}
    zero = np.zeros(frequency.size, dtype=complex)
    values["igate"] = np.asarray(run.get("igate", zero), dtype=complex)
    values["ifold"] = np.asarray(run.get("ifold", zero), dtype=complex)
    values["s"] = 2j * np.pi * frequency
    values["frequency"] = frequency
    return values


def _band(run, lowest, highest):
    inside = (run["frequency"] >= lowest) & (run["frequency"] <= highest)
    return {name: value[inside] if isinstance(value, np.ndarray) else value for name, value in run.items()}


def _below(run, frequency):
    return _band(run, 0.0, frequency)


FOLD_NAMES = ("gm1", "gfold", "gmn", "gcd", "gtail", "gsink", "cf", "cc", "cff", "ccd")
GATE_NAMES = ("gload", "gvi", "ggg", "gmc")
GATE_CAP_NAMES = ("cgv", "cgg", "cgo")
CONDUCTANCE_SPAN = 1e4       # Hz, below which the node capacitances carry a negligible current
CAPACITANCE_BAND = (1e6, 3e7)  # Hz, where the held gate's capacitive current stands out
SUPPLY_BAND = (3e5, 3e6)       # Hz, about the 1 MHz of the rejection rows


def held_gate_current(params, run):
    """Current the model's amplifier sends out of a gate held at the run's gate voltage."""
    p, s = params, run["s"]
    conductance = p["gmc"] + p["gf"] + p["gcd"]
    bias = p["gtail"] * (run["vin"] - run["pbias"]) - p["gsink"] * run["sinkb"]
    fold = -(p["gm1"] * run["fb"] + p["gmn"] * run["ncasl"] + (p["gcd"] + s * p["ccd"]) * run["gate"]
             + bias + s * (p["cc"] * run["vout"] + p["cff"] * run["vin"]) + run["ifold"])
    f2 = fold / -(conductance + s * (p["cc"] + p["cff"] + p["cf"] + p["ccd"]))

    # f1 and mirror together
    matrix = np.zeros((s.size, 2, 2), dtype=complex)
    matrix[:, 0, 0] = -(conductance + s * (p["cf"] + p["ccd"]))
    matrix[:, 0, 1] = p["gcd"] + s * p["ccd"]
    matrix[:, 1, 0] = p["gmc"] + p["gcd"] + s * p["ccd"]
    matrix[:, 1, 1] = -(p["gload"] + p["gcd"] + s * (p["cm"] + p["cmg"] + p["ccd"]))
    right = np.column_stack([p["gm1"] * run["fb"] - p["gmn"] * run["ncasl"] - bias,
                             -((p["gload"] + s * p["cm"]) * run["vin"] - p["gmn"] * run["ncasl"])])
    _, mirror = np.linalg.solve(matrix, right[..., None])[..., 0].T

    gate = run["gate"]
    return (p["gload"] * (run["vin"] - mirror) + p["gmc"] * f2 - p["gmn"] * run["ncasl"] - p["gcd"] * (gate - f2)
            + p["gvi"] * run["vin"] - p["ggg"] * gate + s * (p["cgv"] * (run["vin"] - gate) - p["cgg"] * gate
                                                             + p["cgo"] * (run["vout"] - gate) - p["ccd"] * (gate - f2))
            + run["igate"])


def fit_amplifier(runs):
    """Fit the amplifier's small-signal parameters to AC runs; returns (params, relative residual).

    Each run holds complex node voltages over frequency: fb, the folding
    nodes f1 and f2, mirror, gate (the amplifier's output), vin, vout (the
    node Cc returns to), ncasl and the bias gates pbias and sinkb, whose
    ripple moves the tail and sink currents, with iout, the current the amplifier sends
    out of its output, and where a run has them the currents injected into
    the gate (igate) and into f2 (ifold), held, true where the gate was held
    by a source, and output_held, true in the one run that also held VOUT
    while VIN moved. A current into f2 with the gate held separates the
    cascode's share of the node's conductance from the sink's, which the
    voltage runs alone cannot see. The held runs without it, the one with
    VOUT held among them, give the gate's and the mirror's capacitances,
    which in the free runs hide under far larger currents.
    """
    if not runs:
        raise MeasurementError("amplifier fit: no AC runs")
    held = [bool(run.get("held", False)) for run in runs]
    quiet = [bool(run.get("output_held", False)) for run in runs]
    runs = [_run_vectors(run) for run in runs]
    if not any(np.any(run["ifold"] != 0) for run in runs):
        raise MeasurementError("amplifier fit: no run injects into the folding node")
    if not any(np.any(run["igate"] != 0) for run in runs):
        raise MeasurementError("amplifier fit: no run injects into the gate")
    stepped = [run for run, fixed, still in zip(runs, held, quiet)
               if fixed and not still and not np.any(run["ifold"] != 0)]
    if not stepped:
        raise MeasurementError("amplifier fit: no run with the gate held and no folding-node current")
    supply = [run for run, still in zip(runs, quiet) if still]
    if len(supply) != 1:
        raise MeasurementError("amplifier fit: expected one run with the gate and the output held")

    # f2: pair, cascode and sink, Cc, feed-forward, the cascode's drain
    fold, fold_residual = _node_fit(
        [([run["fb"], -run["f2"], run["ncasl"], run["gate"], run["vin"] - run["pbias"], -run["sinkb"],
           -run["s"] * run["f2"],
           run["s"] * (run["vout"] - run["f2"]), run["s"] * (run["vin"] - run["f2"]),
           run["s"] * (run["gate"] - run["f2"])], -run["ifold"]) for run in runs],
        FOLD_NAMES)

    # gate, conductances: the cascode's share of f2, the mirror's copy, the
    # load's output conductance and its current with VIN
    def known_gate_current(run):
        return (run["iout"] - run["igate"] + fold["gmn"] * run["ncasl"] + fold["gcd"] * (run["gate"] - run["f2"])
                + run["s"] * fold["ccd"] * (run["gate"] - run["f2"]))

    low = [_below(run, CONDUCTANCE_SPAN) for run in runs]
    gate, gate_residual = _node_fit(
        [([run["vin"] - run["mirror"], run["vin"], -run["gate"], run["f2"]], known_gate_current(run)) for run in low],
        GATE_NAMES, signed=("gvi",))

    # gate, capacitances. The two conductance columns take up what the
    # conductances above leave in phase and are not kept. The run with VOUT
    # held too is taken as well, because it sees cgv alone. Without it, cgo
    # parts from cgv and cgg only as far as VOUT's share of the other two
    # held runs changes over the band, and not at all where it is flat.
    def left_over(run):
        return known_gate_current(run) - (gate["gload"] * (run["vin"] - run["mirror"]) + gate["gvi"] * run["vin"]
                                          - gate["ggg"] * run["gate"] + gate["gmc"] * run["f2"])

    band = [run for run in (_band(run, *CAPACITANCE_BAND) for run in stepped + supply) if run["s"].size]
    caps, _ = _node_fit([([run["s"] * (run["vin"] - run["gate"]), -run["s"] * run["gate"],
                           run["s"] * (run["vout"] - run["gate"]), run["vin"] - run["gate"], -run["gate"]],
                          left_over(run)) for run in band],
                        GATE_CAP_NAMES + ("in_phase_vin", "in_phase_gate"), signed=("in_phase_vin", "in_phase_gate"))

    # mirror: its capacitances to VIN and gnd, from the same held runs
    def mirror_current(run):
        return -(gate["gload"] * (run["vin"] - run["mirror"]) + gate["gmc"] * run["f1"] - fold["gmn"] * run["ncasl"]
                 - (fold["gcd"] + run["s"] * fold["ccd"]) * (run["mirror"] - run["f1"]))

    mirror, _ = _node_fit([([run["s"] * (run["vin"] - run["mirror"]), -run["s"] * run["mirror"],
                             run["vin"] - run["mirror"]], mirror_current(run)) for run in band],
                          ("cm", "cmg", "in_phase"), signed=("in_phase",))
    del mirror["in_phase"]

    # VIN's own coupling into the load: the current a held gate takes with
    # the output held too, against the model's, about the rejection rows'
    # frequency. The folding-node balance sees how much capacitance f2 has
    # but hardly how it divides between VIN (cff) and gnd (cf), which sets
    # how much input ripple reaches the gate. That share is taken here with
    # gvi.
    partial = {**{name: fold[name] for name in FOLD_NAMES}, **gate, **{name: caps[name] for name in GATE_CAP_NAMES},
               **mirror, "gf": fold["gfold"] - gate["gmc"] - fold["gcd"], "gvi": 0.0}
    run = _band(supply[0], *SUPPLY_BAND)
    if run["s"].size < 3:
        raise MeasurementError("amplifier fit: the held run has too few points near the rejection rows")
    base = held_gate_current(partial, run)
    shift = 1e-13
    moved = held_gate_current({**partial, "cff": partial["cff"] + shift, "cf": partial["cf"] - shift}, run) - base
    weight = 1.0 / np.abs(run["iout"])
    matrix = np.column_stack([moved / shift, run["vin"]]) * weight[:, None]
    missing = (run["iout"] - base) * weight
    (share, gvi), *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                       np.concatenate([missing.real, missing.imag]), rcond=None)
    share = min(max(share, -fold["cff"]), fold["cf"])
    fold["cff"] += share
    fold["cf"] -= share
    gate["gvi"] = float(gvi)

    # The sink's share is the node's conductance less the cascode's, a
    # difference of two numbers a few hundred times larger. A small negative
    # result lies within the fit's error.
    gf = fold["gfold"] - gate["gmc"] - fold["gcd"]
    if gf < -0.01 * fold["gfold"]:
        raise MeasurementError(f"amplifier fit: the cascode takes more than the folding node's conductance "
                               f"({gate['gmc']:.3g} S of {fold['gfold']:.3g} S)")
    params = {name: fold[name] for name in FOLD_NAMES if name != "gfold"}
    params.update(gate)
    params.update({name: caps[name] for name in GATE_CAP_NAMES})
    params.update(mirror)
    params["gf"] = max(gf, 0.0)
    for name in ("gm1", "gmc", "gmn", "cc", "gload"):
        if params[name] <= 0:
            raise MeasurementError(f"amplifier fit: {name} is not positive")
    return params, max(fold_residual, gate_residual)


def fit_follower(frequency, ratio, conductance=10e-6):
    """First-order fit of a node that follows VIN: ratio = (gnv + s cnv) / (gnv + gng + s (cnv + cng)).

    The node's total conductance is not seen in a ratio, so it is set to
    conductance. Returns gnv, gng, cnv and cng.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    ratio = np.asarray(ratio, dtype=complex)
    if s.size < 3 or s.size != ratio.size:
        raise MeasurementError("follower fit: too few points")
    # ratio * (1 + s c) = a + s b, with conductances in units of the total
    matrix = np.column_stack([np.ones_like(s), s * 1e-6, -s * ratio * 1e-6])
    weight = 1.0 / np.maximum(np.abs(ratio), 1e-3)
    (share, across, total), *_ = np.linalg.lstsq(
        np.vstack([(matrix * weight[:, None]).real, (matrix * weight[:, None]).imag]),
        np.concatenate([(ratio * weight).real, (ratio * weight).imag]), rcond=None)
    share = min(max(share, 0.0), 1.0)
    across, total = max(across, 0.0) * 1e-6, max(total, 0.0) * 1e-6
    return {"gnv": share * conductance, "gng": (1.0 - share) * conductance,
            "cnv": across * conductance, "cng": max(total - across, 0.0) * conductance}


def fit_lag(frequency, ratio):
    """First-order lag of a node driven from another: ratio = gain / (1 + s tau).

    Returns (gain, tau). A gain of either sign is kept; a negative time
    constant is not physical and fails the fit.
    """
    ratio = np.asarray(ratio, dtype=complex)
    (gain,), tau = fit_lag_inputs(frequency, ratio, [np.ones(ratio.size)])
    return gain, tau


def fit_lag_inputs(frequency, node, inputs):
    """First-order lag of a node driven from several inputs: node = sum(gain_k input_k) / (1 + s tau).

    Returns (gains, tau), with gains of either sign; a negative time
    constant is not physical and fails the fit.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    node = np.asarray(node, dtype=complex)
    inputs = [np.asarray(values, dtype=complex) for values in inputs]
    if s.size < 2 + len(inputs) or any(values.size != s.size for values in [node] + inputs) \
            or not all(np.all(np.isfinite(values)) for values in [node] + inputs):
        raise MeasurementError("lag fit: too few or non-finite points")
    if np.min(np.abs(node)) <= 0:
        raise MeasurementError("lag fit: the driven node does not move")

    # sum(gain_k input_k) - s tau node = node, each row relative to the node
    # and, from the second pass on, to the last pass's 1 + s tau, so that the
    # error weighed is the relative one at every frequency
    scale = 1.0 / np.max(np.abs(s))
    tau = 0.0
    for _ in range(5):
        weight = 1.0 / np.abs(node * (1 + s * tau))
        matrix = np.column_stack(inputs + [-s * scale * node]) * weight[:, None]
        right = node * weight
        solution, *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                       np.concatenate([right.real, right.imag]), rcond=None)
        gains, tau = solution[:-1], solution[-1] * scale
    error = np.abs(sum(gain * values for gain, values in zip(gains, inputs)) / (1 + s * tau) / node - 1)
    if tau < 0 or not np.all(np.isfinite(gains)) or np.max(error) > 0.5:
        shown = ", ".join(f"{gain:.3g}" for gain in gains)
        raise MeasurementError(f"lag fit: no first-order lag fits (gain {shown}, tau {tau:.3g} s, "
                               f"worst error {np.max(error):.0%})")
    return [float(gain) for gain in gains], float(tau)


def fit_cascode_bias(runs, conductance=10e-6):
    """The NMOS cascode gate bias ncasl from held AC runs: its replica's feed from pbias and its capacitances.

    Each run holds frequency and complex vin, pbias, ncasl, gate and mirror.
    ncasl is fed gnp times the PMOS sources' drive (VIN less pbias) and
    carries conductance to gnd, cng to gnd, and the cascodes' overlap to the
    gate (cgn) and the mirror (cmn), through which the gate swing reaches it.
    The ratio alone cannot see the node's conductance, so it is set.
    """
    blocks = []
    for run in runs:
        s = 2j * np.pi * np.asarray(run["frequency"], dtype=float)
        vin, pbias, ncasl, gate, mirror = (np.asarray(run[name], dtype=complex)
                                           for name in ("vin", "pbias", "ncasl", "gate", "mirror"))
        blocks.append(([vin - pbias, -s * ncasl, s * (gate - ncasl), s * (mirror - ncasl)], conductance * ncasl))
    if not blocks:
        raise MeasurementError("cascode bias fit: no runs")
    values, residual = _node_fit(blocks, ("gnp", "cng", "cgn", "cmn"), signed=("gnp",))
    if residual > 0.3:
        raise MeasurementError(f"cascode bias fit: the node balance leaves {residual:.0%} unexplained")
    return {**values, "gng": conductance, "gnv": 0.0, "cnv": 0.0}


def node_capacitance(frequency, held_admittance, loop, lowest=1e4, highest=1e6):
    """Capacitance of the gate node with the loop broken, from a held-gate run and the loop gain there.

    held_admittance is the current out of the held gate per volt of it,
    which carries the node's own admittance times one plus the loop gain.
    Returns the median over the band, in F.
    """
    frequency = np.asarray(frequency, dtype=float)
    inside = (frequency >= lowest) & (frequency <= highest)
    if np.count_nonzero(inside) < 3:
        raise MeasurementError("node capacitance: too few points in the band")
    own = np.asarray(held_admittance, dtype=complex)[inside] / (1.0 + np.asarray(loop, dtype=complex)[inside])
    capacitance = -own.imag / (2 * np.pi * frequency[inside])
    if not np.all(np.isfinite(capacitance)) or np.median(capacitance) <= 0:
        raise MeasurementError("node capacitance: not a capacitance")
    return float(np.median(capacitance))


# ------------------------------------------------------------------------------
# Model card
# ------------------------------------------------------------------------------

def model_card(params, name="talvo_model"):
    """An ngspice .model line for the compiled Verilog-A module."""
    if not params:
        raise MeasurementError("model card: no parameters")
    fields = " ".join(f"{key}={value:.6g}" for key, value in sorted(params.items()))
    return f".model {name} talvo_ldo {fields}"
