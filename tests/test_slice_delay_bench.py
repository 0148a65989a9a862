import numpy as np
import pytest

from measure import MeasureError, read_table
from slice_delay_bench import (COUNT_S, HOLD_S, LEAD, PD_FARADS, ROWS, SLOT_S, conversions, delays,
                               m3_size, photo_points, ramp_line, ramp_points)

VDDL = 1.8
X = 0.7
SLOPE_V_PER_S = 1.4e-3 / COUNT_S
RAMP = {"held": X, "start": X, "slope": SLOPE_V_PER_S}
CODES = (30.0, 70.0, 110.0, 150.0, 190.0)


def record(codes=CODES, edge="rise"):
    time = np.arange(0, (len(ROWS) + 1) * SLOT_S + 1e-6, 10e-9)
    phase = np.mod(time, SLOT_S)
    table = {"time": time, "v(ramp_rst)": np.where(phase < HOLD_S, VDDL, 0.0)}
    for row in range(4):
        slots = [index + 1 for index, each in enumerate(ROWS) if each == row]
        points = np.array(ramp_points(RAMP, 0.8, slots))
        table[f"v(ramp{row})"] = np.interp(time, points[:, 0], points[:, 1])
        table[f"v(pd{row})"] = np.full_like(time, 0.3 + 0.05 * row)
    hit = np.zeros_like(time)
    for index, counts in enumerate(codes):
        start = (index + 1) * SLOT_S + HOLD_S
        hit[(time >= start + counts * COUNT_S) & (time < (index + 2) * SLOT_S)] = VDDL
    table["v(hit)"] = hit if edge == "rise" else VDDL - hit
    return table


def trips_for(lags):
    return [X - SLOPE_V_PER_S * (counts - lag) * COUNT_S for counts, lag in zip(CODES, lags)]


def test_delay_from_known_trip_levels():
    table = record()
    records = conversions(table, VDDL)
    assert [record["row"] for record in records] == list(ROWS)
    values = delays(table, records, trips_for([1.2] * 5))
    assert values == pytest.approx([1.2 * COUNT_S] * 5, abs=15e-9)


def test_unequal_delays_in_both_orders():
    lags = [2.0, 0.5, 0.5, 0.5, 0.5]
    table = record()
    records = conversions(table, VDDL)
    values = delays(table, records, trips_for(lags))
    assert max(values) == pytest.approx(2.0 * COUNT_S, abs=15e-9)
    values = delays(table, records, trips_for(lags[::-1]))
    assert max(values) == pytest.approx(2.0 * COUNT_S, abs=15e-9)
    assert values[-1] == pytest.approx(2.0 * COUNT_S, abs=15e-9)


def test_trip_below_the_ramp_at_the_edge_fails():
    table = record()
    records = conversions(table, VDDL)
    with pytest.raises(MeasureError):
        delays(table, records, trips_for([-1.0] * 5))


def test_falling_hit_gives_no_edge():
    with pytest.raises(MeasureError):
        conversions(record(edge="fall"), VDDL)


def test_ramp_follows_the_given_line():
    ramp = {"held": 0.52, "start": 0.515, "slope": 1.32e-3 / COUNT_S}
    points = np.array(ramp_points(ramp, 0.8, [1]))
    start = SLOT_S + HOLD_S
    assert np.interp(start - 1e-9, points[:, 0], points[:, 1]) == pytest.approx(0.8)
    level = np.interp(start + 100 * COUNT_S, points[:, 0], points[:, 1])
    assert level == pytest.approx(0.515 - 0.132, abs=1e-6)
    assert points[-1][1] == 0.8


def ramp_record(held=0.52, start_v=0.515, slope=1.32e-3 / COUNT_S, starts=2):
    time = np.arange(0, 2 * SLOT_S + 0.2e-6, 10e-9)
    phase = np.mod(time, SLOT_S)
    hold = (phase < HOLD_S) & (time < starts * SLOT_S)
    level = np.where(hold, held, start_v - slope * (phase - HOLD_S))
    return {"time": time, "v(ramp_rst)": np.where(hold, VDDL, 0.0), "v(ramp_r0)": level, "v(ramp)": level}


def test_ramp_line_of_a_known_ramp():
    line = ramp_line(ramp_record(), VDDL)
    assert line["held"] == pytest.approx(0.52, abs=1e-6)
    assert line["start"] == pytest.approx(0.515, abs=1e-4)
    assert line["slope"] * COUNT_S == pytest.approx(1.32e-3, rel=1e-4)


def test_ramp_line_needs_two_falling_ramps():
    with pytest.raises(MeasureError):
        ramp_line(ramp_record(starts=1), VDDL)
    with pytest.raises(MeasureError):
        ramp_line(ramp_record(slope=-1.32e-3 / COUNT_S), VDDL)


def test_photocurrent_gives_the_swing_then_the_rate_of_the_lead():
    points = photo_points(3)
    (begin, _), (_, early), (start, _), (_, late), (end, _) = points[1:6]
    assert early * (start - begin) / PD_FARADS == pytest.approx(0.150)
    assert late * LEAD * SLOT_S / PD_FARADS == pytest.approx(0.150)
    assert start == pytest.approx(4 * SLOT_S + HOLD_S)
    assert end == pytest.approx(5 * SLOT_S)
    assert points[-1][1] == 0
    assert photo_points(0)[2][1] == 0
    times = [time for time, _ in photo_points(0)]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_m3_size_read_and_missing():
    text = "XM3 cmp ramp vdc vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=3 ad=1.3\n"
    assert m3_size(text) == (4.5, 3.0)
    with pytest.raises(MeasureError):
        m3_size("XM4 cmp pd vsc vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2\n")


def test_garbled_and_missing_records_fail(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "absent.dat", ["v(hit)"])
    path = tmp_path / "short.dat"
    path.write_text("time v(hit) v(ramp_rst)\n0 0 1.8\n1e-9 0 1.8\n")
    with pytest.raises(MeasureError):
        read_table(path, ["v(hit)", "v(ramp_rst)", "v(ramp0)"])
    path.write_text("time v(hit)\n0 0\n1e-9 x\n")
    with pytest.raises(MeasureError):
        read_table(path, ["v(hit)"])
