import math

import numpy as np
import pytest

from column_model import (COUNT_S, ELECTRON_C, FULL_CODE, LEADS, ColumnModel, Delay, Kick,
                          ModelError, Ramp, Transfer, crossing_count, exposure_counts,
                          largest_error, lead_window, lit_crossing_count, nonlinearity)

START_V = 0.44
SLOPE_V_PER_S = 1.5e-3 / COUNT_S
TIME = np.arange(0, 256 * COUNT_S + 1e-9, COUNT_S / 10)
PD = np.array([0.40, 0.50, 0.60, 0.70])


def straight_ramp(error=None):
    level = START_V - SLOPE_V_PER_S * TIME
    return Ramp(TIME, level if error is None else level + error)


def linear_transfer(gain=1.2, dark_level=0.40):
    """Switching level falling by gain volts per volt of pd from dark_level at pd = 0.40 V."""
    return Transfer(PD, dark_level - gain * (PD - PD[0]))


def model(ramp=None, transfer=None, delay=None, **overrides):
    settings = dict(dark_pd_v=0.42, switching_sigma_v=5e-3, noise_v=0.2e-3, pd_farads=40e-15,
                    temperature_c=27.0, kick=Kick(np.array([0.0, 255.0]), np.zeros(2)),
                    dark_start_v=0.42)
    settings.update(overrides)
    return ColumnModel(ramp=ramp or straight_ramp(), transfer=transfer or linear_transfer(),
                       delay=delay or Delay(np.array([0.0, 255.0]), np.array([500e-9, 500e-9])),
                       **settings)


def test_straight_ramp_has_no_error_and_its_own_slope():
    ramp = straight_ramp()
    assert ramp.slope_v_per_s == pytest.approx(SLOPE_V_PER_S, rel=1e-9)
    assert ramp.start_v == pytest.approx(START_V)
    assert np.max(np.abs(ramp.error_v)) == pytest.approx(0, abs=1e-12)


def test_bowed_ramp_error_is_the_bow_less_its_fitted_line():
    phase = TIME / TIME[-1]
    bow = 3e-3 * 4 * phase * (1 - phase)
    ramp = straight_ramp(bow)
    # the fitted line of a parabola 3 mV high sits at its mean, 2 mV
    assert ramp.error_v[len(TIME) // 2] == pytest.approx(1e-3, abs=2e-5)
    assert ramp.error_v[0] == pytest.approx(-2e-3, abs=2e-5)


def test_crossing_of_a_straight_ramp():
    ramp = straight_ramp()
    assert ramp.crossing_s(START_V - 0.15) == pytest.approx(100 * COUNT_S, rel=1e-9)
    assert ramp.crossing_s(START_V + 0.01) == 0.0
    assert ramp.crossing_s(START_V - 0.5) is None


def test_code_of_a_straight_column():
    """c = (V_0 - V_sw(pd)) / (S*T) + d/T, here 40 counts to the crossing and 2 of delay."""
    column = model()
    pd = 0.45
    level = 0.40 - 1.2 * 0.05
    assert crossing_count(column.ramp, column.transfer, pd) == pytest.approx((START_V - level) / 1.5e-3)
    assert column.fraction(pd) == pytest.approx(66.6666667 + 2.0, rel=1e-6)
    assert column.code(pd) == 68


def test_a_higher_ramp_gives_a_later_code():
    """A ramp 3 mV high all along crosses 2 counts later at 1.5 mV a count."""
    flat = model()
    high = model(ramp=straight_ramp(np.full_like(TIME, 3e-3)))
    assert high.fraction(0.5) - flat.fraction(0.5) == pytest.approx(2.0, abs=1e-6)


def test_delay_is_read_against_the_crossing_count():
    delay = Delay(np.array([0.0, 200.0]), np.array([250e-9, 1250e-9]))
    column = model(delay=delay)
    crossing = crossing_count(column.ramp, column.transfer, 0.5)
    assert column.fraction(0.5) - crossing == pytest.approx((250e-9 + crossing * 5e-9) / COUNT_S)


def test_codes_clip_at_both_ends():
    column = model(delay=Delay(np.array([0.0, 255.0]), np.array([0.0, 0.0])))
    assert column.code(PD[0]) == 26
    assert model(transfer=linear_transfer(dark_level=0.45)).code(PD[0]) == 0
    assert model(transfer=linear_transfer(gain=3.0)).code(PD[-1]) == FULL_CODE


def test_straight_column_has_no_inl():
    result = model().inl()
    assert result["endpoint"] == pytest.approx(0, abs=1e-6)
    assert result["bestfit"] == pytest.approx(0, abs=1e-6)


def test_a_linear_delay_keeps_the_column_linear():
    delay = Delay(np.array([0.0, 250.0]), np.array([300e-9, 800e-9]))
    assert model(delay=delay).inl()["endpoint"] == pytest.approx(0, abs=1e-6)


def test_known_bow_gives_its_inl():
    pd = np.linspace(0, 0.2, 201)
    line = 20 + 800 * pd
    phase = pd / 0.2
    for height in (1.5, -1.5):
        result = nonlinearity(pd, line + height * 4 * phase * (1 - phase))
        assert result["endpoint"] == pytest.approx(1.5, rel=1e-6)
        assert result["bestfit"] == pytest.approx(1.0, rel=0.01)


def test_ramp_bow_reaches_the_inl():
    """A 3 mV bow of the ramp against 1.5 mV a count is a 2-count bow of the code.

    The swing crosses from count 42.7 to 202.7 of 256, so the chord of that
    parabola misses it by 8 * (160 / 256 / 2)^2 = 0.781 counts at the middle.
    """
    phase = TIME / TIME[-1]
    column = model(ramp=straight_ramp(3e-3 * 4 * phase * (1 - phase)))
    assert column.inl()["endpoint"] == pytest.approx(0.78125, rel=0.02)


def test_lsb_fpn_and_noise_in_codes():
    column = model(switching_sigma_v=2.5e-3, noise_v=0.25e-3)
    # 1.2 V of switching level a volt of pd at 1.5 mV a count: 0.8 counts a mV
    assert column.lsb_v() == pytest.approx(1.25e-3, rel=1e-6)
    assert column.fpn_lsb() == pytest.approx(2.0, rel=1e-6)
    assert column.noise_lsb() == pytest.approx(0.2, rel=1e-6)


def test_saturation_noise_terms():
    farads = ELECTRON_C * 0.2 / 1e-6
    column = model(pd_farads=farads, noise_v=0.3e-3)
    terms = column.saturation_noise_v()
    assert terms["shot"] == pytest.approx(1e-3, rel=1e-9)
    assert terms["reset"] == pytest.approx(math.sqrt(1.380649e-23 * 300.15 / farads), rel=1e-9)
    assert terms["comparator"] == 0.3e-3
    assert terms["quantisation"] == pytest.approx(1.25e-3 / math.sqrt(12), rel=1e-6)


def test_snr_with_one_dominant_term():
    column = model(pd_farads=1.0, noise_v=2e-3)
    total = math.sqrt(2e-3 ** 2 + (1.25e-3 / math.sqrt(12)) ** 2)
    assert column.snr_db() == pytest.approx(20 * math.log10(0.2 / total), abs=1e-3)
    assert column.snr_db(with_fpn=True) < column.snr_db()


def test_largest_error_in_both_orders():
    assert largest_error([10, 50, 90], [12, 50, 89]) == 2
    assert largest_error([90, 50, 10], [89, 50, 12]) == 2
    assert largest_error([12.5, 40.0], [10.0, 41.0]) == pytest.approx(2.5)


def test_missing_codes_fail():
    with pytest.raises(ModelError):
        largest_error([10, None], [10, 20])
    with pytest.raises(ModelError):
        largest_error([10, 20], [10, float("nan")])
    with pytest.raises(ModelError):
        largest_error([], [])
    with pytest.raises(ModelError):
        largest_error([10], [10, 20])


def test_garbled_inputs_fail():
    with pytest.raises(ModelError):
        Ramp(TIME, START_V + SLOPE_V_PER_S * TIME)
    with pytest.raises(ModelError):
        Ramp(TIME[:-1], START_V - SLOPE_V_PER_S * TIME)
    with pytest.raises(ModelError):
        Ramp(TIME + 1e-9, START_V - SLOPE_V_PER_S * TIME)
    with pytest.raises(ModelError):
        Transfer(PD, np.array([0.4, 0.3, 0.35, 0.2]))
    with pytest.raises(ModelError):
        Transfer(PD, np.array([0.4, 0.3, np.nan, 0.2]))
    with pytest.raises(ModelError):
        Delay(np.array([10.0, 10.0]), np.array([1e-7, 2e-7]))
    with pytest.raises(ModelError):
        linear_transfer().level_v(0.8)


def test_ramp_ending_inside_the_swing_clips_at_full_scale():
    """At 3 V a volt the ramp ends 95 mV into the swing, and the codes above
    stay at 255, some 100 codes off the end-point line."""
    column = model(transfer=linear_transfer(gain=3.0))
    pd, codes = column.swing()
    assert codes[-1] == FULL_CODE
    assert np.argmax(codes >= FULL_CODE) == pytest.approx(95, abs=1)
    assert column.inl()["endpoint"] == pytest.approx(100, abs=3)


def test_exposure_runs_from_the_reset_end_to_the_ramp_start():
    assert exposure_counts(1) == 265
    assert exposure_counts(16) == 4225
    assert exposure_counts(127) == 33529
    for lead in (0, 128, 1.5, True, None):
        with pytest.raises(ModelError):
            exposure_counts(lead)


def test_lit_crossing_of_a_straight_column():
    """0.44 - 1.5 mV n = 0.40 - 1.2 (0.05 + r n), so n = 0.1 / (1.5 mV - 1.2 r)."""
    ramp, transfer = straight_ramp(), linear_transfer()
    assert lit_crossing_count(ramp, transfer, 0.45, 0.0) == pytest.approx(66.6667, abs=1e-3)
    assert lit_crossing_count(ramp, transfer, 0.45, 0.0) == pytest.approx(
        crossing_count(ramp, transfer, 0.45), abs=1e-6)
    assert lit_crossing_count(ramp, transfer, 0.45, 0.25e-3) == pytest.approx(83.3333, abs=1e-3)
    assert lit_crossing_count(ramp, transfer, 0.45, 0.5e-3) == pytest.approx(111.1111, abs=1e-3)


def test_lit_crossing_at_both_ends():
    ramp = straight_ramp()
    # switched in the hold, and still rising past the ramp end
    assert lit_crossing_count(ramp, linear_transfer(dark_level=0.45), 0.40, 1e-3) == 0.0
    assert lit_crossing_count(ramp, linear_transfer(), 0.69, 1e-5) is None


def test_lit_photodiode_past_the_transfer_top():
    ramp = straight_ramp()
    # the last switching level, -0.32 V, lies below the whole ramp, so it never crosses
    deep = Transfer(PD, 0.40 - 2.4 * (PD - PD[0]))
    assert lit_crossing_count(ramp, deep, 0.65, 1e-3) is None
    # here the last switching level, 0.10 V, lies inside the ramp, and the model can't tell
    with pytest.raises(ModelError):
        lit_crossing_count(ramp, linear_transfer(gain=1.0), 0.65, 1e-3)


def test_lit_crossing_refuses_bad_light():
    ramp, transfer = straight_ramp(), linear_transfer()
    with pytest.raises(ModelError):
        lit_crossing_count(ramp, transfer, 0.45, -1e-4)
    with pytest.raises(ModelError):
        lit_crossing_count(ramp, transfer, 0.45, float("nan"))
    with pytest.raises(ModelError):
        lit_crossing_count(ramp, transfer, 0.39, 0.0)


def straight_light(lead, light):
    """c of the straight column at its 2-count delay: (A + 1.2 L) / (S - 1.2 L / E) + 2,
    with A = 0.44 - 0.376 V from the dark level 0.42 V."""
    exposure = exposure_counts(lead)
    return (0.064 + 1.2 * light) / (1.5e-3 - 1.2 * light / exposure) + 2


def test_light_code_of_a_straight_column():
    column = model()
    assert column.light_fraction(16, 0.0) == pytest.approx(straight_light(16, 0.0), abs=1e-4)
    assert column.light_fraction(16, 0.2) == pytest.approx(212.64, abs=0.01)
    assert column.light_fraction(16, 0.2) == pytest.approx(straight_light(16, 0.2), abs=1e-4)
    assert column.light_fraction(4, 0.1) == pytest.approx(straight_light(4, 0.1), abs=1e-4)
    assert column.light_code(16, 0.2) == 212


def test_light_inl_of_a_straight_column():
    """Only the rise through the conversion bends it: about 1.6 LSB at lead 16."""
    column = model()
    for lead in (4, 16, 127):
        light = np.linspace(0, 0.2, 201)
        codes = straight_light(lead, light)
        line = codes[0] + (codes[-1] - codes[0]) * light / 0.2
        expected = np.max(np.abs(codes - line))
        result = column.light_inl(lead)
        assert result["endpoint"] == pytest.approx(expected, rel=1e-3)
        assert not result["clipped"]
    assert column.light_inl(16)["endpoint"] == pytest.approx(1.62, abs=0.01)
    assert column.light_inl(127)["endpoint"] < 0.3


def test_light_inl_shows_clipping():
    """At lead 1 the bright pixels never cross and read 255, and the INL takes them so."""
    column = model()
    light, codes = column.light_swing(1)
    clipped = straight_light(1, light) >= FULL_CODE
    assert np.all(codes[clipped] == FULL_CODE) and clipped.any()
    result = column.light_inl(1)
    assert result["clipped"] and result["full_code"] == FULL_CODE
    line = codes[0] + (FULL_CODE - codes[0]) * light / 0.2
    assert result["endpoint"] == pytest.approx(np.max(np.abs(codes - line)), rel=1e-6)
    assert result["endpoint"] > 50


def test_light_refuses_bad_inputs():
    column = model()
    for lead, light in ((0, 0.1), (128, 0.1), (16, -0.01), (16, float("nan"))):
        with pytest.raises(ModelError):
            column.light_fraction(lead, light)


def leads(inl, clipped=()):
    return {lead: {"endpoint": inl(lead), "clipped": lead in clipped} for lead in LEADS}


def test_lead_window_of_leads_that_hold():
    assert lead_window(leads(lambda lead: 100.0 / lead)) == (50, 127)
    # light bows short leads and the kick long ones
    assert lead_window(leads(lambda lead: 50.0 / lead + lead / 60)) == (36, 84)
    assert lead_window(leads(lambda lead: 3.0 if lead == 80 else 100.0 / lead)) == (50, 79)
    assert lead_window(leads(lambda lead: 100.0 / lead, clipped=(50, 51))) == (52, 127)
    assert lead_window(leads(lambda lead: 0.5)) == (1, 127)
    assert lead_window(leads(lambda lead: 0.5), limit_lsb=0.4) == (None, None)


def test_lead_window_needs_every_lead():
    results = leads(lambda lead: 1.0)
    del results[37]
    with pytest.raises(ModelError):
        lead_window(results)
    with pytest.raises(ModelError):
        lead_window(leads(lambda lead: float("nan") if lead == 90 else 1.0))


def test_lit_crossing_with_the_kick():
    """A kick of 3 mV at every count is 3.6 mV of switching level, 2.4 counts, and a kick
    growing by 10 uV a count acts as light: n = 0.1 / (1.5 mV - 12 uV)."""
    ramp, transfer = straight_ramp(), linear_transfer()
    flat = Kick(np.array([0.0, 255.0]), np.full(2, 3e-3))
    growing = Kick(np.array([0.0, 255.0]), np.array([0.0, 2.55e-3]))
    assert lit_crossing_count(ramp, transfer, 0.45, 0.0, flat) == pytest.approx(66.6667 + 2.4, abs=1e-3)
    assert lit_crossing_count(ramp, transfer, 0.45, 0.0, growing) == pytest.approx(67.2043, abs=1e-3)


def test_light_starts_from_the_dark_level_at_the_ramp_start():
    kick = Kick(np.array([0.0, 255.0]), np.full(2, 3e-3))
    column = model(kick=kick, dark_start_v=0.417)
    # 0.417 V and 3 mV of kick cross where a still 0.42 V photodiode does without one
    still = model()
    assert column.light_fraction(16, 0.0) == pytest.approx(still.fraction(0.42), abs=1e-4)
    moved = column.with_dark_start(0.427)
    assert moved.light_fraction(16, 0.0) == pytest.approx(still.fraction(0.43), abs=1e-4)
    assert column.dark_start_v == 0.417


def test_swing_runs_from_the_dark_level_at_the_ramp_start():
    column = model(dark_pd_v=0.425, dark_start_v=0.42)
    pd, codes = column.swing()
    assert pd[0] == pytest.approx(0.42) and pd[-1] == pytest.approx(0.62)
    assert codes[0] == pytest.approx(column.fraction(0.42))
    assert codes[0] == pytest.approx(0.064 / 1.5e-3 + 2, abs=1e-4)


def test_fraction_takes_the_kick_and_the_light_from_the_ramp_start():
    """3 mV of kick is 3.6 mV of switching level, 2.4 counts at 1.5 mV a count,
    and light of r a count gives n = (0.04 + 1.2 (pd - 0.40)) / (1.5 mV - 1.2 r)."""
    kicked = model(kick=Kick(np.array([0.0, 255.0]), np.full(2, 3e-3)))
    assert kicked.fraction(0.45) - model().fraction(0.45) == pytest.approx(2.4, abs=1e-6)
    rate = 0.2 / (16 * 264)
    assert model().fraction(0.45, rate) == pytest.approx(0.1 / (1.5e-3 - 1.2 * rate) + 2, abs=1e-4)
    assert model().code(0.45, rate) == 71


def test_a_constant_or_proportional_kick_keeps_the_column_linear():
    flat = model(kick=Kick(np.array([0.0, 255.0]), np.full(2, 3e-3)))
    assert flat.inl()["endpoint"] == pytest.approx(0, abs=1e-6)
    assert flat.lsb_v() == pytest.approx(model().lsb_v(), rel=1e-9)
    # a kick in proportion to the count acts as a slower ramp
    growing = model(kick=Kick(np.array([0.0, 255.0]), np.array([2e-3, 12e-3])))
    assert growing.inl()["endpoint"] == pytest.approx(0, abs=1e-6)
    assert growing.lsb_v() < flat.lsb_v()


def test_a_kick_that_grows_early_bows_the_code_above_its_line():
    """The kick rises 5 mV over the first 80 counts and 3 mV over the next 175.

    The swing then maps to two straight pieces of c that meet at count 80,
    S n - 1.2 k(n) = 0.064 + 1.2 (pd - 0.42), and the end-point INL is the
    distance of that knee from the line through the ends.
    """
    kick = Kick(np.array([0.0, 80.0, 255.0]), np.array([4e-3, 9e-3, 12e-3]))
    column = model(kick=kick)
    early, late = 5e-3 / 80, 3e-3 / 175
    first = (0.064 + 1.2 * 4e-3) / (1.5e-3 - 1.2 * early)
    knee = (1.5e-3 * 80 - 1.2 * 9e-3 - 0.064) / 1.2
    last = (0.064 + 1.2 * 0.2 + 1.2 * (9e-3 - 80 * late)) / (1.5e-3 - 1.2 * late)
    expected = 80 - (first + (last - first) * knee / 0.2)
    result = column.inl()
    assert result["endpoint"] == pytest.approx(expected, abs=0.01)
    assert result["endpoint"] == pytest.approx(0.946, abs=0.01)
    pd, codes = column.swing()
    line = codes[0] + (codes[-1] - codes[0]) * (pd - pd[0]) / 0.2
    assert np.min(codes - line) > -1e-9
    assert column.inl()["endpoint"] > model().inl()["endpoint"] + 0.9


def test_garbled_kick_fails():
    with pytest.raises(ModelError):
        Kick(np.array([10.0, 10.0]), np.array([1e-3, 2e-3]))
    with pytest.raises(ModelError):
        Kick(np.array([10.0, 20.0]), np.array([1e-3, np.nan]))
    with pytest.raises(ModelError):
        Kick(np.array([10.0]), np.array([1e-3]))
