# ============================================================================
# test_quadrature.py  I/Q balance, image sign, held ratio and direct tone
# ============================================================================

import cmath
import math

import numpy as np
import pytest

from julquad import quadrature, threephase
from julquad.records import RecordError

F_LO = 2.4e9
STARTS = [0.0, 20e-9, 40e-9]
SETTLE = 8e-9
PERIODS = 24
PIN = 0.02

# g = 0.9 and phi = +3 deg, so 2g cos(phi) = 1.79753 and 1 + g^2 = 1.81:
# 10 log10(3.60753 / 0.01247)
REJECTION_DB = 24.6145


def iq_record(gain_i, gain_q, theta_i, phase_error_deg, order=1, stop=60e-9, seed=5,
              offsets=(0.012, -0.007)):
    """Three steps on both outputs of a mixer whose Q lags I by 90 deg plus phi."""
    generator = np.random.default_rng(seed)
    time = np.cumsum(generator.uniform(2e-12, 6e-12, size=int(stop / 4e-12) + 200))
    time = np.concatenate(([0.0], time[time < stop], [stop]))
    step = np.searchsorted(STARTS, time, side="right") - 1
    rf_phase = order * threephase.STEP * step
    theta_q = theta_i - math.pi / 2 + math.radians(phase_error_deg)
    ripple = 0.05 * np.cos(2 * np.pi * 2 * F_LO * time + 0.3)
    if_i = gain_i * PIN * np.cos(theta_i + rf_phase) + offsets[0] + ripple
    if_q = gain_q * PIN * np.cos(theta_q + rf_phase) + offsets[1] - ripple
    rf_diff = PIN * np.cos(2 * np.pi * F_LO * time + 1.1 + rf_phase)
    return time, if_i, if_q, rf_diff


def fit(record, order=1):
    return quadrature.fit(*record, F_LO, STARTS, SETTLE, PERIODS, order)


# ----------------------------------------------------------------------------
# Balance from the three-phase fit
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_known_gain_ratio_and_phase_error(order):
    result = fit(iq_record(15.0, 13.5, 0.8, 3.0, order), order)
    paths = result.paths
    assert result.in_phase.pin_amplitude == pytest.approx(PIN, rel=1e-3)
    assert result.in_phase.offset == pytest.approx(0.012, abs=1e-4)
    assert result.quadrature.offset == pytest.approx(-0.007, abs=1e-4)
    assert paths.gain_in_phase_db == pytest.approx(20 * math.log10(15.0), abs=0.01)
    assert paths.gain_quadrature_db == pytest.approx(20 * math.log10(13.5), abs=0.01)
    assert paths.gain_ratio == pytest.approx(0.9, rel=1e-3)
    assert paths.phase_error_deg == pytest.approx(3.0, abs=0.02)
    assert paths.image_rejection_db == pytest.approx(REJECTION_DB, abs=0.02)


def test_correct_record_and_its_image():
    time, if_i, if_q, rf_diff = iq_record(15.0, 15.0, -0.4, 0.0)
    correct = fit((time, if_i, if_q, rf_diff)).paths
    image = fit((time, if_i, -if_q, rf_diff)).paths
    assert correct.phase_error_deg == pytest.approx(0.0, abs=0.02)
    assert correct.image_rejection_db > 60
    assert abs(image.phase_error_deg) == pytest.approx(180.0, abs=0.02)
    assert image.image_rejection_db < -60


def test_orders_agree():
    ahead = fit(iq_record(15.0, 13.5, 2.5, 3.0, 1), 1).paths
    behind = fit(iq_record(15.0, 13.5, 2.5, 3.0, -1), -1).paths
    assert behind.gain_ratio == pytest.approx(ahead.gain_ratio, rel=1e-4)
    assert behind.phase_error_deg == pytest.approx(ahead.phase_error_deg, abs=1e-3)
    assert behind.image_rejection_db == pytest.approx(ahead.image_rejection_db, abs=1e-3)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("gain_i, gain_q", [(15.0, 12.0), (12.0, 15.0)])
def test_worst_gain_is_the_lower_path(order, gain_i, gain_q):
    paths = fit(iq_record(gain_i, gain_q, 0.3, 0.0, order), order).paths
    assert paths.worst_gain_db == pytest.approx(20 * math.log10(12.0), abs=0.01)


def test_perfect_paths_clip_to_the_limit():
    assert quadrature.Paths(1.0, -1j).image_rejection_db == quadrature.REJECTION_LIMIT_DB
    assert quadrature.Paths(1.0, 1j).image_rejection_db == -quadrature.REJECTION_LIMIT_DB


def test_phase_error_wraps_into_half_open_range():
    assert quadrature.Paths(1.0, 1j).phase_error_deg == pytest.approx(180.0)
    assert quadrature.Paths(1.0, cmath.rect(1, math.radians(95))).phase_error_deg == \
        pytest.approx(-175.0)


# ----------------------------------------------------------------------------
# Held IF ratio
# ----------------------------------------------------------------------------

def test_equal_ratios_keep_the_balance():
    result = fit(iq_record(15.0, 13.5, 0.8, 3.0))
    ratio = cmath.rect(0.8, -0.3)
    paths = quadrature.at_if(result, ratio, ratio)
    assert paths.gain_ratio == pytest.approx(result.paths.gain_ratio, rel=1e-12)
    assert paths.phase_error_deg == pytest.approx(result.paths.phase_error_deg, abs=1e-9)
    assert paths.gain_in_phase_db == pytest.approx(
        result.paths.gain_in_phase_db + 20 * math.log10(0.8), abs=1e-9)


def test_half_ratio_on_q_halves_the_gain_ratio():
    result = fit(iq_record(15.0, 15.0, 0.8, 0.0))
    paths = quadrature.at_if(result, 1.0, 0.5)
    assert paths.gain_ratio == pytest.approx(0.5 * result.paths.gain_ratio, rel=1e-12)
    assert paths.worst_gain_db == pytest.approx(result.paths.gain_quadrature_db - 6.0206,
                                                abs=1e-3)


@pytest.mark.parametrize("on_q, shift", [(True, 5.0), (False, -5.0)])
def test_ratio_phase_moves_the_phase_error(on_q, shift):
    result = fit(iq_record(15.0, 13.5, 0.8, 3.0))
    turned = cmath.rect(1.0, math.radians(5.0))
    ratios = (1.0, turned) if on_q else (turned, 1.0)
    paths = quadrature.at_if(result, *ratios)
    assert paths.phase_error_deg == pytest.approx(result.paths.phase_error_deg + shift,
                                                  abs=1e-9)


def test_zero_ratio_is_refused():
    result = fit(iq_record(15.0, 13.5, 0.8, 3.0))
    with pytest.raises(RecordError, match="Q IF ratio"):
        quadrature.at_if(result, 1.0, 0.0)


# ----------------------------------------------------------------------------
# Direct tone
# ----------------------------------------------------------------------------

def test_sidebands_of_lagging_and_leading_q():
    v_in_phase = cmath.rect(0.3, 0.7)
    wanted, image = quadrature.sidebands(v_in_phase, -1j * v_in_phase)
    assert wanted == pytest.approx(v_in_phase, abs=1e-15)
    assert abs(image) < 1e-15
    wanted, image = quadrature.sidebands(v_in_phase, 1j * v_in_phase)
    assert abs(wanted) < 1e-15
    assert image == pytest.approx(v_in_phase.conjugate(), abs=1e-15)


def test_sideband_level_of_a_known_error():
    v_in_phase = cmath.rect(0.3, -1.2)
    v_quadrature = -1j * 0.9 * v_in_phase * cmath.rect(1.0, math.radians(3.0))
    assert quadrature.sideband_db(v_in_phase, v_quadrature) == pytest.approx(REJECTION_DB,
                                                                             abs=1e-3)
    paths = quadrature.Paths(v_in_phase, v_quadrature)
    assert paths.image_rejection_db == pytest.approx(REJECTION_DB, abs=1e-3)


def write_tone(folder, gain_i, gain_q, phase_error_deg, log=None):
    f_rf, f_if = 2.403e9, 3e6
    time = np.linspace(0, 400e-9, 40001)
    rf_diff = PIN * np.cos(2 * np.pi * f_rf * time + 0.5)
    x = 2 * np.pi * f_if * time - 1.0
    if_i = gain_i * PIN * np.cos(x) + 0.01
    if_q = gain_q * PIN * np.cos(x - math.pi / 2 + math.radians(phase_error_deg)) - 0.02
    np.savetxt(folder / "iq_tone.dat", np.column_stack([time, if_i, if_q, rf_diff]),
               header="time if_i_diff if_q_diff rf_diff", comments=" ")
    (folder / "run.log").write_text(log or (
        "tone_rf_hz = 2.403e9\ntone_if_hz = 3e6\ntone_start_s = 50e-9\ntone_periods = 1\n"))


def test_tone_record_gains_and_image(tmp_path):
    write_tone(tmp_path, 15.0, 13.5, 3.0)
    tone = quadrature.tone_record(tmp_path)
    assert tone.gain_in_phase_db == pytest.approx(20 * math.log10(15.0), abs=0.01)
    assert tone.worst_gain_db == pytest.approx(20 * math.log10(13.5), abs=0.01)
    assert tone.wanted > 10 * tone.image
    assert tone.image_rejection_db == pytest.approx(REJECTION_DB, abs=0.02)


def test_tone_record_of_the_image(tmp_path):
    write_tone(tmp_path, 15.0, -15.0, 0.0)
    tone = quadrature.tone_record(tmp_path)
    assert tone.image == pytest.approx(15.0 * PIN, rel=1e-3)
    assert tone.image_rejection_db < -60


def test_tone_record_refuses_a_part_period(tmp_path):
    write_tone(tmp_path, 15.0, 15.0, 0.0, log=(
        "tone_rf_hz = 2.4031e9\ntone_if_hz = 3e6\ntone_start_s = 50e-9\ntone_periods = 1\n"))
    with pytest.raises(RecordError, match="whole number"):
        quadrature.tone_record(tmp_path)


# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------

def write_run(folder, record, order=1):
    with open(folder / "iq_three_phase.dat", "w") as output:
        output.write(" time if_i_diff if_q_diff rf_diff\n")
        for row in zip(*record):
            output.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    (folder / "run.log").write_text(
        f"three_phase_lo_hz = {F_LO:g}\n"
        + "".join(f"three_phase_step{k}_s = {start:g}\n" for k, start in enumerate(STARTS))
        + f"three_phase_settle_s = {SETTLE:g}\nthree_phase_periods = {PERIODS}\n"
        + f"three_phase_order = {order}\nrf_source_mv = 25\n")


@pytest.mark.parametrize("order", [1, -1])
def test_run_folder(tmp_path, order):
    write_run(tmp_path, iq_record(15.0, 13.5, 0.8, 3.0, order), order)
    result, settings = quadrature.three_phase_record(tmp_path)
    assert settings["rf_source_mv"] == 25
    assert result.paths.phase_error_deg == pytest.approx(3.0, abs=0.02)
    assert result.paths.image_rejection_db == pytest.approx(REJECTION_DB, abs=0.02)


def test_truncated_record_fails(tmp_path):
    write_run(tmp_path, iq_record(15.0, 13.5, 0.8, 3.0, stop=45e-9))
    with pytest.raises(RecordError, match="outside"):
        quadrature.three_phase_record(tmp_path)


def test_missing_column_fails(tmp_path):
    write_run(tmp_path, iq_record(15.0, 13.5, 0.8, 3.0))
    path = tmp_path / "iq_three_phase.dat"
    path.write_text(path.read_text().replace("if_q_diff", "if_q", 1))
    with pytest.raises(RecordError, match="no column if_q_diff"):
        quadrature.three_phase_record(tmp_path)


def test_garbled_line_fails(tmp_path):
    write_run(tmp_path, iq_record(15.0, 13.5, 0.8, 3.0))
    path = tmp_path / "iq_three_phase.dat"
    lines = path.read_text().splitlines()
    lines[700] = lines[700].replace("e", "#", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError, match=r"iq_three_phase.dat:701: not a number"):
        quadrature.three_phase_record(tmp_path)


def test_missing_setting_fails(tmp_path):
    write_run(tmp_path, iq_record(15.0, 13.5, 0.8, 3.0))
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("three_phase_order", "order"))
    with pytest.raises(RecordError, match="no line for three_phase_order"):
        quadrature.three_phase_record(tmp_path)


def test_bad_order_fails(tmp_path):
    write_run(tmp_path, iq_record(15.0, 13.5, 0.8, 3.0), order=2)
    with pytest.raises(RecordError, match="three_phase_order must be"):
        quadrature.three_phase_record(tmp_path)


def test_missing_tone_setting_fails(tmp_path):
    write_tone(tmp_path, 15.0, 13.5, 3.0, log="tone_rf_hz = 2.403e9\ntone_if_hz = 3e6\n")
    with pytest.raises(RecordError, match="no line for tone_start_s, tone_periods"):
        quadrature.tone_record(tmp_path)


def test_tone_pair_rejection_reads_the_image_at_the_wanted_frequency():
    # A perfect wanted tone, and an image whose Q path is 10% low: the image
    # leaves (1 - 0.9)/2 of itself at +fIF, 26.02 dB under the wanted.
    assert quadrature.tone_pair_rejection_db((1.0, -1j), (1.0, 0.9j)) == pytest.approx(
        26.0206, abs=1e-3)
    assert quadrature.tone_pair_rejection_db((1.0, -1j), (1.0, 1j)) == pytest.approx(
        quadrature.REJECTION_LIMIT_DB)
