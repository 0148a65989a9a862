import math

import numpy as np
import pytest

from column_model import (COUNT_S, ELECTRON_C, FULL_CODE, ColumnModel, Delay, ModelError, Ramp,
                          Transfer, crossing_count, largest_error, nonlinearity)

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
                    temperature_c=27.0)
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
