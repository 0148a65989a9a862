"""Delay from the ramp crossing to the sensed edge, on the drawn slice alone.

Five conversions on floating photodiodes, dark to full scale, each read on its
own row's ramp line. The crossing is the instant that row's ramp passes the
level at which a DC sweep of the same netlist, with the photodiode held at its
voltage just before the crossing, flips hit.
"""

import re
import sys

import delay_bench
from delay_bench import ROWS, SWINGS_MV, refined, spread, trip_search
from measure import COUNT_S, MeasureError, read_table, value_at
from spicerun import ROOT, Setting, echoed

HOLD_S = 8 * COUNT_S
SLOT_S = 264 * COUNT_S
RESET_S = 32 * COUNT_S
SELECT_S = 5e-9
EDGE_S = 2e-9
AFTER_RESET_S = 0.5e-6

# column ramp: 1.5 mV a count, near the column bench's 1.44 mV at tt (1.32 at ss_cold,
# 1.57 at ff_hot), through about the row select's on-resistance
SLOPE_V_PER_S = 1.5e-3 / COUNT_S
SOURCE_OHMS = 10e3
RAMP_LOAD = "0.35p"

# photocurrent sized for the swing on the drawn photodiode node, about 40 fF at tt
# (32 fF gave 77 % of each swing on the extracted slice)
PD_FARADS = 40e-15

INCLUDES = ("benches/column_drive.inc", "benches/slice_delay.inc")
PORTS = ("vdd vddl vss ramp0 ramp1 ramp2 ramp3 rst0 rst1 rst2 rst3 rwl0 rwl1 rwl2 rwl3 "
         "pd0 pd1 pd2 pd3 vrst vdc vsc bl bp bn pre_n hit")


def m3_size(text):
    """W and L of the comparator PMOS in the pixel netlist."""
    match = re.search(r"^XM3\s.*\bw=([\d.]+)\s+l=([\d.]+)", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise MeasureError("no XM3 with w and l in the pixel netlist")
    return float(match.group(1)), float(match.group(2))


def read_slots(row, rows=ROWS):
    return [index + 1 for index, each in enumerate(rows) if each == row]


def ramp_points(x, vddl, slots):
    """PWL of one row's ramp line: VDDL while idle, x in the hold, then the falling ramp."""
    points = [(0.0, vddl)]
    for slot in slots:
        begin = slot * SLOT_S + SELECT_S
        start = slot * SLOT_S + HOLD_S
        end = (slot + 1) * SLOT_S - SELECT_S
        points += [(begin, vddl), (begin + EDGE_S, x), (start, x),
                   (end, x - SLOPE_V_PER_S * (end - start)), (end + EDGE_S, vddl)]
    return points


def photo_points(row, rows=ROWS, swings_mv=SWINGS_MV):
    """PWL of one row's photocurrent: a constant current from 1 us after its reset to its ramp start."""
    points = [(0.0, 0.0)]
    for index, each in enumerate(rows):
        if each != row:
            continue
        begin = index * SLOT_S + RESET_S + 1e-6
        end = (index + 1) * SLOT_S + HOLD_S
        current = PD_FARADS * swings_mv[index] * 1e-3 / (end - begin)
        points += [(begin, 0.0), (begin + EDGE_S, current), (end, current), (end + EDGE_S, 0.0)]
    return points


def pwl(points):
    return "pwl(" + " ".join(f"{time:.12g} {value:.9g}" for time, value in points) + ")"


def body(w3, l3, stimulus):
    lines = ["vvdd vdd vss {vdd}", "vvddl vddl vss {vddl}", "vvss vss 0 0",
             "xiref vdd nramp vss bench_iref",
             "xbias vdd vss nramp bp bn vrst ix bench_bias",
             f"xstart x vdd vss ix start_replica w3={w3} l3={l3}",
             f"xslice {PORTS} slice",
             "xload bl vdc vsc vrst vss column_load",
             "chit hit vss 10f"]
    for row in range(4):
        lines += [f"rramp{row} rampset{row} ramp{row} {SOURCE_OHMS:g}",
                  f"cramp{row} ramp{row} vss {RAMP_LOAD}"]
    return "\n".join(lines + stimulus)


def start_deck(setting, w3, l3):
    stimulus = ["xdpre pre_n vss vddl drive_high"]
    for row in range(4):
        stimulus += [f"vramp{row} rampset{row} vss {{vddl}}", f"xdrst{row} rst{row} vss vddl drive_low",
                     f"xdrwl{row} rwl{row} vss vddl drive_low"]
    control = "op\nlet level = v(x)\necho \"x = $&level\""
    return setting.deck("slice_start.sp", "slice delay bench, ramp start level", INCLUDES,
                        body(w3, l3, stimulus), control)


def tran_deck(setting, w3, l3, x):
    stimulus = ["xdramp ramp_rst vss vddl drive_periodic low={8*250n} period={264*250n}",
                "xdpre pre_n vss vddl drive_periodic_n low={8*250n} period={264*250n}"]
    for row in range(4):
        slots = read_slots(row)
        stimulus.append(f"vramp{row} rampset{row} vss {pwl(ramp_points(x, setting.vddl, slots))}")
        stimulus.append(f"iph{row} vss pd{row} {pwl(photo_points(row))}")
        resets = [slot - 1 for slot in slots]
        rst = [(0.0, 0.0)]
        rwl = [(0.0, 0.0)]
        for reset, slot in zip(resets, slots):
            begin = reset * SLOT_S + 1e-9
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
tran 5n {stop:.9g} 0 50n
wrdata slice_delay.dat {probes}
"""
    deck = body(w3, l3, stimulus) + f"\n.save {probes}"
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
        reset_end = record["start"] - HOLD_S - SLOT_S + RESET_S + AFTER_RESET_S
        record["swing"] = value_at(time, pd, record["start"]) - value_at(time, pd, reset_end)
    return records


def delays(table, records, trips):
    """Edge time less the instant the row's ramp falls through its DC trip level."""
    return delay_bench.delays(table, records, trips, ramp=RAMP)


def dc_deck(setting, w3, l3, records, name="slice_dc.sp"):
    stimulus = ["xdpre pre_n vss vddl drive_high"]
    for row in range(4):
        stimulus += [f"vramp{row} rampset{row} vss {{vddl}}", f"xdrst{row} rst{row} vss vddl drive_low",
                     f"vrwl{row} rwlset{row} vss 0", f"rrwl{row} rwlset{row} rwl{row} 1k",
                     f"vpd{row} pd{row} vss 0.5"]
    stimulus.append(".nodeset v(bl)={vdd} v(hit)=0")
    half = setting.vddl / 2
    control = []
    for index, record in enumerate(records):
        setup = []
        for row in range(4):
            selected = row == record["row"]
            setup += [f"alter vrwl{row} dc = {setting.vddl if selected else 0}",
                      f"alter vramp{row} dc = {setting.vddl}"]
        setup.append(f"alter vpd{record['row']} dc = {record['pd']:.6f}")
        control += trip_search(setup, f"vramp{record['row']}", record["ramp_at_hit"], half, index)
        control.append(f'echo "trip{index} = $&trip{index}"')
    return setting.deck(name, "slice delay bench, DC trip levels", INCLUDES,
                        body(w3, l3, stimulus), "\n".join(control))


def main():
    try:
        setting = Setting()
        w3, l3 = m3_size((ROOT / "spice" / "pixel.spice").read_text())
        x = echoed(setting.run(start_deck(setting, w3, l3)), ["x"])["x"]
        setting.run(tran_deck(setting, w3, l3, x))
        columns = ["v(hit)", "v(ramp_rst)"] + [f"v({name}{row})" for row in range(4) for name in ("ramp", "pd")]
        table = read_table(setting.folder / "slice_delay.dat", columns)
        records = conversions(table, setting.vddl)
        names = [f"trip{index}" for index in range(len(records))]
        found = echoed(setting.run(dc_deck(setting, w3, l3, records)), names)
        first = delays(table, records, [found[name] for name in names])
        records = refined(table, records, first)
        found = echoed(setting.run(dc_deck(setting, w3, l3, records, "slice_dc2.sp")), names)
        values = delays(table, records, [found[name] for name in names])
    except MeasureError as error:
        print(f"slice_delay_bench: {error}", file=sys.stderr)
        return 1
    print(f"x_v = {x:.4f}")
    for swing, record, delay in zip(SWINGS_MV, records, values):
        print(f"delay_{swing}mv_ns = {1e9 * delay:.1f}")
        print(f"code_{swing}mv = {int((record['hit'] - record['start']) // COUNT_S)}")
        print(f"swing_{swing}mv_mv = {1e3 * record['swing']:.1f}")
    print(f"delay_first_pass_max_ns = {1e9 * max(first):.1f}")
    print(f"delay_max_ns = {1e9 * max(values):.1f}")
    print(f"delay_spread_ns = {1e9 * spread(values):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
