# =============================================================================
# stability.py : phase and gain margins of the broken loop
# =============================================================================

from talvo.loop import loop_gain, margins
from talvo.report import main
from talvo.waveform import MeasurementError, read_table


def measure(folder):
    figures = {}
    for load in ("0ma", "5ma"):
        voltage_run = read_table(folder / f"loop_{load}_v.txt", ["v(x)", "v(y)"])
        current_run = read_table(folder / f"loop_{load}_i.txt", ["i(vt)"])
        if len(voltage_run["scale"]) != len(current_run["scale"]) or any(
            abs(a - b) > 1e-6 * a for a, b in zip(voltage_run["scale"], current_run["scale"])
        ):
            raise MeasurementError(f"the {load} runs were swept at different frequencies")
        gain = loop_gain(voltage_run["v(x)"], voltage_run["v(y)"], current_run["i(vt)"])
        phase_margin, crossover, gain_margin = margins(voltage_run["scale"], gain)
        figures[f"pm_{load}_deg"] = phase_margin
        figures[f"crossover_{load}_mhz"] = crossover / 1e6
        if gain_margin is not None:
            figures[f"gm_{load}_db"] = gain_margin
    return figures


if __name__ == "__main__":
    main(measure)
