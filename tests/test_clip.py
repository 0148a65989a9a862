import numpy as np
import pytest

import clip
from column_model import COUNT_S, ColumnModel, Delay, Kick, ModelError, Ramp, Transfer
from measure import MeasureError

START_V = 0.48
SLOPE_V_PER_S = 1.5e-3 / COUNT_S
TIME = np.arange(0, 256 * COUNT_S, COUNT_S / 10)
HALF = 0.4


def model(dark_pd=0.44, delay_s=500e-9):
    """Switching level 0.45 V at pd 0.44 V, falling 1.2 V a volt of pd."""
    pd = np.array([0.40, 0.50, 0.60, 0.70])
    return ColumnModel(ramp=Ramp(TIME, START_V - SLOPE_V_PER_S * TIME),
                       transfer=Transfer(pd, 0.45 - 1.2 * (pd - 0.44)),
                       delay=Delay(np.array([0.0, 255.0]), np.array([delay_s, delay_s])),
                       dark_pd_v=dark_pd, switching_sigma_v=5e-3, noise_v=0.2e-3, pd_farads=40e-15,
                       temperature_c=27.0, kick=Kick(np.array([0.0, 255.0]), np.zeros(2)),
                       dark_start_v=dark_pd - 0.01)


def test_nominal_margins_of_a_straight_column():
    nominal = clip.nominal_margins(model())
    assert nominal["dark"] == pytest.approx(0.03)
    # an edge 2 counts after its crossing reads 255 from a crossing at count 253
    assert nominal["clip_count"] == pytest.approx(253)
    clip_level = START_V - 1.5e-3 * 253
    assert nominal["clip_span"] == pytest.approx(1.5e-3 * 253)
    assert nominal["top"] == pytest.approx(0.45 - 0.24 - clip_level)


def test_darker_dark_level_narrows_the_dark_margin_and_widens_the_top():
    darker = clip.nominal_margins(model(dark_pd=0.42))
    assert darker["dark"] == pytest.approx(0.006)
    assert darker["top"] == pytest.approx(clip.nominal_margins(model())["top"] + 0.024)


def test_nominal_margins_fail_when_the_delay_eats_the_ramp():
    with pytest.raises(ModelError):
        clip.nominal_margins(model(delay_s=300 * COUNT_S))


def test_normal_tail_of_known_points():
    assert clip.normal_tail(0.0, 1e-3) == pytest.approx(0.5)
    assert clip.normal_tail(10e-3, 10e-3) == pytest.approx(0.158655, abs=1e-6)
    assert clip.normal_tail(-10e-3, 10e-3) == pytest.approx(0.841345, abs=1e-6)
    assert clip.normal_tail(30e-3, 10e-3) == pytest.approx(1.349898e-3, rel=1e-5)


def test_normal_tail_needs_a_spread():
    for sigma in (0.0, -1e-3, float("nan")):
        with pytest.raises(MeasureError):
            clip.normal_tail(10e-3, sigma)


def samples(count=30, seed=1):
    generator = np.random.default_rng(seed)
    return {"dark": generator.normal(0, 1, count), "full": generator.normal(0, 1, count),
            "x": 0.48 + generator.normal(0, 1, count), "vrst": 0.45 + generator.normal(0, 1, count),
            "sink": 20e-9 * np.ones(count)}


def scaled(found, **sigmas):
    """Sample set with each named figure's spread set exactly to its sigma."""
    result = dict(found)
    for key, sigma in sigmas.items():
        values = found[key] - np.mean(found[key])
        result[key] = np.mean(found[key]) + sigma * values / np.std(values, ddof=1)
    return result


NOMINAL = {"dark": 0.02, "top": 0.1, "clip_span": 0.38, "clip_count": 253}


def test_figures_of_known_spreads():
    found = scaled(samples(), dark=10e-3, full=20e-3, x=3e-3, vrst=5e-3)
    figures = clip.clip_figures(NOMINAL, found)
    assert figures["clip_samples"] == 30
    assert figures["dark_margin_mean_mv"] == pytest.approx(20)
    assert figures["dark_margin_sigma_mv"] == pytest.approx(10)
    assert figures["top_margin_mean_mv"] == pytest.approx(100)
    assert figures["top_margin_sigma_mv"] == pytest.approx(20)
    assert figures["x_sigma_mv"] == pytest.approx(3)
    assert figures["vrst_sigma_mv"] == pytest.approx(5)
    assert figures["ramp_span_sigma_mv"] == pytest.approx(0)
    # 2 and 5 sigma tails of 16384 pixels
    assert figures["expected_dark_zeros"] == pytest.approx(16384 * 0.0227501, rel=1e-5)
    assert figures["expected_full_clips"] == pytest.approx(16384 * 2.866516e-7, rel=1e-5)


def test_stronger_sink_widens_the_top_margin_alone():
    found = scaled(samples(), dark=10e-3)
    spread = np.linspace(-1, 1, 30) / np.std(np.linspace(-1, 1, 30), ddof=1)
    # 5 % of sink current on a 380 mV span is 19 mV, here in step with a full-scale
    # switching level 19 mV higher, so the two add up and a swapped sign cancels them
    found["sink"] = 20e-9 * (1 + 0.05 * spread)
    found["full"] = 19e-3 * spread
    figures = clip.clip_figures(NOMINAL, found)
    assert figures["ramp_span_sigma_mv"] == pytest.approx(19)
    assert figures["top_margin_sigma_mv"] == pytest.approx(38)
    assert figures["dark_margin_sigma_mv"] == pytest.approx(10)


def test_negative_mean_clips_more_than_half():
    found = scaled(samples(), dark=10e-3, full=20e-3)
    figures = clip.clip_figures({**NOMINAL, "dark": -0.01}, found)
    assert figures["expected_dark_zeros"] == pytest.approx(16384 * 0.841345, rel=1e-5)


def test_too_few_samples_fail():
    with pytest.raises(MeasureError):
        clip.clip_figures(NOMINAL, scaled(samples(count=29), dark=10e-3, full=20e-3))


def sweep_table(dark_steps, full_steps, points=201):
    """cmp of each sample falling from 0.8 V to 0 over 10 mV about its own step."""
    step = np.linspace(-0.08, 0.08, points)
    table = {"time": np.linspace(0, 1e-3, points), "v(step)": step}
    for kind, steps in (("dark", dark_steps), ("full", full_steps)):
        for sample, point in enumerate(steps):
            table[f"v(xpixel{kind}{sample}.cmp)"] = 0.8 * np.clip(0.5 - (step - point) / 0.01, 0, 1)
    for sample in range(len(dark_steps)):
        table[f"v(held{sample})"] = np.full(points, 0.48 + 1e-3 * sample)
        table[f"v(vrst{sample})"] = np.full(points, 0.45)
        table[clip.SINK.format(sample)] = np.full(points, 20e-9)
    return table


def test_switching_steps_of_known_samples():
    dark = np.linspace(-0.03, 0.04, 30)
    full = np.linspace(0.05, -0.02, 30)
    found = clip.read_samples(sweep_table(dark, full), HALF)
    assert found["dark"] == pytest.approx(dark, abs=1e-9)
    assert found["full"] == pytest.approx(full, abs=1e-9)
    assert found["x"][7] == pytest.approx(0.487)
    assert found["sink"] == pytest.approx(np.full(30, 20e-9))


def test_sample_outside_the_sweep_or_garbled_fails():
    dark = np.linspace(-0.03, 0.04, 30)
    table = sweep_table(np.append(dark[:-1], 0.2), dark)
    with pytest.raises(MeasureError):
        clip.read_samples(table, HALF)
    table = sweep_table(dark, dark)
    del table["v(vrst4)"]
    with pytest.raises(MeasureError):
        clip.read_samples(table, HALF)
    table = sweep_table(dark, dark)
    table[clip.SINK.format(3)] = np.zeros(201)
    with pytest.raises(MeasureError):
        clip.read_samples(table, HALF)
    table = sweep_table(dark, dark)
    table["v(step)"] = table["v(step)"][::-1]
    with pytest.raises(MeasureError):
        clip.read_samples(table, HALF)
    with pytest.raises(MeasureError):
        clip.read_samples(sweep_table(dark, dark), HALF, samples=20)


def test_drawn_units_scale_the_draw_of_unit_copies_alone():
    text = "\n".join([
        "XNS nramp nramp vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 m=10 ad=0.29 as=0.29",
        "X0 vdc bp vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 w=1 l=1 m=140",
        "XM4 cmp pd vsc vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2",
        "XONE a b c d sky130_fd_pr__nfet_01v8_lvt w=1 l=1 m=1",
        "XSET a b c d sky130_fd_pr__pfet_01v8 w=1 l=1 m=4 mult=2",
        "XPD pd vdd sky130_fd_pr__diode_pd2nw_05v5 area=42.25 perim=26 m=112",
        "CBL bl vss 228f m=2"])
    lines = clip.drawn_units(text).splitlines()
    assert lines[0].endswith("m=10 ad=0.29 as=0.29 mult=10")
    assert lines[1].endswith("m=140 mult=140")
    assert lines[2:] == text.splitlines()[2:]

