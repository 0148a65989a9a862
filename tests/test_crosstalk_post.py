import numpy as np
import pytest

from crosstalk_post import ROWS, figures
from measure import MeasureError

COUNT = 250e-9
SLOT = 264 * COUNT
HOLD = 8 * COUNT
VDDL = 1.8
FIRST = 30 * COUNT
NO_EDGE = None


def record(hit_counts, codes=None, step=10e-9, others_from=None):
    """A reset-only slot, then one read slot for each of hit_counts (dark, victim,
    full, victim, over, victim), whose hit rises that many counts after the ramp
    start (None for no edge); the logic strobes codes[k] 258 counts after ramp
    start k. others rises at others_from, by default at the last read slot."""
    if codes is None:
        codes = [255 if counts is None else int(counts) for counts in hit_counts]
    time = np.arange(0, FIRST + (len(hit_counts) + 1) * SLOT + 1e-6, step)
    table = {"time": time}
    phase = np.mod(time - FIRST, SLOT)
    table["v(ramp_rst)"] = np.where((time < FIRST) | (phase < HOLD), VDDL, 0.0)
    table["v(ramp)"] = np.where(phase < HOLD, 0.48, 0.48 - 1.45e-3 * (phase - HOLD) / COUNT)
    table["v(hit)"] = np.zeros_like(time)
    table["v(valid)"] = np.zeros_like(time)
    table["v(others)"] = np.zeros_like(time)
    if others_from is None:
        others_from = FIRST + len(hit_counts) * SLOT + COUNT
    table["v(others)"][time >= others_from] = VDDL
    for name in ("after_dark", "after_full", "after_over"):
        table[f"v(pd_{name})"] = np.full_like(time, 0.52)
    for bit in range(8):
        table[f"v(code{bit})"] = np.zeros_like(time)
    for index, (counts, value) in enumerate(zip(hit_counts, codes)):
        start = FIRST + (index + 1) * SLOT + HOLD
        if counts is not None:
            table["v(hit)"][(time >= start + counts * COUNT) & (time < start + SLOT - HOLD)] = VDDL
        strobe = start + 258 * COUNT
        table["v(valid)"][(time >= strobe) & (time < strobe + COUNT)] = VDDL
        for bit in range(8):
            if value >> bit & 1:
                table[f"v(code{bit})"][(time >= strobe) & (time < strobe + SLOT)] = VDDL
    return table


def test_largest_victim_difference():
    result = figures(record([20.3, 133.2, 180.5, 133.7, NO_EDGE, 134.4]), VDDL)
    assert result["crosstalk_lsb"] == pytest.approx(1.2, abs=0.05)
    assert result["fraction_after_full"] == pytest.approx(133.7, abs=0.05)
    assert (result["code_dark"], result["code_full"], result["code_over"]) == (20, 180, 255)
    assert result["logic_code_error"] == 0
    assert result["ramp_after_dark_100_v"] == pytest.approx(0.48 - 0.145, abs=1e-3)


def test_difference_is_the_same_in_both_orders():
    one = figures(record([20.3, 131.0, 180.5, 133.0, NO_EDGE, 133.5]), VDDL)
    other = figures(record([20.3, 133.5, 180.5, 133.0, NO_EDGE, 131.0]), VDDL)
    assert one["crosstalk_lsb"] == pytest.approx(2.5, abs=0.05)
    assert other["crosstalk_lsb"] == pytest.approx(2.5, abs=0.05)


def test_an_over_range_edge_fails():
    with pytest.raises(MeasureError):
        figures(record([20.3, 133.2, 180.5, 133.7, 250.0, 134.4]), VDDL)


def test_a_dark_row_without_an_edge_fails():
    with pytest.raises(MeasureError):
        figures(record([NO_EDGE, 133.2, 180.5, 133.7, NO_EDGE, 134.4]), VDDL)


def test_a_full_scale_row_in_the_lower_half_fails():
    with pytest.raises(MeasureError):
        figures(record([20.3, 133.2, 100.0, 133.7, NO_EDGE, 134.4]), VDDL)


def test_an_unwired_row_before_the_last_slot_fails():
    table = record([20.3, 133.2, 180.5, 133.7, NO_EDGE, 134.4], others_from=FIRST + 3 * SLOT)
    with pytest.raises(MeasureError):
        figures(table, VDDL)


def test_a_missing_strobe_fails():
    table = record([20.3, 133.2, 180.5, 133.7, NO_EDGE, 134.4])
    table["v(valid)"][:] = 0.0
    with pytest.raises(MeasureError):
        figures(table, VDDL)


def test_a_short_record_fails():
    with pytest.raises(MeasureError):
        figures(record([20.3, 133.2, 180.5, 133.7, NO_EDGE]), VDDL)


def test_read_order():
    assert ROWS == ("dark", "after_dark", "full", "after_full", "over", "after_over")
