# =============================================================================
# run.py : stock OpenROAD flow of talvo_seq and its figures
# =============================================================================

import argparse
import json
import math
import os
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN = "talvo_seq"
VARIANT = "base"
CORNERS = ("slow", "fast")
TOOLS = ("make", "yosys", "openroad", "klayout")

# The flow's lvs target is not run: it fails as installed. The KLayout DRC
# target is run after finish.
TARGETS = ("finish", "drc")

# log lines shown when the flow fails
LOG_LINES = 30

# electrical rules that the final report counts
DRV_METRICS = (
    "finish__timing__drv__max_slew",
    "finish__timing__drv__max_cap",
    "finish__timing__drv__max_fanout",
)

# Global and 800 um window density rules are judged on the whole chip after
# its fill, since a 100 um block can meet neither on its own.
DENSITY_WORDS = ("density", "coverage ratio")

# OpenSTA returns about 1e30 where no path is constrained
UNCONSTRAINED_NS = 1e20


class FlowError(Exception):
    pass


# -----------------------------------------------------------------------------
# Report readers
# -----------------------------------------------------------------------------

def read_metrics(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: metrics file is missing")
    try:
        metrics = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise FlowError(f"{path}: metrics are not JSON ({error})")
    if not isinstance(metrics, dict):
        raise FlowError(f"{path}: metrics are not a JSON object")
    return metrics


def count_metric(metrics, key, path):
    if key not in metrics:
        raise FlowError(f"{path}: metric {key} is missing")
    value = metrics[key]
    counted = (isinstance(value, (int, float)) and not isinstance(value, bool)
               and math.isfinite(value) and value == int(value) and value >= 0)
    if not counted:
        raise FlowError(f"{path}: metric {key} = {value!r} is not a count")
    return int(value)


def read_corner_slack(path):
    """Setup and hold slack of each corner in ns, and the unrouted nets."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: corner slack report is missing")
    slack = {}
    unrouted = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if len(words) == 3 and words[0] in ("setup", "hold") and words[1] in CORNERS:
                value = float(words[2])
                if not math.isfinite(value) or abs(value) >= UNCONSTRAINED_NS:
                    raise FlowError(f"{path}:{number}: {words[0]} at {words[1]} has no constrained path")
                slack[(words[0], words[1])] = value
                continue
            if len(words) == 2 and words[0] == "unrouted_nets":
                unrouted = int(words[1])
                continue
        except ValueError:
            pass
        raise FlowError(f"{path}:{number}: unread line {line.strip()!r}")
    for check in ("setup", "hold"):
        for corner in CORNERS:
            if (check, corner) not in slack:
                raise FlowError(f"{path}: no {check} slack at the {corner} corner")
    if unrouted is None or unrouted < 0:
        raise FlowError(f"{path}: no count of unrouted nets")
    return slack, unrouted


def read_drc(path):
    """KLayout markers as (counted, waived), density rules waived."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: DRC report is missing")
    try:
        database = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise FlowError(f"{path}: DRC report is not XML ({error})")
    if database.tag != "report-database" or database.find("items") is None:
        raise FlowError(f"{path}: not a KLayout report database")

    descriptions = {}
    for category in database.iter("category"):
        name = category.findtext("name")
        if name is not None:
            descriptions[name.strip()] = (category.findtext("description") or "").lower()

    counted = waived = 0
    for item in database.find("items").findall("item"):
        name = (item.findtext("category") or "").strip().strip("'")
        if name not in descriptions:
            raise FlowError(f"{path}: marker of unknown rule {name!r}")
        markers = max(len(item.findall("values/value")), 1)
        if any(word in descriptions[name] for word in DENSITY_WORDS):
            waived += markers
        else:
            counted += markers
    return counted, waived


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def worst_slack(slack):
    if not slack:
        raise FlowError("no slack to judge")
    return min(slack.values())


def figures(reports, logs):
    """Figures of one finished run, from its reports and logs folders."""
    route_path = Path(logs) / "5_2_route.json"
    final_path = Path(logs) / "6_report.json"
    route = read_metrics(route_path)
    final = read_metrics(final_path)
    slack, unrouted = read_corner_slack(Path(reports) / "6_corner_slack.rpt")
    drc, waived = read_drc(Path(reports) / "6_drc.lyrdb")

    # Summed: the detailed router's last DRC count, antenna pins left after
    # repair, unrouted nets, slew, capacitance and fanout violations at the
    # final report, and KLayout DRC markers other than density.
    violations = (count_metric(route, "detailedroute__route__drc_errors", route_path)
                  + count_metric(route, "detailedroute__antenna__violating__pins", route_path)
                  + unrouted
                  + sum(count_metric(final, key, final_path) for key in DRV_METRICS)
                  + drc)

    values = {"violations": violations, "slack_ns": worst_slack(slack)}
    for corner in CORNERS:
        for check in ("setup", "hold"):
            values[f"{check}_{corner}_ns"] = slack[(check, corner)]
    return values, waived


def print_figures(values):
    for name, value in values.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}")


# -----------------------------------------------------------------------------
# Flow run
# -----------------------------------------------------------------------------

def run_flow(work, cores):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    platform = Path(flow_home) / "platforms" / PLATFORM
    if not platform.is_dir():
        raise FlowError(f"{platform}: platform is not installed")
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")

    # every stage afresh
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    log = work / "flow.log"

    # The flow's own output goes to a log, because signoff reads the figures
    # from stdout. Yosys's ABC needs TMPDIR on a local disk.
    environment = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"FLOW_VARIANT={VARIANT}", f"NUM_CORES={cores}", *TARGETS]
    with log.open("w") as output:
        status = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment).returncode
    if status != 0:
        tail = log.read_text(errors="replace").splitlines()[-LOG_LINES:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise FlowError(f"the flow failed with status {status}, see {log}")

    base = Path(PLATFORM) / DESIGN / VARIANT
    return work / "reports" / base, work / "logs" / base


def main(argv=None):
    parser = argparse.ArgumentParser(description="stock OpenROAD flow of talvo_seq")
    parser.add_argument("--work", default="build/flow", help="the flow's work folder")
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--read", action="store_true", help="read a finished run, without running the flow")
    args = parser.parse_args(argv)

    work = Path(args.work).resolve()
    try:
        if args.read:
            base = Path(PLATFORM) / DESIGN / VARIANT
            reports, logs = work / "reports" / base, work / "logs" / base
        else:
            reports, logs = run_flow(work, args.cores)
        values, waived = figures(reports, logs)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    if waived:
        print(f"flow: note: {waived} density markers left to the chip's fill", file=sys.stderr)
    print_figures(values)
    return 0


if __name__ == "__main__":
    sys.exit(main())
