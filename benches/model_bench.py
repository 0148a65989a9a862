"""Column model fed by block runs at one corner, and its codes against a column transient."""

import math
import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))

import clip  # noqa: E402
import column_post  # noqa: E402
from column_model import (COUNT_S, FULL_CODE, LEADS, ColumnModel, Delay, Kick,  # noqa: E402
                          ModelError, Ramp, Transfer, counter_code, crossing_count,
                          exposure_counts, largest_error, lead_window)
from measure import (MeasureError, command_main, crossings, first_crossing, fractional_code,  # noqa: E402
                     pd_at_start, read_table, single_crossings, value_at)
from spicerun import ROOT, Setting, echoed  # noqa: E402

HOLD_S = 8 * COUNT_S
SLOT_S = 264 * COUNT_S
COUNTS = 256
# each reset from count 1 to count 7 of the slot before its row's, as the logic gives it
RESET_FIRST_S = COUNT_S
RESET_S = 6 * COUNT_S
EDGE_S = 2e-9
SELECT_S = 5e-9

# transfer: photodiode steps above vrst, wide enough for the reset injection and
# select kick below the dark level and for the brightest delay run
TRANSFER_STEPS_MV = tuple(range(-40, 281, 20))
COARSE_HALF_V = 0.1
# A pixel lit at a short lead can rise past the last step before its crossing, so
# where the last switching level is still inside the ramp the transfer gets one more
# point, the pd whose switching level lies just below the ramp's lowest level. The
# steps can't simply go higher, because the switching level dives there as the
# comparator nears the PMOS limiter cap, and the window search loses it at ss_cold.
TOP_MARGIN_V = 1e-3
TOP_STEP_MV = 1
COARSE_STEP_MV = 4
SECOND_HALF_V = 0.015
WINDOW_HALF_V = 0.006
WINDOW_STEP_MV = 1

# delay runs: swings that miss the comparison's mid and full scale, so that only
# the dark row is common to both, and 20 mV apart up to 60 mV
DELAY_SWINGS_V = (0.0, 0.02, 0.04, 0.06, 0.12, 0.18, 0.24)
DELAY_FIRST_SLOT_S = SLOT_S
LIGHT_AFTER_RESET_S = 1e-6
PD_FARADS_GUESS = 37e-15
# exposure in slots, which sets the light that stays on through each conversion
LEAD = 16

# spread: one comparator a row of the column, each drawn separately; 5 mV steps
# moved the sigma by 0.1 % against 0.5 mV ones
SPREAD_COPIES = 128
SPREAD_MID_V = 0.1
SPREAD_HALF_V = 0.06
SPREAD_STEP_MV = 5

OVER_RANGE_V = 0.4
RAMP_RUN_FIRST_V = 0.1

# the column bench's rows as benches/column_rows.inc lights them: swing by the
# ramp start, and the lead and photodiode node that size the light after it
COLUMN_ROWS = (("dark", 0.0), ("mid", 0.1), ("full", 0.2))
COLUMN_LEAD = 16
COLUMN_PD_FARADS = 37e-15
COMPARED_ROWS = tuple(name for name, _ in COLUMN_ROWS)

# transfer against light
LIGHT_LEADS = (1, 2, 4, 8, 16, 32, 64, 127)
LIGHT_LIMIT_LSB = 2.0

# light run: rows 0 to 2 lit, read in slots lead to lead + 2, the bright row
# first so that the dark row is selected right after a crossing
LIGHT_ROWS = (("full", 0.2), ("dark", 0.0), ("mid", 0.1))
WIRED_ROWS = 6
LIGHT_ON_S = 1e-6
# the logic leaves reset at 0.1 us and its first slot starts after t_wake, near
# 7.5 us, and the last code is strobed about 3 counts into the slot after its own
LOGIC_FIRST_SLOT_S = 7.5e-6
LIGHT_TAIL_S = 8 * COUNT_S
LINE_TOLERANCE_S = COUNT_S / 2
STANDARD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CODE_BITS = column_post.CODE_BITS
COLUMN_ROW_LINES = 16

SLICE = ("spice/slice.spice",)
DRIVE = ("benches/column_drive.inc",)
CMP_NODE = "xslice.xpixel0.cmp"
CMP = f"v({CMP_NODE})"


def slice_dc_lines():
    """The slice at a DC point with row 0 selected and its read port off.

    With the read port on, cmp high pulls the bitline against the precharge and
    the bitline feedback can hold the slice latched, which at ss_cold and ff_hot
    gave sweeps that started on the latched branch. The model's delay takes in
    whatever the read port adds. The idle rows sit in reset with their ramp
    lines at VDDC, as the row selects leave them.
    """
    return ["vvdda vdda vss {vdd}", "vvddl vddl vss {vddl}", "vvss vss 0 0",
            "xiref vdda iref vss bench_iref", "xdsleep sleep vss vddl drive_low",
            "xdhold ramp_rst vss vddl drive_high", "xdpre pre_n vss vddl drive_low",
            "xdidle idle vss vddl drive_low", "xdreset reset vss vddl drive_high",
            "rramp_idle vddc ramp_idle 1k",
            "xbias vdda vddc vddl vss iref sleep bp bn nramp ix vrst bias",
            "xramp vddc vddl vss ramp ramp_rst nramp ix ramp",
            "xslice vddc vddl vss ramp0 ramp_idle ramp_idle ramp_idle idle reset reset reset "
            "idle idle idle idle",
            "+ pd0 pd1 pd2 pd3 vrst vdc vsc bl bp bn pre_n hit slice",
            "xleak vddc vddl vss bl vdc vsc vrst ramp leak", "chit hit vss 10f",
            ".csparam vdd_level={vdd}"]


def transfer_deck(setting, steps_mv=TRANSFER_STEPS_MV):
    """Switching level of the ramp at each pd step above vrst, then .noise at the dark level.

    The selected ramp line is the held ramp plus a bench step, so the noise of
    the ramp start is in the estimate. The photodiode is set absolutely from
    the vrst of the operating point: tied to vrst through a controlled source,
    it formed a loop with the reset device that let the solver land on a second
    solution with vrst below ground. The first step is found by a coarse sweep
    around x, the second in a wider window, and each later one in a narrow
    window about the straight line through the two before it, which keeps the
    DC points few.
    """
    if 0 not in steps_mv:
        raise MeasureError("the transfer steps must include the dark level")
    body = "\n".join(slice_dc_lines() + ["eramp ramp0 rampset ramp vss 1", "vstep rampset vss 0",
                                          "vsignal pd0 vss dc 0.45 ac 1"])
    control = ["op", "let x_level = v(ramp)", "let vrst_level = v(vrst)",
               'echo "x_v = $&x_level"', 'echo "vrst_v = $&vrst_level"',
               'set vrst = "$&vrst_level"', 'set x = "$&x_level"',
               "let half = vdd_level / 2", 'set half = "$&half"']
    for index, step in enumerate(steps_mv):
        control += [f"let level = $vrst + {step / 1000:g}", "alter vsignal dc = $&level"]
        if index == 0:
            control += [f"dc vstep {COARSE_HALF_V} {-COARSE_HALF_V} -{COARSE_STEP_MV}m",
                        f"meas dc coarse find v(ramp0) when {CMP}=$half cross=1",
                        f"meas dc held find v(ramp) when {CMP}=$half cross=1",
                        'set guess = "$&coarse"', 'set x = "$&held"']
        half_window = SECOND_HALF_V if index == 1 else WINDOW_HALF_V
        control += [f"let top = $guess - $x + {half_window}", f"let bottom = $guess - $x - {half_window}",
                    'set top = "$&top"', 'set bottom = "$&bottom"',
                    f"dc vstep $top $bottom -{WINDOW_STEP_MV}m"]
        # the held ramp sags as the selected pixel's current grows, so each window
        # is placed against the held level at the last switching point
        control += [f"meas dc trip{index} find v(ramp0) when {CMP}=$half cross=1",
                    f"meas dc held{index} find v(ramp) when {CMP}=$half cross=1",
                    f'echo "trip{index} = $&trip{index}"', f'set x = "$&held{index}"']
        if index == 0:
            control += [f"let guess = trip{index} - 0.024"]
        else:
            control += [f"let guess = 2 * trip{index} - $previous"]
        control += ['set guess = "$&guess"', f'set previous = "$&trip{index}"']
        if step == 0:
            control += [f'set dark = "$&trip{index}"', f'set dark_held = "$&held{index}"']

    # comparator noise at the dark level, input-referred
    control += ["alter vsignal dc = $vrst", 'set x = "$dark_held"',
                "let top = $dark - $x + 0.002", "let bottom = $dark - $x - 0.002",
                'set top = "$&top"', 'set bottom = "$&bottom"',
                "dc vstep $top $bottom -0.05m",
                f"meas dc dark_step find v(rampset) when {CMP}=$half cross=1",
                "alter vstep dc = $&dark_step",
                "ac dec 10 10 1e9", f"meas ac gain find vm({CMP_NODE}) at=10",
                'set gain = "$&gain"', 'echo "noise_gain = $gain"',
                # the integrated noise is the current plot after the analysis
                f"noise {CMP} vsignal dec 20 10 1e9",
                "let noise_mv = 1000 * onoise_total / $gain", 'echo "noise_mv = $&noise_mv"']
    return setting.deck("model_transfer.sp", "model bench, DC transfer and comparator noise",
                        SLICE + DRIVE, body, "\n".join(control))


def read_transfer(output, steps_mv=TRANSFER_STEPS_MV):
    names = [f"trip{index}" for index in range(len(steps_mv))]
    found = echoed(output, ["x_v", "vrst_v", "noise_mv"] + names)
    trips = np.array([found[name] for name in names])
    if found["noise_mv"] <= 0:
        raise MeasureError("the noise estimate is not positive")
    return found, trips


def top_deck(setting, level_v, vrst, steps_mv=TRANSFER_STEPS_MV):
    """pd at which the switching level falls to level_v, from a sweep of pd
    between the last transfer step and the over-range level with the selected
    ramp line held at level_v, or nan if it never does."""
    body = "\n".join(slice_dc_lines() + [f"vramp0 ramp0 vss {level_v:.6f}", "vsignal pd0 vss dc 0.45"])
    low, high = vrst + steps_mv[-1] / 1000, vrst + OVER_RANGE_V
    half = setting.vdd / 2
    control = [f"dc vsignal {low:.6f} {high:.6f} {TOP_STEP_MV}m",
               f"let lowest = vecmin({CMP})",
               f"if lowest < {half:g}",
               f"meas dc top find v(pd0) when {CMP}={half:g} cross=1",
               'echo "top_v = $&top"',
               "else",
               'echo "top_v = nan"',
               "end"]
    return setting.deck("model_top.sp", "model bench, pd at the ramp's lowest level",
                        SLICE + DRIVE, body, "\n".join(control))


def read_top(output):
    """The top point's pd, or None where an over-range pixel would still cross."""
    value = echoed(output, ["top_v"])["top_v"]
    return None if math.isnan(value) else value


def top_level(ramp):
    return float(np.min(ramp.level_v)) - TOP_MARGIN_V


def with_top(transfer, pd_top_v, level_v):
    """The transfer with one more point above its last step."""
    if not pd_top_v > transfer.pd_v[-1]:
        raise MeasureError(f"the top point at pd {pd_top_v:.4f} V is not above the transfer")
    return Transfer(np.append(transfer.pd_v, pd_top_v), np.append(transfer.switching_v, level_v))


def column_lines(sel, rwl, rst):
    """Supplies, bench IREF and one column instance with the given row lines."""
    def rows(lines, count=COLUMN_ROW_LINES):
        if len(lines) > count:
            raise MeasureError(f"{len(lines)} row lines for a column of {count}")
        return list(lines) + ["idle"] * (count - len(lines))
    return ["vvdda vdda vss {vdd}", "vvddl vddl vss {vddl}", "vvss vss 0 0",
            "xiref vdda iref vss bench_iref", "xdsleep sleep vss vddl drive_low",
            "xdidle idle vss vddl drive_low", "chit hit vss 10f",
            "xcol vdda vddl vss iref sleep ramp_rst pre_n hit ramp",
            "+ " + " ".join(rows(sel)), "+ " + " ".join(rows(rwl)), "+ " + " ".join(rows(rst)),
            "+ " + " ".join(f"pd{row}" for row in range(16)) + " column"]


def pwl(points, per_line=8):
    pairs = [f"{time:.12g} {value:.9g}" for time, value in points]
    lines = [" ".join(pairs[index:index + per_line]) for index in range(0, len(pairs), per_line)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def steps(initial, changes):
    """PWL points of a level that starts at initial and steps to each (time, value) in 2 ns."""
    points, level = [(0.0, initial)], initial
    for time, value in changes:
        points += [(time, level), (time + EDGE_S, value)]
        level = value
    return points


def logic_line(name, points):
    """A VDDL logic line from a 0-to-1 PWL, through 1 kOhm."""
    return [f"v{name}unit {name}unit vss {pwl(points)}",
            f"b{name} {name}line vss v=v(vddl)*v({name}unit)", f"r{name} {name}line {name} 1k"]


def ramp_deck(setting, vrst):
    """Two rows of a running column, the second an over-range pixel, for the ramp alone.

    The first row crosses at mid-scale, as a row before any conversion does. The
    over-range pixel never crosses, so its comparator loads the second ramp as
    every pixel does before its own crossing.
    """
    probes = "v(hit) v(ramp_rst) v(ramp)"
    body = column_lines(["sel0", "sel1"], ["rwl0", "rwl1"], [])
    body += [f"xdramp ramp_rst vss vddl drive_periodic low={HOLD_S:g} period={SLOT_S:g}",
             f"xdpre pre_n vss vddl drive_periodic_n low={HOLD_S:g} period={SLOT_S:g}"]
    for row, slot in ((1, 0), (0, 1)):
        begin = slot * SLOT_S
        for line in ("sel", "rwl"):
            body.append(f"xd{line}{row} {line}{row} vss vddl drive_pulse start={begin + HOLD_S:g} "
                        f"width={SLOT_S - HOLD_S - SELECT_S:g}")
    body += [f"vmid midset vss {vrst + RAMP_RUN_FIRST_V:.6f}", "rmid midset pd1 1meg",
             f"vover overset vss {vrst + OVER_RANGE_V:.6f}", "rover overset pd0 1meg",
             f".save {probes}"]
    control = ("set wr_singlescale\nset wr_vecnames\n"
               f"tran 5n {2 * SLOT_S + 0.3e-6:g} 0 50n\nwrdata model_ramp.dat {probes}")
    return setting.deck("model_ramp.sp", "model bench, ramp of a running column",
                        SLICE + ("spice/column.spice",) + DRIVE, "\n".join(body), control)


def ramp_record(table, vddl, step_s=COUNT_S / 10):
    """The second ramp from its start, on a uniform grid, to one step short of 256
    counts, where the hold of the next slot already pulls it, and whether the
    over-range pixel gave an edge on it (which only a faulty column does).

    The row select lands on the released ramp in its first nanoseconds and lifts
    it by a few millivolts. A pixel sees the ramp only from its select on, so the
    levels before the highest one of the first count are taken at that level.
    """
    time = table["time"]
    starts = crossings(time, table["v(ramp_rst)"], vddl / 2, "fall")
    if len(starts) < 2:
        raise MeasureError("the ramp run has fewer than two ramp starts")
    start = starts[1]
    if start + COUNTS * COUNT_S > time[-1]:
        raise MeasureError("the ramp run ends before its ramp does")
    edge = first_crossing(time, table["v(hit)"], vddl / 2, "rise", start, time[-1]) is not None
    grid = np.arange(0, COUNTS * COUNT_S - step_s / 2, step_s)
    level = np.interp(start + grid, time, table["v(ramp)"])
    peak = int(np.argmax(level[grid < COUNT_S]))
    level[:peak] = level[peak]
    return Ramp(grid, level), edge


def lit_crossing(time, ramp, pd, transfer, start, stop, edge=None):
    """Instant and photodiode voltage at which the ramp first falls through the
    switching level of pd as it stands then, between start and stop, or None.

    The light keeps raising pd through the conversion, so the crossing is where
    the ramp meets the moving level. After the edge, pd is held at its value
    there, because the comparator's own kick moves it from then on.
    """
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasureError("too few samples to find a crossing")
    moment, level, light = time[window], ramp[window], pd[window]
    if edge is not None:
        light = np.where(moment > edge, value_at(time, pd, edge), light)
    if light.min() < transfer.pd_v[0] or light.max() > transfer.pd_v[-1]:
        raise MeasureError(f"pd leaves the transfer ({light.min():.4f} to {light.max():.4f} V)")
    gap = level - np.interp(light, transfer.pd_v, transfer.switching_v)
    found = np.nonzero((gap[:-1] > 0) & (gap[1:] <= 0))[0]
    if found.size == 0:
        return None
    index = found[0]
    share = gap[index] / (gap[index] - gap[index + 1])
    return (float(moment[index] + share * (moment[index + 1] - moment[index])),
            float(light[index] + share * (light[index + 1] - light[index])))


def delay_plan(swings=DELAY_SWINGS_V, lead=LEAD):
    """Row, reset, light, slot start, ramp start, slot end and photocurrents of each
    delay run, one row a slot on the column's own ramp, whose 256 counts end with
    the slot.

    A dark row on the last row line converts first and is not measured, so that
    every measured conversion follows a crossing, as in a running column. Each
    row is reset from count 1 to count 7 of the slot before its own, as with a
    lead of one, so that every row gathers the same dark signal, which at 70 C
    is some 8 mV a slot.

    current flows from a microsecond after the reset and reaches the swing at the
    ramp start, a compressed early exposure, and late is the swing's rate over
    the lead, which flows from the ramp start to the end of the slot.
    """
    slots, begin = [], DELAY_FIRST_SLOT_S
    for row, swing in [(len(swings), 0.0)] + list(enumerate(swings)):
        reset = begin - SLOT_S + RESET_FIRST_S
        light = reset + RESET_S + LIGHT_AFTER_RESET_S
        start = begin + HOLD_S
        end = begin + SLOT_S
        slots.append({"row": row, "reset": reset, "light": light, "begin": begin, "start": start,
                      "end": end,
                      "current": PD_FARADS_GUESS * swing / (start - light),
                      "late": PD_FARADS_GUESS * swing / (lead * SLOT_S)})
        begin = end
    return slots


def delay_deck(setting, slots):
    """Conversions of the column, one row a slot.

    Every row is reset in the slot before its own and lit through its own
    conversion, sized on the nominal photodiode node for its swing (delay_plan).
    The column runs its own ramp. A bench copy of the ramp on a column without its generator
    took the generator's load off VDDC, which the photodiodes sit on, and read
    its edges about a count early at ss_cold.
    """
    rows = range(len(slots))
    body = column_lines([f"sel{row}" for row in rows], [f"rwl{row}" for row in rows],
                        [f"rst{row}" for row in rows])
    pre, hold = [], []
    for slot in slots:
        row, begin, start, end = slot["row"], slot["begin"], slot["start"], slot["end"]
        body += [f"xdrst{row} rst{row} vss vddl drive_pulse start={slot['reset']:g} width={RESET_S:g}"]
        for line in ("sel", "rwl"):
            body.append(f"xd{line}{row} {line}{row} vss vddl drive_pulse start={start:g} "
                        f"width={end - start - SELECT_S:g}")
        current, late = slot["current"], slot["late"]
        body.append(f"iph{row} vss pd{row} "
                    + pwl([(0, 0), (slot["light"], 0), (slot["light"] + EDGE_S, current),
                           (start, current), (start + EDGE_S, late), (end, late), (end + EDGE_S, 0)]))
        pre += [(begin, 0.0), (start, 1.0)]
        hold += [(begin, 1.0), (start, 0.0)]
    stop = slots[-1]["end"] + 0.2e-6
    body += logic_line("pre_n", steps(0.0, pre)) + logic_line("ramp_rst", steps(1.0, hold))
    probes = "v(hit) v(ramp_rst) v(ramp) " + " ".join(f"v(pd{row})" for row in rows)
    body.append(f".save {probes}")
    control = f"set wr_singlescale\nset wr_vecnames\ntran 5n {stop:g} 0 50n\nwrdata model_delay.dat {probes}"
    return setting.deck("model_delay.sp", "model bench, one conversion a slot for the delay",
                        SLICE + ("spice/column.spice",) + DRIVE, "\n".join(body), control)


def delay_records(table, vddl, transfer, slots):
    """pd at each ramp start and at the crossing, the edge, and the delay from
    the crossing (lit_crossing) to the edge."""
    time = table["time"]
    starts = crossings(time, table["v(ramp_rst)"], vddl / 2, "fall")
    if len(starts) != len(slots):
        raise MeasureError(f"the delay runs hold {len(starts)} ramp starts, expected {len(slots)}")
    records = []
    for start, slot in zip(starts[1:], slots[1:]):
        row = slot["row"]
        if value_at(time, table["v(hit)"], start) > vddl / 2:
            raise MeasureError(f"delay run {row} has its edge before the ramp starts")
        hit = first_crossing(time, table["v(hit)"], vddl / 2, "rise", start, slot["end"])
        if hit is None:
            raise MeasureError(f"delay run {row} gives no edge")
        pd = table[f"v(pd{row})"]
        # the edge may come first where the switching level hardly moves with pd,
        # and the delay is then negative
        found = lit_crossing(time, table["v(ramp)"], pd, transfer, start, slot["end"], edge=hit)
        if found is None:
            raise MeasureError(f"in delay run {row} the ramp never passes the switching level")
        cross, pd_cross = found
        records.append({"pd": pd_cross, "pd_start": pd_at_start(time, pd, start), "start": start,
                        "hit": hit, "delay": hit - cross, "cross": cross, "late": slot["late"]})
    return records


def pd_farads(table, slots):
    """Photodiode node capacitance from the lit rows' charge against their rise.

    Each row's rise runs from the start of its light to just before its ramp
    start, less the mean rise of the dark rows over the same time, which is the
    junction's own dark signal.
    """
    time = table["time"]

    def rise(slot):
        pd = table[f"v(pd{slot['row']})"]
        return pd_at_start(time, pd, slot["start"]) - value_at(time, pd, slot["light"])

    dark = [rise(slot) for slot in slots if slot["current"] == 0]
    lit = [slot for slot in slots if slot["current"] > 0]
    if not dark:
        raise MeasureError("the delay runs have no dark row")
    rises = np.array([rise(slot) for slot in lit]) - float(np.mean(dark))
    charge = np.array([slot["current"] * (slot["start"] - slot["light"]) for slot in lit])
    if rises.size < 2 or np.any(rises <= 0):
        raise MeasureError("the lit delay runs did not raise their photodiodes")
    return float(np.polyfit(rises, charge, 1)[0])


def spread_deck(setting, ramp_v, pd_mid_v, copies=SPREAD_COPIES):
    """Switching point of separately drawn comparators, each with its own limiters.

    Mismatch is switched on in this deck alone, and draws from the fixed seed of
    signoff's corner header (ngspice keeps the first seed option). Every copy
    sees the same ramp level and photodiode sweep, with its read port off and
    its bitline held high, so each copy's pd at half-supply cmp is its own
    switching point. The copies draw from VDDA directly: all of them conduct at
    once here, and through the header that pulled VDDC down by tens of mV at
    ss_cold.
    """
    body = ["vvdda vdda vss {vdd}", "vvddl vddl vss {vddl}", "vvss vss 0 0",
            "xiref vdda iref vss bench_iref", "xdsleep sleep vss vddl drive_low",
            "xdidle idle vss vddl drive_low",
            "xbias vdda vddc vddl vss iref sleep bp bn nramp ix vrst bias",
            f"vramp rampset vss {ramp_v:.6f}", "rramp rampset ramp 1k",
            f"vsignal pdset vss {pd_mid_v:.6f}", "rpd pdset pd 1k", "rbl vdda bl 1k",
            ".param MC_MM_SWITCH=1",
            # KLU halves the time of this wide DC deck; the transients stay on the default solver
            ".options klu"]
    for copy in range(copies):
        body += [f"xpixel{copy} bl ramp idle idle vrst vdc{copy} vsc{copy} pd vdda vss pixel",
                 f"xlimiter{copy} vdda vss vdc{copy} vsc{copy} bl bp bn vdda limiter"]
    probes = " ".join(f"v(xpixel{copy}.cmp)" for copy in range(copies))
    low, high = pd_mid_v - SPREAD_HALF_V, pd_mid_v + SPREAD_HALF_V
    control = (f"dc vsignal {low:.6f} {high:.6f} {SPREAD_STEP_MV}m\n"
               "set wr_singlescale\nset wr_vecnames\n"
               f"wrdata model_spread.dat v(pd) {probes}")
    return setting.deck("model_spread.sp", "model bench, switching-point spread",
                        DRIVE, "\n".join(body), control)


def spread_table(path, copies):
    """The spread sweep, read as a table whose 'time' column is the swept source."""
    columns = ["v(pd)"] + [f"v(xpixel{copy}.cmp)" for copy in range(copies)]
    return read_table(path, columns)


def switching_points(table, half, copies):
    """pd at which each copy's cmp falls through half the supply."""
    return single_crossings(table["v(pd)"], table, [f"v(xpixel{copy}.cmp)" for copy in range(copies)],
                            half, "fall", "comparator copy")


def column_deck(setting):
    """The column bench's conversions, dark, mid-scale and full scale."""
    probes = "v(hit) v(ramp_rst) v(ramp) " + " ".join(f"v(pd{row})" for row in range(len(COMPARED_ROWS)))
    stop = (len(COMPARED_ROWS) + 1) * SLOT_S + 0.5e-6
    control = f"set wr_singlescale\nset wr_vecnames\ntran 5n {stop:g} 0 50n\nwrdata model_column.dat {probes}"
    return setting.deck("model_column.sp", "model bench, transistor conversions",
                        SLICE + ("spice/column.spice",) + DRIVE + ("benches/column_rows.inc",),
                        f".save {probes}", control)


def light_inl(model):
    """INL against light at every lead, and the window of leads that hold it."""
    results = {lead: model.light_inl(lead) for lead in LEADS}
    return results, lead_window(results, LIGHT_LIMIT_LSB)


def run_lead(results, window):
    """The shortest lead that holds the INL against light, or else the lead of
    least INL, so that the light run always has a lead to confirm."""
    if window[0] is not None:
        return window[0]
    return min(LEADS, key=lambda lead: results[lead]["endpoint"])


def lead_drive(text, lead):
    """The logic_drive subcircuit as logic_drive_lead, with ahead wired to lead
    and the cosimulated library at its full path."""
    exposure_counts(lead)
    bits = " ".join("vddl" if lead >> bit & 1 else "vss" for bit in range(6, -1, -1))
    text, renamed = re.subn(r"^\.subckt\s+logic_drive\b", ".subckt logic_drive_lead", text,
                            flags=re.MULTILINE | re.IGNORECASE)
    text, wired = re.subn(r"^(ainputs\s+\[reset_b\s+sleep_b\s+hit_b)(\s+(vss|vddl)){7}\s*\]",
                          lambda match: f"{match.group(1)} {bits}]", text,
                          flags=re.MULTILINE | re.IGNORECASE)
    if renamed != 1 or wired != 1 or "$ROOT" not in text:
        raise MeasureError("the logic drive has no single subcircuit, ahead bridge or library path")
    return text.replace("$ROOT", str(ROOT))


def standard_cells(environ=os.environ):
    try:
        path = pathlib.Path(environ["PDK_ROOT"]) / STANDARD_CELLS
    except KeyError as error:
        raise MeasureError("PDK_ROOT is not set") from error
    if not path.is_file():
        raise MeasureError(f"no standard cells at {path}")
    return path


def logic_column_lines():
    """The column with its wired rows driven by the conversion logic at its lead,
    released from reset at 0.1 us."""
    wired = range(WIRED_ROWS)
    body = column_lines([f"sel{row}" for row in wired], [f"rwl{row}" for row in wired],
                        [f"rst{row}" for row in wired])
    return body + ["xdreset reset_n vss vddl drive_pulse start=100n width=1",
                   "xlogic vddl vss reset_n sleep hit",
                   "+ " + " ".join(f"{line}{row}" for line in ("sel", "rwl", "rst") for row in wired),
                   "+ pre_n ramp_rst valid " + " ".join(f"code{bit}" for bit in reversed(range(CODE_BITS)))
                   + " others logic_drive_lead"]


def light_deck(setting, lead, farads, rows=LIGHT_ROWS):
    """Constant light on rows 0 to 2, read with the conversion logic in the loop
    at the given lead, until the last row's code is strobed.

    Each current gives its row the planned swing by the ramp start on the
    model's photodiode node.
    """
    drive = setting.folder / "logic_drive_lead.inc"
    drive.write_text(lead_drive((ROOT / "benches" / "logic_drive.inc").read_text(), lead))
    wired = range(WIRED_ROWS)
    body = logic_column_lines()
    exposure = exposure_counts(lead) * COUNT_S
    for row, (_, light) in enumerate(rows):
        if light > 0:
            current = farads * light / exposure
            body.append(f"iph{row} vss pd{row} "
                        + pwl([(0, 0), (LIGHT_ON_S, 0), (LIGHT_ON_S + EDGE_S, current)]))
    probes = ["v(hit)", "v(ramp_rst)", "v(valid)", "v(others)"]
    probes += [f"v(code{bit})" for bit in range(CODE_BITS)]
    probes += [f"v(pd{row})" for row in range(len(rows))]
    probes += [f"v({line}{row})" for line in ("sel", "rwl", "rst") for row in wired]
    body.append(".save " + " ".join(probes))
    stop = LOGIC_FIRST_SLOT_S + (lead + len(rows)) * SLOT_S + LIGHT_TAIL_S
    control = ("set wr_singlescale\nset wr_vecnames\n"
               f"tran 5n {stop:g} 0 50n\nwrdata model_light.dat " + " ".join(probes))
    return setting.deck("model_light.sp", "model bench, constant light with the logic in the loop",
                        SLICE + ("spice/column.spice",) + DRIVE + (str(drive), str(standard_cells())),
                        "\n".join(body), control)


def light_columns(rows=LIGHT_ROWS):
    columns = ["v(hit)", "v(ramp_rst)", "v(valid)", "v(others)"]
    columns += [f"v(code{bit})" for bit in range(CODE_BITS)]
    columns += [f"v(pd{row})" for row in range(len(rows))]
    return columns + [f"v({line}{row})" for line in ("sel", "rwl", "rst") for row in range(WIRED_ROWS)]


def line_fault(time, line, half, high_from=None, high_to=None, tolerance=LINE_TOLERANCE_S):
    """What is wrong with a row line that must be high from high_from to high_to
    and low at every other time, each edge within tolerance, or None."""
    high = line > half
    if high_from is None:
        return None if not np.any(high) else f"high at {time[np.argmax(high)]:.4g} s"
    core = (time >= high_from + tolerance) & (time <= high_to - tolerance)
    outside = (time < high_from - tolerance) | (time > high_to + tolerance)
    if np.any(core & ~high):
        return f"low at {time[np.argmax(core & ~high)]:.4g} s"
    if np.any(outside & high):
        return f"high at {time[np.argmax(outside & high)]:.4g} s"
    return None


def check_row_lines(table, vddl, lead, slot_starts):
    """Every wired row line against the sequence that the lead sets.

    Rows above 5 are not wired, and others rises once the reset pointer reaches
    row 6 in slot 6, so it stands in for them only until then. It must stay low
    up to that slot and rise inside its hold. Row r is reset in slot r and read
    in slot lead + r, and each of sel, rwl and rst must be high in exactly that
    window of its slot and low elsewhere in the record.
    """
    time, half = table["time"], vddl / 2

    def slot(index):
        return slot_starts[0] + index * SLOT_S

    faults = []
    for row in range(WIRED_ROWS):
        reset, read = slot(row), slot(lead + row)
        windows = {"rst": (reset + COUNT_S, reset + (HOLD_S - COUNT_S)),
                   "sel": (read + HOLD_S, read + SLOT_S),
                   "rwl": (read + HOLD_S, read + SLOT_S)}
        for line, (begin, end) in windows.items():
            if begin > time[-1]:
                begin = end = None
            fault = line_fault(time, table[f"v({line}{row})"], half, begin, end)
            if fault:
                faults.append(f"{line}{row} {fault}")
    others = table["v(others)"]
    flagged = crossings(time, others, half, "rise")
    if others[0] > half:
        faults.append("others is high at the start")
    elif slot(6) + HOLD_S <= time[-1]:
        if not flagged or not slot(6) <= flagged[0] <= slot(6) + HOLD_S:
            faults.append("others does not rise first in the hold of slot 6")
    elif flagged:
        faults.append(f"others rises at {flagged[0]:.4g} s")
    if faults:
        raise MeasureError("row lines off the sequence: " + "; ".join(faults))


def light_records(table, vddl, lead, rows=LIGHT_ROWS):
    """Logic code and photodiode at the ramp start of each lit row, read in slots
    lead onwards, after the row lines are checked against the sequence."""
    time, half = table["time"], vddl / 2
    starts = crossings(time, table["v(ramp_rst)"], half, "fall")
    if len(starts) < lead + len(rows):
        raise MeasureError(f"the light run holds {len(starts)} ramp starts, expected {lead + len(rows)}")
    slot_starts = [start - HOLD_S for start in starts]
    for index, start in enumerate(slot_starts):
        if abs(start - slot_starts[0] - index * SLOT_S) > LINE_TOLERANCE_S:
            raise MeasureError(f"ramp start {index} is off the slot grid")
    check_row_lines(table, vddl, lead, slot_starts)

    strobes = crossings(time, table["v(valid)"], half, "rise")
    if len(strobes) != len(rows):
        raise MeasureError(f"the logic strobed {len(strobes)} codes for {len(rows)} read rows")
    records = []
    for index, ((name, light), strobe) in enumerate(zip(rows, strobes)):
        start = starts[lead + index]
        if not start < strobe < start + SLOT_S:
            raise MeasureError(f"the code of row {index} is strobed outside its conversion")
        records.append({"row": name, "planned": light, "start": start,
                        "pd": pd_at_start(time, table[f"v(pd{index})"], start),
                        "code": column_post.strobed_code(table, vddl, strobe)})
    return records


def compare_light(model, lead, records):
    """Model code of each row at its light, taken as its photodiode's rise over
    the dark row's at the ramp start, and the model's dark level there moved to
    the run's own.

    The delay runs reset their rows from bench drivers, and the logic through
    kit buffers, and their dark levels differ by several millivolts. The model is fed the run's dark level, as it is fed each
    row's own pd at the ramp start in the comparison with the column bench,
    and the shift is printed beside the codes.
    """
    dark = [record for record in records if record["planned"] == 0]
    if len(dark) != 1:
        raise MeasureError("the light run needs one dark row")
    fed = model.with_dark_start(dark[0]["pd"])
    rows = []
    for record in records:
        light = 0.0 if record is dark[0] else record["pd"] - dark[0]["pd"]
        if record is not dark[0] and light <= 0:
            raise MeasureError(f"the {record['row']} row did not rise above the dark row")
        rows.append({**record, "light": light, "model_code": fed.light_code(lead, light),
                     "own_dark_code": model.light_code(lead, light),
                     "dark_shift": dark[0]["pd"] - model.dark_start_v})
    return rows


def light_section(setting, model, farads):
    """Figures of the transfer against light, and of the light run at tt.

    A column whose switching level never reaches the ramp's lowest level below
    the over-range pd (a faulty one) leaves the model no transfer for a bright
    pixel at a short lead. Its light figures then print as nan, so that the
    rows on the figures above still judge it.
    """
    try:
        results, window = light_inl(model)
    except ModelError as error:
        print(f"model_bench: no transfer against light: {error}", file=sys.stderr)
        return light_figures(None, (None, None), None)
    if window[0] is None:
        print(f"model_bench: no lead holds the INL against light within {LIGHT_LIMIT_LSB:g} LSB",
              file=sys.stderr)
    run_at = run_lead(results, window)

    # One light run confirms the model, at tt alone, because it is the longest
    # deck of the bench: the logic runs the reset pointer alone for the whole lead.
    comparison = None
    if corner_name() == "tt":
        setting.run(light_deck(setting, run_at, farads))
        table = read_table(setting.folder / "model_light.dat", light_columns())
        comparison = compare_light(model, run_at, light_records(table, setting.vddl, run_at))
    return light_figures(results, window, run_at, comparison)


def light_figures(results, window, run_at, comparison=None):
    result = {}
    for lead in LIGHT_LEADS:
        result[f"inl_light_{lead}_lsb"] = math.nan if results is None else results[lead]["endpoint"]
    for lead in LIGHT_LEADS:
        result[f"light_full_code_{lead}"] = math.nan if results is None else results[lead]["full_code"]
    result["light_lead_min"] = math.nan if window[0] is None else window[0]
    result["light_lead_max"] = math.nan if window[1] is None else window[1]
    if comparison is None:
        return result
    result["light_run_lead"] = run_at
    result["light_error_lsb"] = largest_error([row["model_code"] for row in comparison],
                                              [row["code"] for row in comparison])
    result["light_error_own_dark_lsb"] = largest_error([row["own_dark_code"] for row in comparison],
                                                       [row["code"] for row in comparison])
    result["light_dark_shift_mv"] = 1e3 * comparison[0]["dark_shift"]
    for row in comparison:
        result[f"light_{row['row']}_mv"] = 1e3 * row["light"]
        result[f"light_logic_code_{row['row']}"] = row["code"]
        result[f"light_model_code_{row['row']}"] = row["model_code"]
    return result


def corner_name(environ=os.environ):
    try:
        return environ["SIGNOFF_CORNER"]
    except KeyError as error:
        raise MeasureError("no corner name") from error


def temperature_c(environ=os.environ):
    try:
        return float(environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"no corner temperature: {error}") from error


def kick_rises(records, farads):
    """Rise of each delay run's photodiode from the ramp start to the crossing,
    less what its late light gives it on the measured node."""
    return np.array([record["pd"] - record["pd_start"]
                     - record["late"] * (record["cross"] - record["start"]) / farads
                     for record in records])


def build_model(transfer, ramp, records, found, sigma_v, farads, temperature):
    counts = [crossing_count(ramp, transfer, record["pd"]) for record in records]
    if any(count is None for count in counts):
        raise MeasureError("a delay run's pd crosses past the end of the model ramp")
    delay = Delay(np.array(counts), np.array([record["delay"] for record in records]))
    kick = Kick(np.array(counts), kick_rises(records, farads))
    return ColumnModel(ramp=ramp, transfer=transfer, delay=delay, dark_pd_v=records[0]["pd"],
                       switching_sigma_v=sigma_v, noise_v=found["noise_mv"] / 1000,
                       pd_farads=farads, temperature_c=temperature, kick=kick,
                       dark_start_v=records[0]["pd_start"])


def crossing_pds(table, transfer, conversions):
    """The conversions again, each with pd at its crossing (lit_crossing) in pd_cross.

    A row with its edge ahead of the crossing takes pd at the edge, and a row
    with no edge or one before the ramp start keeps the column bench's reading.
    """
    time = table["time"]
    result = []
    for index, record in enumerate(conversions):
        pd_cross = record["pd_cross"]
        if not record["high_at_start"] and record["hit"] is not None:
            pd = table[f"v(pd{index})"]
            found = lit_crossing(time, table["v(ramp)"], pd, transfer, record["start"], record["hit"],
                                 edge=record["hit"])
            pd_cross = value_at(time, pd, record["hit"]) if found is None else found[1]
        result.append({**record, "pd_cross": pd_cross})
    return result


def bench_rate(swing_v, farads):
    """Rise a count that the column bench's light gives a photodiode node of
    farads from the ramp start on. The bench sizes that current on the nominal
    node, as the row's swing over the lead."""
    return COLUMN_PD_FARADS * swing_v / (COLUMN_LEAD * SLOT_S) * COUNT_S / farads


def compare(model, conversions):
    """Model code and edge time in counts against each transistor conversion,
    the model fed with the row's pd at the ramp start.

    The model's own kick moves the photodiode on to its crossing, and so
    does the light at the rate that the column bench applies. A conversion with no
    edge reads full scale and one whose edge came before the ramp start reads
    0, on both sides, as the counter gives them.
    """
    swings = dict(COLUMN_ROWS)
    rows = []
    for record in conversions:
        if record["row"] not in swings:
            raise MeasureError(f"no planned swing for the {record['row']} row")
        if record["high_at_start"] or record["hit"] is None:
            measured = float(record["code"])
        else:
            measured = fractional_code(record["hit"], record["start"])
        # the rate as the bench drives it, not one fitted to the record, whose
        # rise to the crossing also holds the kick
        rate = bench_rate(swings[record["row"]], model.pd_farads)
        fraction = model.fraction(record["pd"], rate)
        rows.append({"row": record["row"], "pd": record["pd"], "pd_cross": record["pd_cross"],
                     "rate": rate, "code": record["code"], "model_code": counter_code(fraction),
                     "fraction": measured,
                     "model_fraction": FULL_CODE if fraction is None else min(fraction, FULL_CODE)})
    return rows


def figures(model, straight, comparison, records, found, points, load_edge):
    inl = model.inl()
    lsb = model.lsb_v()
    result = {
        "inl_lsb": inl["endpoint"],
        "inl_bestfit_lsb": inl["bestfit"],
        "error_lsb": largest_error([row["model_code"] for row in comparison],
                                   [row["code"] for row in comparison]),
        "error_fraction_lsb": largest_error([row["model_fraction"] for row in comparison],
                                            [row["fraction"] for row in comparison]),
        "inl_straight_ramp_lsb": straight.inl()["endpoint"],
        "fpn_lsb": model.fpn_lsb(),
        "switching_sigma_mv": 1e3 * model.switching_sigma_v,
        "switching_copies": len(points),
        "noise_estimate_mv": found["noise_mv"],
        "noise_estimate_lsb": model.noise_lsb(),
        "snr_db": model.snr_db(),
        "snr_with_fpn_db": model.snr_db(with_fpn=True),
        "lsb_mv": 1e3 * lsb,
        "span_codes": 0.2 / lsb,
        "pd_ff": 1e15 * model.pd_farads,
        "dark_pd_v": model.dark_pd_v,
        "vrst_v": found["vrst_v"],
        "x_v": found["x_v"],
        "ramp_start_v": model.ramp.start_v,
        "ramp_slope_mv": 1e3 * model.ramp.slope_v_per_s * COUNT_S,
        "ramp_error_mv": 1e3 * float(np.max(np.abs(model.ramp.error_v))),
        "ramp_load_edge": int(load_edge),
    }
    for name, value in model.saturation_noise_v().items():
        result[f"noise_{name}_mv"] = 1e3 * value
    result.update(delay_figures(model, records))
    for row in comparison:
        result[f"code_{row['row']}"] = row["code"]
        result[f"model_code_{row['row']}"] = row["model_code"]
        result[f"pd_{row['row']}_v"] = row["pd"]
        result[f"pd_{row['row']}_cross_v"] = row["pd_cross"]
    return result


def delay_figures(model, records, swings=DELAY_SWINGS_V):
    """Delay, crossing count and kick of each delay run, named by its swing."""
    if len(records) != len(swings):
        raise MeasureError(f"{len(records)} delay records for {len(swings)} swings")
    result = {}
    rises = kick_rises(records, model.pd_farads)
    for swing, record, rise in zip(swings, records, rises):
        label = f"{1000 * swing:.0f}mv"
        result[f"delay_{label}_ns"] = 1e9 * record["delay"]
        result[f"delay_{label}_count"] = crossing_count(model.ramp, model.transfer, record["pd"])
        result[f"kick_{label}_mv"] = 1e3 * rise
    return result


def write_swing(path, model):
    """The model's edge time against pd over the swing, for the datasheet's plot."""
    pd, fractions = model.swing()
    line = fractions[0] + (fractions[-1] - fractions[0]) * (pd - pd[0]) / (pd[-1] - pd[0])
    rows = np.column_stack((1e3 * (pd - pd[0]), fractions, fractions - line))
    np.savetxt(path, rows, delimiter=",", fmt="%.6g",
               header="swing_mv,code,endpoint_error_lsb", comments="")


def run():
    """Run the block decks at the corner, build the model and return its figures."""
    setting = Setting()
    temperature = temperature_c()
    found, trips = read_transfer(setting.run(transfer_deck(setting)))
    vrst = found["vrst_v"]
    transfer = Transfer(vrst + np.array(TRANSFER_STEPS_MV) / 1000, trips)

    setting.run(ramp_deck(setting, vrst))
    ramp, load_edge = ramp_record(read_table(setting.folder / "model_ramp.dat",
                                             ["v(hit)", "v(ramp_rst)", "v(ramp)"]), setting.vddl)
    if transfer.switching_v[-1] >= top_level(ramp):
        top = read_top(setting.run(top_deck(setting, top_level(ramp), vrst)))
        if top is not None:
            transfer = with_top(transfer, top, top_level(ramp))

    slots = delay_plan()
    setting.run(delay_deck(setting, slots))
    columns = ["v(hit)", "v(ramp_rst)", "v(ramp)"] + [f"v(pd{slot['row']})" for slot in slots]
    table = read_table(setting.folder / "model_delay.dat", columns)
    records = delay_records(table, setting.vddl, transfer, slots)
    farads = pd_farads(table, slots)

    pd_mid = records[0]["pd"] + SPREAD_MID_V
    setting.run(spread_deck(setting, transfer.level_v(pd_mid), pd_mid))
    points = switching_points(spread_table(setting.folder / "model_spread.dat", SPREAD_COPIES),
                              setting.vdd / 2, SPREAD_COPIES)
    sigma = float(np.std(points, ddof=1))

    model = build_model(transfer, ramp, records, found, sigma, farads, temperature)
    write_swing(setting.folder / "model_swing.csv", model)
    straight = build_model(transfer, Ramp(ramp.time_s, ramp.line_v), records, found, sigma,
                           farads, temperature)

    setting.run(column_deck(setting))
    columns = ["v(hit)", "v(ramp_rst)", "v(ramp)"] + [f"v(pd{row})" for row in range(len(COMPARED_ROWS))]
    table = read_table(setting.folder / "model_column.dat", columns)
    conversions = column_post.conversions(table, setting.vddl, rows=COMPARED_ROWS)
    comparison = compare(model, crossing_pds(table, transfer, conversions))
    result = figures(model, straight, comparison, records, found, points, load_edge)

    result["transfer_top_mv"] = 1e3 * (transfer.pd_v[-1] - vrst)
    result.update(light_section(setting, model, farads))
    result.update(clip.run(setting, model, vrst, found["x_v"]))
    return result


def main():
    return command_main("model_bench", run, (MeasureError, ModelError))


if __name__ == "__main__":
    sys.exit(main())
