"""Tables and failures of the crossing runs, from the logs that make crossings keeps."""

import argparse
import os
import re
import sys
import tomllib

CONFIG = "crossings/crossings.toml"

COLUMNS = {
    "column": [
        ("dark_code", "dark"), ("code_mid", "mid"), ("code_full", "full"), ("code_over", "over"),
        ("span_codes", "span"), ("swing_full_mv", "full swing (mV)"), ("x_v", "x (V)"), ("ramp_bright_v", "bright ramp (V)"),
        ("ramp_end_v", "ramp end (V)"),
    ],
    "transfer": [
        ("span_codes", "span"), ("endpoint_lsb", "end-point (LSB)"), ("bestfit_lsb", "best-fit (LSB)"),
        ("lsb_mv", "LSB (mV)"), ("x_v", "x (V)"), ("vrst_v", "vrst (V)"),
    ],
    "sense_block": [
        ("t_hit_ns", "hit delay (ns)"), ("hit_high_mv", "hit high (mV)"), ("bl_idle_mv", "idle bitline (mV)"),
        ("hold_ok", "hold"), ("droop_mv", "droop (mV)"), ("trip_na", "trip (nA)"), ("leak_na", "leak (nA)"),
        ("trip_over_leak", "trip/leak"), ("i_vddc_idle_na", "VDDC idle (nA)"),
    ],
    "bias_dc": [
        ("iref_na", "IREF"), ("nramp_ref_na", "sink"), ("nramp_against_iref_pct", "sink/IREF (%)"),
        ("bn_unit_na", "bn unit"), ("bp_unit_na", "bp unit"), ("vrst_unit_na", "vrst copy"),
        ("x_sink_na", "x sink"),
    ],
    "margin": [("x_v", "x (V)"), ("trip", "dark trip (V)"), ("margin_mv", "margin (mV)")],
    "read_port": [
        ("bl_idle_mv", "idle bitline (mV)"), ("bl_trip_mv", "bitline below trip (mV)"), ("port_ua", "port (uA)"),
        ("trip_ua", "trip (uA)"), ("port_over_trip", "port/trip"),
    ],
}

# the least allowed trip current over the leakage of the 127 unselected ports, and
# read-port current over the trip current
TRIP_OVER_LEAK = 5
PORT_OVER_TRIP = 1.5

# ratios whose least value over the corners is reported
WORST = {"sense_block": ("trip_over_leak", "trip current over port leakage"),
         "read_port": ("port_over_trip", "read-port current over trip current")}

COMMAND = re.compile(r"^command: (.+)$")
STATUS = re.compile(r"^status: (-?\d+)$")
PAIR = re.compile(r"^\s*([A-Za-z_][\w.]*)=(\S+)\s*$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RANGE = re.compile(rf"^{NUMBER}\.\.{NUMBER}$")


class RunError(ValueError):
    pass


def read_run(path, bench, corner):
    """Command, exit status and printed figures of one logged run.

    signoff sim exits 1 both when a run breaks and when a row is missed, so a run
    counts as broken only when it printed no figures.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RunError(f"cannot read {path}: {error}") from error
    command = status = None
    figures = {}
    head = f"{bench} {corner}: "
    for line in lines:
        if match := COMMAND.match(line):
            command = match.group(1)
        elif match := STATUS.match(line):
            status = int(match.group(1))
        elif line.startswith(head):
            for item in line[len(head):].split(", "):
                pair = PAIR.match(item)
                if not pair:
                    raise RunError(f"{path}: unreadable figure {item!r}")
                # a name printed more than once comes as its least and greatest value
                if RANGE.match(pair.group(2)):
                    continue
                try:
                    figures[pair.group(1)] = float(pair.group(2))
                except ValueError as error:
                    raise RunError(f"{path}: figure {item!r} is not a number") from error
    if command is None or status is None:
        raise RunError(f"{path} lacks its command or status line")
    if f" {bench} " not in command or f"--corner {corner} " not in command:
        raise RunError(f"{path} holds the run of another bench or corner")
    errors = [line.strip() for line in lines if "error" in line.lower()]
    derive(bench, figures)
    return {"command": command, "status": status, "figures": figures, "errors": errors}


def derive(bench, figures):
    """Adds the ratios that a bench leaves to the table."""
    # A leakage of zero or less is a broken measure, and gets no ratio.
    if bench == "sense_block" and "trip_na" in figures and figures.get("leak_na", 0) > 0:
        figures["trip_over_leak"] = figures["trip_na"] / figures["leak_na"]


def failures(bench, corner, run, vddl):
    """Plain sentences naming each way a run misses a row or a block stops working."""
    place = f"At {corner}"
    figures = run["figures"]
    if not figures:
        reason = run["errors"][-1] if run["errors"] else f"exit status {run['status']}"
        return [f"{place} the {bench} run gave no figures ({reason})."]

    found = []
    if bench == "column":
        if figures.get("dark_code", 255) >= 255 and figures.get("code_full", 255) >= 255:
            found.append(f"{place} no row gives an edge in the column, so every code reads 255.")
        elif figures.get("code_full", 255) >= 255 or "ramp_bright_v" not in figures:
            found.append(f"{place} the full-scale pixel gives no edge in the column.")
        if figures.get("over_range_edge", 0) != 0:
            found.append(f"{place} the over-range pixel gives an edge in the column.")
        span = figures.get("span_codes")
        if span is None or span < 128:
            found.append(f"{place} the column spans {span:g} codes, under the 128 of the convert row."
                         if span is not None else f"{place} the column prints no span.")
        dark = figures.get("dark_code")
        if dark is not None and dark < 8:
            found.append(f"{place} the dark code is {dark:g}, under the 8 codes of the code window.")
    elif bench == "transfer":
        inl = figures.get("endpoint_lsb")
        if inl is None:
            found.append(f"{place} the transfer bench prints no nonlinearity.")
        elif inl > 2:
            found.append(f"{place} the slice's end-point nonlinearity is {inl:.2f} LSB, above 2 LSB.")
    elif bench == "sense_block":
        hold = figures.get("hold_ok")
        if hold is None:
            found.append(f"{place} the sense block bench prints no hold result.")
        elif hold != 1:
            found.append(f"{place} hit rises while every cmp is low, so the bitline is not held over a row.")
        margin = figures.get("trip_over_leak")
        if margin is None:
            found.append(f"{place} the sense block bench gives no trip current or no positive port leakage, "
                         "so the margin cannot be formed.")
        elif margin < TRIP_OVER_LEAK:
            found.append(f"{place} the trip current is {margin:.2f} times the leakage of the unselected ports, "
                         f"under {TRIP_OVER_LEAK} times.")
        high = figures.get("hit_high_mv")
        if "t_hit_ns" not in figures or high is None or high < 900 * vddl:
            found.append(f"{place} the level shifter does not drive hit to VDDL.")
    elif bench == "read_port":
        ratio = figures.get("port_over_trip")
        if ratio is None:
            found.append(f"{place} the read port bench prints no current ratio.")
        elif ratio < 1:
            found.append(f"{place} the selected pixel's read port carries {ratio:.2f} times the trip current, "
                         "so the sense stage never fires.")
        elif ratio < PORT_OVER_TRIP:
            found.append(f"{place} the selected pixel's read port carries {ratio:.2f} times the trip current, "
                         f"under {PORT_OVER_TRIP} times.")
    elif bench == "margin":
        margin = figures.get("margin_mv")
        if margin is None:
            found.append(f"{place} the margin bench prints no margin.")
        elif margin < 0:
            found.append(f"{place} the dark pixel trips {-margin:.1f} mV above the ramp start, so it reads 0.")
    return found


def number(value):
    if value is None:
        return "none"
    if float(value).is_integer() and abs(value) < 1e6:
        return f"{value:.0f}"
    return f"{value:.3g}" if abs(value) < 10 else f"{value:.1f}"


def report(folder, benches, corners, config=CONFIG):
    try:
        with open(config, "rb") as handle:
            defined = {entry["name"]: entry for entry in tomllib.load(handle).get("corner", [])}
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RunError(f"cannot read {config}: {error}") from error
    unknown = [corner for corner in corners if corner not in defined]
    if unknown:
        raise RunError(f"corners {unknown} are not in {config}")

    tables, commands, found, worst = [], [], [], []
    for bench in benches:
        if bench not in COLUMNS:
            raise RunError(f"no columns for bench {bench}")
        names = COLUMNS[bench]
        least = None
        tables.append(f"### {bench}\n")
        tables.append("| Corner | " + " | ".join(title for _, title in names) + " |")
        tables.append("|---" * (len(names) + 1) + "|")
        for corner in corners:
            run = read_run(os.path.join(folder, f"{bench}-{corner}.log"), bench, corner)
            vddl = defined[corner]["params"]["vddl"]
            commands.append(f"    {run['command']}")
            found += failures(bench, corner, run, vddl)
            if not run["figures"]:
                cells = ["run failed"] + [""] * (len(names) - 1)
            else:
                cells = [number(run["figures"].get(key)) for key, _ in names]
            tables.append(f"| {corner} | " + " | ".join(cells) + " |")
            if bench in WORST and WORST[bench][0] in run["figures"]:
                value = run["figures"][WORST[bench][0]]
                if least is None or value < least[0]:
                    least = (value, corner)
        tables.append("")
        if least is not None:
            worst.append(f"- The least {WORST[bench][1]} is {number(least[0])}, at {least[1]}.")

    lines = ["## Results", ""] + tables
    if worst:
        lines += ["## Worst cases", ""] + worst + [""]
    lines += ["## Failures", ""]
    lines += [f"- {sentence}" for sentence in found] or ["None of the runs missed a row."]
    lines += ["", "## Commands", ""] + commands
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    parser.add_argument("--corners", required=True)
    parser.add_argument("--benches", required=True)
    parser.add_argument("--config", default=CONFIG)
    arguments = parser.parse_args()
    try:
        text = report(arguments.folder, arguments.benches.split(), arguments.corners.split(), arguments.config)
    except RunError as error:
        print(f"collect: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
