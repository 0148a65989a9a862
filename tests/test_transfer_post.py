import numpy as np
import pytest

from measure import MeasureError
from transfer_post import nonlinearity, read_log

STEPS = np.arange(0, 201, 20, dtype=float)


def log(tmp_path, trips, lsb="1.5", extra=""):
    lines = ["x_v = 0.47", "vrst_v = 0.45"]
    lines += [f"trip_{int(step)} = {trip:.6f}" for step, trip in zip(STEPS, trips)]
    if lsb is not None:
        lines.append(f"lsb_mv = {lsb}")
    path = tmp_path / "run.log"
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def test_straight_transfer_has_no_nonlinearity(tmp_path):
    trips = 0.40 - 1.2e-3 * STEPS
    pd, trip, lsb = read_log(log(tmp_path, trips))
    result = nonlinearity(pd, trip, lsb)
    assert result["span_codes"] == pytest.approx(240 / 1.5)
    assert result["endpoint_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["bestfit_lsb"] == pytest.approx(0, abs=1e-9)


def test_one_bowed_step_in_lsb(tmp_path):
    trips = 0.40 - 1.2e-3 * STEPS
    trips[5] -= 3e-3
    pd, trip, lsb = read_log(log(tmp_path, trips))
    result = nonlinearity(pd, trip, lsb)
    assert result["endpoint_lsb"] == pytest.approx(2.0)
    assert result["bestfit_lsb"] < result["endpoint_lsb"]


def test_rising_trips_fail(tmp_path):
    trips = 0.20 + 1.2e-3 * STEPS
    pd, trip, lsb = read_log(log(tmp_path, trips))
    with pytest.raises(MeasureError):
        nonlinearity(pd, trip, lsb)


def test_missing_or_garbled_input_fails(tmp_path):
    trips = 0.40 - 1.2e-3 * STEPS
    with pytest.raises(MeasureError):
        read_log(log(tmp_path, trips, lsb=None))
    with pytest.raises(MeasureError):
        read_log(log(tmp_path, trips[:8]))
    with pytest.raises(MeasureError):
        read_log(log(tmp_path, trips, extra="trip_220 = nan-ish\n"))
    with pytest.raises(MeasureError):
        read_log(tmp_path / "absent.log")
