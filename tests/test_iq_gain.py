# ============================================================================
# test_iq_gain.py  switching, paths and noise of the quadrature model
# ============================================================================

import math

import numpy as np
import pytest

from julquad import iq_gain, model
from julquad.records import RecordError

F_LO = 2.4e9
PERIOD = 1 / F_LO
START = 10 * PERIOD
PERIODS = 6
THRESHOLD = 0.5
SLOPE = 0.05


def law(voltage):
    return SLOPE * np.maximum(np.asarray(voltage) - THRESHOLD, 0.0)


def pulse_gates(width=0.25, delays=(0.0, 0.0, 0.0, 0.0)):
    """Rectangular 0 to 1.2 V gates, phase k starting near k/4 of the period.

    The edges lie between the points of the switching grid.
    """
    time = np.linspace(0, START + (PERIODS + 2) * PERIOD, 80001)
    phase = np.mod(time / PERIOD, 1.0)
    gates = {}
    for index, name in enumerate(iq_gain.PHASES):
        begin = index / 4 + delays[index] + 0.3 / iq_gain.POINTS
        gates[name] = np.where(np.mod(phase - begin, 1.0) < width, 1.2, 0.0)
    return time, gates


def ideal_weights():
    time, gates = pulse_gates()
    functions = iq_gain.switching_functions(time, gates, law, F_LO, START, PERIODS)
    return iq_gain.path_weights(functions)


# ----------------------------------------------------------------------------
# Switching functions
# ----------------------------------------------------------------------------

def test_ideal_quarter_phases_convert_at_root_two_over_pi():
    weights = ideal_weights()
    for path in iq_gain.PATHS:
        assert abs(weights[path][1]) / 2 == pytest.approx(math.sqrt(2) / math.pi, rel=2e-3)
        assert abs(weights[path][3] / weights[path][1]) ** 2 == pytest.approx(1 / 9, rel=1e-2)
        assert abs(weights[path][5] / weights[path][1]) ** 2 == pytest.approx(1 / 25, rel=1e-2)


def test_half_period_switching_converts_at_two_over_pi():
    shares = np.zeros((4, 512))
    shares[0, :256] = 1.0
    shares[2, 256:] = 1.0
    weights = iq_gain.path_weights(iq_gain.path_functions(shares))
    assert abs(weights["i"][1]) / 2 == pytest.approx(2 / math.pi, rel=1e-3)


def test_q_path_lags_i_by_a_quarter_period():
    conversion = iq_gain.conversion(ideal_weights())
    assert conversion[1] / conversion[0] == pytest.approx(-1j, abs=5e-3)


def test_gap_charge_goes_to_the_next_phase():
    # Each pulse is 20% wide, so a gap of 5% of the period follows it. Its
    # charge joins the next pulse, which keeps each window a quarter wide.
    time, gates = pulse_gates(width=0.20)
    functions = iq_gain.switching_functions(time, gates, law, F_LO, START, PERIODS)
    assert np.mean(functions["i"] > 0.5) == pytest.approx(0.25, abs=2e-3)
    assert np.mean(functions["i"] < -0.5) == pytest.approx(0.25, abs=2e-3)
    weights = iq_gain.path_weights(functions)
    assert abs(weights["i"][1]) / 2 == pytest.approx(math.sqrt(2) / math.pi, rel=2e-3)


def test_late_end_takes_charge_from_the_next_phase():
    # 20% pulses with ph180 0.03 periods late: ph180 takes the charge from
    # ph90's end (0.45) to its own (0.73), and ph270 from 0.73 to 0.95.
    time, gates = pulse_gates(width=0.20, delays=(0.0, 0.0, 0.03, 0.0))
    functions = iq_gain.switching_functions(time, gates, law, F_LO, START, PERIODS)
    assert np.mean(functions["i"] < -0.5) == pytest.approx(0.28, abs=3e-3)
    assert np.mean(functions["q"] > 0.5) == pytest.approx(0.22, abs=3e-3)
    assert np.mean(functions["q"] < -0.5) == pytest.approx(0.25, abs=3e-3)


def test_switching_needs_a_record_over_its_window():
    time, gates = pulse_gates()
    with pytest.raises(RecordError):
        iq_gain.switching_functions(time, gates, law, F_LO, START, 40)


def test_shares_need_a_conducting_switch():
    with pytest.raises(RecordError, match="no switch conducts"):
        iq_gain.phase_shares(np.zeros((4, 64)))
    with pytest.raises(RecordError):
        iq_gain.phase_shares(np.ones((3, 64)))


# ----------------------------------------------------------------------------
# Sidebands and noise
# ----------------------------------------------------------------------------

def test_complex_output_counts_one_sideband_of_each_harmonic():
    sidebands = iq_gain.sideband_weights(ideal_weights(), np.eye(2))
    assert sidebands[1, 1] == pytest.approx(1.0)
    assert sidebands[1, -1] < 1e-4
    assert sidebands[3, -1] == pytest.approx(1 / 9, rel=1e-2)
    assert sidebands[3, 1] < 1e-4
    assert sidebands[5, 1] == pytest.approx(1 / 25, rel=1e-2)
    assert sidebands[5, -1] < 1e-4


def test_swapped_paths_fail():
    weights = ideal_weights()
    swapped = {"i": weights["q"], "q": weights["i"]}
    with pytest.raises(RecordError, match="swapped"):
        iq_gain.sideband_weights(swapped, np.eye(2))


def test_noise_gain_of_a_known_cross_admittance():
    admittance = [[0.5e-3, 0.25e-3], [-0.5e-3, 1e-3]]
    assert iq_gain.noise_gain(2000.0, admittance) == pytest.approx([math.sqrt(4.25),
                                                                     math.sqrt(10.0)])
    ring = [[1e-3, 2e-3], [-2e-3, 1e-3]]
    assert iq_gain.noise_gain(1000.0, ring) == pytest.approx([math.sqrt(8.0)] * 2)
    assert iq_gain.noise_gain(1000.0, [[1e-3, 0], [0, 3e-3]]) == pytest.approx([2.0, 4.0])


def test_noise_gain_needs_a_2x2_matrix():
    with pytest.raises(RecordError):
        iq_gain.noise_gain(1000.0, [1e-3, 2e-3])


def test_tia_noise_counts_half_in_the_complex_output():
    weights = ideal_weights()
    a1 = 6e-3
    transfer = 5000.0 * np.eye(2)
    outputs = iq_gain.path_outputs(transfer, a1, weights)
    gain = a1 * math.sqrt(2) / math.pi * 5000.0
    sidebands = iq_gain.sideband_weights(weights, transfer)
    density = {1: 1e-22, 3: 2e-22, 5: 3e-22}
    rf, tia = iq_gain.complex_noise(sidebands, density, a1, [4e-15, 4e-15], outputs)
    assert tia == pytest.approx(4e-15 / (2 * gain ** 2), rel=5e-3)
    assert rf == pytest.approx((1e-22 + 2e-22 / 9 + 3e-22 / 25) / a1 ** 2, rel=1e-2)

    alone_rf, alone_tia = iq_gain.path_noise(weights, "i", density, a1, 4e-15, outputs[0])
    assert alone_tia == pytest.approx(2 * tia, rel=1e-6)
    assert alone_rf == pytest.approx(rf, rel=1e-2)


def test_noise_without_a_density_fails():
    weights = ideal_weights()
    outputs = iq_gain.path_outputs(np.eye(2), 1e-3, weights)
    sidebands = iq_gain.sideband_weights(weights, np.eye(2))
    with pytest.raises(RecordError, match="5 fLO"):
        iq_gain.complex_noise(sidebands, {1: 1e-22, 3: 1e-22}, 1e-3, [1e-15, 1e-15], outputs)
    with pytest.raises(RecordError, match="TIA"):
        iq_gain.complex_noise(sidebands, {1: 1e-22, 3: 1e-22, 5: 1e-22}, 1e-3, [1e-15, 0.0],
                              outputs)


# ----------------------------------------------------------------------------
# Paths, gains and intercepts
# ----------------------------------------------------------------------------

def test_gain_of_each_path_through_the_pair():
    weights = ideal_weights()
    outputs = iq_gain.path_outputs([[4000.0, 0.0], [0.0, 2000.0]], 5e-3, weights)
    gains = iq_gain.gains_db(outputs)
    assert gains["i"] == pytest.approx(20 * math.log10(5e-3 * math.sqrt(2) / math.pi * 4000.0),
                                       abs=0.01)
    assert gains["q"] == pytest.approx(gains["i"] - 20 * math.log10(2), abs=0.01)


def test_cross_transfer_adds_the_other_path():
    # Q's current is -j times I's, so a cross term of +j Z carries Z times
    # I's current into the I output on top of its own.
    weights = ideal_weights()
    alone = iq_gain.path_outputs([[1000.0, 0.0], [0.0, 1000.0]], 1e-3, weights)
    crossed = iq_gain.path_outputs([[1000.0, 500j], [0.0, 1000.0]], 1e-3, weights)
    assert abs(crossed[0]) == pytest.approx(1.5 * abs(alone[0]), rel=1e-3)


@pytest.mark.parametrize("values, expected", [({"i": -3.0, "q": 2.0}, (-3.0, "i")),
                                              ({"i": 2.0, "q": -3.0}, (-3.0, "q"))])
def test_worst_path_is_the_lower(values, expected):
    assert iq_gain.worst_path(values) == expected


@pytest.mark.parametrize("model_db, expected", [({"i": 20.3, "q": 19.5}, (0.5, "q")),
                                                ({"i": 19.5, "q": 20.3}, (0.5, "i"))])
def test_gain_error_is_the_larger_difference(model_db, expected):
    error, path = iq_gain.gain_error(model_db, {"i": 20.0, "q": 20.0})
    assert (error, path) == (pytest.approx(expected[0]), expected[1])


def test_gain_error_needs_both_paths():
    with pytest.raises(RecordError):
        iq_gain.gain_error({"i": 20.0}, {"i": 20.0, "q": 20.0})
    with pytest.raises(RecordError):
        iq_gain.worst_path({"i": 1.0})


def test_intercept_of_the_tia_term_alone():
    # With a3 far below a1 only the TIA's term counts: the input intercept
    # is its output intercept over the gain at the tones.
    weights = ideal_weights()
    transfers = {frequency: 5000.0 * np.eye(2) for frequency in (1e6, 1.5e6, 2e6)}
    products = ((2e6, 4.0),)
    tones = ((2e6, (1e6, 1.5e6)),)
    amplitude, frequency = iq_gain.path_intercept(transfers, 6e-3, 1e-12, weights, "q",
                                                  products, tones)
    gain = 6e-3 * math.sqrt(2) / math.pi * 5000.0
    assert frequency == 2e6
    assert amplitude == pytest.approx(4.0 / gain, rel=5e-3)
    assert model.input_intercept(6e-3, 1e-12, gain, gain, 4.0) == pytest.approx(4.0 / gain,
                                                                                rel=1e-6)


def test_intercept_outside_the_table_fails():
    transfers = {1e6: np.eye(2)}
    with pytest.raises(RecordError, match="not run"):
        iq_gain.path_intercept(transfers, 1e-3, 1e-6, ideal_weights(), "i", ((2e6, 1.0),),
                               ((2e6, (1e6, 1.5e6)),))
