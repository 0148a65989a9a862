"""Code of a mid-scale row against the row read before it: dark, full scale or over range."""

import sys

from column_post import CODE_BITS, named_logic_codes
from measure import (COUNT_S, MeasureError, code, conversion_edges, crossings, edge_fraction, pd_at_start,
                     post_main, ramp_course, value_at)

# read order, each victim right after the row that it is named for
ROWS = ("dark", "after_dark", "full", "after_full", "over", "after_over")
VICTIMS = ("after_dark", "after_full", "after_over")
COUNTS = 256
SLOT_S = 264 * COUNT_S
# a victim's reset ends one count before the ramp start a slot ahead of its own,
# and its level is read this long after, past the reset device's injection
AFTER_RESET_S = 0.2e-6


def aggressor_check(named):
    """Each aggressor must do what it stands for, or the case it covers did not run."""
    dark, full, over = named["dark"], named["full"], named["over"]
    if dark["high_at_start"] or dark["hit"] is None:
        raise MeasureError("the dark row gave no edge inside its ramp")
    if full["hit"] is None or edge_fraction(full, COUNTS) < COUNTS / 2:
        raise MeasureError("the full-scale row gave no edge in the upper half of its ramp")
    if over["hit"] is not None or over["high_at_start"]:
        raise MeasureError("the over-range row gave an edge")


def figures(table, vddl):
    """The first ramp runs while the reset pointer runs alone, so the read slots are
    the ramp starts after it. The reset pointer reaches row 6, which has no line in
    the cosimulation top, in the last read slot, so the unwired-row flag is checked
    up to that slot's start."""
    time = table["time"]
    edges = conversion_edges(table, vddl, skip=1, count=len(ROWS), counts=COUNTS)
    named = dict(zip(ROWS, edges))
    aggressor_check(named)

    result = {}
    fractions = {}
    for name, edge in named.items():
        result[f"code_{name}"] = code(edge["hit"], edge["start"], counts=COUNTS,
                                      high_at_start=edge["high_at_start"])
        fractions[name] = edge_fraction(edge, COUNTS)
    for name in VICTIMS:
        start = named[name]["start"]
        result[f"fraction_{name}"] = fractions[name]
        pd = table[f"v(pd_{name})"]
        result[f"pd_{name}_v"] = pd_at_start(time, pd, start)
        result[f"pd_{name}_reset_v"] = value_at(time, pd, start - SLOT_S - COUNT_S + AFTER_RESET_S)
        for counts, level in ramp_course(time, table["v(ramp)"], start).items():
            result[f"ramp_{name}_{counts}_v"] = level
    victims = [fractions[name] for name in VICTIMS]
    result["crosstalk_lsb"] = max(victims) - min(victims)

    holds = crossings(time, table["v(ramp_rst)"], vddl / 2, "rise")
    last_slot = [hold for hold in holds if hold < named["after_over"]["start"]]
    if not last_slot:
        raise MeasureError("no hold before the last read slot")
    codes = named_logic_codes(table, vddl, ROWS, until=last_slot[-1])
    for name, value in codes.items():
        result[f"logic_code_{name}"] = value
    result["logic_code_error"] = max(abs(value - result[f"code_{name}"]) for name, value in codes.items())
    return result


def main():
    columns = ["v(hit)", "v(ramp_rst)", "v(ramp)", "v(valid)", "v(others)"]
    columns += [f"v(pd_{name})" for name in VICTIMS]
    columns += [f"v(code{bit})" for bit in range(CODE_BITS)]
    return post_main("crosstalk_post", "crosstalk.dat", columns, figures)


if __name__ == "__main__":
    sys.exit(main())
