"""Supply power of each converted row of the power bench."""

import os
import sys

from measure import COUNT_S, MeasureError, average_power, crossings, read_table, worst

ROWS = ("dark", "mid", "full", "over")
HOLD_COUNTS = 8
SLOT_COUNTS = 264


def row_power(table, volts, current, vddl):
    """Mean power of one supply over each row's 264-count slot, in W."""
    time = table["time"]
    starts = crossings(time, table["v(ramp_rst)"], vddl / 2, "fall")
    if len(starts) < len(ROWS) + 1:
        raise MeasureError(f"found {len(starts)} ramp starts, expected {len(ROWS) + 1}")
    result = {}
    for index, name in enumerate(ROWS):
        begin = starts[index + 1] - HOLD_COUNTS * COUNT_S
        end = begin + SLOT_COUNTS * COUNT_S
        if end > time[-1]:
            raise MeasureError(f"the record ends before row {name} is converted")
        result[name] = average_power(time, -table[current], volts, begin, end)
    return result


def figures(table, vdda, vddl):
    analog = row_power(table, vdda, "i(vvdda)", vddl)
    logic = row_power(table, vddl, "i(vvddl)", vddl)
    in_range = {name: analog[name] for name in ROWS[:-1]}
    worst_row, worst_power = worst(in_range)
    result = {f"vdda_{name}_uw": 1e6 * value for name, value in analog.items()}
    result["vdda_uw"] = 1e6 * worst_power
    result["vdda_worst_row"] = ROWS.index(worst_row)
    result["vdda_saturated_uw"] = 1e6 * analog["over"]
    result["vddl_uw"] = 1e6 * worst({name: logic[name] for name in ROWS[:-1]})[1]
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdda = float(os.environ["SIGNOFF_VDD"])
        vddl = float(os.environ["SIGNOFF_VDDL"])
    except (KeyError, ValueError):
        print("power_post: SIGNOFF_VDD or SIGNOFF_VDDL is not set", file=sys.stderr)
        return 1
    try:
        table = read_table(os.path.join(folder, "power.dat"), ["v(ramp_rst)", "i(vvdda)", "i(vvddl)"])
        result = figures(table, vdda, vddl)
    except MeasureError as error:
        print(f"power_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
