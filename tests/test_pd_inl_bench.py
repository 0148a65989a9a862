import numpy as np
import pytest

import pd_inl_bench
from measure import COUNT_S, MeasureError
from model_bench import HOLD_S, SLOT_S, WIRED_ROWS

VDDL = 1.8
FIRST = pd_inl_bench.FIRST_SLOT_S


def level_table(fraction=40.3, code=None, pd_start=0.47, kick=0.008, fault=None):
    """Row lines, ramp hold, edge, strobe and photodiode of one level's deck on a 10 ns grid."""
    code = int(np.floor(fraction)) if code is None else code

    def slot(index):
        return FIRST + index * SLOT_S

    start = slot(1) + HOLD_S
    strobe = start + (code + 3) * COUNT_S
    time = np.arange(0, strobe + 3 * COUNT_S, 10e-9)
    table = {"time": time}

    def high(begin, end):
        return np.where((time >= begin) & (time < end), VDDL, 0.0)

    phase = (time - FIRST) % SLOT_S
    table["v(ramp_rst)"] = np.where((time >= FIRST) & (phase >= HOLD_S), 0.0, VDDL)
    for row in range(WIRED_ROWS):
        table[f"v(rst{row})"] = high(slot(row) + COUNT_S, slot(row) + 7 * COUNT_S)
        table[f"v(sel{row})"] = high(slot(1 + row) + HOLD_S, slot(2 + row))
        table[f"v(rwl{row})"] = high(slot(1 + row) + HOLD_S, slot(2 + row))
    table["v(others)"] = np.zeros_like(time)
    hit = start + fraction * COUNT_S
    table["v(hit)"] = high(hit, time[-1] + 1)
    table["v(valid)"] = high(strobe, strobe + COUNT_S)
    for bit in range(8):
        table[f"v(code{bit})"] = np.where(time >= strobe, VDDL * (code >> bit & 1), 0.0)
    rise = np.clip((time - start) / (hit - start), 0, 1)
    table["v(pd0)"] = pd_start + kick * rise
    if fault:
        fault(table)
    return table


def records(pd_starts, fractions, kick=0.005):
    return [{"level_mv": 10 * index, "start": 0.0, "hit": 0.0, "fraction": fraction,
             "code": int(np.floor(fraction)), "pd_start": pd, "pd_edge": pd + kick}
            for index, (pd, fraction) in enumerate(zip(pd_starts, fractions))]


def test_level_record_reads_the_edge_code_and_photodiode():
    record = pd_inl_bench.level_record(level_table(), VDDL, 40)
    assert record["fraction"] == pytest.approx(40.3, abs=0.05)
    assert record["code"] == 40
    assert record["pd_start"] == pytest.approx(0.47, abs=1e-6)
    assert record["pd_edge"] - record["pd_start"] == pytest.approx(0.008, abs=1e-4)
    assert record["start"] == pytest.approx(pd_inl_bench.LIGHT_OFF_S, abs=20e-9)


def test_level_without_an_edge_fails():
    def no_edge(table):
        table["v(hit)"][:] = 0
    with pytest.raises(MeasureError, match="no edge"):
        pd_inl_bench.level_record(level_table(fault=no_edge), VDDL, 0)


def test_edge_before_the_ramp_start_fails():
    def early(table):
        table["v(hit)"][table["time"] > pd_inl_bench.LIGHT_OFF_S - 1e-6] = VDDL
    with pytest.raises(MeasureError, match="before the ramp start"):
        pd_inl_bench.level_record(level_table(fault=early), VDDL, 205)


def test_code_off_the_edge_time_fails():
    with pytest.raises(MeasureError, match="strobed code 41"):
        pd_inl_bench.level_record(level_table(fraction=40.3, code=41), VDDL, 40)


def test_missing_strobe_or_ramp_start_fails():
    def no_strobe(table):
        table["v(valid)"][:] = 0
    with pytest.raises(MeasureError):
        pd_inl_bench.level_record(level_table(fault=no_strobe), VDDL, 40)

    def held_ramp(table):
        table["v(ramp_rst)"][:] = VDDL
    with pytest.raises(MeasureError):
        pd_inl_bench.level_record(level_table(fault=held_ramp), VDDL, 40)


def test_sequence_off_the_light_window_fails():
    def late_reset(table):
        time = table["time"]
        table["v(rst0)"] = np.where((time >= FIRST + COUNT_S) & (time < FIRST + 7.5 * COUNT_S), VDDL, 0.0)
    with pytest.raises(MeasureError, match="reset away"):
        pd_inl_bench.level_record(level_table(fault=late_reset), VDDL, 40)

    def shifted(table):
        for name in list(table):
            if name != "time":
                table[name] = np.interp(table["time"] - 100e-9, table["time"], table[name])
    with pytest.raises(MeasureError, match="light"):
        pd_inl_bench.level_record(level_table(fault=shifted), VDDL, 40)


def test_straight_line_has_no_inl():
    pd = np.linspace(0.44, 0.64, 11)
    found = pd_inl_bench.inl(records(pd, 16 + 800 * (pd - 0.44)))
    assert found["endpoint"] == pytest.approx(0, abs=1e-9)
    assert found["bestfit"] == pytest.approx(0, abs=1e-9)
    assert found["swing_v"] == pytest.approx(0.2)


def test_bowed_levels_give_the_height_of_the_bow():
    # a middle level 2.4 LSB above the end-point line, and two thirds of that from the best fit
    found = pd_inl_bench.inl(records([0.44, 0.54, 0.64], [16.0, 98.4, 176.0]))
    assert found["endpoint"] == pytest.approx(2.4)
    assert found["bestfit"] == pytest.approx(1.6)
    assert list(found["errors"]) == pytest.approx([0, 2.4, 0])


def test_inl_needs_rising_photodiode_levels():
    with pytest.raises(MeasureError):
        pd_inl_bench.inl(records([0.44, 0.43, 0.64], [16.0, 20.0, 176.0]))
    with pytest.raises(MeasureError):
        pd_inl_bench.inl(records([0.44, 0.64], [16.0, 176.0]))


def test_figures_give_each_level_its_swing_code_and_kick():
    result = pd_inl_bench.figures(records([0.44, 0.54, 0.64], [16.5, 98.9, 176.5], kick=0.012))
    assert result["inl_lsb"] == pytest.approx(2.4)
    assert result["swing_mv"] == pytest.approx(200)
    assert result["level_10mv_swing_mv"] == pytest.approx(100)
    assert result["level_10mv_code"] == 98
    assert result["level_20mv_kick_mv"] == pytest.approx(12)
    assert result["level_0mv_error_lsb"] == pytest.approx(0)


def test_photocurrent_gives_the_swing_on_the_nominal_node():
    window = pd_inl_bench.LIGHT_OFF_S - pd_inl_bench.LIGHT_ON_S
    assert window == pytest.approx(265 * COUNT_S)
    assert pd_inl_bench.photocurrent(200) * window / 37e-15 == pytest.approx(0.2)


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDDL"):
        monkeypatch.delenv(name, raising=False)
    assert pd_inl_bench.main() == 1
    assert "not started by signoff" in capsys.readouterr().err
