import numpy as np
import pytest

from measure import MeasureError
from wake_logic_post import figures

COUNT = 250e-9
SLOT = 264 * COUNT
HOLD = 8 * COUNT
VDDL = 1.8
RELEASE = 5e-6
FIRST = RELEASE + 28 * COUNT


def record(hit_counts, codes, step=10e-9, releases=(RELEASE,)):
    """Sleep released at RELEASE, a reset-only slot, then one read slot for each of
    hit_counts, whose hit rises that many counts after the ramp start; the logic
    strobes codes[k] 258 counts after ramp start k."""
    time = np.arange(0, FIRST + (len(hit_counts) + 1) * SLOT + 1e-6, step)
    table = {"time": time}
    sleep = np.full_like(time, VDDL)
    for index, release in enumerate(releases):
        sleep[time >= release] = 0.0 if index % 2 == 0 else VDDL
    table["v(sleep)"] = sleep
    phase = np.mod(time - FIRST, SLOT)
    table["v(ramp_rst)"] = np.where((time < FIRST) | (phase < HOLD), VDDL, 0.0)
    table["v(ramp)"] = np.where((time < FIRST) | (phase < HOLD), 0.48, 0.48 - 1.45e-3 * (phase - HOLD) / COUNT)
    table["v(hit)"] = np.zeros_like(time)
    table["v(valid)"] = np.zeros_like(time)
    table["v(others)"] = np.zeros_like(time)
    for bit in range(8):
        table[f"v(code{bit})"] = np.zeros_like(time)
    for index, (counts, value) in enumerate(zip(hit_counts, codes)):
        start = FIRST + (index + 1) * SLOT + HOLD
        table["v(hit)"][(time >= start + counts * COUNT) & (time < start + SLOT - HOLD)] = VDDL
        strobe = start + 258 * COUNT
        table["v(valid)"][(time >= strobe) & (time < strobe + COUNT)] = VDDL
        for bit in range(8):
            if value >> bit & 1:
                table[f"v(code{bit})"][(time >= strobe) & (time < strobe + SLOT)] = VDDL
    return table


def test_first_row_against_the_settled_one():
    result = figures(record([100.2, 99.9, 100.7], [100, 99, 100]), VDDL)
    assert result["first_row_error_lsb"] == pytest.approx(0.5, abs=0.02)
    assert (result["code_first"], result["code_settled"]) == (100, 100)
    assert result["logic_code_second"] == 99
    assert result["first_ramp_us"] == pytest.approx(36 * COUNT * 1e6, abs=0.02)
    assert result["first_valid_us"] == pytest.approx((SLOT + 36 * COUNT) * 1e6, abs=0.02)
    assert result["ramp_settled_0_v"] == pytest.approx(0.48, abs=1e-3)
    assert result["ramp_first_200_v"] == pytest.approx(0.48 - 0.29, abs=1e-3)


def test_error_is_the_same_in_both_orders():
    one = figures(record([103.0, 100.0, 100.5], [103, 100, 100]), VDDL)
    other = figures(record([100.5, 100.0, 103.0], [100, 100, 103]), VDDL)
    assert one["first_row_error_lsb"] == pytest.approx(2.5, abs=0.02)
    assert other["first_row_error_lsb"] == pytest.approx(2.5, abs=0.02)


def test_a_missing_strobe_fails():
    table = record([100.2, 99.9, 100.7], [100, 99, 100])
    table["v(valid)"][:] = 0.0
    with pytest.raises(MeasureError):
        figures(table, VDDL)


def test_two_releases_fail():
    table = record([100.2, 99.9, 100.7], [100, 99, 100], releases=(RELEASE, 6e-6, 7e-6))
    with pytest.raises(MeasureError):
        figures(table, VDDL)


def test_a_short_record_fails():
    table = record([100.2, 99.9], [100, 99])
    with pytest.raises(MeasureError):
        figures(table, VDDL)
