"""Waveform measurements shared by the column benches."""

import math
import os
import sys

import numpy as np

COUNT_S = 250e-9
FULL_CODE = 255
START_LEAD_S = 20e-9


class MeasureError(ValueError):
    pass


def read_table(path, columns):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header or not rows:
        raise MeasureError(f"{path} holds no data")
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path} lacks columns {missing}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path} has a line that is not numbers") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path} has ragged lines")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    table = {name: data[:, header.index(name)] for name in columns}
    table["time"] = data[:, 0]
    if np.any(np.diff(table["time"]) < 0):
        raise MeasureError(f"{path} has time running backwards")
    return table


def crossings(times, values, level, edge):
    """Times at which values cross level, linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge!r}")
    values = np.asarray(values, dtype=float) - level
    times = np.asarray(times, dtype=float)
    before, after = values[:-1], values[1:]
    if edge == "rise":
        index = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        index = np.nonzero((before > 0) & (after <= 0))[0]
    share = before[index] / (before[index] - after[index])
    return list(times[index] + share * (times[index + 1] - times[index]))


def single_crossings(sweep, table, columns, level, edge, label):
    """Where each column crosses level in a sweep, which each must do exactly once."""
    points = []
    for index, column in enumerate(columns):
        found = crossings(sweep, table[column], level, edge)
        if len(found) != 1:
            raise MeasureError(f"{label} {index} crosses {len(found)} times in the sweep")
        points.append(found[0])
    return np.array(points)


def first_crossing(times, values, level, edge, start, stop):
    found = [t for t in crossings(times, values, level, edge) if start <= t <= stop]
    return found[0] if found else None


def value_at(times, values, when):
    if not times[0] <= when <= times[-1]:
        raise MeasureError(f"{when:g} s lies outside the record")
    return float(np.interp(when, times, values))


def pd_at_start(times, pd, start):
    """The photodiode at a ramp start, read just before the clock edge that releases
    the ramp, because the row select that comes with it steps pd within nanoseconds."""
    return value_at(times, pd, start - START_LEAD_S)


def ramp_course(times, ramp, start, counts=(0, 100, 200)):
    """The ramp's level at its start and the given counts after it, by count."""
    return {each: value_at(times, ramp, start + each * COUNT_S) for each in counts}


def fractional_code(t_hit, t_start, count=COUNT_S):
    return (t_hit - t_start) / count


def edge_fraction(edge, counts=256):
    """Edge time of one conversion in counts after its ramp start: 0 for a bitline
    already low at the start, and the last count for a conversion with no edge."""
    if edge["high_at_start"]:
        return 0.0
    if edge["hit"] is None:
        return float(counts - 1)
    return fractional_code(edge["hit"], edge["start"])


def code(t_hit, t_start, count=COUNT_S, counts=256, high_at_start=False):
    """The counter's code for one conversion.

    A bitline that has already fallen when the ramp starts reads 0, and a
    conversion with no edge inside its counts reads full scale.
    """
    if high_at_start:
        return 0
    if t_hit is None:
        return FULL_CODE
    value = math.floor(fractional_code(t_hit, t_start, count))
    if value < 0:
        return 0
    return min(value, FULL_CODE) if value < counts else FULL_CODE


def span_codes(codes, over_range_edge):
    """Bright minus dark code, or 0 when the column fails to convert.

    codes runs from dark to full scale. A clipped code (0 or full scale),
    codes out of order, or an edge from the over-range pixel give 0.
    """
    if len(codes) < 2:
        raise MeasureError("a span needs a dark and a bright code")
    if over_range_edge:
        return 0
    if any(value <= 0 or value >= FULL_CODE for value in codes):
        return 0
    if any(later <= earlier for earlier, later in zip(codes, codes[1:])):
        return 0
    return codes[-1] - codes[0]


def worst(figures):
    """Name and value of the largest figure."""
    if not figures:
        raise MeasureError("no figure to pick from")
    for name, value in figures.items():
        if value is None or not math.isfinite(value):
            raise MeasureError(f"figure {name} is missing")
    name = max(figures, key=figures.get)
    return name, figures[name]


def average_power(times, current, volts, start, stop):
    """Mean power of a supply that sources current (positive out of the source)."""
    mask = (times >= start) & (times <= stop)
    if mask.sum() < 2:
        raise MeasureError("too few points in the averaging window")
    t = times[mask]
    energy = np.trapezoid(current[mask], t) * volts
    return energy / (t[-1] - t[0])


def conversion_edges(table, vddl, skip=0, count=None, counts=256):
    """Ramp start, hit edge and hit level at the start, for each conversion.

    Conversions begin where ramp_rst falls through half of VDDL. The first
    skip of them are passed over. With count, exactly that many must lie
    whole inside the record; without it, every whole one is returned.
    """
    time = table["time"]
    hit = table["v(hit)"]
    starts = crossings(time, table["v(ramp_rst)"], vddl / 2, "fall")[skip:]
    whole = [start for start in starts if start + counts * COUNT_S <= time[-1]]
    if count is not None:
        if len(whole) < count:
            raise MeasureError(f"found {len(whole)} whole conversions, expected {count}")
        whole = whole[:count]
    edges = []
    for start in whole:
        stop = start + counts * COUNT_S
        edges.append({
            "start": start,
            "hit": first_crossing(time, hit, vddl / 2, "rise", start, stop),
            "high_at_start": value_at(time, hit, start) > vddl / 2,
        })
    return edges


def post_main(script, data_file, columns, figures):
    """One run of a post script: figures(table, vddl) of the deck's data file in
    SIGNOFF_DIR, printed as name = value. Returns 1 when anything is missing."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vddl = float(os.environ["SIGNOFF_VDDL"])
    except (KeyError, ValueError):
        print(f"{script}: SIGNOFF_VDDL is not set", file=sys.stderr)
        return 1
    return command_main(script, lambda: figures(read_table(os.path.join(folder, data_file), columns), vddl))


def command_main(script, work, errors=(MeasureError,)):
    """One run of a bench: work() returns its figures, printed as name = value.
    Returns 1, with the error on stderr, when work raises one of errors."""
    try:
        result = work()
    except errors as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


def print_figures(result):
    """Each figure as a name = value line, whole numbers as they are."""
    for name, value in result.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
