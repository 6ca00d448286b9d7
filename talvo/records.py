# =============================================================================
# records.py : keyed-rail record and rejection sweep of the model
# =============================================================================

import argparse
import csv
import json
import math
import re
import shlex
import subprocess
import sys
from pathlib import Path

import numpy as np

from talvo import model
from talvo import modelbench as bench
from talvo.modelbench import OSDI, ROOT, render
from talvo.rst import LocalPath, project_command, project_path, table
from talvo.waveform import MeasurementError, read_columns, read_table

GENERATOR = "python3 -m talvo.records"

# keyed rail: 10% ASK at 106 kbit/s, NRZ
SYMBOLS     = 200
SYMBOL_S    = 1 / 106e3
RAIL_V      = 2.0
DEPTH       = 0.10
LEAD_S      = 20e-6      # unkeyed rail before the first symbol
SEED        = 0x0a5      # PRBS9 register at the start
NOMINAL_V   = 1.20
MAX_ROWS    = 20000

# Edges of about a tenth of a symbol, as a rectifier's storage capacitor
# smooths the field's envelope into the rail.
EDGE_S = 1e-6

# The record's figures came out alike with 5 and 50 ns step limits, and
# 10 ns runs the 1.9 ms in seconds.
STEP_S = 10e-9

REJECTION_POINTS_HZ = (1e3, 1e5, 1e6)
SWEEP_HZ = (100.0, 10e6)
LOADS = ("0ma", "5ma")

RECORD_COLUMNS = ["time_s", "vin_v", "vout_v"]
PSR_COLUMNS = ["frequency_hz", "rejection_0ma_db", "rejection_5ma_db"]


# ------------------------------------------------------------------------------
# Keyed rail
# ------------------------------------------------------------------------------

def prbs9(count, seed=SEED):
    """Bits of the x^9 + x^5 + 1 sequence from a nonzero 9-bit register."""
    if not 0 < seed < 512:
        raise ValueError(f"PRBS9 seed {seed} is not a nonzero 9-bit value")
    state = seed
    bits = []
    for _ in range(count):
        bit = ((state >> 8) ^ (state >> 4)) & 1
        state = ((state << 1) | bit) & 0x1ff
        bits.append(bit)
    return bits


def rail_levels():
    return RAIL_V, RAIL_V * (1 - DEPTH)


def rail_pwl(bits, lead=LEAD_S, symbol=SYMBOL_S, edge=EDGE_S):
    """PWL points of the keyed rail: a one is the full rail, a zero the dip.

    Each change of level ramps over edge from the symbol's start. The rail
    stays at its full level for lead before the first symbol and holds the
    last symbol's level to its end.
    """
    if not bits:
        raise ValueError("no symbols")
    if edge >= symbol:
        raise ValueError("the edge is not shorter than a symbol")
    high, low = rail_levels()
    level = high
    points = [(0.0, high)]
    for index, bit in enumerate(bits):
        target = high if bit else low
        if target != level:
            start = lead + index * symbol
            points += [(start, level), (start + edge, target)]
            level = target
    points.append((lead + len(bits) * symbol, level))
    return points


def pwl_lines(points):
    return "\n".join(f"+ {time:.6e} {value:.6g}" for time, value in points)


# ------------------------------------------------------------------------------
# Decks and runs
# ------------------------------------------------------------------------------

class Run:
    """One simulation and how it ended."""

    def __init__(self, name, command, folder):
        self.name, self.command, self.folder = name, command, folder
        self.error = None


def read_params(folder):
    path = folder / "params.json"
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file; the fit did not finish")
    try:
        params = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: not JSON ({error.msg})") from None
    if not isinstance(params, dict) or not all(isinstance(value, (int, float)) and math.isfinite(value)
                                               for value in params.values()):
        raise MeasurementError(f"{path}: every parameter must be a finite number")
    return params


def simulate(folder, deck, outputs):
    """Run one deck in its folder with only the model loaded."""
    osdi = (ROOT / OSDI).resolve()
    if not osdi.is_file():
        raise MeasurementError(f"{OSDI} is not built; run make model")
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    bench.simulate(folder, deck, outputs)


def write_csv(path, columns, rows, formats):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([format(value, spec) for value, spec in zip(row, formats)])


# ------------------------------------------------------------------------------
# Keyed-rail record
# ------------------------------------------------------------------------------

def decimate(values, limit=MAX_ROWS):
    """Indices that keep the lowest and highest point of every bin, so the record's extremes survive."""
    count = values.size
    if count <= limit:
        return np.arange(count)
    width = math.ceil(2 * count / (limit - 2))
    keep = {0, count - 1}
    for start in range(0, count, width):
        chunk = values[start:start + width]
        keep.update((start + int(np.argmin(chunk)), start + int(np.argmax(chunk))))
    return np.array(sorted(keep))


def keyed_rail(fit_folder, out):
    folder = out / "keyed_rail"
    folder.mkdir(parents=True, exist_ok=True)
    points = rail_pwl(prbs9(SYMBOLS))
    stop = points[-1][0]
    fields = {"ROOT": ROOT, "MODEL": model.model_card(read_params(fit_folder)), "RAIL": pwl_lines(points),
              "STEP": f"{STEP_S:g}", "STOP": f"{stop:.6e}"}
    simulate(folder, render(folder, "keyed_rail.sp", fields), ["keyed_rail.txt"])

    table = read_table(folder / "keyed_rail.txt", ["v(vin)", "v(vout)"])
    time = table["scale"]
    if time[-1] < 0.999 * stop:
        raise MeasurementError(f"keyed_rail.txt ends at {time[-1]:.4g} s, before {stop:.4g} s")
    keep = decimate(table["v(vout)"])
    write_csv(folder / "record.csv", RECORD_COLUMNS,
              zip(time[keep], table["v(vin)"][keep], table["v(vout)"][keep]), (".9e", ".6f", ".6f"))
    return record_figures(folder / "record.csv")


def record_figures(path):
    """Figures of a keyed-rail record over its symbols, in volts."""
    table = read_columns(path, RECORD_COLUMNS)
    keyed = table["time_s"] >= LEAD_S
    if np.count_nonzero(keyed) < 100:
        raise MeasurementError(f"{path}: fewer than 100 rows after the first symbol")
    if table["time_s"][-1] < LEAD_S + 0.999 * SYMBOLS * SYMBOL_S:
        raise MeasurementError(f"{path}: the record ends before its last symbol")
    vout = table["vout_v"][keyed]
    return {"ripple_v": float(np.ptp(vout)), "lowest_v": float(np.min(vout)), "highest_v": float(np.max(vout)),
            "deviation_v": float(np.max(np.abs(vout - NOMINAL_V)))}


# ------------------------------------------------------------------------------
# Rejection sweeps
# ------------------------------------------------------------------------------

def rejection(path):
    table = read_table(path, ["v(vin)", "v(vout)"])
    if Path(path).read_text().split(maxsplit=1)[0] != "frequency":
        raise MeasurementError(f"{path}: not an AC sweep")
    if np.any(np.abs(table["v(vout)"]) == 0) or np.any(np.abs(table["v(vin)"]) == 0):
        raise MeasurementError(f"{path}: a node is exactly zero")
    return table["scale"], -20 * np.log10(np.abs(table["v(vout)"] / table["v(vin)"]))


def write_rejection(paths, out):
    """paths: the 0 and 5 mA wrdata files of one sweep, written into one CSV within 100 Hz to 10 MHz."""
    frequency_0, zero = rejection(paths[0])
    frequency_5, full = rejection(paths[1])
    if frequency_0.size != frequency_5.size or np.any(np.abs(frequency_0 - frequency_5) > 1e-6 * frequency_0):
        raise MeasurementError(f"{paths[0]} and {paths[1]} differ in frequency")
    inside = (frequency_0 >= SWEEP_HZ[0] * (1 - 1e-6)) & (frequency_0 <= SWEEP_HZ[1] * (1 + 1e-6))
    if np.count_nonzero(inside) < 10:
        raise MeasurementError(f"{paths[0]}: fewer than 10 points from 100 Hz to 10 MHz")
    write_csv(out, PSR_COLUMNS, zip(frequency_0[inside], zero[inside], full[inside]), (".6e", ".4f", ".4f"))
    return rejection_figures(out)


def rejection_figures(path):
    """Rejection in dB at the chosen frequencies and the sweep's worst, for each load."""
    table = read_columns(path, PSR_COLUMNS)
    frequency = table["frequency_hz"]
    figures = {}
    for load in LOADS:
        values = table[f"rejection_{load}_db"]
        for point in REJECTION_POINTS_HZ:
            if not frequency[0] <= point <= frequency[-1]:
                raise MeasurementError(f"{path}: {point:g} Hz lies outside the sweep")
            figures[(load, point)] = float(np.interp(np.log10(point), np.log10(frequency), values))
        worst = int(np.argmin(values))
        figures[(load, "worst")] = (float(values[worst]), float(frequency[worst]))
    figures["span"] = (float(frequency[0]), float(frequency[-1]))
    return figures


def model_rejection(fit_folder, out):
    folder = out / "psr"
    folder.mkdir(parents=True, exist_ok=True)
    fields = {"MODEL": model.model_card(read_params(fit_folder))}
    simulate(folder, render(folder, "psr_sweep.sp", fields), ["psr_0ma.txt", "psr_5ma.txt"])
    return write_rejection([folder / "psr_0ma.txt", folder / "psr_5ma.txt"], folder / "psr.csv")


def transistor_sweeps(fit_folder, psr_folder):
    """The fit run's own transistor sweep, or else the psr bench's run at 1.8 V."""
    own = [fit_folder / f"psr_transistor_{load}.txt" for load in LOADS]
    if all(path.is_file() for path in own):
        return own
    if psr_folder is None:
        raise MeasurementError(f"{fit_folder} holds no transistor sweep and no psr run was given")
    run = psr_folder / "spec" / "psr" / "typical_vdd_1.8"
    sweeps = [run / f"psr_{load}.txt" for load in LOADS]
    missing = [path for path in sweeps if not path.is_file()]
    if missing:
        raise MeasurementError(f"{missing[0]}: no such sweep")
    return sweeps


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def git(*arguments):
    try:
        result = subprocess.run(["git", "-C", str(ROOT), *arguments], capture_output=True, text=True)
    except FileNotFoundError:
        return None
    return result.stdout.strip() if result.returncode == 0 else None


def tree_state():
    commit = git("rev-parse", "--short", "HEAD")
    if commit is None:
        return "no git commit could be read"
    changes = git("status", "--porcelain")
    if changes is None:
        return f"commit {commit}, with the state of the tree unknown"
    return f"commit {commit}, " + ("with the working tree modified" if changes else "with a clean working tree")


def millivolts(figures, name):
    return "not measured" if figures is None else f"{1e3 * figures[name]:.1f}"


def volts(figures, name):
    return "not measured" if figures is None else f"{figures[name]:.4f}"


def hertz(frequency):
    for unit, scale in (("MHz", 1e6), ("kHz", 1e3)):
        if frequency >= scale:
            return f"{frequency / scale:.3g} {unit}"
    return f"{frequency:.3g} Hz"


def span(figures):
    return "not measured" if figures is None else " to ".join(hertz(frequency) for frequency in figures["span"])


def decibels(figures, load, point):
    if figures is None:
        return "not measured"
    if point == "worst":
        value, frequency = figures[(load, point)]
        return f"{value:.1f} at {hertz(frequency)}"
    return f"{figures[(load, point)]:.1f}"


def fit_netlists(log):
    """How the fit run's printout says its blocks were simulated."""
    found = re.search(r"Schematic of ([^;]+);", log)
    if not found:
        return "The fit run's printout does not say which blocks were extracted."
    schematic = [name.strip() for name in found.group(1).split(",")]
    core = "from the schematic" if {"talvo_bias", "talvo_ea"} & set(schematic) else "on the extracted core"
    return (f"The behavioural model was fitted at typical by the model bench {core}, with "
            f"{', '.join(schematic)} from the schematic.")


def row_lines(log, kinds):
    return [line for line in log.splitlines() if re.match(rf"^row \S+, ({kinds})", line)]


def document(runs, record, model_psr, transistor_psr, transistor_sources, fit_log, command):
    fit = runs[0]
    sources = ", ".join(project_path(path, ROOT) for path in transistor_sources)
    lines = [f".. Generated by {GENERATOR} ({project_command(command, ROOT)}).",
             ".. Edit the generator, not this file.", "",
             "===================", "Talvo model records", "===================", ""]

    lines += ["1. Records", "----------", "",
              f"{fit_netlists(fit_log)} The records below ran on that fitted model, at {tree_state()}.", "",
              "The keyed-rail record drives the model from a 2.0 V rail keyed with 10% ASK at 106 kbit/s, "
              f"{SYMBOLS} NRZ symbols from a PRBS9 sequence with 1 us edges, through the testbench's 1 ohm and "
              "200 pF of source impedance, with 5 mA of load and a plain 300 pF capacitor at the output. "
              "Its figures are read over the symbols. The next table gives them.", ""]
    lines += table(["Figure", "Value"],
                   [["Output ripple, peak to peak (mV)", millivolts(record, "ripple_v")],
                    ["Lowest output (V)", volts(record, "lowest_v")],
                    ["Highest output (V)", volts(record, "highest_v")],
                    ["Worst deviation from 1.20 V (mV)", millivolts(record, "deviation_v")]])
    lines.append("")

    lines += ["The supply rejection was swept at 1.8 V input with 0 and 5 mA of load, and is read from 100 Hz to "
              "10 MHz where a sweep covers it. "
              f"The model's sweep ({span(model_psr)}) has a plain 300 pF capacitor at the output. "
              f"The transistors' sweep ({span(transistor_psr)}) is the closed regulator at the same corner with the "
              f"kit's MIM capacitor, read from {sources or 'no file'}. "
              "The next table gives the rejection in dB.", ""]
    rows = []
    for point in (*REJECTION_POINTS_HZ, "worst"):
        name = "Worst" if point == "worst" else hertz(point)
        rows.append([name] + [decibels(figures, load, point)
                              for figures in (model_psr, transistor_psr) for load in LOADS])
    lines += table(["Frequency", "Model, 0 mA", "Model, 5 mA", "Transistors, 0 mA", "Transistors, 5 mA"], rows)
    lines.append("")

    lines += ["2. Runs", "-------", "",
              "Each record was made by the command in the next table, run from the repository's root. The "
              "ngspice decks are rendered into their folders with the fitted parameters in a model card.", ""]
    lines += table(["Run", "Result", "Command"],
                   [[run.name, "failed" if run.error else "made" if run.command else "not run",
                     f"``{project_command(run.command, ROOT)}``" if run.command else "none"] for run in runs])
    lines.append("")

    lines += ["3. Failures", "-----------", ""]
    missed = row_lines(fit_log, "missed")
    if missed:
        lines += ["The fit run missed the rows below. Its parameters were still used for the records.",
                  "", "::", ""] + [f"   {line}" for line in missed] + [""]
    failed = [run for run in runs if run.error]
    for run in failed:
        lines += [f"The {run.name} run failed: {run.error}", ""]
    if not missed and not failed:
        lines.append("Every run finished, and the fit run met its rows.")
    return "\n".join(lines).rstrip() + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def read_fit(base, folder):
    """Command, printout and exit status that the Makefile keeps beside a fit run."""
    paths = [Path(f"{base}.{suffix}") for suffix in ("command", "log", "status")]
    missing = [path for path in paths if not path.is_file()]
    if missing:
        raise MeasurementError(f"{missing[0]}: no such file")
    command, log, status = (path.read_text().strip() for path in paths)
    if not re.fullmatch(r"\d+", status):
        raise MeasurementError(f"{paths[2]}: '{status}' is not an exit status")
    return command, log, int(status)


def check_fit(log, status, folder):
    """A fit whose rows were only missed still made its parameters; any other failure stops the records."""
    unmeasured = row_lines(log, "not measured")
    if unmeasured:
        raise MeasurementError(unmeasured[0])
    if status != 0 and not row_lines(log, "missed"):
        tail = log.strip().splitlines()[-1:] or ["no printout"]
        raise MeasurementError(f"exit status {status}, {tail[0]}")
    read_params(folder)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Records of the fitted behavioural model")
    parser.add_argument("--fit", type=Path, required=True,
                        help="out folder of the model fit, with FIT.command, FIT.log and FIT.status beside it")
    parser.add_argument("--psr", type=Path, help="out folder of a psr bench run, read if the fit has no sweep")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--doc", type=Path, required=True)
    parser.add_argument("--make", default="make model-records", help="the make goal that ran this")
    arguments = parser.parse_args(argv)
    command = f"{arguments.make}, {GENERATOR} {shlex.join(argv if argv is not None else sys.argv[1:])}"

    # a record left from an earlier run must not stand in for a failed one
    for path in (arguments.out / "keyed_rail" / "record.csv", arguments.out / "psr" / "psr.csv",
                 arguments.out / "psr" / "psr_transistor.csv"):
        path.unlink(missing_ok=True)

    fit_folder = arguments.fit / "spec" / "model" / "typical"
    fit = Run("model fit", None, fit_folder)
    rail = Run("keyed rail", None, arguments.out / "keyed_rail")
    sweep = Run("model rejection", None, arguments.out / "psr")
    transistors = Run("transistor rejection", None, arguments.out / "psr")
    fit_log, sources = "", []
    record = model_psr = transistor_psr = None

    try:
        fit.command, fit_log, status = read_fit(arguments.fit, fit_folder)
        check_fit(fit_log, status, fit_folder)
    except MeasurementError as error:
        fit.error = str(error)

    if not fit.error:
        rail.command = f"cd {rail.folder} && ngspice -b keyed_rail.sp"
        try:
            record = keyed_rail(fit_folder, arguments.out)
        except MeasurementError as error:
            rail.error = str(error)
        sweep.command = f"cd {sweep.folder} && ngspice -b psr_sweep.sp"
        try:
            model_psr = model_rejection(fit_folder, arguments.out)
        except MeasurementError as error:
            sweep.error = str(error)

    try:
        sources = transistor_sweeps(fit_folder, arguments.psr)
        if sources[0].parent == fit_folder:
            transistors.command = fit.command
        else:
            transistors.command = Path(f"{arguments.psr}.command").read_text().strip()
        transistor_psr = write_rejection(sources, arguments.out / "psr" / "psr_transistor.csv")
    except (OSError, MeasurementError) as error:
        transistors.error = str(error)

    runs = [fit, rail, sweep, transistors]
    try:
        arguments.doc.write_text(document(runs, record, model_psr, transistor_psr, sources, fit_log, command))
    except LocalPath as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    failed = [run for run in runs if run.error]
    for run in failed:
        print(f"records: {run.name}: {run.error}", file=sys.stderr)
    if failed:
        return 1
    print(f"records: {arguments.doc} written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
