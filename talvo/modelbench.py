# =============================================================================
# modelbench.py : fit of the behavioural model and its agreement figures
# =============================================================================

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from talvo import model
from talvo.loop import loop_gain, margins
from talvo.steps import BASELINE_LEAD, RESPONSE_SPAN
from talvo.transient import edge_starts, undershoot
from talvo.waveform import MeasurementError, read_table

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
OSDI = Path("build/model/talvo_ldo.osdi")
PDK_OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")

# The load step and the rejection rows are specified at 1.8 V input, so every
# deck here runs at 1.8 V whatever the corner's supply.
INPUT_V = 1.8
PRELOAD = 0.5e-3           # A, before the load step
DRAIN_VOLTAGES = (1.3, 1.25, 1.21, 1.2, 1.19, 1.1, 1.0, 0.9)
DIVIDER_DRAIN_V = 1.2      # V, the sweep that gives the divider
BOLTZMANN_OVER_Q = 8.617e-5
REJECTION_HZ = 1e6
# pass currents at which the adaptive bias is read, from below the divider's
# current to above the full load
BIAS_CURRENTS = (10e-6, 25e-6, 45e-6, 80e-6, 150e-6, 250e-6, 400e-6, 600e-6, 1e-3, 1.6e-3, 2.5e-3, 4e-3, 5.5e-3)
OUTPUT_V = 1.2               # V, the held output of the bias-law runs
REPLICA_VSD = INPUT_V - OUTPUT_V

AMP_VECTORS = ["v(vin)", "v(vcc)", "v(fb)", "v(x)", "v(y)", "i(vt)", "i(vhold)", "v(xea.f1)", "v(xea.f2)",
               "v(xea.mirror)", "v(xea.ncasl)", "v(pbias)", "v(xea.sinkb)"]
AMP_RUNS = ("vt", "it", "vcc", "vin", "if2", "gateh", "vinh", "vinq", "vt_0ma", "it_0ma", "vin_0ma")
NO_LOAD_RUNS = ("vt_0ma", "it_0ma", "vin_0ma")
HELD_RUNS = ("if2", "gateh", "vinh", "vinq")
REGULATION_TOLERANCE = 5e-3   # V on fb, at both operating points of the amplifier runs
BIAS_BAND = (1e5, 3e6)        # Hz, where the bias gates' ripple is fitted
FOLLOWER_CONDUCTANCE = 10e-6  # S, each bias node's own conductance, unseen in a ratio


# ------------------------------------------------------------------------------
# Decks and runs
# ------------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasurementError(f"{', '.join(missing)} not set; run this bench through signoff")
    folder, header, netlist = (Path(os.environ[name]).resolve() for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise MeasurementError(f"{path}: no such file")
    return folder, header, netlist


def write_spiceinit(folder):
    osdi = (ROOT / OSDI).resolve()
    if not osdi.is_file():
        raise MeasurementError(f"{OSDI} is not built; run make model")
    pdk = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    # the signoff configuration's own transient fallback for the operating point
    lines = ["set num_threads=1", "set ng_nomodcheck", "optran 1 1 1 50n 20u 0"]
    for name in PDK_OSDI:
        path = pdk / f"{name}.osdi"
        if not path.is_file():
            raise MeasurementError(f"{path}: no such file; is PDK_ROOT set?")
        lines.append(f"osdi {path}")
    lines.append(f"osdi {osdi}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def render(folder, template, fields, name=None):
    text = (DECKS / template).read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z]+@", text)
    if left:
        raise MeasurementError(f"{template}: {left[0]} not filled in")
    deck = folder / (name or template)
    deck.write_text(text)
    return deck


def simulate(folder, deck, outputs=()):
    """Run one deck in its folder and check that it wrote each of outputs."""
    # old waveforms would pass for new ones if a write failed
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    log = deck.with_suffix(".log")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise MeasurementError("ngspice is not installed") from None
    log.write_text(result.stdout + result.stderr)
    bad = [line for line in (result.stdout + result.stderr).splitlines()
           if re.search(r"^Error|simulation\(s\) aborted|Timestep too small|no such vector", line, re.IGNORECASE)]
    if result.returncode != 0 or bad:
        reason = bad[0].strip() if bad else f"exit status {result.returncode}"
        raise MeasurementError(f"{deck.name}: {reason}; see {log}")
    missing = [name for name in outputs if not (folder / name).is_file()]
    if missing:
        raise MeasurementError(f"{deck.name} wrote no {missing[0]}; see {log}")
    return result.stdout


def echoed(text, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.MULTILINE)
    if len(found) != 1:
        raise MeasurementError(f"{name} was not printed exactly once")
    try:
        return float(found[0])
    except ValueError:
        raise MeasurementError(f"{name} = {found[0]} is not a number") from None


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def pass_sweeps():
    lines = []
    for index, drain in enumerate(DRAIN_VOLTAGES):
        lines += [f"alter vdrain dc = {drain}",
                  "dc vgate 0.6 1.45 0.01",
                  f"wrdata pass_{index}.txt i(vsupply) i(vdrain) v(fb)"]
    return "\n".join(lines)


def law_gates(pass_params):
    """Held gate voltages of the bias-law runs, one for each of BIAS_CURRENTS through the fitted pass device."""
    return [INPUT_V - model.pass_gate_source(pass_params, current, REPLICA_VSD) for current in BIAS_CURRENTS]


def law_sweeps(gates):
    lines = []
    for index, gate in enumerate(gates):
        lines += [f"alter vhold dc = {gate:.6f}",
                  "dc vrefsrc 0.3 0.9 0.02",
                  f"wrdata amp_law_{index}.txt i(vhold)"]
    return "\n".join(lines)


def fit_bias(folder, pass_params, gates, fit_gate):
    """The amplifier's adaptive bias over the pass current, from its held-gate swings; returns (params, worst error)."""
    currents, swings = [], []
    for index, gate in enumerate(gates):
        table = read_table(folder / f"amp_law_{index}.txt", ["i(vhold)"])
        currents.append(float(model.pass_current(pass_params, INPUT_V - gate, REPLICA_VSD)))
        swings.append(float(np.max(table["i(vhold)"]) - np.min(table["i(vhold)"])))
    fit_current = float(model.pass_current(pass_params, INPUT_V - fit_gate, REPLICA_VSD))
    params, error = model.fit_bias_law(currents, swings, fit_current)
    params["vsdrep"] = REPLICA_VSD
    return params, error


def fit_pass_device(folder):
    vsg, vsd, current = [], [], []
    for index, drain in enumerate(DRAIN_VOLTAGES):
        table = read_table(folder / f"pass_{index}.txt", ["i(vsupply)", "i(vdrain)", "v(fb)"])
        vsg.append(INPUT_V - table["scale"])
        vsd.append(np.full(table["scale"].size, INPUT_V - drain))
        current.append(-table["i(vsupply)"])
        if drain == DIVIDER_DRAIN_V:
            # the divider from the point with the pass device almost off
            off = int(np.argmax(table["scale"]))
            divider = -table["i(vsupply)"][off] - table["i(vdrain)"][off]
            if divider <= 0:
                raise MeasurementError("pass sweep: no divider current")
            total = drain / divider
            share = table["v(fb)"][off] / drain
    params, worst = model.fit_pass(np.concatenate(vsg), np.concatenate(vsd), np.concatenate(current))
    params.update({"rtop": total * (1 - share), "rbot": total * share})
    return params, worst


def write_nodeset(folder):
    """Node guesses for amp.sp from the operating point that amp_op.sp wrote."""
    path = folder / "amp_op.raw"
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        names = [line.split()[1] for line in lines[lines.index("Variables:") + 1:][:count]]
        start = lines.index("Values:") + 1
        values = [float(line.split()[-1]) for line in lines[start:start + count]]
    except (StopIteration, ValueError, IndexError):
        raise MeasurementError(f"{path}: not an ngspice ASCII raw file") from None
    if len(values) != count or not all(np.isfinite(values)):
        raise MeasurementError(f"{path}: {len(values)} values for {count} vectors")
    # device-internal nodes carry a '#' and take no guess
    guesses = [f".nodeset {name}={value:.9g}" for name, value in zip(names, values)
               if name.startswith("v(") and "#" not in name]
    if not guesses:
        raise MeasurementError(f"{path}: no node voltages")
    (folder / "amp_nodeset.sp").write_text("\n".join(guesses) + "\n")


def amplifier_runs(folder):
    runs = []
    for name in AMP_RUNS:
        table = read_table(folder / f"amp_{name}.txt", AMP_VECTORS)
        ones = np.ones(table["scale"].size)
        runs.append({"frequency": table["scale"], "fb": table["v(fb)"], "f1": table["v(xea.f1)"],
                     "f2": table["v(xea.f2)"], "mirror": table["v(xea.mirror)"], "gate": table["v(x)"],
                     "vin": table["v(vin)"], "vout": table["v(vcc)"], "ncasl": table["v(xea.ncasl)"],
                     "pbias": table["v(pbias)"], "sinkb": table["v(xea.sinkb)"],
                     "iout": table["i(vhold)"] - table["i(vt)"], "pgate": table["v(y)"],
                     "igate": ones * (name == "it"), "ifold": ones * (name == "if2"), "held": name in HELD_RUNS, "output_held": name == "vinq"})
    return dict(zip(AMP_RUNS, runs))


def bias_ripple(run, stepped):
    """The bias gates' response to VIN, with the gate and the output held, and to the held gate's step.

    The PMOS sources' drive (VIN less pbias) is a lead-lag, which the bias
    cell holds small at low frequency and its decoupling lets rise toward
    1 MHz. sinkb lags behind that drive through its diode, and ncasl also
    takes the gate's swing through the cascodes.
    """
    inside = (run["frequency"] >= BIAS_BAND[0]) & (run["frequency"] <= BIAS_BAND[1])
    frequency = run["frequency"][inside]
    drive = (run["vin"] - run["pbias"])[inside]
    follower = model.fit_follower(frequency, drive / run["vin"][inside], FOLLOWER_CONDUCTANCE)
    params = {"gpg": follower["gnv"], "gpv": follower["gng"], "cpg": follower["cnv"], "cpv": follower["cng"]}

    # sinkb also takes the replica's current, which moves with the pass
    # device's VSG, here the input ripple under the held gate
    conductance = FOLLOWER_CONDUCTANCE
    replica = (run["vin"] - run["gate"])[inside]
    (gain, replica_gain), tau = model.fit_lag_inputs(frequency, run["sinkb"][inside], [drive, replica])
    params.update({"gsp": gain * conductance, "gsr": replica_gain * conductance, "gsd": conductance,
                   "csb": tau * conductance})
    bands = [{name: value[(item["frequency"] >= BIAS_BAND[0]) & (item["frequency"] <= BIAS_BAND[1])]
              if isinstance(value, np.ndarray) else value for name, value in item.items()} for item in (run, stepped)]
    params.update(model.fit_cascode_bias(bands, conductance))
    return params


def check_regulation(output):
    for name in ("fit_fb_v", "fit_fb_0ma_v"):
        error = echoed(output, name) - echoed(output, "fit_vref_v")
        if abs(error) > REGULATION_TOLERANCE:
            raise MeasurementError(f"amplifier runs: fb is {1e3 * error:.1f} mV off VREF at {name}; "
                                   "the operating point is not the regulating one")


def fit_amplifier_block(folder, output, pass_params, temperature):
    runs = amplifier_runs(folder)
    params, residual = model.fit_amplifier([run for name, run in runs.items() if name not in NO_LOAD_RUNS])
    params.update(bias_ripple(runs["vinq"], runs["gateh"]))

    # output current swing with the gate held, over the reference
    table = read_table(folder / "amp_slew.txt", ["i(vhold)"])
    swing = float(np.max(table["i(vhold)"]) - np.min(table["i(vhold)"]))
    if swing <= 0:
        raise MeasurementError("amplifier: the held gate draws no current swing")
    params["itail"] = swing / 4
    params["icas"] = params["gmc"] * BOLTZMANN_OVER_Q * (temperature + 273.15)

    # The pass gate as the loop sees it, at 5 mA and at no load. The device
    # model's own gate charge leaves out the overlap and wiring, a quarter
    # of the gate, and the gate-drain part of it reaches the gate on every
    # output dip.
    loads = {"5ma": ("vt", "it", "vin"), "0ma": ("vt_0ma", "it_0ma", "vin_0ma")}
    points = {load: model.fit_pass_gate([runs[name] for name in names]) for load, names in loads.items()}
    vsg = [INPUT_V - echoed(output, name) for name in ("fit_gate_0ma_v", "fit_gate_v")]
    params.update(model.fit_gate_capacitance(pass_params, vsg, [points["0ma"][0], points["5ma"][0]]))
    params["cgd"] = 0.5 * (points["0ma"][1] + points["5ma"][1])
    params["vgate0"] = echoed(output, "fit_gate_v")
    params["vin0"] = INPUT_V
    return params, residual


def quiescent_current(folder, params):
    """Quiescent current at no load and at the preload, from the transistor step's plateaus, as the model's law."""
    table = read_table(folder / "step_transistor.txt", ["v(vout)", "v(stim)", "i(vsupply)"])
    time = table["scale"]
    divider = params["rtop"] + params["rbot"]
    currents, quiescent = [], []
    for load, start, end in ((0.0, 7e-6, 9.9e-6), (PRELOAD, 16e-6, 19.8e-6)):
        settled = (time > start) & (time < end)
        if np.count_nonzero(settled) < 10:
            raise MeasurementError(f"transistor step: too few points from {start * 1e6:g} to {end * 1e6:g} us")
        supply = -float(np.mean(table["i(vsupply)"][settled]))
        vout = float(np.mean(table["v(vout)"][settled]))
        current = supply - load - vout / divider
        if current <= 0:
            raise MeasurementError(f"quiescent current is not positive ({current:.3g} A at {load * 1e3:g} mA)")
        currents.append(load + vout / divider)
        quiescent.append(current)
    return model.quiescent_law(params, currents, quiescent)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def step_undershoot(path):
    table = read_table(path, ["v(vout)", "v(stim)"])
    time, vout = table["scale"], table["v(vout)"]
    edges = edge_starts(time, table["v(stim)"], +1, after=15e-6)
    if len(edges) != 1:
        raise MeasurementError(f"{path.name}: expected one load step, found {len(edges)}")
    return undershoot(time, vout, edges[0], min(edges[0] + RESPONSE_SPAN, time[-1]), BASELINE_LEAD)


def rejection(folder, prefix, load, frequency=None):
    table = read_table(folder / f"{prefix}_{load}.txt", ["v(vin)", "v(vout)"])
    values = -20 * np.log10(np.abs(table["v(vout)"] / table["v(vin)"]))
    if frequency is None:
        return table["scale"], values
    if not table["scale"][0] <= frequency <= table["scale"][-1]:
        raise MeasurementError(f"{prefix}_{load}: {frequency:g} Hz lies outside the sweep")
    return float(np.interp(np.log10(frequency), np.log10(table["scale"]), values))


def loop_margin(folder, prefix):
    voltage_run = read_table(folder / f"{prefix}_v.txt", ["v(x)", "v(y)"])
    current_run = read_table(folder / f"{prefix}_i.txt", ["i(vt)"])
    gain = loop_gain(voltage_run["v(x)"], voltage_run["v(y)"], current_run["i(vt)"])
    return margins(voltage_run["scale"], gain)[0]


def transistor_margin(folder, suffix=""):
    """Phase margin from the amplifier runs, which break the loop at the pass gate."""
    return margins(*transistor_loop(folder, suffix))[0]


def fit(folder, header, netlist, temperature):
    fields = {"HEADER": header, "NETLIST": netlist, "ROOT": ROOT, "SWEEPS": pass_sweeps()}
    simulate(folder, render(folder, "pass.sp", fields, "pass_sweep.sp"))
    pass_params, pass_error = fit_pass_device(folder)
    gates = law_gates(pass_params)
    fields["LAW"] = law_sweeps(gates)

    render(folder, "amp_circuit.sp", fields)
    simulate(folder, render(folder, "amp_op.sp", fields))
    write_nodeset(folder)
    output = simulate(folder, render(folder, "amp.sp", fields))
    check_regulation(output)
    amp_params, residual = fit_amplifier_block(folder, output, pass_params, temperature)
    bias_params, bias_error = fit_bias(folder, pass_params, gates, amp_params["vgate0"])

    simulate(folder, render(folder, "step_transistor.sp", fields))
    params = {**pass_params, **amp_params, **bias_params}
    params.update(quiescent_current(folder, params))
    return params, pass_error, residual, bias_error


def transistor_loop(folder, suffix=""):
    voltage_run = read_table(folder / f"amp_vt{suffix}.txt", ["v(x)", "v(y)"])
    current_run = read_table(folder / f"amp_it{suffix}.txt", ["i(vt)"])
    return voltage_run["scale"], loop_gain(voltage_run["v(x)"], voltage_run["v(y)"], current_run["i(vt)"])


def gate_node_capacitance(folder, header, params):
    """The model's gate capacitance short of the transistors', both read with the loop broken.

    The held runs give the gate's capacitance only within about a tenth,
    since at 1 MHz it carries a tenth of the held gate's current, and the
    loop gain follows that error one for one.
    """
    frequency, loop = transistor_loop(folder)
    table = read_table(folder / "amp_gateh.txt", ["v(x)", "i(vt)", "i(vhold)"])
    transistors = model.node_capacitance(frequency, (table["i(vhold)"] - table["i(vt)"]) / table["v(x)"], loop)

    fields = {"HEADER": header, "MODEL": model.model_card(params), "HELD": params["vgate0"]}
    simulate(folder, render(folder, "held_model.sp", fields))
    simulate(folder, render(folder, "loop_model.sp", fields))
    held = read_table(folder / "held_model.txt", ["v(x)", "i(vt)", "i(vhold)"])
    voltage_run = read_table(folder / "loop_5ma_v.txt", ["v(x)", "v(y)"])
    current_run = read_table(folder / "loop_5ma_i.txt", ["i(vt)"])
    model_loop = np.interp(np.log10(held["scale"]), np.log10(voltage_run["scale"]),
                           loop_gain(voltage_run["v(x)"], voltage_run["v(y)"], current_run["i(vt)"]))
    own = model.node_capacitance(held["scale"], (held["i(vhold)"] - held["i(vt)"]) / held["v(x)"], model_loop)
    return transistors - own


def measure(folder, header, netlist, temperature):
    params, pass_error, residual, bias_error = fit(folder, header, netlist, temperature)

    # Gate capacitance with the loop broken. It is read with VIN still and
    # is put to gnd, which the NMOS cascode's drain junction and the wiring
    # face.
    shortfall = gate_node_capacitance(folder, header, params)
    if params["cgg"] + shortfall < 0:
        raise MeasurementError(f"the model's gate carries {-1e15 * shortfall:.0f} fF more than the transistors'")
    params["cgg"] += shortfall

    (folder / "params.json").write_text(json.dumps(params, indent=2, sort_keys=True) + "\n")
    card = model.model_card(params)
    fields = {"HEADER": header, "NETLIST": netlist, "ROOT": ROOT, "MODEL": card}

    for deck in ("step_model.sp", "psr_model.sp", "loop_model.sp"):
        simulate(folder, render(folder, deck, fields))

    model_mv = step_undershoot(folder / "step_model.txt") * 1e3
    transistor_mv = step_undershoot(folder / "step_transistor.txt") * 1e3
    if transistor_mv <= 0:
        raise MeasurementError("the transistors show no undershoot")
    model_psr = min(rejection(folder, "psr_model", load, REJECTION_HZ) for load in ("0ma", "5ma"))
    transistor_psr = min(rejection(folder, "psr_transistor", load, REJECTION_HZ) for load in ("0ma", "5ma"))
    return {
        "undershoot_model_mv": model_mv,
        "undershoot_transistor_mv": transistor_mv,
        "undershoot_error_pct": 100 * abs(model_mv - transistor_mv) / transistor_mv,
        "psr_1mhz_db": model_psr,
        "psr_transistor_1mhz_db": transistor_psr,
        "psr_difference_db": abs(model_psr - transistor_psr),
        "pass_fit_error_pct": 100 * pass_error,
        "bias_fit_error_pct": 100 * bias_error,
        "bias_share_0ma": float(model.bias_share(params, OUTPUT_V / (params["rtop"] + params["rbot"]))),
        "gate_shortfall_ff": 1e15 * shortfall,
        "amp_fit_residual": residual,
        "pm_0ma_deg": loop_margin(folder, "loop_0ma"),
        "pm_5ma_deg": loop_margin(folder, "loop_5ma"),
        "pm_transistor_0ma_deg": transistor_margin(folder, "_0ma"),
        "pm_transistor_5ma_deg": transistor_margin(folder),
    }


def main():
    try:
        folder, header, netlist = environment()
        temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
        write_spiceinit(folder)
        figures = measure(folder, header, netlist, temperature)
    except MeasurementError as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
