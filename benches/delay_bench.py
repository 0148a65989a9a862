"""Delay from the ramp crossing to the sensed bitline edge, at five codes.

The transient converts five exposures on floating photodiodes. For each one
a DC sweep of the same netlist, with the photodiode held at its voltage just
before the crossing, finds the ramp level at which the sensed output flips.
The crossing is the instant the transient ramp passes that level.
"""

import sys

from measure import (COUNT_S, MeasureError, conversion_edges, first_crossing, pd_at_start, read_table,
                     value_at)
from spicerun import Setting, echoed

ROWS = (0, 1, 2, 3, 0)
SWINGS_MV = (0, 50, 100, 150, 200)
COUNTS = 256
PRE_CROSSING_S = 1e-6
PRE_TRIP_S = 100e-9
TRIP_ABOVE_V = 0.04
TRIP_BELOW_V = 0.01
INCLUDES = ("spice/slice.spice", "spice/column.spice", "benches/column_drive.inc")


def conversions(table, vddl, rows=ROWS, ramp="v(ramp)"):
    """Ramp start, edge time and photodiode voltage of each conversion, at the
    ramp start (pd_start) and before the crossing (pd).

    ramp names the ramp's column, with {row} for a ramp line of each row.
    """
    time = table["time"]
    result = []
    edges = conversion_edges(table, vddl, skip=1, count=len(rows), counts=COUNTS)
    for index, (row, edge) in enumerate(zip(rows, edges)):
        start, hit = edge["start"], edge["hit"]
        if edge["high_at_start"]:
            raise MeasureError(f"conversion {index} has its edge before the ramp starts")
        if hit is None:
            raise MeasureError(f"conversion {index} gives no edge")
        before = max(start, hit - PRE_CROSSING_S)
        pd = table[f"v(pd{row})"]
        result.append({"row": row, "start": start, "hit": hit,
                       "pd_start": pd_at_start(time, pd, start), "pd": value_at(time, pd, before),
                       "ramp_at_hit": value_at(time, table[ramp.format(row=row)], hit)})
    return result


def refined(table, records, values):
    """The records again, with each photodiode level taken just before its crossing.

    The first pass takes pd a microsecond before the edge, by which time cmp has
    started to rise and kicked the floating photodiode up a little. The second
    pass takes it 100 ns before the crossing that the first pass found.
    """
    time = table["time"]
    result = []
    for record, delay in zip(records, values, strict=True):
        before = max(record["start"], record["hit"] - delay - PRE_TRIP_S)
        result.append({**record, "pd": value_at(time, table[f"v(pd{record['row']})"], before)})
    return result


def delays(table, records, trips, ramp="v(ramp)"):
    """Edge time less the instant the ramp falls through each DC trip level."""
    time = table["time"]
    result = []
    for record, trip in zip(records, trips, strict=True):
        line = table[ramp.format(row=record["row"])]
        cross = first_crossing(time, line, trip, "fall", record["start"], record["hit"])
        if cross is None:
            raise MeasureError(f"the ramp never passes the DC trip level {trip:.4f} V before the edge")
        result.append(record["hit"] - cross)
    return result


def spread(values):
    if not values:
        raise MeasureError("no delay to compare")
    return max(values) - min(values)


def trip_search(setup, source, ramp_at_hit, half, index, steps=14):
    """Control lines that print trip{index}, the ramp level at which hit rises.

    Past the trip the bitline feedback holds the column latched, and that state
    is a DC solution at every ramp level. Each level is therefore an operating
    point of its own, started from a nodeset of the whole unlatched state, and
    the trip is bisected between a level above it and one below. Nothing is
    printed when the window does not bracket the flip. The level is also left in
    the variable trip. Every op starts a new plot, so the search keeps its state
    in variables.
    """
    top = ramp_at_hit + TRIP_ABOVE_V
    bottom = ramp_at_hit - TRIP_BELOW_V

    def point(level):
        return ["reset", *setup, f"alter {source} dc = {level}", "op"]

    return [*point(f"{top:.5f}"), "let hit_level = v(hit)", 'set hit_top = "$&hit_level"',
            *point(f"{bottom:.5f}"), "let hit_level = v(hit)", 'set hit_bottom = "$&hit_level"',
            f"set high = {top:.5f}", f"set low = {bottom:.5f}",
            f"repeat {steps}", "let middle = ($high + $low) / 2", 'set middle = "$&middle"',
            *point("$middle"),
            f"if v(hit) > {half}", "set low = $middle", "else", "set high = $middle", "end",
            "end",
            "let level = ($high + $low) / 2", 'set trip = "$&level"',
            f"if $hit_top < {half}", f"if $hit_bottom > {half}",
            f'echo "trip{index} = $trip"', "end", "end"]


def seed_control(setup, source, ramp_at_hit, path):
    """Control lines that write the unlatched operating point of one record to
    path, with the precharge on and the ramp at the top of the search window."""
    return ["reset", *setup, "alter vpre dc = 0",
            f"alter {source} dc = {ramp_at_hit + TRIP_ABOVE_V:.5f}", "op",
            f"wrnodev {path}"]


def nodeset(path):
    """The .nodeset lines of a state that ngspice's wrnodev wrote as .ic lines."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    found = [".nodeset " + line[len(".ic "):] for line in lines if line.startswith(".ic ")]
    if not found:
        raise MeasureError(f"{path} holds no node voltages")
    return found


def find_trips(setting, title, stem, body, includes, sources, records, setups, after=()):
    """DC trip level of each record, and what the after lines print at it.

    sources names each record's ramp source. One deck writes every record's
    unlatched state with the precharge (vpre) on. Each record then gets a deck
    of its own that starts its operating points from that state with the
    precharge off.
    """
    seeds = []
    for index, (record, setup, source) in enumerate(zip(records, setups, sources, strict=True)):
        seeds += seed_control(setup, source, record["ramp_at_hit"], f"{stem}_seed{index}.ic")
    setting.run(setting.deck(f"{stem}_seed.sp", f"{title}, unlatched states", includes,
                             "\n".join(body), "\n".join(seeds)))
    half = setting.vddl / 2
    outputs = []
    for index, (record, setup, source) in enumerate(zip(records, setups, sources)):
        control = trip_search(setup, source, record["ramp_at_hit"], half, index)
        for line in after:
            control += setup if line == "{setup}" else [line.replace("{index}", str(index))]
        states = nodeset(setting.folder / f"{stem}_seed{index}.ic")
        deck = setting.deck(f"{stem}_{index}.sp", f"{title}, DC trip of record {index}", includes,
                            "\n".join([*body, *states]), "\n".join(control))
        outputs.append(setting.run(deck))
    return "\n".join(outputs)


def dc_body(rows):
    """Column with the precharge on a source of its own, for the DC trip decks."""
    body = ["vvdda vdda vss {vdd}", "vvddl vddl vss {vddl}", "vvss vss 0 0",
            "xiref vdda iref vss bench_iref", "xdsleep sleep vss vddl drive_low",
            "xdramp ramp_rst vss vddl drive_low", "vpre preset vss {vddl}", "rpre preset pre_n 1k",
            "xdidle idle vss vddl drive_low", "vforce ramp vss 0.3", "chit hit vss 10f"]
    lines = {"sel": [], "rwl": [], "rst": [], "pd": []}
    for row in range(16):
        if row in rows:
            body += [f"vsel{row} selset{row} vss 0", f"rsel{row} selset{row} sel{row} 1k",
                     f"vrwl{row} rwlset{row} vss 0", f"rrwl{row} rwlset{row} rwl{row} 1k",
                     f"vpd{row} pd{row} vss 0.5"]
            lines["sel"].append(f"sel{row}")
            lines["rwl"].append(f"rwl{row}")
        else:
            lines["sel"].append("idle")
            lines["rwl"].append("idle")
        lines["rst"].append("idle")
        lines["pd"].append(f"pd{row}")
    body.append("xcol vdda vddl vss iref sleep ramp_rst pre_n hit ramp")
    body += ["+ " + " ".join(lines[key]) for key in ("sel", "rwl", "rst", "pd")] + ["+ column"]
    return body


def dc_trips(setting, records, stem="delay_dc"):
    """Trip level and limiter drop of each record."""
    rows = sorted(set(record["row"] for record in records))
    setups = []
    for record in records:
        setup = []
        for row in rows:
            level = setting.vddl if row == record["row"] else 0
            setup += [f"alter vsel{row} dc = {level}", f"alter vrwl{row} dc = {level}"]
        setup.append(f"alter vpd{record['row']} dc = {record['pd']:.6f}")
        setups.append(setup)
    after = ["let before = $trip + 0.2m", 'set before = "$&before"', "reset", "{setup}",
             "alter vforce dc = $before", "op",
             "let drop{index} = 1000 * (v(xcol.vddc) - v(xcol.vdc) - v(xcol.vsc))",
             'echo "drop{index} = $&drop{index}"']
    return find_trips(setting, "delay bench, DC trip levels", stem, dc_body(rows), INCLUDES,
                      ["vforce"] * len(records), records, setups, after)


def tran_deck(setting):
    """Five conversions, with the step held to 10 ns: the sensed edge lands where the
    solver's step does, and 50 ns steps put every edge time on a 50 ns grid."""
    probes = "v(hit) v(ramp_rst) v(ramp) v(pd0) v(pd1) v(pd2) v(pd3)"
    control = f"""
set wr_singlescale
set wr_vecnames
tran 5n 397u 0 10n
wrdata delay.dat {probes}
"""
    return setting.deck("delay_tran.sp", "delay bench, five conversions",
                        INCLUDES + ("benches/delay_rows.inc",), f".save {probes}", control)


def main():
    try:
        setting = Setting()
        setting.run(tran_deck(setting))
        table = read_table(setting.folder / "delay.dat",
                           ["v(hit)", "v(ramp_rst)", "v(ramp)"] + [f"v(pd{row})" for row in range(4)])
        records = conversions(table, setting.vddl)
        names = [f"trip{index}" for index in range(len(records))]
        drops = [f"drop{index}" for index in range(len(records))]
        found = echoed(dc_trips(setting, records), names + drops)
        first = delays(table, records, [found[name] for name in names])
        records = refined(table, records, first)
        found = echoed(dc_trips(setting, records, "delay_dc2"), names + drops)
        values = delays(table, records, [found[name] for name in names])
    except MeasureError as error:
        print(f"delay_bench: {error}", file=sys.stderr)
        return 1
    for index, (record, delay) in enumerate(zip(records, values)):
        print(f"delay_{SWINGS_MV[index]}mv_ns = {1e9 * delay:.1f}")
        print(f"code_{SWINGS_MV[index]}mv = {int((record['hit'] - record['start']) // COUNT_S)}")
        print(f"pd_{SWINGS_MV[index]}mv_start_v = {record['pd_start']:.5f}")
        print(f"pd_{SWINGS_MV[index]}mv_cross_v = {record['pd']:.5f}")
    print(f"delay_first_pass_max_ns = {1e9 * max(first):.1f}")
    print(f"delay_max_ns = {1e9 * max(values):.1f}")
    print(f"delay_spread_ns = {1e9 * spread(values):.1f}")
    print(f"limiter_drop_mv = {found[drops[-1]]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
