# =============================================================================
# plots.py : datasheet curves from bench waveforms
# =============================================================================

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from talvo.loop import loop_gain
from talvo.waveform import read_table

GENERATOR = "talvo/plots.py (make plots)"


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=110, metadata={"Software": GENERATOR})
    plt.close(figure)


def plot_loadstep(folder, path):
    table = read_table(folder / "steps.txt", ["v(vout)", "v(stim)", "v(ready)"])
    time = table["scale"] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5), height_ratios=[3, 1])
    top.plot(time, table["v(vout)"], color="tab:blue")
    top.set_ylabel("VOUT (V)")
    top.set_ylim(1.0, 1.35)
    top.grid(alpha=0.3)
    bottom.plot(time, table["v(stim)"], color="tab:red")
    bottom.set_ylabel("load (mA)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    top.set_title("Load step 0.5 to 5 mA, 100 ns edges, VIN 1.8 V, typical (extracted core)")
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
    axis.set_title("Wake-up from the enable edge at 1 us, VIN 2.4 V, typical (extracted core)")
    save(figure, path)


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
    magnitude.set_title("Loop gain at the pass gate, VIN 2.4 V, typical (extracted core)")
    save(figure, path)


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from bench run folders")
    parser.add_argument("--loadstep", type=Path, required=True)
    parser.add_argument("--wake", type=Path, nargs=2, required=True, metavar=("NO_LOAD", "FULL_LOAD"))
    parser.add_argument("--stability", type=Path, required=True)
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)
    plot_loadstep(arguments.loadstep, arguments.out / "loadstep.png")
    plot_wake([("no load", arguments.wake[0]), ("5 mA", arguments.wake[1])], arguments.out / "wake.png")
    plot_loop(arguments.stability, arguments.out / "loop_gain.png")


if __name__ == "__main__":
    main()
