import numpy as np
import pytest

from measure import MeasureError
from wake_bench import fractional_codes, least_wait

COUNT = 250e-9
SLOT = 264 * COUNT
HOLD = 8 * COUNT


def test_least_wait_finds_the_threshold():
    assert least_wait(lambda wait: wait >= 6.3) == pytest.approx(6.5)
    assert least_wait(lambda wait: wait >= 1.0) == 2.0


def test_least_wait_beyond_the_first_try():
    assert least_wait(lambda wait: wait >= 12) == 15.0


def test_least_wait_fails_when_nothing_passes():
    with pytest.raises(MeasureError):
        least_wait(lambda wait: False)


def test_fractional_codes_of_three_conversions():
    time = np.arange(0, 3 * SLOT + 1e-6, 10e-9)
    phase = np.mod(time, SLOT)
    hit = np.where(phase >= HOLD + 100.5 * COUNT, 1.8, 0.0)
    table = {"time": time, "v(ramp_rst)": np.where(phase < HOLD, 1.8, 0.0), "v(hit)": hit}
    codes, starts = fractional_codes(table, 1.8)
    assert codes == pytest.approx([100.5] * 3, abs=0.05)
    assert len(starts) == 3
