"""Delay from the ramp crossing to the sensed edge, on the drawn slice alone.

Five conversions on floating photodiodes, dark to full scale, each read on its
own row's ramp line, which follows the straight line of the column's ramp block
run first at the same corner. The crossing is the instant that row's ramp
passes the level at which a DC sweep of the same netlist, with the photodiode
held at its voltage just before the crossing, flips hit.
"""

import re
import sys

import numpy as np

import delay_bench
from delay_bench import ROWS, SWINGS_MV, find_trips, refined, spread
from measure import COUNT_S, MeasureError, crossings, read_table, value_at
from spicerun import ROOT, Setting, echoed

HOLD_S = 8 * COUNT_S
SLOT_S = 264 * COUNT_S
# each reset from count 1 to count 7 of its slot, as the logic gives it
RESET_BEGIN_S = COUNT_S
RESET_S = 6 * COUNT_S
SELECT_S = 5e-9
EDGE_S = 2e-9
AFTER_RESET_S = 0.5e-6

COUNTS = 256

# bench ramp: the straight line of the corner's own ramp block, through about the row
# select's on-resistance
SOURCE_OHMS = 10e3
RAMP_LOAD = "0.35p"

# photocurrent sized for the swing on the drawn photodiode node, about 40 fF at tt
# (32 fF gave 77 % of each swing on the extracted slice)
PD_FARADS = 40e-15
# exposure in slots, which sets the light that stays on through the conversion
LEAD = 16

INCLUDES = ("benches/column_drive.inc", "benches/slice_delay.inc")
RAMP_INCLUDES = ("benches/column_drive.inc", "spice/bias.spice", "spice/ramp.spice",
                 "spice/rowsel.spice", "spice/leak.spice")
PORTS = ("vdd vddl vss ramp0 ramp1 ramp2 ramp3 rst0 rst1 rst2 rst3 rwl0 rwl1 rwl2 rwl3 "
         "pd0 pd1 pd2 pd3 vrst vdc vsc bl bp bn pre_n hit")


def m3_size(text):
    """W and L of the comparator PMOS in the pixel netlist, for its gate load on the ramp."""
    match = re.search(r"^XM3\s.*\bw=([\d.]+)\s+l=([\d.]+)", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise MeasureError("no XM3 with w and l in the pixel netlist")
    return float(match.group(1)), float(match.group(2))


def read_slots(row, rows=ROWS):
    return [index + 1 for index, each in enumerate(rows) if each == row]


def ramp_points(ramp, idle, slots):
    """PWL of one row's ramp line: the idle level until the row is selected at
    the ramp start, then the ramp block's straight line."""
    points = [(0.0, idle)]
    for slot in slots:
        start = slot * SLOT_S + HOLD_S
        end = (slot + 1) * SLOT_S - SELECT_S
        points += [(start, idle), (start + EDGE_S, ramp["start"] - ramp["slope"] * EDGE_S),
                   (end, ramp["start"] - ramp["slope"] * (end - start)), (end + EDGE_S, idle)]
    return points


def photo_points(row, rows=ROWS, swings_mv=SWINGS_MV, lead=LEAD):
    """PWL of one row's photocurrent.

    The bench can't run the whole exposure, so the swing is reached at the ramp
    start by a larger current from 1 us after the reset, and from there the
    current keeps the swing's rate over the lead to the end of the read slot.
    """
    points = [(0.0, 0.0)]
    for index, each in enumerate(rows):
        if each != row:
            continue
        begin = index * SLOT_S + RESET_BEGIN_S + RESET_S + 1e-6
        start = (index + 1) * SLOT_S + HOLD_S
        end = (index + 2) * SLOT_S
        swing = swings_mv[index] * 1e-3
        early = PD_FARADS * swing / (start - begin)
        late = PD_FARADS * swing / (lead * SLOT_S)
        points += [(begin, 0.0), (begin + EDGE_S, early), (start, early), (start + EDGE_S, late),
                   (end, late), (end + EDGE_S, 0.0)]
    return points


def pwl(points):
    return "pwl(" + " ".join(f"{time:.12g} {value:.9g}" for time, value in points) + ")"


def body(stimulus):
    lines = ["vvdd vdd vss {vdd}", "vvddl vddl vss {vddl}", "vvss vss 0 0",
             "xiref vdd nramp vss bench_iref",
             "xbias vdd vss nramp bp bn vrst ix bench_bias",
             f"xslice {PORTS} slice",
             "xload bl vdc vsc vrst vss column_load",
             "chit hit vss 10f"]
    for row in range(4):
        lines += [f"rramp{row} rampset{row} ramp{row} {SOURCE_OHMS:g}",
                  f"cramp{row} ramp{row} vss {RAMP_LOAD}"]
    return "\n".join(lines + stimulus)


def ramp_deck(setting, w3, l3):
    """The column's bias and ramp blocks with the ramp line's load, two slots.

    Rows 1 and 0 are selected in turn, as a running column does, so the second
    ramp starts from a select kick and the first ramp's end level.
    """
    lines = ["vvdda vdda vss {vdd}", "vvddl vddl vss {vddl}", "vvss vss 0 0",
             "xiref vdda iref vss bench_iref", "xdsleep sleep vss vddl drive_low",
             "xdidle idle vss vddl drive_low",
             f"xdramp ramp_rst vss vddl drive_periodic low={HOLD_S:g} period={SLOT_S:g}",
             "xbias vdda vddc vddl vss iref sleep bp bn nramp ix vrst bias",
             "xramp vddc vddl vss ramp ramp_rst nramp ix ramp",
             "xleak vddc vddl vss bl vdc vsc vrst ramp leak",
             "rbl vddc bl 1k", "rvdc vddc vdc 1k", "rvsc vsc vss 1k",
             "cwire ramp vss 24f"]
    for row, slot in ((1, 0), (0, 1)):
        lines.append(f"xdsel{row} sel{row} vss vddl drive_pulse start={slot * SLOT_S + HOLD_S:g} "
                     f"width={SLOT_S - HOLD_S - SELECT_S:g}")
    for row in range(16):
        sel = f"sel{row}" if row < 2 else "idle"
        lines.append(f"xrowsel{row} vddc vddl vss ramp ramp_r{row} {sel} rowsel")
    # gate load of the selected comparator, its source at VDDC
    for row in range(2):
        lines.append(f"xm3_{row} vddc ramp_r{row} vddc vddc sky130_fd_pr__pfet_01v8_lvt w={w3} l={l3} "
                     f"ad={0.29 * w3:.4g} as={0.29 * w3:.4g} pd={2 * w3 + 0.58:.4g} ps={2 * w3 + 0.58:.4g}")
    probes = "v(ramp_rst) v(ramp_r0) v(ramp)"
    lines.append(f".save {probes}")
    control = f"""
set wr_singlescale
set wr_vecnames
tran 5n {2 * SLOT_S + 0.2e-6:.9g} 0 50n
wrdata slice_ramp.dat {probes}
"""
    return setting.deck("slice_ramp.sp", "slice delay bench, ramp of the column's ramp block",
                        RAMP_INCLUDES, "\n".join(lines), control)


def ramp_line(table, vddl, counts=COUNTS):
    """Held level of the ramp, and start level and slope (V/s) of the second
    ramp on the selected row's line.

    The start and slope are the least-squares line through the ramp's first
    counts - 1 counts, taken back to the start; the last count is left out
    because the row is deselected at the end of it.
    """
    time = table["time"]
    starts = crossings(time, table["v(ramp_rst)"], vddl / 2, "fall")
    if len(starts) < 2:
        raise MeasureError("the ramp run has fewer than two ramp starts")
    start = starts[1]
    stop = start + (counts - 1) * COUNT_S
    if stop > time[-1]:
        raise MeasureError("the ramp run ends before its ramp does")
    level = table["v(ramp_r0)"]
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 10:
        raise MeasureError("too few ramp samples")
    slope, offset = np.polyfit(time[window] - start, level[window], 1)
    if slope >= 0:
        raise MeasureError("the ramp does not fall")
    return {"held": value_at(time, table["v(ramp)"], start - 10e-9), "start": float(offset),
            "slope": float(-slope)}


def tran_deck(setting, ramp):
    stimulus = ["xdramp ramp_rst vss vddl drive_periodic low={8*250n} period={264*250n}",
                "xdpre pre_n vss vddl drive_periodic_n low={8*250n} period={264*250n}"]
    for row in range(4):
        slots = read_slots(row)
        # idle lines at the supply, where the row select's pull-up leaves them
        stimulus.append(f"vramp{row} rampset{row} vss {pwl(ramp_points(ramp, setting.vdd, slots))}")
        stimulus.append(f"iph{row} vss pd{row} {pwl(photo_points(row))}")
        resets = [slot - 1 for slot in slots]
        rst = [(0.0, 0.0)]
        rwl = [(0.0, 0.0)]
        for reset, slot in zip(resets, slots):
            begin = reset * SLOT_S + RESET_BEGIN_S
            rst += [(begin, 0.0), (begin + EDGE_S, setting.vddl), (begin + RESET_S, setting.vddl),
                    (begin + RESET_S + EDGE_S, 0.0)]
            begin = slot * SLOT_S + HOLD_S
            end = (slot + 1) * SLOT_S - SELECT_S
            rwl += [(begin, 0.0), (begin + EDGE_S, setting.vddl), (end, setting.vddl),
                    (end + EDGE_S, 0.0)]
        stimulus += [f"vrst{row} rstset{row} vss {pwl(rst)}", f"rrst{row} rstset{row} rst{row} 1k",
                     f"vrwl{row} rwlset{row} vss {pwl(rwl)}", f"rrwl{row} rwlset{row} rwl{row} 1k"]
    probes = "v(hit) v(ramp_rst) " + " ".join(f"v(ramp{row}) v(pd{row})" for row in range(4))
    stop = (len(ROWS) + 1) * SLOT_S + 1e-6
    control = f"""
set wr_singlescale
set wr_vecnames
tran 5n {stop:.9g} 0 10n
wrdata slice_delay.dat {probes}
"""
    deck = body(stimulus) + f"\n.save {probes}"
    return setting.deck("slice_tran.sp", "slice delay bench, five conversions", INCLUDES,
                        deck, control)


RAMP = "v(ramp{row})"


def conversions(table, vddl, rows=ROWS):
    """The column bench's records, on each row's own ramp line, with the swing
    from the end of the row's reset to its ramp start."""
    time = table["time"]
    records = delay_bench.conversions(table, vddl, rows, ramp=RAMP)
    for record in records:
        pd = table[f"v(pd{record['row']})"]
        reset_end = record["start"] - HOLD_S - SLOT_S + RESET_BEGIN_S + RESET_S + AFTER_RESET_S
        record["swing"] = value_at(time, pd, record["start"]) - value_at(time, pd, reset_end)
    return records


def delays(table, records, trips):
    """Edge time less the instant the row's ramp falls through its DC trip level."""
    return delay_bench.delays(table, records, trips, ramp=RAMP)


def dc_trips(setting, records, stem="slice_dc"):
    """Trip level of each record on its own row's ramp line."""
    stimulus = ["vpre preset vss {vddl}", "rpre preset pre_n 1k"]
    for row in range(4):
        stimulus += [f"vramp{row} rampset{row} vss {{vdd}}", f"xdrst{row} rst{row} vss vddl drive_low",
                     f"vrwl{row} rwlset{row} vss 0", f"rrwl{row} rwlset{row} rwl{row} 1k",
                     f"vpd{row} pd{row} vss 0.5"]
    setups = []
    for record in records:
        setup = []
        for row in range(4):
            selected = row == record["row"]
            setup += [f"alter vrwl{row} dc = {setting.vddl if selected else 0}",
                      f"alter vramp{row} dc = {setting.vdd}"]
        setup.append(f"alter vpd{record['row']} dc = {record['pd']:.6f}")
        setups.append(setup)
    sources = [f"vramp{record['row']}" for record in records]
    return find_trips(setting, "slice delay bench, DC trip levels", stem, body(stimulus).splitlines(),
                      INCLUDES, sources, records, setups)


def main():
    try:
        setting = Setting()
        w3, l3 = m3_size((ROOT / "spice" / "pixel.spice").read_text())
        setting.run(ramp_deck(setting, w3, l3))
        ramp = ramp_line(read_table(setting.folder / "slice_ramp.dat",
                                    ["v(ramp_rst)", "v(ramp_r0)", "v(ramp)"]), setting.vddl)
        setting.run(tran_deck(setting, ramp))
        columns = ["v(hit)", "v(ramp_rst)"] + [f"v({name}{row})" for row in range(4) for name in ("ramp", "pd")]
        table = read_table(setting.folder / "slice_delay.dat", columns)
        records = conversions(table, setting.vddl)
        names = [f"trip{index}" for index in range(len(records))]
        found = echoed(dc_trips(setting, records), names)
        first = delays(table, records, [found[name] for name in names])
        records = refined(table, records, first)
        found = echoed(dc_trips(setting, records, "slice_dc2"), names)
        values = delays(table, records, [found[name] for name in names])
    except MeasureError as error:
        print(f"slice_delay_bench: {error}", file=sys.stderr)
        return 1
    print(f"x_v = {ramp['held']:.4f}")
    print(f"ramp_start_v = {ramp['start']:.4f}")
    print(f"ramp_slope_mv = {1e3 * ramp['slope'] * COUNT_S:.4f}")
    for swing, record, delay in zip(SWINGS_MV, records, values):
        print(f"delay_{swing}mv_ns = {1e9 * delay:.1f}")
        print(f"code_{swing}mv = {int((record['hit'] - record['start']) // COUNT_S)}")
        print(f"pd_{swing}mv_start_v = {record['pd_start']:.5f}")
        print(f"pd_{swing}mv_cross_v = {record['pd']:.5f}")
        print(f"swing_{swing}mv_mv = {1e3 * record['swing']:.1f}")
    print(f"delay_first_pass_max_ns = {1e9 * max(first):.1f}")
    print(f"delay_max_ns = {1e9 * max(values):.1f}")
    print(f"delay_spread_ns = {1e9 * spread(values):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
