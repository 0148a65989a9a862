import numpy as np
import pytest

from column_post import figures
from measure import MeasureError

COUNT = 250e-9
SLOT = 264 * COUNT
HOLD = 8 * COUNT
VDDL = 1.8
ORDER = ("dark", "mid", "full", "over")


def figures_in_order(table, vddl):
    return figures(table, vddl, rows=ORDER)


def record(hit_counts, slots=5, step=10e-9, swings=(0.0, 0.1, 0.2, 0.4)):
    """A column record whose hit rises hit_counts[k] counts after ramp start k+1."""
    time = np.arange(0, slots * SLOT + 1e-6, step)
    phase = np.mod(time, SLOT)
    table = {"time": time}
    table["v(ramp_rst)"] = np.where(phase < HOLD, VDDL, 0.0)
    hit = np.zeros_like(time)
    for index, counts in enumerate(hit_counts):
        if counts is None:
            continue
        start = (index + 1) * SLOT + HOLD
        hit[(time >= start + counts * COUNT) & (time < (index + 2) * SLOT)] = VDDL
    table["v(hit)"] = hit
    table["v(ramp)"] = 0.45 - 1.14e-3 * np.maximum(phase - HOLD, 0) / COUNT
    table["v(xcol.xramp.x)"] = np.full_like(time, 0.45)
    for index, swing in enumerate(swings):
        table[f"v(pd{index})"] = np.full_like(time, 0.35 + swing)
    return table


def test_codes_from_edge_times():
    result = figures_in_order(record([20.5, 108.2, 196.7, None]), VDDL)
    assert (result["code_dark"], result["code_mid"], result["code_full"]) == (20, 108, 196)
    assert result["code_over"] == 255
    assert result["span_codes"] == 176
    assert result["over_range_edge"] == 0
    assert result["pd_full_v"] == pytest.approx(0.55)


def test_ramp_level_at_the_bright_crossing():
    result = figures_in_order(record([20.5, 108.2, 196.0, None]), VDDL)
    assert result["ramp_bright_v"] == pytest.approx(0.45 - 196 * 1.14e-3, abs=1e-4)


def test_over_range_edge_voids_the_span():
    result = figures_in_order(record([20.5, 108.2, 196.7, 250.0]), VDDL)
    assert result["over_range_edge"] == 1
    assert result["span_codes"] == 0


def test_swapped_rows_void_the_span():
    result = figures_in_order(record([196.7, 108.2, 20.5, None]), VDDL)
    assert result["span_codes"] == 0


def test_a_short_record_fails():
    table = record([20.5, 108.2, 196.7, None], slots=3)
    with pytest.raises(MeasureError):
        figures_in_order(table, VDDL)


def test_ramp_step_and_offset_at_release():
    table = record([20.5, 108.2, 196.7, None])
    phase = np.mod(table["time"], SLOT)
    table["v(ramp)"] = table["v(ramp)"] - np.where(phase >= HOLD, 2e-3, 0.0)
    table["v(xcol.xramp.x)"] = np.full_like(table["time"], 0.44)
    result = figures_in_order(table, VDDL)
    assert result["ramp_step_mv"] == pytest.approx(-2.0, abs=0.05)
    assert result["ramp_offset_mv"] == pytest.approx(10.0, abs=0.05)


def test_a_rising_ramp_fails():
    table = record([20.5, 108.2, 196.7, None])
    table["v(ramp)"] = 0.9 - table["v(ramp)"]
    with pytest.raises(MeasureError):
        figures_in_order(table, VDDL)


def strobes(table, codes, offset=3):
    """valid and code lines of the logic, strobing codes[k] one count long, offset
    counts after ramp start k+1 plus the ramp's 256 counts."""
    time = table["time"]
    table["v(valid)"] = np.zeros_like(time)
    table["v(others)"] = np.zeros_like(time)
    for bit in range(8):
        table[f"v(code{bit})"] = np.zeros_like(time)
    for index, value in enumerate(codes):
        strobe = (index + 1) * SLOT + HOLD + (256 + offset) * COUNT
        during = (time >= strobe) & (time < strobe + COUNT)
        table["v(valid)"][during] = VDDL
        for bit in range(8):
            if value >> bit & 1:
                table[f"v(code{bit})"][time >= strobe] = VDDL
                table[f"v(code{bit})"][time >= strobe + SLOT] = 0.0
    return table


def test_read_order_of_the_logic_bench():
    table = record([196.7, 20.5, 108.2, None], swings=(0.2, 0.0, 0.1, 0.4))
    result = figures(table, VDDL)
    assert (result["code_dark"], result["code_mid"], result["code_full"]) == (20, 108, 196)
    assert result["span_codes"] == 176
    assert result["swing_full_mv"] == pytest.approx(200.0)
    assert result["dark_code"] == 20


def test_logic_codes_read_at_each_strobe():
    table = strobes(record([196.7, 20.5, 108.2, None], swings=(0.2, 0.0, 0.1, 0.4)), [197, 20, 108, 255])
    result = figures(table, VDDL)
    assert (result["logic_code_full"], result["logic_code_dark"]) == (197, 20)
    assert (result["logic_code_mid"], result["logic_code_over"]) == (108, 255)
    assert result["logic_code_error"] == 1


def test_a_missing_strobe_fails():
    table = strobes(record([196.7, 20.5, 108.2, None], swings=(0.2, 0.0, 0.1, 0.4)), [196, 20, 108])
    with pytest.raises(MeasureError):
        figures(table, VDDL)


def test_a_raised_unwired_row_fails():
    table = strobes(record([196.7, 20.5, 108.2, None], swings=(0.2, 0.0, 0.1, 0.4)), [196, 20, 108, 255])
    table["v(others)"][100] = VDDL
    with pytest.raises(MeasureError):
        figures(table, VDDL)


def test_photodiode_at_the_ramp_start_and_at_the_crossing():
    table = record([196.7, 20.5, 108.2, None], swings=(0.2, 0.0, 0.1, 0.4))
    table["v(pd2)"] = table["v(pd2)"] + 180.0 * table["time"]
    result = figures(table, VDDL)
    start = 3 * SLOT + HOLD
    # just before the clock edge that releases the ramp and selects the row
    assert result["pd_mid_v"] == pytest.approx(0.45 + 180.0 * (start - 20e-9), abs=1e-6)
    assert result["pd_mid_cross_v"] == pytest.approx(0.45 + 180.0 * (start + 108.2 * COUNT - 1e-6), abs=1e-5)
    assert result["pd_full_cross_v"] == pytest.approx(0.55)
    # no edge: the photodiode at the end of the ramp
    assert result["pd_over_cross_v"] == pytest.approx(0.75)
