import numpy as np
import pytest

from power_post import figures
from measure import MeasureError

COUNT = 250e-9
SLOT = 264 * COUNT
HOLD = 8 * COUNT


def record(analog_ua, logic_ua=(0.1, 0.1, 0.1, 0.1), slots=5):
    """Supply currents that step once a slot, sourced by the supplies (negative in ngspice)."""
    time = np.arange(0, slots * SLOT + 1e-6, 20e-9)
    phase = np.mod(time, SLOT)
    slot = np.minimum((time // SLOT).astype(int) - 1, 3)
    analog = np.where(slot >= 0, np.take(analog_ua, np.maximum(slot, 0)), 0.2) * 1e-6
    logic = np.where(slot >= 0, np.take(logic_ua, np.maximum(slot, 0)), 0.0) * 1e-6
    return {"time": time, "v(ramp_rst)": np.where(phase < HOLD, 1.8, 0.0),
            "i(vvdda)": -analog, "i(vvddl)": -logic}


def test_worst_in_range_row_is_reported():
    result = figures(record((0.5, 1.0, 1.4, 3.0)), 0.8, 1.8)
    assert result["vdda_uw"] == pytest.approx(1.4 * 0.8, rel=0.01)
    assert result["vdda_worst_row"] == 2
    assert result["vdda_saturated_uw"] == pytest.approx(3.0 * 0.8, rel=0.01)
    assert result["vddl_uw"] == pytest.approx(0.1 * 1.8, rel=0.01)


def test_worst_row_in_the_other_order():
    result = figures(record((1.4, 1.0, 0.5, 3.0)), 0.8, 1.8)
    assert result["vdda_uw"] == pytest.approx(1.4 * 0.8, rel=0.01)
    assert result["vdda_worst_row"] == 0


def test_short_record_fails():
    with pytest.raises(MeasureError):
        figures(record((0.5, 1.0, 1.4, 3.0), slots=3), 0.8, 1.8)
