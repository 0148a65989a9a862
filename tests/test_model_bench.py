import re

import numpy as np
import pytest

import model_bench
from column_model import COUNT_S, LEADS, ModelError, Ramp, Transfer
from measure import MeasureError

VDDL = 1.8
HOLD = 8 * COUNT_S
SLOT = 264 * COUNT_S
START_V = 0.44
SLOPE_V_PER_S = 1.5e-3 / COUNT_S
STEPS_MV = (-20, 0, 20, 40)


def transfer_log(trips=(0.42, 0.40, 0.376, 0.352), noise="0.19", extra=""):
    lines = ["x_v = 0.44", "vrst_v = 0.45", f"noise_mv = {noise}"]
    lines += [f"trip{index} = {trip}" for index, trip in enumerate(trips)]
    return "\n".join(lines) + "\n" + extra


def test_transfer_log_is_read_in_step_order():
    found, trips = model_bench.read_transfer(transfer_log(), STEPS_MV)
    assert list(trips) == [0.42, 0.40, 0.376, 0.352]
    assert found["vrst_v"] == 0.45
    assert found["noise_mv"] == 0.19


def test_missing_or_garbled_transfer_fails():
    with pytest.raises(MeasureError):
        model_bench.read_transfer(transfer_log(trips=(0.42, 0.40, 0.376)), STEPS_MV)
    with pytest.raises(MeasureError):
        model_bench.read_transfer(transfer_log().replace("trip2 = 0.376", "trip2 = "), STEPS_MV)
    with pytest.raises(MeasureError):
        model_bench.read_transfer(transfer_log(noise="0"), STEPS_MV)
    with pytest.raises(MeasureError):
        model_bench.read_transfer(transfer_log().replace("noise_mv", "noise"), STEPS_MV)


def spread(points, pd=np.arange(0.50, 0.5601, 0.0025)):
    """cmp of each copy falling from 0.8 to 0 V over 10 mV about its own point."""
    table = {"time": pd, "v(pd)": pd}
    for copy, point in enumerate(points):
        table[f"v(xpixel{copy}.cmp)"] = 0.8 * np.clip(0.5 - (pd - point) / 0.01, 0, 1)
    return table


def test_switching_points_of_known_copies():
    points = [0.521, 0.53, 0.5437]
    found = model_bench.switching_points(spread(points), 0.4, len(points))
    assert found == pytest.approx(points, abs=1e-6)


def test_copy_that_never_switches_or_switches_twice_fails():
    table = spread([0.52, 0.61])
    with pytest.raises(MeasureError):
        model_bench.switching_points(table, 0.4, 2)
    table = spread([0.52, 0.53])
    table["v(xpixel1.cmp)"] = 0.8 * (np.cos(200 * np.pi * table["v(pd)"]) > 0)
    with pytest.raises(MeasureError):
        model_bench.switching_points(table, 0.4, 2)


def ramp_table(starts=(HOLD, SLOT + HOLD), hit_at=None):
    time = np.arange(0, 2 * SLOT + 0.3e-6, 10e-9)
    held = np.zeros_like(time, dtype=bool)
    for start in starts:
        held |= (time >= start - HOLD) & (time < start)
    ramp = np.full_like(time, START_V)
    for start in starts:
        running = (time >= start) & (time < start - HOLD + SLOT)
        ramp[running] = START_V - SLOPE_V_PER_S * (time[running] - start)
    hit = np.zeros_like(time) if hit_at is None else np.where(time > hit_at, VDDL, 0.0)
    return {"time": time, "v(ramp_rst)": np.where(held, VDDL, 0.0), "v(ramp)": ramp, "v(hit)": hit}


def test_ramp_record_is_the_second_ramp():
    ramp, edge = model_bench.ramp_record(ramp_table(), VDDL)
    assert not edge
    assert ramp.time_s[0] == 0
    assert ramp.time_s[-1] == pytest.approx(255.9 * COUNT_S)
    assert ramp.slope_v_per_s == pytest.approx(SLOPE_V_PER_S, rel=1e-3)
    assert ramp.start_v == pytest.approx(START_V, abs=1e-4)


def test_ramp_record_starts_at_the_select_step():
    table = ramp_table()
    start = SLOT + HOLD
    step = (table["time"] >= start + 20e-9) & (table["time"] < 2 * SLOT)
    table["v(ramp)"] = np.where(step, table["v(ramp)"] + 3e-3, table["v(ramp)"])
    ramp, _ = model_bench.ramp_record(table, VDDL)
    assert ramp.start_v == pytest.approx(START_V + 3e-3 - SLOPE_V_PER_S * 20e-9, abs=2e-4)
    assert np.all(np.diff(ramp.level_v) <= 0)


def test_ramp_record_reports_an_edge_of_its_load_pixel():
    assert model_bench.ramp_record(ramp_table(hit_at=SLOT + HOLD + 30e-6), VDDL)[1]
    assert not model_bench.ramp_record(ramp_table(hit_at=SLOT - 10e-6), VDDL)[1]


def test_ramp_record_fails_without_two_starts():
    with pytest.raises(MeasureError):
        model_bench.ramp_record(ramp_table(starts=(HOLD,)), VDDL)


def straight_ramp():
    time = np.arange(0, 256 * COUNT_S + 1e-9, COUNT_S / 10)
    return Ramp(time, START_V - SLOPE_V_PER_S * time)


def transfer():
    pd = np.array([0.40, 0.50, 0.60, 0.70, 0.80])
    return Transfer(pd, 0.45 - 1.2 * (pd - 0.40))


def test_delay_plan_runs_a_warm_up_row_first_one_row_a_slot():
    slots = model_bench.delay_plan(swings=(0.0, 0.1, 0.3))
    assert [slot["row"] for slot in slots] == [3, 0, 1, 2]
    assert slots[0]["current"] == 0 and slots[1]["current"] == 0 and slots[1]["late"] == 0
    assert slots[0]["reset"] == pytest.approx(COUNT_S)
    for slot in slots:
        assert slot["end"] - slot["begin"] == pytest.approx(SLOT)
        assert (slot["end"] - slot["start"]) / COUNT_S == pytest.approx(256)
    for first, second in zip(slots, slots[1:]):
        assert second["begin"] == first["end"]
        # reset from count 1 to count 7 of the slot before
        assert second["reset"] == pytest.approx(first["begin"] + COUNT_S)
        assert second["light"] == pytest.approx(first["begin"] + 7 * COUNT_S + 1e-6)


def test_delay_plan_lights_each_row_through_its_conversion():
    slots = model_bench.delay_plan(swings=(0.0, 0.1, 0.2))
    for slot, swing in zip(slots[1:], (0.0, 0.1, 0.2)):
        early = slot["current"] * (slot["start"] - slot["light"])
        assert early / model_bench.PD_FARADS_GUESS == pytest.approx(swing)
        assert slot["late"] * model_bench.LEAD * SLOT / model_bench.PD_FARADS_GUESS == pytest.approx(swing)
    assert slots[3]["late"] == pytest.approx(2 * slots[2]["late"])


def lit_table(rate, start_pd=0.55, edge=None, kick=0.0):
    time = np.arange(0, 60e-6, 10e-9)
    pd = start_pd + rate * time
    if edge is not None:
        pd = np.where(time > edge, pd + kick, pd)
    return time, START_V - SLOPE_V_PER_S * time, pd


def test_lit_crossing_meets_the_moving_level():
    time, ramp, pd = lit_table(200.0)
    when, level = model_bench.lit_crossing(time, ramp, pd, transfer(), 0.0, time[-1])
    expected = 0.17 / (SLOPE_V_PER_S - 240.0)
    assert when == pytest.approx(expected, abs=1e-9)
    assert level == pytest.approx(0.55 + 200.0 * expected, abs=1e-6)
    # a still photodiode crosses earlier, at 113.3 counts
    time, ramp, pd = lit_table(0.0)
    when, level = model_bench.lit_crossing(time, ramp, pd, transfer(), 0.0, time[-1])
    assert when / COUNT_S == pytest.approx(113.33, abs=0.01) and level == pytest.approx(0.55)


def test_lit_crossing_holds_pd_after_the_edge():
    # an edge at 20 us kicks pd by 50 mV; held at the edge, the crossing stays where the light puts it
    time, ramp, pd = lit_table(200.0, edge=20e-6, kick=0.05)
    when, level = model_bench.lit_crossing(time, ramp, pd, transfer(), 0.0, time[-1], edge=20e-6)
    assert level == pytest.approx(0.55 + 200.0 * 20e-6, abs=1e-5)
    assert when == pytest.approx((0.17 + 1.2 * 200.0 * 20e-6) / SLOPE_V_PER_S, abs=1e-8)


def test_lit_crossing_none_or_out_of_the_transfer():
    time, ramp, pd = lit_table(0.0, start_pd=0.75)
    assert model_bench.lit_crossing(time, ramp, pd, transfer(), 0.0, time[-1]) is None
    time, ramp, pd = lit_table(2000.0, start_pd=0.75)
    with pytest.raises(MeasureError):
        model_bench.lit_crossing(time, ramp, pd, transfer(), 0.0, time[-1])
    with pytest.raises(MeasureError):
        model_bench.lit_crossing(time, ramp, pd, transfer(), 70e-6, 80e-6)


def delay_table(slots, pd_levels, hits):
    """Delay runs on the bench ramp with known photodiode levels and edges."""
    stop = slots[-1]["end"] + 0.2e-6
    time = np.arange(0, stop, 5e-9)
    held = np.zeros_like(time, dtype=bool)
    ramp = np.full_like(time, START_V)
    hit = np.zeros_like(time)
    for slot, when in zip(slots, hits):
        held |= (time >= slot["begin"]) & (time < slot["start"])
        running = (time >= slot["start"]) & (time < slot["end"])
        ramp[running] = START_V - SLOPE_V_PER_S * (time[running] - slot["start"])
        if when is not None:
            hit[(time >= slot["start"] + when) & (time < slot["end"])] = VDDL
    table = {"time": time, "v(ramp_rst)": np.where(held, VDDL, 0.0), "v(ramp)": ramp, "v(hit)": hit}
    for slot, level in zip(slots, pd_levels):
        table[f"v(pd{slot['row']})"] = np.full_like(time, level)
    return table


def test_delay_from_the_crossing_of_the_transfer_level():
    slots = model_bench.delay_plan(swings=(0.0, 0.1))
    pd_levels = [0.45, 0.45, 0.55]
    # switching levels 0.39 and 0.27 V, crossed 33.3 and 113.3 counts after the start
    hits = [40 * COUNT_S, 35.3333 * COUNT_S, 123.3333 * COUNT_S]
    records = model_bench.delay_records(delay_table(slots, pd_levels, hits), VDDL, transfer(), slots)
    assert [record["pd"] for record in records] == pytest.approx([0.45, 0.55])
    assert [record["delay"] for record in records] == pytest.approx([2 * COUNT_S, 10 * COUNT_S], abs=10e-9)


def test_edge_ahead_of_the_crossing_gives_a_negative_delay():
    slots = model_bench.delay_plan(swings=(0.0, 0.1))
    hits = [40 * COUNT_S, 31.3333 * COUNT_S, 123.3333 * COUNT_S]
    records = model_bench.delay_records(delay_table(slots, [0.45, 0.45, 0.55], hits), VDDL,
                                        transfer(), slots)
    assert records[0]["delay"] == pytest.approx(-2 * COUNT_S, abs=10e-9)


def test_delay_run_without_an_edge_or_with_an_early_one_fails():
    slots = model_bench.delay_plan(swings=(0.0, 0.1))
    table = delay_table(slots, [0.45, 0.45, 0.55], [40 * COUNT_S, None, 123 * COUNT_S])
    with pytest.raises(MeasureError):
        model_bench.delay_records(table, VDDL, transfer(), slots)
    table = delay_table(slots, [0.45, 0.45, 0.55], [40 * COUNT_S, 36 * COUNT_S, 123 * COUNT_S])
    table["v(hit)"][np.searchsorted(table["time"], slots[2]["start"]) - 3:] = VDDL
    with pytest.raises(MeasureError):
        model_bench.delay_records(table, VDDL, transfer(), slots)


def test_photodiode_capacitance_from_charge_and_rise():
    slots = model_bench.delay_plan(swings=(0.0, 0.1, 0.2))
    farads = 45e-15
    dark_rate = 50.0
    time = np.arange(0, slots[-1]["end"], 10e-9)
    table = {"time": time}
    for slot in slots:
        # every photodiode drifts with the dark signal, and a lit one rises with its light
        lit = np.clip(time - slot["light"], 0, slot["start"] - slot["light"])
        table[f"v(pd{slot['row']})"] = 0.43 + dark_rate * time + slot["current"] * lit / farads
    assert model_bench.pd_farads(table, slots) == pytest.approx(farads, rel=1e-3)
    table["v(pd2)"] = np.full_like(time, 0.40)
    with pytest.raises(MeasureError):
        model_bench.pd_farads(table, slots)


def test_steps_make_two_nanosecond_edges():
    assert model_bench.steps(0.0, [(1e-6, 1.0), (3e-6, 0.0)]) == [
        (0.0, 0.0), (1e-6, 0.0), (1e-6 + 2e-9, 1.0), (3e-6, 1.0), (3e-6 + 2e-9, 0.0)]


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDDL"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main() == 1
    assert "model_bench:" in capsys.readouterr().err


def test_crossing_pds_follow_the_light():
    time, ramp, pd = lit_table(200.0)
    table = {"time": time, "v(ramp)": ramp, "v(pd0)": pd, "v(pd1)": pd + 0.3}
    crossing = 0.17 / (SLOPE_V_PER_S - 240.0)
    conversions = [{"row": "mid", "start": 0.0, "hit": crossing + 0.3e-6, "high_at_start": False,
                    "pd": 0.55, "pd_cross": 0.0},
                   {"row": "over", "start": 0.0, "hit": None, "high_at_start": False,
                    "pd": 0.85, "pd_cross": 0.86}]
    found = model_bench.crossing_pds(table, transfer(), conversions)
    assert found[0]["pd_cross"] == pytest.approx(0.55 + 200.0 * crossing, abs=1e-6)
    assert found[1]["pd_cross"] == 0.86
    assert conversions[0]["pd_cross"] == 0.0


class StraightModel:
    """Edge time c = 2 * (pd - 0.4 V) in mV at the ramp start and a count for
    each 10 uV a count of light, past the ramp end above 0.55 V."""

    pd_farads = 37e-15

    def fraction(self, pd, rate=0.0):
        return None if pd > 0.55 else 2000 * (pd - 0.4) + rate / 10e-6


def test_compare_takes_full_scale_for_a_conversion_without_an_edge():
    conversions = [
        {"row": "dark", "pd": 0.4101, "pd_cross": 0.4201, "code": 21, "start": 0.0, "hit": 21.5 * COUNT_S,
         "high_at_start": False},
        {"row": "full", "pd": 0.60, "pd_cross": 0.61, "code": 255, "start": 0.0, "hit": None,
         "high_at_start": False},
    ]
    rows = model_bench.compare(StraightModel(), conversions)
    assert rows[0]["model_code"] == 20 and rows[0]["fraction"] == pytest.approx(21.5)
    assert rows[0]["pd"] == 0.4101 and rows[0]["pd_cross"] == 0.4201
    assert rows[0]["model_fraction"] == pytest.approx(20.2)
    assert rows[1]["fraction"] == 255 and rows[1]["model_fraction"] == 255
    assert rows[1]["model_code"] == 255


def test_bench_rate_is_the_swing_over_the_lead_on_the_node():
    # 37 fF nominal: 200 mV over 16 slots of 264 counts
    assert model_bench.bench_rate(0.2, 37e-15) == pytest.approx(0.2 / (16 * 264), rel=1e-9)
    assert model_bench.bench_rate(0.1, 40e-15) == pytest.approx(0.1 / (16 * 264) * 37 / 40, rel=1e-9)
    assert model_bench.bench_rate(0.0, 37e-15) == 0


def test_compare_feeds_pd_at_the_ramp_start_and_the_bench_light():
    conversions = [{"row": "mid", "pd": 0.45, "pd_cross": 0.47, "code": 104, "start": 0.0,
                    "hit": 104.5 * COUNT_S, "high_at_start": False}]
    row = model_bench.compare(StraightModel(), conversions)[0]
    rate = 0.1 / (16 * 264)
    assert row["rate"] == pytest.approx(rate)
    assert row["model_fraction"] == pytest.approx(100 + rate / 10e-6)
    assert row["model_code"] == 102


def test_compare_with_the_column_model_and_its_kick():
    """n = (0.04 + 1.2 (pd - 0.40) + 1.2 k) / (1.5 mV - 1.2 r) on the straight
    column, with 3 mV of kick and the full row's light on a 40 fF node."""
    from test_column_model import model
    from column_model import Kick

    column = model(kick=Kick(np.array([0.0, 255.0]), np.full(2, 3e-3)))
    conversions = [{"row": "full", "pd": 0.60, "pd_cross": 0.615, "code": 202, "start": 0.0,
                    "hit": 202.5 * COUNT_S, "high_at_start": False}]
    row = model_bench.compare(column, conversions)[0]
    rate = 0.2 / (16 * 264) * 37 / 40
    expected = (0.04 + 1.2 * 0.2 + 1.2 * 3e-3) / (1.5e-3 - 1.2 * rate) + 2
    assert row["model_fraction"] == pytest.approx(expected, abs=1e-3)
    assert row["model_code"] == int(expected)
    # the crossing's pd already holds the light and the kick
    assert column.fraction(0.615) > expected + 2


def test_compare_needs_a_planned_swing_for_each_row():
    conversions = [{"row": "over", "pd": 0.85, "pd_cross": 0.86, "code": 255, "start": 0.0,
                    "hit": None, "high_at_start": False}]
    with pytest.raises(MeasureError):
        model_bench.compare(StraightModel(), conversions)


def column_rows_statements():
    """The column bench's rows as SPICE statements, continuation lines joined."""
    statements = []
    for line in (model_bench.ROOT / "benches" / "column_rows.inc").read_text().splitlines():
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            statements.append(line.strip())
    return statements


def test_compared_rows_follow_the_column_bench():
    statements = column_rows_statements()
    params = dict(pair for statement in statements if statement.lower().startswith(".param")
                  for pair in re.findall(r"(\w+)=(\{[^}]*\}|\S+)", statement))
    assert params["lead"] == str(model_bench.COLUMN_LEAD)
    assert params["cpd"] == f"{1e15 * model_bench.COLUMN_PD_FARADS:g}f"
    assert params["slot"] == f"{{{round(model_bench.SLOT_S / COUNT_S)}*count}}"
    for index, (name, swing) in enumerate(model_bench.COLUMN_ROWS):
        sources = [statement for statement in statements
                   if re.match(rf"iph\w*\s+vss\s+pd{index}\s", statement)]
        if swing == 0:
            assert not sources, f"the {name} row is lit"
            continue
        assert len(sources) == 1, f"no single light on the {name} row"
        assert params[f"rate{index}"] == f"{{cpd*{swing:g}/(lead*slot)}}"
        assert f"{{rate{index}}}" in sources[0]
    assert model_bench.COMPARED_ROWS == ("dark", "mid", "full")


def test_delay_swings_sample_the_kick_and_miss_the_compared_rows():
    swings = np.array(model_bench.DELAY_SWINGS_V)
    assert swings[0] == 0 and np.all(np.diff(swings) > 0)
    early = swings[swings <= 0.06 + 1e-9]
    assert early[-1] == pytest.approx(0.06) and np.max(np.diff(early)) <= 0.02 + 1e-9
    for _, swing in model_bench.COLUMN_ROWS[1:]:
        assert np.min(np.abs(swings - swing)) > 1e-3


def test_delay_runs_fit_the_column_row_lines():
    text = (model_bench.ROOT / "spice" / "column.spice").read_text()
    header = re.search(r"^\.subckt\s+column\b.*?(?=^[^+])", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    assert header is not None
    lines = len(re.findall(r"\bsel\d+\b", header.group(0)))
    assert lines == model_bench.COLUMN_ROW_LINES
    slots = model_bench.delay_plan()
    assert [slot["row"] for slot in slots] == [7, 0, 1, 2, 3, 4, 5, 6]
    assert len(slots) <= lines
    body = model_bench.column_lines([f"sel{row}" for row in range(len(slots))], [], [])
    assert "+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 " + " ".join(["idle"] * 8) in body
    with pytest.raises(MeasureError):
        model_bench.column_lines([f"sel{row}" for row in range(lines + 1)], [], [])


def test_delay_figures_are_named_by_swing():
    from test_column_model import model

    column = model(pd_farads=37e-15)
    records = [{"pd": 0.42 + swing, "pd_start": 0.415 + swing, "start": 0.0, "cross": 20e-6,
                "late": 0.0, "delay": (300 + 1000 * swing) * 1e-9}
               for swing in model_bench.DELAY_SWINGS_V]
    result = model_bench.delay_figures(column, records)
    assert sorted(name for name in result if name.startswith("kick_")) == sorted(
        f"kick_{mv}mv_mv" for mv in (0, 20, 40, 60, 120, 180, 240))
    assert result["delay_20mv_ns"] == pytest.approx(320)
    assert result["kick_40mv_mv"] == pytest.approx(5)
    assert result["delay_40mv_count"] == pytest.approx((0.064 + 1.2 * 0.04) / 1.5e-3)
    with pytest.raises(MeasureError):
        model_bench.delay_figures(column, records[:-1])


def test_swing_file_of_a_bowed_ramp(tmp_path):
    from test_column_model import model, straight_ramp, TIME

    bow = -2e-3 * np.sin(np.pi * TIME / TIME[-1])
    path = tmp_path / "swing.csv"
    model_bench.write_swing(path, model(ramp=straight_ramp(bow)))
    data = np.genfromtxt(path, delimiter=",", names=True)
    assert data.dtype.names == ("swing_mv", "code", "endpoint_error_lsb")
    assert data["swing_mv"][0] == 0 and data["swing_mv"][-1] == pytest.approx(200)
    assert data["endpoint_error_lsb"][0] == pytest.approx(0, abs=1e-9)
    assert data["endpoint_error_lsb"][-1] == pytest.approx(0, abs=1e-9)
    # a ramp that sags below its line crosses early, so the codes sit below the end-point line
    assert np.min(data["endpoint_error_lsb"]) < -0.5
    assert np.max(data["endpoint_error_lsb"]) < 1e-6


def test_lead_drive_wires_ahead_to_the_lead():
    text = (model_bench.ROOT / "benches" / "logic_drive.inc").read_text()
    one = model_bench.lead_drive(text, 1)
    assert ".subckt logic_drive_lead " in one and "$ROOT" not in one
    assert "[reset_b sleep_b hit_b vss vss vss vss vss vss vddl]" in one
    assert str(model_bench.ROOT / "build" / "cosim" / "column_logic.so") in one
    # 100 = 1100100, da6 first
    assert "[reset_b sleep_b hit_b vddl vddl vss vss vddl vss vss]" in model_bench.lead_drive(text, 100)


def test_lead_drive_needs_its_bridge_and_a_lead_in_range():
    text = (model_bench.ROOT / "benches" / "logic_drive.inc").read_text()
    with pytest.raises(MeasureError):
        model_bench.lead_drive(text.replace("hit_b vss", "hit_b gnd"), 12)
    with pytest.raises(MeasureError):
        model_bench.lead_drive(text.replace(".subckt logic_drive", ".subckt drive"), 12)
    for lead in (0, 128):
        with pytest.raises(ModelError):
            model_bench.lead_drive(text, lead)


FIRST = 7.5e-6


def light_table(lead, codes=(201, 18, 110), pd_starts=(0.63, 0.43, 0.53), fault=None):
    """Row lines, strobes and photodiodes of the logic's light run on a 10 ns grid."""
    rows = len(codes)

    def slot(index):
        return FIRST + index * SLOT

    stop = slot(lead + rows) + 8 * COUNT_S
    time = np.arange(0, stop, 10e-9)
    table = {"time": time}
    phase = (time - FIRST) % SLOT
    running = time >= FIRST
    table["v(ramp_rst)"] = np.where(running & (phase >= HOLD), 0.0, VDDL)
    table["v(hit)"] = np.zeros_like(time)

    def high(begin, end):
        return np.where((time >= begin) & (time < end), VDDL, 0.0)

    for row in range(model_bench.WIRED_ROWS):
        table[f"v(rst{row})"] = high(slot(row) + COUNT_S, slot(row) + 7 * COUNT_S)
        table[f"v(sel{row})"] = high(slot(lead + row) + HOLD, slot(lead + row + 1))
        table[f"v(rwl{row})"] = high(slot(lead + row) + HOLD, slot(lead + row + 1))
    table["v(others)"] = np.where(time >= slot(6) + COUNT_S, VDDL, 0.0)
    table["v(valid)"] = np.zeros_like(time)
    bits = np.zeros((8, time.size))
    for index, code in enumerate(codes):
        strobe = slot(lead + index) + HOLD + (code + 3) * COUNT_S
        table["v(valid)"] += high(strobe, strobe + COUNT_S)
        for bit in range(8):
            bits[bit][time >= strobe] = VDDL * (code >> bit & 1)
    for bit in range(8):
        table[f"v(code{bit})"] = bits[bit]
    for row, level in enumerate(pd_starts):
        table[f"v(pd{row})"] = np.full_like(time, level)
    if fault:
        fault(table, slot)
    return table


def test_light_records_read_the_strobed_codes_in_row_order():
    records = model_bench.light_records(light_table(4), VDDL, 4)
    assert [record["row"] for record in records] == ["full", "dark", "mid"]
    assert [record["code"] for record in records] == [201, 18, 110]
    assert [record["pd"] for record in records] == pytest.approx([0.63, 0.43, 0.53])
    assert records[0]["start"] == pytest.approx(FIRST + 4 * SLOT + HOLD, abs=20e-9)


def test_light_records_with_others_outside_the_record():
    # at lead 2 the record ends before slot 6, so others must stay low
    assert len(model_bench.light_records(light_table(2), VDDL, 2)) == 3


def wrong_line(name, begin_slot, end_slot=None):
    def fault(table, slot):
        time = table["time"]
        end = slot(begin_slot + 1 if end_slot is None else end_slot)
        table[name] = np.where((time >= slot(begin_slot)) & (time < end), VDDL, table[name])
    return fault


def test_light_records_catch_a_line_off_the_sequence():
    for fault in (wrong_line("v(sel1)", 4),                # row 1 selected with row 0
                  wrong_line("v(sel0)", 4),                # row 0 selected in its hold
                  wrong_line("v(rwl2)", 2),                # a word line in the warm-up
                  wrong_line("v(rst4)", 5),                # reset in the wrong slot
                  wrong_line("v(others)", 3, 4)):          # a row above 5 before slot 6
        with pytest.raises(MeasureError):
            model_bench.light_records(light_table(4, fault=fault), VDDL, 4)

    def no_select(table, slot):
        table["v(sel2)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        model_bench.light_records(light_table(4, fault=no_select), VDDL, 4)


def test_light_records_need_every_strobe_and_ramp():
    def lost_strobe(table, slot):
        table["v(valid)"] = np.where(table["time"] > slot(6), 0.0, table["v(valid)"])
    with pytest.raises(MeasureError):
        model_bench.light_records(light_table(4, fault=lost_strobe), VDDL, 4)
    # read as if the lead were 5, the sequence is wrong
    with pytest.raises(MeasureError):
        model_bench.light_records(light_table(4), VDDL, 5)


class LightStub:
    """Model code of 1000 codes a volt of photodiode at the ramp start, plus the lead."""

    def __init__(self, dark_start_v=0.435):
        self.dark_start_v = dark_start_v

    def with_dark_start(self, level_v):
        return LightStub(level_v)

    def light_code(self, lead, light_v):
        return round(1000 * (self.dark_start_v + light_v)) + lead


def test_compare_light_feeds_the_run_dark_level_and_each_row_light():
    records = model_bench.light_records(light_table(4), VDDL, 4)
    rows = model_bench.compare_light(LightStub(), 4, records)
    assert [row["light"] for row in rows] == pytest.approx([0.2, 0.0, 0.1])
    assert [row["model_code"] for row in rows] == [634, 434, 534]
    assert [row["own_dark_code"] for row in rows] == [639, 439, 539]
    assert rows[0]["dark_shift"] == pytest.approx(-0.005)
    window = (12, 90)
    figures = model_bench.light_figures({lead: {"endpoint": 1.0, "full_code": 200} for lead in LEADS},
                                        window, 12, rows)
    # logic codes 201, 18, 110
    assert figures["light_error_lsb"] == 634 - 201
    assert figures["light_error_own_dark_lsb"] == 639 - 201
    assert figures["light_dark_shift_mv"] == pytest.approx(-5)
    assert figures["light_full_mv"] == pytest.approx(200)
    assert figures["light_logic_code_mid"] == 110 and figures["light_model_code_mid"] == 534
    assert figures["light_lead_min"] == 12 and figures["light_lead_max"] == 90
    assert figures["inl_light_127_lsb"] == 1.0


def test_light_figures_without_a_window_or_a_run():
    results = {lead: {"endpoint": 3.0 + lead / 100, "full_code": 200} for lead in LEADS}
    figures = model_bench.light_figures(results, (None, None), 1)
    assert np.isnan(figures["light_lead_min"]) and np.isnan(figures["light_lead_max"])
    assert "light_error_lsb" not in figures
    assert model_bench.run_lead(results, (None, None)) == 1
    assert model_bench.run_lead(results, (20, 60)) == 20


def test_compare_light_needs_a_lit_row_above_the_dark_one():
    records = model_bench.light_records(light_table(4, pd_starts=(0.63, 0.43, 0.42)), VDDL, 4)
    with pytest.raises(MeasureError):
        model_bench.compare_light(LightStub(), 4, records)


def test_kick_is_the_rise_to_the_crossing_less_the_late_light():
    # 20 us of 0.37 nA on 37 fF is 0.2 mV
    records = [{"pd": 0.4405, "pd_start": 0.4350, "start": 10e-6, "cross": 14e-6, "late": 0.0},
               {"pd": 0.6252, "pd_start": 0.6120, "start": 50e-6, "cross": 70e-6, "late": 0.37e-12}]
    rises = model_bench.kick_rises(records, 37e-15)
    assert rises == pytest.approx([5.5e-3, 13.2e-3 - 0.2e-3], abs=1e-9)


def test_top_point_lies_just_below_the_ramp_and_above_the_transfer():
    ramp = straight_ramp()
    level = model_bench.top_level(ramp)
    assert level == pytest.approx(0.44 - 1.5e-3 * 256 - 1e-3, abs=1e-6)
    # this transfer ends at 0.09 V, inside the ramp
    pd = np.array([0.40, 0.50, 0.60, 0.70])
    short = Transfer(pd, 0.45 - 1.2 * (pd - 0.40))
    topped = model_bench.with_top(short, 0.75, level)
    assert topped.pd_v[-1] == 0.75 and topped.switching_v[-1] == level
    assert topped.level_v(0.60) == short.level_v(0.60)
    with pytest.raises(MeasureError):
        model_bench.with_top(short, 0.70, level)
    with pytest.raises(ModelError):
        model_bench.with_top(short, 0.75, 0.2)


def test_top_point_read_from_the_run():
    assert model_bench.read_top("top_v = 0.7831\n") == pytest.approx(0.7831)
    assert model_bench.read_top("top_v = nan\n") is None
    with pytest.raises(MeasureError):
        model_bench.read_top("top = 0.7831\n")


def test_light_figures_of_a_column_without_a_transfer_against_light():
    figures = model_bench.light_figures(None, (None, None), None)
    assert all(np.isnan(figures[f"inl_light_{lead}_lsb"]) for lead in model_bench.LIGHT_LEADS)
    assert np.isnan(figures["light_lead_min"]) and "light_error_lsb" not in figures
