"""Routing violations and worst slack of the conversion logic after the OpenROAD flow."""

import json
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow" / "flow.sh"
DESIGN = pathlib.Path("sky130hd") / "dashcolumn_logic" / "base"
CORNERS = ("slow", "fast")
SLACKS = ("setup_slack_ns", "hold_slack_ns")
ROUTE_METRIC = "detailedroute__route__drc_errors"

# OpenSTA reports an unconstrained design as a slack near 1e30, never a real one.
LARGEST_SLACK_NS = 1e6


class FlowError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what} reads {text!r}, not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what} is {text}")
    return value


def count(text, what):
    if not text.isdigit():
        raise FlowError(f"{what} reads {text!r}, not a count")
    return int(text)


def read_timing(text):
    """Worst setup and hold slack over the corners, and the antenna violations.

    Each line of the final timing report is either CORNER NAME VALUE, for the
    two slacks at each corner, or antenna_violations COUNT.
    """
    slacks = {}
    antennas = None
    for line_number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "antenna_violations" and len(fields) == 2:
            if antennas is not None:
                raise FlowError("the timing report gives antenna_violations twice")
            antennas = count(fields[1], "the antenna count")
        elif len(fields) == 3 and fields[0] in CORNERS and fields[1] in SLACKS:
            what = f"{fields[0]} {fields[1]}"
            if (fields[0], fields[1]) in slacks:
                raise FlowError(f"the timing report gives {what} twice")
            slacks[fields[0], fields[1]] = number(fields[2], what)
            if abs(slacks[fields[0], fields[1]]) > LARGEST_SLACK_NS:
                raise FlowError(f"{what} is {fields[2]}: no path is constrained there")
        else:
            raise FlowError(f"line {line_number} of the timing report reads {line!r}")

    missing = [f"{corner} {name}" for corner in CORNERS for name in SLACKS if (corner, name) not in slacks]
    if antennas is None:
        missing.append("antenna_violations")
    if missing:
        raise FlowError(f"the timing report lacks {', '.join(missing)}")

    found = {name: min(slacks[corner, name] for corner in CORNERS) for name in SLACKS}
    found["antennas"] = antennas
    return found


def read_route_violations(text):
    """Violations left by the detailed router, from its metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"the route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict) or ROUTE_METRIC not in metrics:
        raise FlowError(f"the route metrics lack {ROUTE_METRIC}")
    value = metrics[ROUTE_METRIC]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{ROUTE_METRIC} is {value!r}, not a count")
    return value


def read_file(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def figures(work):
    """The bench's figures from a finished flow in its work folder."""
    gds = work / "results" / DESIGN / "6_final.gds"
    if not gds.is_file() or gds.stat().st_size == 0:
        raise FlowError(f"{gds} is missing or empty")
    timing = read_timing(read_file(work / "reports" / DESIGN / "final_timing.rpt"))
    routing = read_route_violations(read_file(work / "logs" / DESIGN / "5_2_route.json"))
    return {"violations": routing + timing["antennas"],
            "setup_slack_ns": timing["setup_slack_ns"],
            "hold_slack_ns": timing["hold_slack_ns"]}


def size(work):
    """Cell count and die size for the log; the figures do not depend on them."""
    try:
        metrics = json.loads((work / "logs" / DESIGN / "6_report.json").read_text())
        header = (work / "results" / DESIGN / "6_final.def").read_text()[:20000]
        units = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", header).group(1))
        box = [int(value) / units for value in re.search(
            r"DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)", header).groups()]
        return (f"{metrics['finish__design__instance__count']} cells, "
                f"die {box[2] - box[0]:.2f} x {box[3] - box[1]:.2f} um")
    except (OSError, ValueError, KeyError, AttributeError):
        return "cell count and die size not found"


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        print("flow: SIGNOFF_DIR is not set; run this bench through signoff", file=sys.stderr)
        return 1
    work = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    log = work.parent / "flow.log"
    work.mkdir(parents=True, exist_ok=True)

    # The flow's own output stays in its log: its lines carry "name = value" pairs
    # that are no figures of this bench.
    with open(log, "w") as output:
        run = subprocess.run([str(FLOW), str(work)], cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
    if run.returncode != 0:
        tail = log.read_text().splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        print(f"the flow failed with status {run.returncode}; its log is {log}", file=sys.stderr)
        return 1

    try:
        found = figures(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"flow: {size(work)}")
    print(f"violations = {found['violations']}")
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
