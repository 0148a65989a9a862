import math

import numpy as np
import pytest

from measure import (MeasureError, average_power, code, conversion_edges, crossings, first_crossing,
                     ramp_course, read_table, single_crossings, span_codes, value_at, worst)

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def test_crossing_of_a_known_line():
    times = np.linspace(0, 1e-6, 11)
    assert crossings(times, times * 1e6, 0.25, "rise") == pytest.approx([0.25e-6])


def test_rise_and_fall_are_told_apart():
    times = np.array([0, 1, 2, 3, 4.0])
    values = np.array([0, 0, 1, 1, 0.0])
    assert crossings(times, values, 0.5, "rise") == pytest.approx([1.5])
    assert crossings(times, values, 0.5, "fall") == pytest.approx([3.5])
    assert first_crossing(times, values, 0.5, "fall", 0, 3) is None


def test_unknown_edge_fails():
    with pytest.raises(MeasureError):
        crossings([0, 1], [0, 1], 0.5, "both")


def test_code_counts_whole_periods():
    start = 10e-6
    assert code(start + 20.5 * 250e-9, start) == 20
    assert code(start + 20.5 * 250e-9, start, count=500e-9) == 10
    assert code(start + 0.99 * 250e-9, start) == 0


def test_code_limits():
    assert code(None, 0.0) == 255
    assert code(1e-6, 0.0, high_at_start=True) == 0
    assert code(-1e-6, 0.0) == 0
    assert code(300 * 250e-9, 0.0) == 255


def test_span_of_good_codes():
    assert span_codes([20, 108, 196], over_range_edge=False) == 176


@pytest.mark.parametrize("codes, over", [
    ([20, 108, 196], True),
    ([20, 196, 108], False),
    ([0, 108, 196], False),
    ([20, 108, 255], False),
    ([20, 20, 196], False),
])
def test_span_is_zero_when_conversion_fails(codes, over):
    assert span_codes(codes, over_range_edge=over) == 0


def test_span_needs_two_codes():
    with pytest.raises(MeasureError):
        span_codes([20], over_range_edge=False)


def test_worst_in_both_orders():
    assert worst({"dark": 0.4, "full": 1.1}) == ("full", 1.1)
    assert worst({"full": 1.1, "dark": 0.4}) == ("full", 1.1)


def test_worst_rejects_a_missing_figure():
    with pytest.raises(MeasureError):
        worst({"dark": 0.4, "full": math.nan})
    with pytest.raises(MeasureError):
        worst({})


def test_average_power_of_a_known_current():
    times = np.linspace(0, 10e-6, 101)
    current = np.where(times < 5e-6, 1e-6, 3e-6)
    assert average_power(times, current, 0.8, 0, 10e-6) == pytest.approx(1.6e-6, rel=0.02)


def test_value_outside_the_record_fails():
    with pytest.raises(MeasureError):
        value_at(np.array([0, 1.0]), np.array([0, 1.0]), 2.0)


def test_table_reads_a_good_file(tmp_path):
    path = tmp_path / "good.dat"
    path.write_text("time v(a) v(b)\n0 1 2\n1e-9 3 4\n")
    table = read_table(path, ["v(b)"])
    assert list(table["v(b)"]) == [2, 4]
    assert list(table["time"]) == [0, 1e-9]


@pytest.mark.parametrize("name", ["column_garbled.dat", "column_ragged.dat", "absent.dat"])
def test_table_rejects_a_bad_file(name):
    with pytest.raises(MeasureError):
        read_table(CASES / name, ["v(hit)", "v(ramp_rst)"])


def test_table_rejects_a_missing_column(tmp_path):
    path = tmp_path / "short.dat"
    path.write_text("time v(a)\n0 1\n1e-9 3\n")
    with pytest.raises(MeasureError):
        read_table(path, ["v(b)"])


def edge_record(hit_counts, slots, step=10e-9):
    count, hold, slot = 250e-9, 8 * 250e-9, 264 * 250e-9
    time = np.arange(0, slots * slot + 1e-6, step)
    phase = np.mod(time, slot)
    hit = np.zeros_like(time)
    for index, counts in enumerate(hit_counts):
        if counts is not None:
            start = index * slot + hold
            hit[(time >= start + counts * count) & (time < (index + 1) * slot)] = 1.8
    return {"time": time, "v(ramp_rst)": np.where(phase < hold, 1.8, 0.0), "v(hit)": hit}


def test_conversion_edges_skip_and_count():
    edges = conversion_edges(edge_record([5.5, 20.5, None], slots=3), 1.8, skip=1, count=2)
    assert [edge["start"] for edge in edges] == pytest.approx([66e-6 + 2e-6, 132e-6 + 2e-6], abs=5e-9)
    assert (edges[0]["hit"] - edges[0]["start"]) / 250e-9 == pytest.approx(20.5, abs=0.05)
    assert edges[1]["hit"] is None
    assert not edges[0]["high_at_start"]


def test_conversion_edges_fail_on_a_short_record():
    with pytest.raises(MeasureError):
        conversion_edges(edge_record([5.5, 20.5], slots=2), 1.8, skip=1, count=2)


def test_edge_fraction_of_each_kind_of_conversion():
    from measure import edge_fraction

    start = 10e-6
    assert edge_fraction({"start": start, "hit": start + 20.5 * 250e-9, "high_at_start": False}) == pytest.approx(20.5)
    assert edge_fraction({"start": start, "hit": start + 3 * 250e-9, "high_at_start": True}) == 0.0
    assert edge_fraction({"start": start, "hit": None, "high_at_start": False}, counts=256) == 255.0


def test_post_main_prints_the_figures_of_the_data_file(tmp_path, monkeypatch, capsys):
    from measure import post_main

    (tmp_path / "run.dat").write_text("time v(a)\n0 0.5\n1e-6 1.5\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDL", "1.8")
    status = post_main("test_post", "run.dat", ["v(a)"],
                       lambda table, vddl: {"top_v": float(table["v(a)"].max()), "count": 2, "vddl_v": vddl})
    assert status == 0
    assert capsys.readouterr().out.splitlines() == ["top_v = 1.5", "count = 2", "vddl_v = 1.8"]


def test_post_main_fails_without_vddl_or_on_a_measure_error(tmp_path, monkeypatch, capsys):
    from measure import post_main

    def broken(table, vddl):
        raise MeasureError("no edge")

    (tmp_path / "run.dat").write_text("time v(a)\n0 0.5\n1e-6 1.5\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDDL", raising=False)
    assert post_main("test_post", "run.dat", ["v(a)"], lambda table, vddl: {}) == 1
    monkeypatch.setenv("SIGNOFF_VDDL", "1.8")
    assert post_main("test_post", "run.dat", ["v(a)"], broken) == 1
    assert post_main("test_post", "missing.dat", ["v(a)"], lambda table, vddl: {}) == 1
    assert capsys.readouterr().out == ""


def test_ramp_course_at_counts_after_the_start():
    times = np.linspace(0, 100e-6, 10001)
    ramp = 0.5 - 1e3 * times
    course = ramp_course(times, ramp, 10e-6, counts=(0, 40))
    assert course[0] == pytest.approx(0.49, abs=1e-6)
    assert course[40] == pytest.approx(0.48, abs=1e-6)
    with pytest.raises(MeasureError):
        ramp_course(times, ramp, 95e-6, counts=(0, 40))


def test_single_crossings_one_a_column():
    sweep = np.linspace(0.0, 1.0, 101)
    table = {"a": 1.0 - sweep, "b": 1.4 - sweep}
    points = single_crossings(sweep, table, ["a", "b"], 0.5, "fall", "copy")
    assert points == pytest.approx([0.5, 0.9])
    table["b"] = 0.5 + 0.4 * np.cos(4 * np.pi * sweep)
    with pytest.raises(MeasureError):
        single_crossings(sweep, table, ["a", "b"], 0.5, "fall", "copy")
