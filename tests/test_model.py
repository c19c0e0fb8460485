# ============================================================================
# test_model.py  conversion, intercept and noise of the model
# ============================================================================

import math

import numpy as np
import pytest

from julquad import model
from julquad.records import RecordError

# A 99 MHz LO keeps the time-domain records short; the tones and the
# 0.75 MHz spacing still fit whole periods into the window.
F_LO = 99e6
POINTS = 128
TABLE = np.logspace(4, 7, 61)


def square(duty=0.5, points=POINTS):
    phase = (np.arange(points) + 0.5) / points
    return np.where(phase < duty, 1.0, -1.0)


def flat(ohms):
    return model.Transimpedance(TABLE, np.full(TABLE.shape, ohms, dtype=complex))


def single_pole(ohms, pole):
    return model.Transimpedance(TABLE, ohms / (1 + 1j * TABLE / pole))


# ----------------------------------------------------------------------------
# Conversion gain
# ----------------------------------------------------------------------------

def test_ideal_switch_converts_at_two_over_pi():
    a1 = 2e-3 * np.exp(0.7j)
    gain = model.conversion_gain_db(square(), F_LO, a1, 0.0, flat(1500.0), 3e6)
    assert gain == pytest.approx(20 * math.log10(2e-3 * 2 / math.pi * 1500.0), abs=0.01)


def test_gain_follows_the_transimpedance_at_the_if():
    a1 = 1e-3
    gain = model.conversion_gain_db(square(), F_LO, a1, 0.0, single_pole(2700.0, 3e6), 3e6)
    expected = 20 * math.log10(a1 * 2 / math.pi * 2700.0 / math.sqrt(2))
    assert gain == pytest.approx(expected, abs=0.02)


def test_held_switch_converts_nothing():
    held = np.ones(POINTS)
    gain = model.conversion_gain_db(held, F_LO, 1e-3, 0.0, flat(1500.0), 3e6)
    assert gain < -100


def test_window_without_whole_periods_fails():
    with pytest.raises(RecordError):
        model.convert(square(), F_LO, 1e-3, 0.0, flat(1e3), [(F_LO + 3e6, 1e-3)], 1.1 / 3e6)


# ----------------------------------------------------------------------------
# Intercept
# ----------------------------------------------------------------------------

def test_rf_third_order_alone_gives_its_hand_computed_intercept():
    # i = a1 v + a3 v^3 with a3 = -(4/3) a1 / (1 V)^2 has its intercept at 1 V
    a1 = 10e-3
    a3 = -4.0 / 3.0 * a1
    amplitude = model.input_intercept(a1, a3, 10.0, 10.0, math.inf)
    assert amplitude == pytest.approx(1.0, rel=1e-9)
    dbm = 10 * math.log10(amplitude ** 2 / 200 / 1e-3)
    assert dbm == pytest.approx(6.9897, abs=1e-3)


def test_tia_alone_and_both_in_phase():
    assert model.input_intercept(1e-3, 0.0, 10.0, 10.0, 1.0) == pytest.approx(0.1)
    both = model.input_intercept(1e-3, -4.0 / 3.0 * 1e-3, 10.0, 10.0, 1.0)
    assert both == pytest.approx(1 / math.sqrt(101.0))


def test_rf_product_follows_its_own_gain():
    # a product at a frequency with half the tones' gain halves the RF term
    a1, a3 = 10e-3, -4.0 / 3.0 * 10e-3
    amplitude = model.input_intercept(a1, a3, 10.0, 5.0, math.inf)
    assert amplitude == pytest.approx(math.sqrt(2.0))


def test_closed_form_agrees_with_a_two_tone_in_the_time_domain():
    a1, a3 = 5e-3, -4.0 / 3.0 * 5e-3 / 0.5 ** 2
    f1, f2 = 1.5e6, 2.25e6
    level = 20e-3
    tones = [(F_LO + f1, level), (F_LO + f2, level)]
    time, output = model.convert(square(), F_LO, a1, a3, flat(1e3), tones, 1 / (f2 - f1))
    tone = model.tone_amplitude(time, output, f2)
    product = model.tone_amplitude(time, output, 2 * f2 - f1)
    measured = level * math.sqrt(tone / product)
    assert measured == pytest.approx(model.input_intercept(a1, a3, 1.0, 1.0, math.inf), rel=0.01)


def test_tia_cubic_in_the_time_domain_matches_its_intercept():
    a1, f1, f2, level = 5e-3, 1.5e6, 2.25e6, 20e-3
    tones = [(F_LO + f1, level), (F_LO + f2, level)]
    time, output = model.convert(square(), F_LO, a1, 0.0, flat(1e3), tones, 1 / (f2 - f1),
                                 tia_oip3=2.0)
    tone = model.tone_amplitude(time, output, f2)
    product = model.tone_amplitude(time, output, 2 * f1 - f2)
    gain = a1 * 2 / math.pi * 1e3
    assert level * math.sqrt(tone / product) == pytest.approx(
        model.input_intercept(a1, 0.0, gain, gain, 2.0), rel=0.01)


def test_each_product_takes_the_gain_of_its_own_tones():
    def gain(frequency):
        return {1.0e6: 20.0, 1.5e6: 10.0, 0.5e6: 40.0, 2.0e6: 5.0}[frequency]
    products = [(0.5e6, 2.0), (2.0e6, 4.0)]
    tones = [(0.5e6, (1.0e6, 1.5e6)), (2.0e6, (1.0e6, 1.5e6))]
    rows = model.product_intercepts(1e-3, -4.0 / 3.0 * 1e-3, gain, products, tones)
    gain_tones = math.sqrt(20.0 * 10.0)
    assert rows[0] == (pytest.approx(model.input_intercept(1e-3, -4 / 3 * 1e-3, gain_tones, 40.0,
                                                           2.0)), 0.5e6)
    assert rows[1] == (pytest.approx(model.input_intercept(1e-3, -4 / 3 * 1e-3, gain_tones, 5.0,
                                                           4.0)), 2.0e6)
    assert model.worst(rows)[1] == 0.5e6
    assert model.worst(rows[::-1])[1] == 0.5e6


def test_worst_in_both_orders():
    assert model.worst([(-3.0, "a"), (-7.0, "b")]) == (-7.0, "b")
    assert model.worst([(-7.0, "b"), (-3.0, "a")]) == (-7.0, "b")
    with pytest.raises(RecordError):
        model.worst([])


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def test_noise_folds_with_the_harmonic_weights():
    density = 4e-24
    a1 = 10e-3
    rf, tia = model.input_noise(2 / math.pi, {3: 1 / 9, 5: 1 / 25},
                                {1: density, 3: density, 5: density}, a1, 1e-16, 2000.0)
    assert rf == pytest.approx(density * (1 + 1 / 9 + 1 / 25) / a1 ** 2)
    assert tia == pytest.approx(1e-16 / (a1 * 2 / math.pi * 2000.0) ** 2)


def test_lone_path_counts_both_sidebands_of_the_rf_side():
    assert model.lone_path_noise(1e-18, 2e-18) == pytest.approx(4e-18)
    assert model.lone_path_noise(2e-18, 1e-18) == pytest.approx(5e-18)
    with pytest.raises(RecordError):
        model.lone_path_noise(0.0, 1e-18)


def test_noise_without_a_density_fails():
    with pytest.raises(RecordError):
        model.input_noise(2 / math.pi, {3: 1 / 9, 5: 1 / 25}, {1: 1e-24, 3: 1e-24}, 1e-3,
                          1e-16, 2000.0)
    with pytest.raises(RecordError):
        model.input_noise(2 / math.pi, {3: 1 / 9, 5: 1 / 25}, {1: 1e-24, 3: 1e-24, 5: 1e-24},
                          1e-3, 0.0, 2000.0)


# ----------------------------------------------------------------------------
# Transimpedance table
# ----------------------------------------------------------------------------

def test_transimpedance_interpolates_and_refuses_outside():
    table = single_pole(2700.0, 12e6)
    assert abs(table(1e6)) == pytest.approx(2700.0 / math.sqrt(1 + (1 / 12) ** 2), rel=1e-3)
    with pytest.raises(RecordError):
        table(20e6)
    response = table.filter(np.array([0.0, 3e6, 4.8e9]))
    assert response[0] == table(1e4)
    assert response[2] == 0


def test_garbled_transimpedance_table_fails():
    with pytest.raises(RecordError):
        model.Transimpedance([1e4, 1e4, 1e5], [1, 1, 1])
    with pytest.raises(RecordError):
        model.Transimpedance([1e4, 1e5], [1, np.nan])
    with pytest.raises(RecordError):
        model.Transimpedance([1e4], [1])
