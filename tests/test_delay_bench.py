import numpy as np
import pytest

from delay_bench import conversions, delays, nodeset, spread, trip_search
from measure import MeasureError

COUNT = 250e-9
SLOT = 264 * COUNT
HOLD = 8 * COUNT
VDDL = 1.8
X = 0.45
SLOPE = 1.14e-3 / COUNT


def record(hit_counts, rows=(0, 1, 2, 3, 0)):
    time = np.arange(0, (len(rows) + 1) * SLOT + 1e-6, 10e-9)
    phase = np.mod(time, SLOT)
    table = {"time": time, "v(ramp_rst)": np.where(phase < HOLD, VDDL, 0.0)}
    table["v(ramp)"] = X - SLOPE * np.maximum(phase - HOLD, 0)
    hit = np.zeros_like(time)
    for index, counts in enumerate(hit_counts):
        start = (index + 1) * SLOT + HOLD
        hit[(time >= start + counts * COUNT) & (time < (index + 2) * SLOT)] = VDDL
    table["v(hit)"] = hit
    for row in range(4):
        table[f"v(pd{row})"] = np.full_like(time, 0.35 + 0.05 * row)
    return table


def test_delay_from_a_known_trip_level():
    table = record([20.0, 60.0, 100.0, 140.0, 180.0])
    records = conversions(table, VDDL)
    trips = [X - SLOPE * (counts - 1.2) * COUNT for counts in (20, 60, 100, 140, 180)]
    values = delays(table, records, trips)
    assert values == pytest.approx([1.2 * COUNT] * 5, abs=15e-9)
    assert spread(values) == pytest.approx(0, abs=20e-9)


def test_unequal_delays_give_their_spread_in_both_orders():
    table = record([20.0, 60.0, 100.0, 140.0, 180.0])
    records = conversions(table, VDDL)
    lags = [2.0, 0.5, 0.5, 0.5, 0.5]
    trips = [X - SLOPE * (counts - lag) * COUNT for counts, lag in zip((20, 60, 100, 140, 180), lags)]
    values = delays(table, records, trips)
    assert spread(values) == pytest.approx(1.5 * COUNT, abs=20e-9)
    assert spread(values[::-1]) == pytest.approx(1.5 * COUNT, abs=20e-9)
    assert max(values) == pytest.approx(2.0 * COUNT, abs=15e-9)


def test_missing_edge_fails():
    table = record([20.0, 60.0, 100.0, 140.0, 180.0])
    table["v(hit)"][:] = 0
    with pytest.raises(MeasureError):
        conversions(table, VDDL)


def test_spread_needs_values():
    with pytest.raises(MeasureError):
        spread([])


def test_refined_takes_the_photodiode_just_before_the_crossing():
    import numpy as np
    from delay_bench import refined
    time = np.linspace(0, 10e-6, 10001)
    table = {"time": time, "v(pd2)": 0.5 + 1e3 * time}
    records = [{"row": 2, "start": 1e-6, "hit": 8e-6, "pd": 0.0}]
    result = refined(table, records, [2e-6])
    assert result[0]["pd"] == pytest.approx(0.5 + 1e3 * 5.9e-6, abs=1e-6)
    assert records[0]["pd"] == 0.0
    with pytest.raises(ValueError):
        refined(table, records, [2e-6, 1e-6])


def test_photodiode_at_the_ramp_start_and_before_the_edge():
    table = record([20.0, 60.0, 100.0, 140.0, 180.0])
    table["v(pd2)"] = 0.40 + 200.0 * table["time"]
    records = conversions(table, VDDL)
    mid = records[2]
    assert mid["row"] == 2
    assert mid["pd_start"] == pytest.approx(0.40 + 200.0 * (3 * SLOT + HOLD - 20e-9), abs=1e-6)
    assert mid["pd"] == pytest.approx(0.40 + 200.0 * (3 * SLOT + HOLD + 96 * COUNT), abs=3e-6)
    assert mid["pd"] - mid["pd_start"] == pytest.approx(200.0 * (96 * COUNT + 20e-9), abs=3e-6)


def test_nodeset_from_the_written_state(tmp_path):
    state = tmp_path / "seed0.ic"
    state.write_text("* Intermediate Transient Solution\n.ic v(hit) = 3.2e-10\n"
                     ".ic v(xcol.xslice.xsense.s) = 0.7988\n")
    assert nodeset(state) == [".nodeset v(hit) = 3.2e-10", ".nodeset v(xcol.xslice.xsense.s) = 0.7988"]


def test_nodeset_of_a_missing_or_empty_state_fails(tmp_path):
    with pytest.raises(MeasureError):
        nodeset(tmp_path / "absent.ic")
    empty = tmp_path / "empty.ic"
    empty.write_text("* Intermediate Transient Solution\n")
    with pytest.raises(MeasureError):
        nodeset(empty)


def test_trip_search_brackets_the_window_and_prints_only_inside_it():
    lines = trip_search(["alter vpd0 dc = 0.45"], "vforce", 0.30, 0.9, 3, steps=4)
    levels = [line for line in lines if line.startswith("alter vforce")]
    assert levels[:2] == ["alter vforce dc = 0.34000", "alter vforce dc = 0.29000"]
    assert lines.count("let middle = ($high + $low) / 2") == 1
    assert lines[lines.index("repeat 4") + 1] == "let middle = ($high + $low) / 2"
    echo = lines.index('echo "trip3 = $trip"')
    assert lines[echo - 2:echo] == ["if $hit_top < 0.9", "if $hit_bottom > 0.9"]
    assert "set low = $middle" in lines[lines.index("if v(hit) > 0.9"):]
