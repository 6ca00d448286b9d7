# =============================================================================
# plots.py : datasheet curves from bench waveforms
# =============================================================================

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from talvo.loop import loop_gain
from talvo.waveform import MeasurementError, read_columns, read_table

GENERATOR = "talvo/plots.py (make plots)"

# netlists of the transistor benches, as signoff reads them
TRANSISTORS = "extracted bias and amplifier, schematic pass device and power-good"
REJECTION_TRANSISTORS = "extracted bias and amplifier, schematic pass device"

PSR_COLUMNS = ["frequency_hz", "rejection_0ma_db", "rejection_5ma_db"]
RECORD_COLUMNS = ["time_s", "vin_v", "vout_v"]


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=110, metadata={"Software": GENERATOR})
    plt.close(figure)


def title(axis, text, corner, source):
    axis.set_title(f"{text}, {corner}\n({source})", fontsize=10)


# -----------------------------------------------------------------------------
# Transient curves
# -----------------------------------------------------------------------------

def step_window(table, start, stop):
    time = table["scale"]
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"no samples from {start * 1e6:g} to {stop * 1e6:g} us")
    return {name: values[inside] for name, values in table.items()}


def plot_loadstep(folder, path):
    table = read_table(folder / "steps.txt", ["v(vout)", "v(stim)", "v(ready)"])
    table = step_window(table, 23.0e-6, 28.0e-6)
    time = table["scale"] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5), height_ratios=[3, 1])
    top.plot(time, table["v(vout)"], color="tab:blue")
    top.set_ylabel("VOUT (V)")
    top.set_ylim(1.05, 1.35)
    top.grid(alpha=0.3)
    bottom.plot(time, table["v(stim)"], color="tab:red")
    bottom.set_ylabel("load (mA)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    title(top, "Load step 0.5 to 5 mA and back, 100 ns edges, VIN 1.8 V", "typical", TRANSISTORS)
    save(figure, path)


def plot_linestep(folder, path):
    table = read_table(folder / "steps.txt", ["v(vout)", "v(stim)", "v(ready)"])
    table = step_window(table, 19.5e-6, 24.5e-6)
    time = table["scale"] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5), height_ratios=[3, 1])
    top.plot(time, 1e3 * (table["v(vout)"] - 1.2), color="tab:blue")
    top.set_ylabel("VOUT - 1.2 V (mV)")
    top.grid(alpha=0.3)
    bottom.plot(time, table["v(stim)"], color="tab:red")
    bottom.set_ylabel("VIN (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    title(top, "Input step 1.8 to 2.4 V and back, 100 ns edges, 5 mA", "typical", TRANSISTORS)
    save(figure, path)


def plot_wake(folders, path):
    figure, axis = plt.subplots(figsize=(7, 3.5))
    for label, folder in folders:
        table = read_table(folder / "wake.txt", ["v(vout)", "v(en)", "v(ready)"])
        time = table["scale"] * 1e6
        line = axis.plot(time, table["v(vout)"], label=f"VOUT, {label}")[0]
        axis.plot(time, table["v(ready)"], linestyle="--", color=line.get_color(), label=f"READY, {label}")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    title(axis, "Wake-up from the enable edge at 1 us, VIN 2.4 V", "typical", TRANSISTORS)
    save(figure, path)


def plot_keyed_rail(record, corner, path):
    table = read_columns(record, RECORD_COLUMNS)
    time = table["time_s"] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5))
    # antialiasing off keeps the dense record's PNG small
    top.plot(time, table["vin_v"], color="tab:red", linewidth=0.6, antialiased=False)
    top.set_ylabel("VIN (V)")
    top.grid(alpha=0.3)
    bottom.plot(time, 1e3 * (table["vout_v"] - 1.2), color="tab:blue", linewidth=0.6, antialiased=False)
    bottom.set_ylabel("VOUT - 1.2 V (mV)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    title(top, "Keyed rail, 10% ASK at 106 kbit/s, 200 symbols", corner, "Verilog-A model")
    save(figure, path)


# -----------------------------------------------------------------------------
# Frequency curves
# -----------------------------------------------------------------------------

def plot_loop(folder, path):
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5))
    for load in ("0ma", "5ma"):
        voltage_run = read_table(folder / f"loop_{load}_v.txt", ["v(x)", "v(y)"])
        current_run = read_table(folder / f"loop_{load}_i.txt", ["i(vt)"])
        gain = loop_gain(voltage_run["v(x)"], voltage_run["v(y)"], current_run["i(vt)"])
        frequency = voltage_run["scale"]
        label = "0 mA" if load == "0ma" else "5 mA"
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=label)
        unwrapped = np.degrees(np.unwrap(np.angle(gain)))
        phase.semilogx(frequency, unwrapped - 360 * np.round(unwrapped[0] / 360), label=label)
    magnitude.axhline(0, color="black", linewidth=0.5)
    phase.axhline(-180, color="black", linewidth=0.5)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.legend()
    for axis in (magnitude, phase):
        axis.grid(alpha=0.3, which="both")
    title(magnitude, "Loop gain at the pass gate, VIN 2.4 V", "typical", TRANSISTORS)
    save(figure, path)


def transistor_rejection(folder):
    curves = {}
    frequency = None
    for load in ("0ma", "5ma"):
        table = read_table(folder / f"psr_{load}.txt", ["v(vin)", "v(vout)"])
        if frequency is not None and (len(frequency) != len(table["scale"])
                                      or np.any(np.abs(frequency - table["scale"]) > 1e-6 * frequency)):
            raise MeasurementError(f"{folder}: the 0 and 5 mA sweeps differ in frequency")
        frequency = table["scale"]
        if np.any(np.abs(table["v(vout)"]) == 0):
            raise MeasurementError(f"{folder}/psr_{load}.txt: the output is exactly zero")
        curves[load] = -20 * np.log10(np.abs(table["v(vout)"] / table["v(vin)"]))
    return frequency, curves


def plot_rejection(folder, model, model_corner, path, model_transistors=None):
    frequency, transistors = transistor_rejection(folder)
    fitted = read_columns(model, PSR_COLUMNS)
    figure, axis = plt.subplots(figsize=(7, 4))
    colors = {"0ma": "tab:blue", "5ma": "tab:orange"}
    labels = {"0ma": "0 mA", "5ma": "5 mA"}
    for load in ("0ma", "5ma"):
        axis.semilogx(frequency, transistors[load], color=colors[load], label=f"{labels[load]}, transistors")
        axis.semilogx(fitted["frequency_hz"], fitted[f"rejection_{load}_db"], color=colors[load], linestyle="--",
                      label=f"{labels[load]}, model at {model_corner}")
    if model_transistors is not None:
        reference = read_columns(model_transistors, PSR_COLUMNS)
        for load in ("0ma", "5ma"):
            axis.semilogx(reference["frequency_hz"], reference[f"rejection_{load}_db"], color=colors[load],
                          linestyle=":", label=f"{labels[load]}, model bench's transistors at {model_corner}")
    axis.axhline(30, color="black", linewidth=0.5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("rejection (dB)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7)
    title(axis, "Supply rejection, VIN 1.8 V", "typical",
          f"solid: transistors, {REJECTION_TRANSISTORS}\ndashed: Verilog-A model")
    save(figure, path)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from bench run folders")
    parser.add_argument("--loadstep", type=Path, required=True)
    parser.add_argument("--linestep", type=Path, required=True)
    parser.add_argument("--wake", type=Path, nargs=2, required=True, metavar=("NO_LOAD", "FULL_LOAD"))
    parser.add_argument("--stability", type=Path, required=True)
    parser.add_argument("--psr", type=Path, required=True)
    parser.add_argument("--model-psr", type=Path, required=True)
    parser.add_argument("--model-psr-transistors", type=Path)
    parser.add_argument("--keyed-rail", type=Path, required=True)
    parser.add_argument("--model-corner", default="typical")
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args(arguments)

    arguments.out.mkdir(parents=True, exist_ok=True)
    try:
        plot_loadstep(arguments.loadstep, arguments.out / "loadstep.png")
        plot_linestep(arguments.linestep, arguments.out / "linestep.png")
        plot_wake([("no load", arguments.wake[0]), ("5 mA", arguments.wake[1])], arguments.out / "wake.png")
        plot_loop(arguments.stability, arguments.out / "loop_gain.png")
        plot_rejection(arguments.psr, arguments.model_psr, arguments.model_corner, arguments.out / "psr.png",
                       arguments.model_psr_transistors)
        plot_keyed_rail(arguments.keyed_rail, arguments.model_corner, arguments.out / "keyed_rail.png")
    except MeasurementError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
