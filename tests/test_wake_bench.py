import numpy as np
import pytest

from measure import MeasureError, read_table
from wake_bench import errors_mv, fractional_codes, least_wait, reference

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


def running_record(codes, vrst_levels, x_levels):
    """Three conversions at the given codes, with vrst and x stepping at each slot start."""
    time = np.arange(0, 3 * SLOT + 1e-6, 10e-9)
    slot = np.minimum((time // SLOT).astype(int), 2)
    phase = time - slot * SLOT
    hit = np.where(phase >= HOLD + np.take(codes, slot) * COUNT, 1.8, 0.0)
    return {"time": time, "v(ramp_rst)": np.where(phase < HOLD, 1.8, 0.0), "v(hit)": hit,
            "v(xcol.vrst)": np.take(vrst_levels, slot), "v(xcol.xramp.x)": np.take(x_levels, slot)}


def test_reference_is_the_third_conversion_of_the_running_column():
    table = running_record([90.5, 100.5, 110.5], [0.40, 0.45, 0.50], [0.30, 0.35, 0.40])
    found = reference(table, 1.8)
    assert found["code"] == pytest.approx(110.5, abs=0.05)
    assert found["vrst"] == pytest.approx(0.50)
    assert found["x"] == pytest.approx(0.40)


def test_errors_are_taken_against_the_reference_levels_with_their_sign():
    table = running_record([100.5] * 3, [0.4523] * 3, [0.2871] * 3)
    errors = errors_mv(table, 2 * SLOT + HOLD, {"vrst": 0.4500, "x": 0.2900})
    assert errors["vrst_error_mv"] == pytest.approx(2.3)
    assert errors["x_error_mv"] == pytest.approx(-2.9)


def test_reference_needs_three_conversions():
    table = running_record([100.5] * 3, [0.45] * 3, [0.3] * 3)
    short = {name: values[: int(len(values) * 0.6)] for name, values in table.items()}
    with pytest.raises(MeasureError):
        reference(short, 1.8)


def test_reference_fails_without_the_level_probes():
    table = running_record([100.5] * 3, [0.45] * 3, [0.3] * 3)
    del table["v(xcol.xramp.x)"]
    with pytest.raises(MeasureError):
        reference(table, 1.8)


def test_errors_fail_for_a_start_outside_the_record():
    table = running_record([100.5] * 3, [0.45] * 3, [0.3] * 3)
    with pytest.raises(MeasureError):
        errors_mv(table, 4 * SLOT, {"vrst": 0.45, "x": 0.3})


def test_garbled_running_record_fails(tmp_path):
    path = tmp_path / "wake_running.dat"
    path.write_text("time v(hit) v(ramp_rst) v(xcol.vrst) v(xcol.xramp.x)\n"
                    "0 0 1.8 0.45 0.3\n1e-6 0 1.8 garbled 0.3\n")
    with pytest.raises(MeasureError):
        read_table(path, ["v(hit)", "v(ramp_rst)", "v(xcol.vrst)", "v(xcol.xramp.x)"])
