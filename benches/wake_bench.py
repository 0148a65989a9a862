"""Wake-up time: the least delay from power-down release to a conversion
whose code lies within 1 LSB of the same pixel's code in a running column.

The column starts from the long-sleep state (VDDC, vrst and x at 0 V). One
photodiode is held at mid-scale through 1 MOhm from the bench, so the code
shows the analog start-up alone; the errors of vrst and x at the ramp start,
against their levels at the reference conversion's ramp start, are printed
beside it.
"""

import sys

from measure import COUNT_S, MeasureError, conversion_edges, edge_fraction, read_table, value_at
from spicerun import Setting, echoed

COUNTS = 256
HOLD_S = 8 * COUNT_S
SLOT_S = 264 * COUNT_S
RELEASE_S = 1e-6
MID_SCALE_V = 0.1
LSB = 1.0
FIRST_TRY_US = 10.0
LATER_TRIES_US = (15.0, 20.0, 30.0)
EARLIEST_US = 2.0
RESOLUTION_US = 0.5
REFERENCE_INDEX = 2
# The sensed edge starts where the solver's step lands, so the step limit is the
# resolution of the fractional codes: 50 ns steps gave codes in fifths of a count.
MAX_STEP_S = 10e-9
INCLUDES = ("spice/slice.spice", "spice/column.spice", "benches/column_drive.inc")
PROBES = "v(hit) v(ramp_rst) v(xcol.vrst) v(xcol.xramp.x) v(xcol.vddc)"
LEVELS = {"vrst": "v(xcol.vrst)", "x": "v(xcol.xramp.x)"}


def column_body(pd_volts, sleep_line, ramp_line, pre_line, sel_line, rwl_line):
    return "\n".join([
        "vvdda vdda vss {vdd}", "vvddl vddl vss {vddl}", "vvss vss 0 0",
        "xiref vdda iref vss bench_iref", sleep_line, ramp_line, pre_line, sel_line, rwl_line,
        "xdidle idle vss vddl drive_low",
        f"vhold pdset vss {pd_volts:.6f}", "rhold pdset pd0 1meg",
        "xcol vdda vddl vss iref sleep ramp_rst pre_n hit ramp",
        "+ sel0 " + "idle " * 15, "+ rwl0 " + "idle " * 15, "+ " + "idle " * 16,
        "+ " + " ".join(f"pd{row}" for row in range(16)) + " column",
        "chit hit vss 10f", f".save {PROBES}"])


def levels_at(table, when):
    """vrst and x at one instant of a record."""
    missing = [column for column in LEVELS.values() if column not in table]
    if missing:
        raise MeasureError(f"the record lacks {', '.join(missing)}")
    return {name: value_at(table["time"], table[column], when) for name, column in LEVELS.items()}


def reference(table, vddl):
    """Code, vrst and x of the running column's third conversion, at its ramp start.

    The wake run is judged against this conversion, so its levels are the
    ones the errors are taken from.
    """
    codes, starts = fractional_codes(table, vddl)
    if len(codes) <= REFERENCE_INDEX:
        raise MeasureError(f"the running column gave {len(codes)} conversions, "
                           f"expected {REFERENCE_INDEX + 1}")
    found = levels_at(table, starts[REFERENCE_INDEX])
    found["code"] = codes[REFERENCE_INDEX]
    return found


def errors_mv(table, start, levels):
    """Errors of vrst and x at a ramp start against the reference levels, in mV."""
    found = levels_at(table, start)
    return {f"{name}_error_mv": 1e3 * (found[name] - levels[name]) for name in LEVELS}


def settled_deck(setting):
    """Operating point of the idle column, which places the photodiode level only."""
    body = column_body(0.5, "xdsleep sleep vss vddl drive_low", "xdramp ramp_rst vss vddl drive_high",
                       "xdpre pre_n vss vddl drive_low", "xdsel sel0 vss vddl drive_low",
                       "xdrwl rwl0 vss vddl drive_low").replace(f".save {PROBES}", "")
    control = ("op\n"
               "let vrst = v(xcol.vrst)\n"
               'echo "vrst = $&vrst"')
    return setting.deck("wake_settled.sp", "wake bench, settled bias", INCLUDES, body, control)


def running_deck(setting, pd_volts):
    """Three conversions of row 0 in a column that has been running."""
    body = column_body(
        pd_volts, "xdsleep sleep vss vddl drive_low",
        "xdramp ramp_rst vss vddl drive_periodic low={%g} period={%g}" % (HOLD_S, SLOT_S),
        "xdpre pre_n vss vddl drive_periodic_n low={%g} period={%g}" % (HOLD_S, SLOT_S),
        "vselunit selunit vss pulse(0 1 %g 2n 2n %g %g)" % (HOLD_S, SLOT_S - HOLD_S - 7e-9, SLOT_S)
        + "\nbsel selline vss v=v(vddl)*v(selunit)\nrsel selline sel0 1k",
        "vrwlunit rwlunit vss pulse(0 1 %g 2n 2n %g %g)" % (HOLD_S, SLOT_S - HOLD_S - 7e-9, SLOT_S)
        + "\nbrwl rwlline vss v=v(vddl)*v(rwlunit)\nrrwl rwlline rwl0 1k")
    control = ("set wr_singlescale\nset wr_vecnames\n"
               f"tran 5n {3 * SLOT_S + 1e-6:g} 0 {MAX_STEP_S:g}\nwrdata wake_running.dat {PROBES}")
    return setting.deck("wake_running.sp", "wake bench, running column", INCLUDES, body, control)


def wake_deck(setting, pd_volts, wait_us, name):
    """Release at 1 us, ramp start wait_us later, from VDDC, vrst and x at 0 V."""
    ramp_start = RELEASE_S + 1e-6 * wait_us
    slot_start = ramp_start - HOLD_S
    stop = ramp_start + COUNTS * COUNT_S + 1e-6
    body = column_body(
        pd_volts, f"xdsleep sleep vss vddl drive_until stop={RELEASE_S:g}",
        f"xdramp ramp_rst vss vddl drive_until stop={ramp_start:g}",
        f"xdpre pre_n vss vddl drive_pulse start={ramp_start:g} width=1",
        f"xdsel sel0 vss vddl drive_pulse start={ramp_start:g} width=1",
        f"xdrwl rwl0 vss vddl drive_pulse start={ramp_start:g} width=1")
    body += "\n.ic v(xcol.vddc)=0 v(xcol.vrst)=0 v(xcol.xramp.x)=0"
    control = ("set wr_singlescale\nset wr_vecnames\n"
               f"tran 5n {stop:g} 0 {MAX_STEP_S:g}\nwrdata {name}.dat {PROBES}")
    return setting.deck(f"{name}.sp", f"wake bench, ramp start {wait_us:g} us after release",
                        INCLUDES, body, control)


def fractional_codes(table, vddl):
    """Fractional code of every conversion: the edge time in counts after the ramp start."""
    edges = conversion_edges(table, vddl, counts=COUNTS)
    return [edge_fraction(edge, COUNTS) for edge in edges], [edge["start"] for edge in edges]


def least_wait(passes):
    """Least passing wait in us, where passes(wait) tells one trial.

    Waits are tried at 10 us, then later ones if that fails; below a pass the
    interval down to 2 us is halved to a resolution of 0.5 us.
    """
    if not passes(FIRST_TRY_US):
        for wait in LATER_TRIES_US:
            if passes(wait):
                return wait
        raise MeasureError(f"no conversion within {LSB} LSB up to {LATER_TRIES_US[-1]} us")
    if passes(EARLIEST_US):
        return EARLIEST_US
    low, high = EARLIEST_US, FIRST_TRY_US
    while high - low > RESOLUTION_US:
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return high


def main():
    try:
        setting = Setting()
        settled = echoed(setting.run(settled_deck(setting)), ["vrst"])
        pd_volts = settled["vrst"] + MID_SCALE_V
        setting.run(running_deck(setting, pd_volts))
        columns = ["v(hit)", "v(ramp_rst)", *LEVELS.values()]
        running = reference(read_table(setting.folder / "wake_running.dat", columns), setting.vddl)
        trials = {}

        def passes(wait_us):
            name = f"wake_{wait_us:g}us".replace(".", "p")
            setting.run(wake_deck(setting, pd_volts, wait_us, name))
            record = read_table(setting.folder / f"{name}.dat", columns)
            found, starts = fractional_codes(record, setting.vddl)
            if not found:
                raise MeasureError(f"the wake run at {wait_us:g} us gave no conversion")
            trials[wait_us] = {"code": found[0], **errors_mv(record, starts[0], running)}
            return abs(found[0] - running["code"]) <= LSB

        wake = least_wait(passes)
    except MeasureError as error:
        print(f"wake_bench: {error}", file=sys.stderr)
        return 1
    print(f"reference_code = {running['code']:.3f}")
    print(f"reference_vrst_v = {running['vrst']:.5f}")
    print(f"reference_x_v = {running['x']:.5f}")
    for wait, trial in sorted(trials.items()):
        label = f"{wait:g}".replace(".", "p")
        print(f"code_at_{label}us = {trial['code']:.3f}")
        print(f"vrst_error_at_{label}us_mv = {trial['vrst_error_mv']:.3f}")
        print(f"x_error_at_{label}us_mv = {trial['x_error_mv']:.3f}")
    print(f"wake_us = {wake:g}")
    print(f"vrst_error_mv = {trials[wake]['vrst_error_mv']:.3f}")
    print(f"x_error_mv = {trials[wake]['x_error_mv']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
