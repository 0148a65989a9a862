"""Codes of the column bench, from the time of each sensed bitline edge."""

import sys

import numpy as np

from measure import (COUNT_S, MeasureError, code, conversion_edges, crossings, pd_at_start, post_main,
                     span_codes, value_at)

# rows in read order: the bright row first, so the dark row is selected right
# after a crossing has pulled the bitline low
ROWS = ("full", "dark", "mid", "over")
COUNTS = 256
CODE_BITS = 8
# pd at the crossing is read this long before the sensed edge, about the longest
# delay at any corner
PRE_EDGE_S = 1e-6


def conversions(table, vddl, rows=ROWS):
    """One record a converted row, in read order.

    The first ramp of a record reads none of its rows (with the logic, the reset
    pointer runs alone in that slot), so the read slots are the ramp starts after it.
    pd is the photodiode at the ramp start and pd_cross at the crossing. A row
    with no edge takes pd_cross at the end of its ramp.
    """
    time = table["time"]
    records = []
    edges = conversion_edges(table, vddl, skip=1, count=len(rows), counts=COUNTS)
    for index, (name, edge) in enumerate(zip(rows, edges)):
        start, hit, high = edge["start"], edge["hit"], edge["high_at_start"]
        records.append({
            "row": name,
            "start": start,
            "hit": hit,
            "high_at_start": high,
            "code": code(hit, start, counts=COUNTS, high_at_start=high),
            "pd": pd_at_start(time, table[f"v(pd{index})"], start),
            "pd_cross": crossing_pd(time, table[f"v(pd{index})"], edge),
        })
    return records


def crossing_pd(time, pd, edge, counts=COUNTS):
    """Photodiode a microsecond before the sensed edge, but not before the ramp start."""
    if edge["high_at_start"]:
        return value_at(time, pd, edge["start"])
    if edge["hit"] is None:
        return value_at(time, pd, edge["start"] + counts * COUNT_S)
    return value_at(time, pd, max(edge["start"], edge["hit"] - PRE_EDGE_S))


def ramp_step(time, ramp, start):
    """Jump of the ramp at its release: the straight line through the first 10 us of
    the ramp, taken back to the start, less the held level just before it."""
    window = (time >= start + 1e-6) & (time <= start + 10e-6)
    if np.count_nonzero(window) < 3:
        raise MeasureError("too few ramp samples after a ramp start")
    slope, offset = np.polyfit(time[window] - start, ramp[window], 1)
    if slope >= 0:
        raise MeasureError("the ramp does not fall after its start")
    return offset - value_at(time, ramp, start - 10e-9)


def logic_codes(table, vddl, until=None):
    """Codes that the logic strobes out with valid, in order, read half a count
    after each strobe rises. No row line that the bench leaves unwired may rise,
    up to until where it is given."""
    time = table["time"]
    others = table["v(others)"] if until is None else table["v(others)"][time <= until]
    if others.size == 0 or np.max(others) > vddl / 2:
        raise MeasureError("the logic raised a row line that the bench leaves unwired")
    return [strobed_code(table, vddl, strobe)
            for strobe in crossings(time, table["v(valid)"], vddl / 2, "rise")]


def strobed_code(table, vddl, strobe):
    """The code on the code lines half a count after a valid strobe rises."""
    bits = [value_at(table["time"], table[f"v(code{bit})"], strobe + COUNT_S / 2) > vddl / 2
            for bit in range(CODE_BITS)]
    return sum(1 << bit for bit, high in enumerate(bits) if high)


def named_logic_codes(table, vddl, names, until=None):
    """logic_codes, one for each named conversion in order, or a failure."""
    codes = logic_codes(table, vddl, until)
    if len(codes) != len(names):
        raise MeasureError(f"the logic strobed {len(codes)} codes for {len(names)} conversions")
    return dict(zip(names, codes))


def figures(table, vddl, rows=ROWS):
    records = conversions(table, vddl, rows)
    named = {record["row"]: record for record in records}
    missing = {"dark", "mid", "full", "over"} - set(named)
    if missing:
        raise MeasureError(f"no conversion of the {', '.join(sorted(missing))} row")
    dark, over = named["dark"], named["over"]
    time = table["time"]
    result = {}
    for record in records:
        result[f"code_{record['row']}"] = record["code"]
        result[f"pd_{record['row']}_v"] = record["pd"]
        result[f"pd_{record['row']}_cross_v"] = record["pd_cross"]
    over_edge = over["hit"] is not None or over["high_at_start"]
    in_range = [named[row]["code"] for row in ("dark", "mid", "full")]
    result["span_codes"] = span_codes(in_range, over_edge)
    result["dark_code"] = dark["code"]
    for row in ("mid", "full", "over"):
        result[f"swing_{row}_mv"] = 1e3 * (named[row]["pd"] - dark["pd"])
    result["over_range_edge"] = int(over_edge)

    if "v(valid)" in table:
        codes = named_logic_codes(table, vddl, [record["row"] for record in records])
        for name, value in codes.items():
            result[f"logic_code_{name}"] = value
        result["logic_code_error"] = max(abs(codes[record["row"]] - record["code"]) for record in records)

    x = table["v(xcol.xramp.x)"]
    ramp = table["v(ramp)"]
    result["x_v"] = value_at(time, x, dark["start"] + 250 * COUNT_S)
    result["ramp_offset_mv"] = 1e3 * (value_at(time, ramp, dark["start"] - 10e-9) - result["x_v"])
    steps = [ramp_step(time, ramp, record["start"]) for record in records]
    result["ramp_step_mv"] = 1e3 * max(steps, key=abs)
    full = named["full"]
    result["ramp_end_v"] = value_at(time, ramp, full["start"] + COUNTS * COUNT_S)
    if full["hit"] is not None:
        result["ramp_bright_v"] = value_at(time, ramp, full["hit"])
    return result


def main():
    columns = ["v(hit)", "v(ramp_rst)", "v(ramp)", "v(xcol.xramp.x)", "v(valid)", "v(others)"]
    columns += [f"v(pd{index})" for index in range(len(ROWS))]
    columns += [f"v(code{bit})" for bit in range(CODE_BITS)]
    return post_main("column_post", "column.dat", columns, figures)


if __name__ == "__main__":
    sys.exit(main())
