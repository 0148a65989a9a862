"""First valid row after a long sleep against a settled row, with the logic in the loop."""

import sys

from column_post import CODE_BITS, named_logic_codes
from measure import (MeasureError, code, conversion_edges, crossings, edge_fraction, post_main,
                     ramp_course)

ROWS = ("first", "second", "settled")
COUNTS = 256


def figures(table, vddl):
    """The ramp of the first slot runs while the reset pointer runs alone, so the
    read slots are the ramp starts after it."""
    edges = conversion_edges(table, vddl, skip=1, count=len(ROWS), counts=COUNTS)
    releases = crossings(table["time"], table["v(sleep)"], vddl / 2, "fall")
    if len(releases) != 1:
        raise MeasureError(f"expected one release from sleep, found {len(releases)}")
    ramp_starts = crossings(table["time"], table["v(ramp_rst)"], vddl / 2, "fall")
    first_ramp = [start for start in ramp_starts if start > releases[0]]
    if not first_ramp:
        raise MeasureError("no ramp start after the release")

    result = {"first_ramp_us": 1e6 * (first_ramp[0] - releases[0])}
    fractions = {}
    for name, edge in zip(ROWS, edges):
        result[f"code_{name}"] = code(edge["hit"], edge["start"], counts=COUNTS,
                                      high_at_start=edge["high_at_start"])
        fractions[name] = edge_fraction(edge, COUNTS)
        for counts, level in ramp_course(table["time"], table["v(ramp)"], edge["start"]).items():
            result[f"ramp_{name}_{counts}_v"] = level
    result["first_valid_us"] = 1e6 * (edges[0]["start"] - releases[0])
    result["first_row_error_lsb"] = abs(fractions["first"] - fractions["settled"])

    for name, value in named_logic_codes(table, vddl, ROWS).items():
        result[f"logic_code_{name}"] = value
    return result


def main():
    columns = ["v(hit)", "v(ramp_rst)", "v(ramp)", "v(sleep)", "v(valid)", "v(others)"]
    columns += [f"v(code{bit})" for bit in range(CODE_BITS)]
    return post_main("wake_logic_post", "wake_logic.dat", columns, figures)


if __name__ == "__main__":
    sys.exit(main())
