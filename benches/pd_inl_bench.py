"""INL against pd at the ramp start, one drawn pixel converted with the logic in the loop."""

import math
import sys

import numpy as np

import column_post
from measure import (COUNT_S, MeasureError, command_main, crossings, first_crossing, fractional_code,
                     pd_at_start, read_table, value_at)
from model_bench import (CODE_BITS, HOLD_S, LINE_TOLERANCE_S, SLOT_S, WIRED_ROWS, check_row_lines,
                         lead_drive, logic_column_lines, pwl, standard_cells)
from spicerun import ROOT, Setting

# planned swings, dense at the dark end, where a kick that the comparator takes in
# part before the ramp start bends the code
LEVELS_MV = (0, 10, 20, 30, 40, 55, 80, 110, 140, 170, 205)
PD_FARADS = 37e-15
LEAD = 1
EDGE_S = 2e-9

# The logic leaves reset at 0.1 us and starts its first slot at 7.5 us, after its
# wake-up wait. Slot 0 resets row 0 from count 1 to count 7 and slot 1 reads it, so the
# light runs from the end of that reset to the ramp start of slot 1.
FIRST_SLOT_S = 30 * COUNT_S
LIGHT_ON_S = FIRST_SLOT_S + 7 * COUNT_S
LIGHT_OFF_S = FIRST_SLOT_S + SLOT_S + HOLD_S
LIGHT_TOLERANCE_S = 20e-9

# A conversion without an edge strobes full scale 258 counts after its ramp start, so
# a deck that stops here without a strobe has lost it. Otherwise the deck stops 3
# counts after the strobe.
LAST_STOP_S = LIGHT_OFF_S + 262 * COUNT_S
STROBE_TAIL_S = 3 * COUNT_S

# At 50 ns the edges come 0.04 to 0.09 counts later than at 10 ns, and the INL reads
# 0.04 to 0.06 LSB higher at the three corners, for a quarter of the run time.
MAX_STEP_S = 50e-9

INCLUDES = ("spice/slice.spice", "spice/column.spice", "benches/column_drive.inc")


def probes():
    names = ["v(hit)", "v(ramp_rst)", "v(valid)", "v(others)", "v(pd0)"]
    names += [f"v(code{bit})" for bit in range(CODE_BITS)]
    return names + [f"v({line}{row})" for line in ("sel", "rwl", "rst") for row in range(WIRED_ROWS)]


def photocurrent(level_mv, farads=PD_FARADS):
    return farads * level_mv / 1000 / (LIGHT_OFF_S - LIGHT_ON_S)


def level_deck(setting, level_mv, drive, cells, max_step=MAX_STEP_S):
    """One conversion of row 0 lit for the planned swing, stopped a few counts past its strobe.

    The first stop fires on the strobe. The second is set from there, and the run is
    resumed up to it. A run that never strobes ends at LAST_STOP_S.
    """
    body = logic_column_lines()
    # The dark deck keeps its source at zero. Its corners are time points where rst0
    # falls, and without them the reset injection came out 0.5 mV lower in the dark deck.
    current = photocurrent(level_mv)
    body.append("iph0 vss pd0 " + pwl([(0, 0), (LIGHT_ON_S, 0), (LIGHT_ON_S + EDGE_S, current),
                                       (LIGHT_OFF_S, current), (LIGHT_OFF_S + EDGE_S, 0)]))
    body.append(".save " + " ".join(probes()))
    control = f"""
set wr_singlescale
set wr_vecnames
stop when v(valid) > {setting.vddl / 2:g}
tran 5n {LAST_STOP_S:g} 0 {max_step:g}
let last = time[length(time) - 1]
if last < {LAST_STOP_S - COUNT_S:g}
let until = last + {STROBE_TAIL_S:g}
set until = "$&until"
delete all
stop when time > $until
resume
end
wrdata {data_name(level_mv)} {" ".join(probes())}
"""
    return setting.deck(f"pd_inl_{level_mv}mv.sp", f"pd INL bench, row 0 lit for {level_mv} mV",
                        INCLUDES + (str(drive), str(cells)), "\n".join(body), control)


def data_name(level_mv):
    return f"pd_inl_{level_mv}mv.dat"


def level_record(table, vddl, level_mv):
    """pd0 at the ramp start and at the edge, the edge in counts and the strobed code of one level."""
    time, half = table["time"], vddl / 2
    starts = crossings(time, table["v(ramp_rst)"], half, "fall")
    if len(starts) != 2:
        raise MeasureError(f"level {level_mv} mV holds {len(starts)} ramp starts, expected 2")
    slot_starts = [start - HOLD_S for start in starts]
    if abs(slot_starts[1] - slot_starts[0] - SLOT_S) > LINE_TOLERANCE_S:
        raise MeasureError(f"level {level_mv} mV has its second ramp start off the slot grid")
    check_row_lines(table, vddl, LEAD, slot_starts)

    # the light window is planned ahead of the run, so it must land on the sequence
    start = starts[1]
    resets = crossings(time, table["v(rst0)"], half, "fall")
    if not resets or abs(resets[0] - LIGHT_ON_S) > LIGHT_TOLERANCE_S:
        raise MeasureError(f"level {level_mv} mV: row 0 leaves reset away from the light's start")
    if abs(start - LIGHT_OFF_S) > LIGHT_TOLERANCE_S:
        raise MeasureError(f"level {level_mv} mV: the ramp starts away from the light's end")

    if value_at(time, table["v(hit)"], start) > half:
        raise MeasureError(f"level {level_mv} mV has its edge before the ramp start")
    hit = first_crossing(time, table["v(hit)"], half, "rise", start, time[-1])
    if hit is None:
        raise MeasureError(f"level {level_mv} mV gives no edge")
    strobes = crossings(time, table["v(valid)"], half, "rise")
    if len(strobes) != 1 or not start < strobes[0]:
        raise MeasureError(f"level {level_mv} mV: the logic strobed {len(strobes)} codes, "
                           "expected one after the ramp start")
    code = column_post.strobed_code(table, vddl, strobes[0])
    fraction = fractional_code(hit, start)
    if code != math.floor(fraction):
        raise MeasureError(f"level {level_mv} mV: the logic strobed code {code} "
                           f"for an edge at {fraction:.3f} counts")
    pd = table["v(pd0)"]
    return {"level_mv": level_mv, "start": start, "hit": hit, "fraction": fraction, "code": code,
            "pd_start": pd_at_start(time, pd, start), "pd_edge": value_at(time, pd, hit)}


def inl(records):
    """End-point and best-fit INL of the edge times against pd at the ramp start.

    The records run from dark to the brightest level, and the end-point line goes
    through the first and the last.
    """
    if len(records) < 3:
        raise MeasureError("the INL needs three levels at least")
    pd = np.array([record["pd_start"] for record in records])
    fraction = np.array([record["fraction"] for record in records])
    if np.any(np.diff(pd) <= 0):
        raise MeasureError("pd at the ramp start does not rise with the light")
    line = fraction[0] + (fraction[-1] - fraction[0]) * (pd - pd[0]) / (pd[-1] - pd[0])
    endpoint = fraction - line
    slope, offset = np.polyfit(pd, fraction, 1)
    bestfit = fraction - (offset + slope * pd)
    return {"endpoint": float(np.max(np.abs(endpoint))), "bestfit": float(np.max(np.abs(bestfit))),
            "errors": endpoint, "swing_v": float(pd[-1] - pd[0])}


def figures(records):
    found = inl(records)
    result = {"inl_lsb": found["endpoint"], "inl_bestfit_lsb": found["bestfit"],
              "swing_mv": 1e3 * found["swing_v"], "dark_pd_v": records[0]["pd_start"]}
    for record, error in zip(records, found["errors"]):
        label = f"level_{record['level_mv']}mv"
        result[f"{label}_swing_mv"] = 1e3 * (record["pd_start"] - records[0]["pd_start"])
        result[f"{label}_code"] = record["code"]
        result[f"{label}_edge_counts"] = record["fraction"]
        result[f"{label}_kick_mv"] = 1e3 * (record["pd_edge"] - record["pd_start"])
        result[f"{label}_error_lsb"] = float(error)
    return result


def run():
    """Convert every level and return the bench's figures."""
    setting = Setting()
    drive = setting.folder / "logic_drive_lead.inc"
    drive.write_text(lead_drive((ROOT / "benches" / "logic_drive.inc").read_text(), LEAD))
    cells = standard_cells()
    records = []
    for level in LEVELS_MV:
        setting.run(level_deck(setting, level, drive, cells))
        table = read_table(setting.folder / data_name(level), probes())
        records.append(level_record(table, setting.vddl, level))
    return figures(records)


def main():
    return command_main("pd_inl_bench", run)


if __name__ == "__main__":
    sys.exit(main())
