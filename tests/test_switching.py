# ============================================================================
# test_switching.py  switching function, Fourier weights and quad resistance
# ============================================================================

import math

import numpy as np
import pytest

from julquad import switching
from julquad.records import RecordError

F_LO = 2.4e9
PERIOD = 1 / F_LO
START = 12 * PERIOD
PERIODS = 8

# switch law of the synthetic sweep, linear above 0.4 V with a leakage floor
THRESHOLD = 0.4
SLOPE = 0.03
LEAKAGE = 1e-9

DVQ = 0.01
CURRENT_P = -2.6e-5
CURRENT_N = 2.4e-5


def law(voltage):
    return SLOPE * np.maximum(np.asarray(voltage) - THRESHOLD, 0.0) + LEAKAGE


def cosine_gates(time):
    """Overlapping gates that cross at 0.5 + 0.7/6 V."""
    wave = np.cos(2 * np.pi * F_LO * time + 0.4)
    return 0.5 + 0.7 * wave, 0.7 - 0.5 * wave


def trapezoid(time, rise, fall, edge=40e-12):
    """Periodic gate, 0 to 1.2 V, rising at rise and falling at fall (fractions of a period)."""
    phase = np.mod(time / PERIOD, 1.0)
    ramp = edge / PERIOD
    up = np.clip(np.mod(phase - rise, 1.0) / ramp, 0.0, 1.0)
    down = np.clip(np.mod(phase - fall, 1.0) / ramp, 0.0, 1.0)
    high = np.mod(phase - rise, 1.0) < np.mod(fall - rise, 1.0)
    return 1.2 * np.where(high, up, 1.0 - down)


def ragged_time(stop, seed=5):
    generator = np.random.default_rng(seed)
    time = np.cumsum(generator.uniform(0.5e-12, 1.5e-12, size=int(stop / 1e-12) + 100))
    return np.concatenate(([0.0], time[time < stop], [stop]))


def write_run(folder, gates=cosine_gates, current_p=CURRENT_P, current_n=CURRENT_N,
              periods=PERIODS, stop=None, sweep=None):
    time = ragged_time(stop or START + PERIODS * PERIOD + 0.2e-9)
    lo_d, lo_x = gates(time)
    with open(folder / switching.GATES, "w") as record:
        record.write(" time                lo_d                lo_x               \n")
        np.savetxt(record, np.column_stack([time, lo_d, lo_x]), fmt=" %.12e")

    gate = np.linspace(0.0, 1.2, 601)
    conductance = law(gate) if sweep is None else sweep(gate)
    with open(folder / switching.SWEEP, "w") as record:
        record.write(" v-sweep             switch_conductance \n")
        np.savetxt(record, np.column_stack([gate, conductance]), fmt=" %.12e")

    (folder / "run.log").write_text(
        "Note: Simulation executed from .control section\n"
        f"switching_lo_hz = {F_LO:.12g}\n"
        f"switching_start_s = {START:.12g}\n"
        f"switching_periods = {periods}\n"
        f"switching_dvq_v = {DVQ}\n"
        f"switching_current_p_a = {current_p}\n"
        f"switching_current_n_a = {current_n}\n")


def expected_share(gates, points=switching.POINTS):
    time = START + np.arange(points) * PERIOD / points
    lo_d, lo_x = gates(time)
    return (law(lo_d) - law(lo_x)) / (law(lo_d) + law(lo_x))


def integral_weight(gates, harmonic, points=20000):
    """c_k by a fine integral over one period, independent of fourier_weights."""
    time = START + np.arange(points) * PERIOD / points
    lo_d, lo_x = gates(time)
    share = (law(lo_d) - law(lo_x)) / (law(lo_d) + law(lo_x))
    return 2 * np.mean(share * np.exp(-2j * np.pi * harmonic * F_LO * time))


# ----------------------------------------------------------------------------
# Fourier weights
# ----------------------------------------------------------------------------

def square(points, duty):
    return np.where(np.arange(points) < duty * points, 1.0, -1.0)


def test_ideal_square_wave():
    weights = switching.fourier_weights(square(4096, 0.5))
    assert abs(weights[1]) / 2 == pytest.approx(2 / math.pi, abs=1e-4)
    assert abs(weights[3] / weights[1]) ** 2 == pytest.approx(1 / 9, abs=1e-4)
    assert abs(weights[5] / weights[1]) ** 2 == pytest.approx(1 / 25, abs=1e-4)


def test_square_wave_of_duty_one_third():
    weights = switching.fourier_weights(square(6144, 1 / 3))
    root3 = math.sqrt(3)
    assert weights[1] == pytest.approx((root3 - 3j) / math.pi, abs=2e-3)
    assert abs(weights[3]) < 2e-3
    assert weights[5] == pytest.approx(-(root3 + 3j) / (5 * math.pi), abs=2e-3)
    assert abs(weights[1]) / 2 == pytest.approx(root3 / math.pi, abs=1e-3)
    assert abs(weights[5] / weights[1]) ** 2 == pytest.approx(1 / 25, abs=1e-3)


def test_weights_follow_cosine_phase():
    phase = 2 * np.pi * np.arange(512) / 512
    samples = 0.8 * np.cos(phase - 1.0) + 0.2 * np.cos(3 * phase + 0.5)
    weights = switching.fourier_weights(samples)
    assert weights[1] == pytest.approx(0.8 * np.exp(-1j), abs=1e-12)
    assert weights[3] == pytest.approx(0.2 * np.exp(0.5j), abs=1e-12)
    assert abs(weights[5]) < 1e-12


def test_inverted_square_flips_fundamental():
    samples = square(1024, 0.5)
    forward = switching.fourier_weights(samples)
    backward = switching.fourier_weights(-samples)
    assert backward[1] == pytest.approx(-forward[1], abs=1e-12)


def test_too_few_samples_fail():
    with pytest.raises(RecordError):
        switching.fourier_weights(np.ones(10))


# ----------------------------------------------------------------------------
# Record fit
# ----------------------------------------------------------------------------

def test_known_record(tmp_path):
    write_run(tmp_path)
    result = switching.fit(tmp_path)

    assert result.samples.shape == (switching.POINTS,)
    assert result.samples == pytest.approx(expected_share(cosine_gates), abs=1e-3)
    for harmonic in (1, 3, 5):
        assert result.weights[harmonic] == pytest.approx(integral_weight(cosine_gates, harmonic),
                                                         abs=1e-3)
    assert result.conversion == pytest.approx(abs(integral_weight(cosine_gates, 1)) / 2, rel=1e-3)
    for harmonic in (3, 5):
        ratio = integral_weight(cosine_gates, harmonic) / integral_weight(cosine_gates, 1)
        assert result.folding[harmonic] == pytest.approx(abs(ratio) ** 2, rel=1e-2, abs=1e-5)
    assert result.resistance_ohm == pytest.approx(400.0, rel=1e-9)
    assert result.crossing_v == pytest.approx(0.5 + 0.7 / 6, abs=1e-4)


def test_square_gates_reach_ideal_weights(tmp_path):
    write_run(tmp_path, gates=lambda time: (trapezoid(time, 0.0, 0.5, edge=1e-12),
                                            trapezoid(time, 0.5, 0.0, edge=1e-12)))
    result = switching.fit(tmp_path)
    assert result.conversion == pytest.approx(2 / math.pi, abs=2e-3)
    assert result.folding[3] == pytest.approx(1 / 9, abs=2e-3)
    assert result.folding[5] == pytest.approx(1 / 25, abs=2e-3)
    assert result.crossing_v == pytest.approx(0.6, abs=1e-3)


def test_swapped_gates_flip_sign(tmp_path):
    write_run(tmp_path)
    forward = switching.fit(tmp_path)
    write_run(tmp_path, gates=lambda time: cosine_gates(time)[::-1])
    backward = switching.fit(tmp_path)
    assert backward.weights[1] == pytest.approx(-forward.weights[1], abs=1e-9)
    assert backward.samples == pytest.approx(-forward.samples, abs=1e-9)
    assert backward.conversion == pytest.approx(forward.conversion, rel=1e-9)


@pytest.mark.parametrize("gap_edge", ["first", "second"])
def test_gap_with_every_switch_off_fails(tmp_path, gap_edge):
    # One LO edge overlaps, the other leaves 30 ps with both gates at 0 V.
    gap = 0.03 / (PERIOD * 1e9)
    if gap_edge == "first":
        gates = lambda time: (trapezoid(time, gap, 0.5), trapezoid(time, 0.5, 0.0))
    else:
        gates = lambda time: (trapezoid(time, 0.0, 0.5), trapezoid(time, 0.5 + gap, 0.0))
    write_run(tmp_path, gates=gates)
    with pytest.raises(RecordError, match="falls to"):
        switching.fit(tmp_path)


def test_gates_above_sweep_fail(tmp_path):
    # AC-coupled gates swing about their bias and can rise above the 1.2 V sweep.
    write_run(tmp_path, gates=lambda time: (trapezoid(time, 0.0, 0.5) + 0.15,
                                            trapezoid(time, 0.5, 0.0) + 0.15))
    with pytest.raises(RecordError, match="beyond the sweep"):
        switching.fit(tmp_path)


def test_gates_below_sweep_pass(tmp_path):
    write_run(tmp_path, gates=lambda time: (trapezoid(time, 0.0, 0.5) - 0.15,
                                            trapezoid(time, 0.5, 0.0) - 0.15))
    assert switching.fit(tmp_path).crossing_v == pytest.approx(0.45, abs=1e-3)


def test_held_lo_fails(tmp_path):
    write_run(tmp_path, gates=lambda time: (np.full_like(time, 1.2), np.full_like(time, 1.0)))
    with pytest.raises(RecordError, match="cross"):
        switching.fit(tmp_path)


@pytest.mark.parametrize("currents", [(2.6e-5, -2.4e-5), (1e-5, 1e-5)])
def test_reversed_or_zero_quad_current_fails(tmp_path, currents):
    write_run(tmp_path, current_p=currents[0], current_n=currents[1])
    with pytest.raises(RecordError):
        switching.fit(tmp_path)


def test_inverted_sweep_fails(tmp_path):
    write_run(tmp_path, sweep=lambda gate: -law(gate))
    with pytest.raises(RecordError, match="never conducts"):
        switching.fit(tmp_path)


def test_negative_conductance_above_turn_on_fails(tmp_path):
    write_run(tmp_path, sweep=lambda gate: np.where(np.abs(gate - 0.9) < 0.01, -1e-3, law(gate)))
    with pytest.raises(RecordError, match="not positive"):
        switching.fit(tmp_path)


def test_short_record_fails(tmp_path):
    write_run(tmp_path, stop=START + (PERIODS - 1) * PERIOD)
    with pytest.raises(RecordError, match="outside"):
        switching.fit(tmp_path)


def test_fractional_periods_fail(tmp_path):
    write_run(tmp_path, periods=7.5)
    with pytest.raises(RecordError, match="whole"):
        switching.fit(tmp_path)


# ----------------------------------------------------------------------------
# Broken records
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", [switching.GATES, switching.SWEEP, "run.log"])
def test_missing_record_fails(tmp_path, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(RecordError):
        switching.fit(tmp_path)


@pytest.mark.parametrize("name", [switching.GATES, switching.SWEEP])
def test_truncated_record_fails(tmp_path, name):
    write_run(tmp_path)
    path = tmp_path / name
    text = path.read_text()
    path.write_text(text[:len(text) // 2].rsplit(" ", 1)[0] + "\n")
    with pytest.raises(RecordError):
        switching.fit(tmp_path)


@pytest.mark.parametrize("name", [switching.GATES, switching.SWEEP])
def test_garbled_line_fails(tmp_path, name):
    write_run(tmp_path)
    path = tmp_path / name
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError, match="not a number"):
        switching.fit(tmp_path)


def test_missing_figure_fails(tmp_path):
    write_run(tmp_path)
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("switching_current_n_a", "switching_current_x_a"))
    with pytest.raises(RecordError, match="switching_current_n_a"):
        switching.fit(tmp_path)
