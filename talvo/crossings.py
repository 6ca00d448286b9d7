# =============================================================================
# crossings.py : crossing and offset runs written as a datasheet
# =============================================================================

import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from talvo.rst import LocalPath, project_command

GENERATOR = "python3 -m talvo.crossings"

# run folders of the offset worst case, under the runs folder
REGULATION_RUN = "offset_regulation"
COMPARATOR_RUN = "offset_pg"
STEPS_RUN = "offset_steps"
OUTPUT_FIGURE = "regulation.vout_v"
FALLING_FIGURE = "pgthresh.fall_v"

# section titles in order; any other testbench follows under its own name
BENCH_TITLES = {
    "startup": "Bias start-up",
    "stability": "Loop stability",
    "regulation": "Regulation",
    "pgthresh": "Power-good thresholds",
    "top": "Whole circuit",
    "short": "Output short",
}

# A run that gave no value counts as a failure of the circuit only when its
# log says so in one of these words, and no tool fault stands beside them.
CIRCUIT_FAILURES = (
    r"measure\b.*\bfound nothing",
    r"measures failed",
    r"settled currents differ",
    r"did not (cross|rise)",
    r"READY never rose",
    r"output still moving",
)
TOOL_FAILURES = (
    r"(?i)timestep too small",
    r"simulation\(s\) aborted",
    r"Traceback",
    r"(?i)no such (file|vector|command)",
    r"(?i)unable to open",
    r"(?i)timed out",
)

ROW_LINE = re.compile(r"^row (\S+), (met|missed|measured|not measured)( on the schematic)?: (.*)$")
FIGURE = re.compile(r"^(?P<worst>\S+)(?: \S+)? \([^)]*\) at .+?"
                    r"(?:; (?P<count>\d+) values from (?P<least>\S+) to (?P<greatest>\S+)(?:, \d+ outside)?)?$")
WHERE = re.compile(r"^(?P<corner>\w+)(?P<changes>(?: \w+=\S+)*)(?: sample (?P<sample>\d+))?$")


class CrossingError(Exception):
    """A run is missing, garbled or failed for a reason other than the circuit."""


# -----------------------------------------------------------------------------
# Configuration
# -----------------------------------------------------------------------------

@dataclass
class Row:
    name: str
    figure: str
    minimum: float = None
    maximum: float = None
    stretch: bool = False
    unit: str = ""


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str
    own: bool


@dataclass
class Config:
    rows: dict
    corners: list


def load_toml(path):
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CrossingError(f"{path}: no such configuration") from None
    except tomllib.TOMLDecodeError as error:
        raise CrossingError(f"{path}: not valid TOML ({error})") from None


def load_config(path, root, own=True):
    table = load_toml(Path(root, path))
    rows, corners = {}, []
    included = table.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        inner = load_config(name, root, own=False)
        rows.update(inner.rows)
        corners += inner.corners
    for entry in table.get("spec", []):
        if "name" not in entry or "figure" not in entry:
            raise CrossingError(f"{path}: a [[spec]] row lacks its name or figure")
        rows[entry["name"]] = Row(entry["name"], entry["figure"], entry.get("min"), entry.get("max"),
                                  entry.get("stretch", False), entry.get("unit", ""))
    for entry in table.get("corner", []):
        if not {"name", "process", "vdd", "temp"} <= set(entry):
            raise CrossingError(f"{path}: a [[corner]] lacks its name, process, vdd or temp")
        passives = "/".join(entry.get(part, "typ") for part in ("res", "cap", "hbt"))
        corners.append(Corner(entry["name"], entry["process"], entry["vdd"], entry["temp"], passives, own))
    return Config(rows, corners)


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

@dataclass
class Value:
    row: str
    where: str
    value: float
    sample: int = None
    source: str = ""


@dataclass
class Status:
    """A row as signoff sim printed it."""
    row: str
    word: str
    text: str
    worst: float = None
    spread: tuple = ()


@dataclass
class Failure:
    row: str
    reason: str
    summary: str = ""


@dataclass
class Run:
    name: str
    command: str
    status: int
    values: list = field(default_factory=list)
    statuses: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)


def read_side(runs, name, suffix):
    path = Path(runs, f"{name}.{suffix}")
    if not path.is_file():
        raise CrossingError(f"{path}: missing, so run {name} never ran or was cut short")
    return path.read_text().strip()


def read_values(path, config):
    if not path.is_file():
        raise CrossingError(f"{path}: missing")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise CrossingError(f"{path}: no header row,where,value,unit,netlist")
    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(lines[0]):
            raise CrossingError(f"{path}:{number}: {len(fields)} fields, header has {len(lines[0])}")
        name, where, text, _, source = fields
        try:
            value = float(text)
        except ValueError:
            raise CrossingError(f"{path}:{number}: value {text!r} is not a number") from None
        place = WHERE.match(where)
        if not math.isfinite(value) or not place or not source:
            raise CrossingError(f"{path}:{number}: garbled value {text!r} at {where!r}")
        if name not in config.rows:
            raise CrossingError(f"{path}:{number}: row {name} is in no configuration")
        sample = int(place["sample"]) if place["sample"] else None
        values.append(Value(name, where, value, sample, source))
    return values


def read_status(match, run):
    """One 'row NAME, STATUS: FIGURE (LIMIT) at WHERE' line."""
    status = Status(match[1], match[2], match[4])
    if status.word == "not measured":
        return status
    figure = FIGURE.match(status.text)
    try:
        status.worst = float(figure["worst"])
        if figure["count"]:
            status.spread = (float(figure["least"]), float(figure["greatest"]))
    except (TypeError, ValueError):
        raise CrossingError(f"run {run}: garbled line for row {status.row}: {status.text}") from None
    return status


def circuit_reason(text, root):
    """The line of a failed run's logs that shows the circuit failed, or None."""
    logs = []
    for log in re.findall(r"see (\S+?);?$", text) + re.findall(r"see (\S+?)[;,]? ", text):
        path = Path(root, log)
        for found in (path, path.with_name("post.log")):
            if found.is_file():
                logs.append(found.read_text(errors="replace"))
    logs.append(text.split("; see ")[0])
    joined = "\n".join(logs)
    if any(re.search(pattern, joined) for pattern in TOOL_FAILURES):
        return None
    for line in joined.splitlines():
        if any(re.search(pattern, line) for pattern in CIRCUIT_FAILURES):
            return line.strip()
    return None


def read_run(runs, name, config, root="."):
    command = project_command(read_side(runs, name, "command"), root)
    status_text = read_side(runs, name, "status")
    printed = read_side(runs, name, "log").splitlines()
    if not re.fullmatch(r"\d+", status_text):
        raise CrossingError(f"{runs}/{name}.status: {status_text!r} is not an exit status")
    status = int(status_text)
    if not printed or not printed[-1].startswith("Not a sign-off."):
        tail = printed[-1] if printed else "nothing"
        raise CrossingError(f"run {name} stopped before signoff sim finished (exit {status}, last line: {tail})")

    run = Run(name, command, status, read_values(Path(runs, name, "spec", "values.csv"), config))
    for line in printed:
        if not line.startswith("row "):
            continue
        match = ROW_LINE.match(line)
        if not match:
            raise CrossingError(f"run {name}: garbled row line: {line}")
        found = read_status(match, name)
        if found.row not in config.rows or found.row in run.statuses:
            raise CrossingError(f"run {name}: row {found.row} is printed twice or is in no configuration")
        run.statuses[found.row] = found
        if found.word == "not measured":
            reason = circuit_reason(found.text, root)
            if reason is None:
                raise CrossingError(f"run {name}: row {found.row} gave no value, and nothing shows that the "
                                    f"circuit rather than the tools failed: {found.text}")
            run.failures.append(Failure(found.row, reason, found.text.split("; see ")[0]))

    # signoff's line and values.csv must tell of the same rows
    held = {}
    for value in run.values:
        held.setdefault(value.row, []).append(value.value)
    if missing := sorted(set(held) - set(run.statuses)):
        raise CrossingError(f"run {name}: rows {', '.join(missing)} have values but no status")
    for found in run.statuses.values():
        if found.word == "not measured":
            continue
        if not any(math.isclose(found.worst, value, rel_tol=1e-6) for value in held.get(found.row, [])):
            raise CrossingError(f"run {name}: row {found.row} is printed as {found.worst:g}, which its values lack")

    if status and not run.failures and not any(found.word == "missed" for found in run.statuses.values()):
        raise CrossingError(f"run {name}: signoff sim exited {status} with no row missed")
    if status not in (0, 1):
        raise CrossingError(f"run {name}: signoff sim exited {status}")
    return run


# -----------------------------------------------------------------------------
# Lines
# -----------------------------------------------------------------------------

def limit_text(row):
    parts = []
    if row.minimum is not None:
        parts.append(f"at least {row.minimum:g}")
    if row.maximum is not None:
        parts.append(f"at most {row.maximum:g}")
    return " and ".join(parts)


def number_text(number, unit):
    """Counts and zeros are written as integers."""
    if number == 0 or (not unit and number.is_integer() and abs(number) < 1e5):
        return f"{number:.0f}"
    return f"{number:#.5g}"


def figure_text(numbers, unit):
    if len(set(numbers)) == 1:
        return number_text(numbers[0], unit)
    return f"{number_text(min(numbers), unit)} to {number_text(max(numbers), unit)}"


def status_text(row, status):
    """signoff's word for the row, marked as its table.md marks a stretch row."""
    return status.word + " (stretch)" * row.stretch


def sources(run, name):
    return ", ".join(sorted({value.source for value in run.values if value.row == name}))


@dataclass
class Line:
    crossing: str
    figure: str
    value: str
    unit: str
    limit: str
    row: str
    status: str
    source: str = ""


def run_lines(run, crossing, config):
    """One line for each row that signoff sim printed, in its order."""
    failures = {failure.row: failure for failure in run.failures}
    lines = []
    for found in run.statuses.values():
        row = config.rows[found.row]
        if found.row in failures:
            lines.append(Line(crossing, row.figure, "failed", row.unit, limit_text(row), row.name,
                              f"failed (circuit): {failures[found.row].reason}"))
        else:
            lines.append(Line(crossing, row.figure, figure_text(found.spread or [found.worst], row.unit), row.unit,
                              limit_text(row), row.name, status_text(row, found), sources(run, row.name)))
    return lines


# -----------------------------------------------------------------------------
# Offset worst case
# -----------------------------------------------------------------------------

@dataclass
class Draw:
    sample: int
    value: float
    where: str


def sampled(run, config, figure):
    found = [value for value in run.values
             if value.sample is not None and config.rows[value.row].figure.lower() == figure.lower()]
    if not found:
        raise CrossingError(f"run {run.name}: no mismatch samples of {figure}")
    return found


def window_middle(config):
    for row in config.rows.values():
        if row.figure == OUTPUT_FIGURE and not row.stretch and None not in (row.minimum, row.maximum):
            return (row.minimum + row.maximum) / 2
    raise CrossingError(f"no row bounds {OUTPUT_FIGURE} on both sides")


def worst_output(run, config):
    """The sample whose output lies furthest from the middle of the output window."""
    middle = window_middle(config)
    worst = max(sampled(run, config, OUTPUT_FIGURE), key=lambda value: (abs(value.value - middle), -value.sample))
    return Draw(worst.sample, worst.value, worst.where)


def worst_falling(run, config):
    """The sample with the highest falling threshold, since it trips first."""
    worst = max(sampled(run, config, FALLING_FIGURE), key=lambda value: (value.value, -value.sample))
    return Draw(worst.sample, worst.value, worst.where)


def samples_needed(runs, config, root="."):
    """signoff numbers the draws from 1, so sample N needs a run of N samples (at least 2).

    Returns 0 when a sample of the regulation or comparator run failed in the
    circuit, since no worst draw can then be chosen.
    """
    regulation = read_run(runs, REGULATION_RUN, config, root)
    comparator = read_run(runs, COMPARATOR_RUN, config, root)
    if regulation.failures or comparator.failures:
        return 0
    output, falling = worst_output(regulation, config), worst_falling(comparator, config)
    return max(output.sample, falling.sample, 2)


def step_table(run, config, draws):
    """Every figure of the step run at the nominal point and the chosen draws, a line for each printed row."""
    figures = {}
    for value in run.values:
        row = config.rows[value.row]
        entry = figures.setdefault(row.figure, {"unit": row.unit, "nominal": [], "samples": {}})
        if value.sample is None:
            entry["nominal"].append(value.value)
        else:
            entry["samples"].setdefault(value.sample, []).append(value.value)
    lines = []
    for figure, entry in figures.items():
        if not entry["nominal"]:
            raise CrossingError(f"run {run.name}: no nominal value of {figure}")
        chosen = ["-"] * len(draws)
        if entry["samples"]:
            for index, draw in enumerate(draws):
                if draw.sample not in entry["samples"]:
                    raise CrossingError(f"run {run.name}: sample {draw.sample} of {figure} is missing")
                chosen[index] = figure_text(entry["samples"][draw.sample], entry["unit"])
        for found in run.statuses.values():
            row = config.rows[found.row]
            if row.figure == figure:
                lines.append([figure, figure_text(entry["nominal"], entry["unit"]), *chosen, entry["unit"],
                              limit_text(row), row.name, sources(run, row.name), status_text(row, found)])
    if not lines:
        raise CrossingError(f"run {run.name}: no step figures")
    return lines


# -----------------------------------------------------------------------------
# Document
# -----------------------------------------------------------------------------

def table(header, rows):
    """A reStructuredText simple table."""
    rows = [[str(cell) if str(cell) else "-" for cell in row] for row in rows]
    widths = [max(len(str(line[index])) for line in [header, *rows]) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(f"{cell:<{width}}" for cell, width in zip(header, widths)).rstrip(), rule]
    text += ["  ".join(f"{cell:<{width}}" for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(text + [rule, ""])


def heading(text, mark):
    return f"{text}\n{mark * len(text)}\n"


def crossing_sections(runs, config, root):
    crossings = [corner for corner in config.corners if corner.own]
    if not crossings:
        raise CrossingError("the configuration defines no crossing corners")
    signed = [corner for corner in config.corners if not corner.own]
    loaded = {corner.name: read_run(runs, corner.name, config, root) for corner in crossings}
    for name, run in loaded.items():
        if stray := {value.where.split()[0] for value in run.values} - {name}:
            raise CrossingError(f"run {name} holds values of {', '.join(sorted(stray))}")

    # every crossing must print the same rows
    every = set().union(*(run.statuses for run in loaded.values()))
    for name, run in loaded.items():
        if lacking := sorted(every - set(run.statuses)):
            raise CrossingError(f"run {name} lacks rows {', '.join(lacking)}, which other crossings have")

    text = [heading("1. Crossings", "-")]
    text.append(
        "Talvo regulates 1.20 V from an input of 1.8 to 3.0 V over -40 to 85 C. "
        f"The sign-off corners ({', '.join(corner.name for corner in signed)}) move temperature, input and "
        "passives together with the transistors. The crossings below take the other ends of those ranges, "
        "and each runs the testbenches named in its command once, without mismatch.\n"
    )
    text.append("The crossings are listed in the next table. Passives are given as res/cap/hbt.\n")
    text.append(table(["Crossing", "Process", "Temperature (C)", "Input (V)", "Passives"],
                      [[c.name, c.process, f"{c.temp:g}", f"{c.vdd:.1f}", c.passives] for c in crossings]))
    text.append("Each crossing was run once by the command in the next table.\n")
    text.append(table(["Crossing", "Command"], [[name, f"``{run.command}``"] for name, run in loaded.items()]))

    lines = [line for name, run in loaded.items() for line in run_lines(run, name, config)]
    text.append(heading("2. Results", "-"))
    text.append(
        "Each line gives a row that signoff sim printed at the crossing, with the status it printed. "
        "The value is the row's figure, or its least and greatest figure where the row holds several. "
        "A row without a limit is only measured. The Netlist column says whether the figure comes from "
        "the schematic or an extracted layout, as signoff reports it.\n"
    )
    misses = [line for line in lines if not line.status.startswith(("met", "measured"))]
    if misses:
        text.append("The next table lists every row that missed or failed at a crossing.\n")
        text.append(table(["Crossing", "Figure", "Value", "Unit", "Limit", "Row", "Netlist", "Status"],
                          [[line.crossing, line.figure, line.value, line.unit, line.limit, line.row, line.source,
                            line.status] for line in misses]))
    else:
        text.append("No row missed or failed at any crossing.\n")

    order = list(BENCH_TITLES)
    benches = sorted(dict.fromkeys(line.figure.rpartition(".")[0] for line in lines),
                     key=lambda bench: order.index(bench) if bench in order else len(order))
    for number, bench in enumerate(benches, start=1):
        title = BENCH_TITLES.get(bench, bench)
        text.append(heading(f"2.{number} {title}", "~"))
        text.append(f"The figures of the {bench} testbench are given in the next table.\n")
        text.append(table(["Crossing", "Figure", "Value", "Unit", "Limit", "Row", "Netlist", "Status"],
                          [[line.crossing, line.figure.rpartition(".")[2], line.value, line.unit, line.limit,
                            line.row, line.source, line.status]
                           for line in lines if line.figure.rpartition(".")[0] == bench]))
    return text


def command_table(runs):
    return table(["Run", "Command"], [[run.name, f"``{run.command}``"] for run in runs])


def failure_table(runs):
    return table(["Run", "Row", "Runs that failed", "Evidence in the log"],
                 [[run.name, failure.row, failure.summary, failure.reason] for run in runs for failure in run.failures])


def offset_section(runs, config, root):
    regulation = read_run(runs, REGULATION_RUN, config, root)
    comparator = read_run(runs, COMPARATOR_RUN, config, root)
    text = [heading("3. Offset worst case", "-")]
    text.append(
        "The load and input steps are run at slow_cold with two mismatch draws of the 30 fixed-seed samples: "
        "the one with the largest output error in the regulation testbench at any of its inputs, and the one "
        "with the highest power-good falling threshold, which trips first on an undershoot.\n"
    )
    if regulation.failures or comparator.failures:
        text.append("Samples of the runs that choose the draws failed in the circuit, as the next table shows, so "
                    "no worst draw can be chosen and the load and input steps were not run.\n")
        text.append(failure_table([regulation, comparator]))
        text.append("The runs were made by the commands in the next table.\n")
        text.append(command_table((regulation, comparator)))
        return text

    steps = read_run(runs, STEPS_RUN, config, root)
    if steps.failures:
        text.append("Samples of the step run failed in the circuit, as the next table shows.\n")
        text.append(failure_table([steps]))
        text.append("The runs were made by the commands in the next table.\n")
        text.append(command_table((regulation, comparator, steps)))
        return text
    output, falling = worst_output(regulation, config), worst_falling(comparator, config)
    needed = max(output.sample, falling.sample, 2)
    drawn = {value.sample for value in steps.values if value.sample is not None}
    if not drawn or max(drawn) < needed:
        raise CrossingError(f"run {STEPS_RUN} drew samples up to {max(drawn, default=0)}, and {needed} are needed")
    text.append(
        "ngspice draws the mismatch device by device in the order of the netlist, so a sample number names "
        "the same draw only in testbenches that place the blocks in the same order. The regulation, loadstep "
        "and linestep testbenches all instantiate talvo_ldo after the same source harness. talvo_ldo places "
        "its amplifier last, so the pgthresh testbench, which draws the bias, divider and comparator in the "
        "same order and leaves the amplifier out, draws the same comparator for the same sample.\n"
    )
    text.append("The chosen draws are given in the next table.\n")
    text.append(table(["Draw", "Sample", "Figure", "Value (V)", "Where"], [
        ["largest output error", output.sample, OUTPUT_FIGURE, f"{output.value:#.5g}", output.where],
        ["highest falling threshold", falling.sample, FALLING_FIGURE, f"{falling.value:#.5g}", falling.where],
    ]))
    text.append(
        f"signoff numbers its draws from 1, and a run of N samples draws 1 to N, so the steps were run with "
        f"{needed} samples and the two chosen ones are read from them. The commands are given in the next table.\n"
    )
    text.append(command_table((regulation, comparator, steps)))
    text.append("The step figures at the nominal point and at the two draws are given in the next table, a line "
                "for each row that signoff sim printed, with its status. The rows of the specification and the "
                "project hold the nominal point, and the offset rows every drawn sample. A figure that no offset "
                "row samples is given at the nominal point alone.\n")
    text.append(table(["Figure", "Nominal", f"Sample {output.sample}", f"Sample {falling.sample}", "Unit", "Limit",
                       "Row", "Netlist", "Status"], step_table(steps, config, [output, falling])))
    return text


def write_document(path, text, command):
    banner = [
        f".. Generated by {command}",
        ".. (make crossings, make offset-worst) from the signoff sim runs named below.",
        ".. Edit the generator, not this file.",
        "",
        "=" * 30,
        "Talvo crossings of the corners",
        "=" * 30,
        "",
        "",
    ]
    Path(path).write_text("\n".join(banner) + "\n".join(text))


def command_line(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("action", choices=["report", "samples"])
    parser.add_argument("--config", default="crossings/talvo_crossings.toml")
    parser.add_argument("--runs", default="build/cross")
    parser.add_argument("--root", default=".")
    parser.add_argument("--out", default="doc/crossings.rst")
    args = parser.parse_args(argv)
    try:
        config = load_config(args.config, args.root)
        if args.action == "samples":
            needed = samples_needed(args.runs, config, args.root)
            if not needed:
                print("crossings: samples failed in the circuit, so no worst draw is chosen", file=sys.stderr)
            print(needed)
            return 0
        text = crossing_sections(args.runs, config, args.root) + offset_section(args.runs, config, args.root)
        words = [GENERATOR, *(argv if argv is not None else sys.argv[1:])]
        write_document(args.out, text, project_command(" ".join(words), args.root))
    except (CrossingError, LocalPath) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(command_line())
