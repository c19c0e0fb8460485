# ============================================================================
# test_iq_blocks.py  block records of the quadrature model
# ============================================================================

import math

import numpy as np
import pytest

from julquad import iq_blocks, iq_gain
from julquad.records import RecordError

F_LO = 2.4e9
PERIOD = 1 / F_LO


def write_record(path, columns):
    """A wrdata record, its scale the first column."""
    with open(path, "w") as output:
        output.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            output.write(" ".join(f"{value:.12e}" for value in row) + "\n")


# ----------------------------------------------------------------------------
# Gates
# ----------------------------------------------------------------------------

def write_gates(folder, high=1.3, low=0.3, periods=12):
    time = np.linspace(0, periods * PERIOD, periods * 600 + 1)
    phase = np.mod(time / PERIOD, 1.0)
    columns = {"time": time}
    for index, name in enumerate(iq_blocks.GATE_COLUMNS):
        inside = np.mod(phase - index / 4 - 0.001, 1.0) < 0.25
        columns[name] = np.where(inside, high, low)
    write_record(folder / iq_blocks.GATES, columns)


def test_gate_levels_are_the_pulse_top_and_the_rest(tmp_path):
    write_gates(tmp_path, high=1.3, low=0.3)
    gates = iq_blocks.read_gates(tmp_path, F_LO, 2 * PERIOD, 8)
    assert gates.high_v == pytest.approx(1.3)
    assert gates.low_v == pytest.approx(0.3)
    assert gates.periods == 8


def test_gates_fail_when_missing_flat_or_short(tmp_path):
    with pytest.raises(RecordError, match="no such record"):
        iq_blocks.read_gates(tmp_path, F_LO, 2 * PERIOD, 8)
    write_gates(tmp_path, high=0.3, low=0.3)
    with pytest.raises(RecordError, match="no pulses"):
        iq_blocks.read_gates(tmp_path, F_LO, 2 * PERIOD, 8)
    write_gates(tmp_path)
    with pytest.raises(RecordError):
        iq_blocks.read_gates(tmp_path, F_LO, 2 * PERIOD, 20)


def test_switching_fit_from_gates_and_sweep(tmp_path):
    write_gates(tmp_path)
    gate = np.linspace(0, 1.5, 751)
    write_record(tmp_path / iq_blocks.SWEEP,
                 {"v-sweep": gate, "switch_conductance": 0.04 * np.maximum(gate - 0.7, 0.0)})
    gates = iq_blocks.read_gates(tmp_path, F_LO, 2 * PERIOD, 8)
    _, weights = iq_blocks.switching_fit(gates, tmp_path, F_LO)
    for path in iq_gain.PATHS:
        assert abs(weights[path][1]) / 2 == pytest.approx(math.sqrt(2) / math.pi, rel=3e-3)


# ----------------------------------------------------------------------------
# RF side
# ----------------------------------------------------------------------------

A1 = 6e-3 * np.exp(2.9j)
A3 = -6e-4 + 1e-5j
NOISE = {1: 1.1e-22, 3: 1.2e-22, 5: 1.3e-22}


def write_rf_held(folder, levels=(0.019, 0.038, 0.057), skip=None):
    settle, periods = 10e-9, 8
    time = np.arange(0, settle + 2 * periods * PERIOD + 1e-9, PERIOD / 64)
    for index, amplitude in enumerate(levels, start=1):
        if index == skip:
            continue
        current = (A1 + 0.75 * A3 * amplitude ** 2) * amplitude
        write_record(folder / f"rf_side_level{index}.dat",
                     {"time": time,
                      "i_d": np.real(current * np.exp(2j * np.pi * F_LO * time)),
                      "rf_diff": amplitude * np.cos(2 * np.pi * F_LO * time)})
    frequency = F_LO * np.arange(1, 6)
    density = [4 * NOISE.get(harmonic, 1e-22) for harmonic in range(1, 6)]
    write_record(folder / "rf_side_noise.dat", {"frequency": frequency, "density": density})
    (folder / "run.log").write_text(
        f"rf_side_levels = {len(levels)}\nrf_side_lo_hz = {F_LO}\n"
        f"rf_side_settle_s = {settle}\nrf_side_periods = {periods}\n")


def test_rf_held_recovers_a1_a3_and_noise(tmp_path):
    write_rf_held(tmp_path)
    held = iq_blocks.read_rf_held(tmp_path)
    assert held.a1 == pytest.approx(A1, rel=1e-4)
    assert held.a3 == pytest.approx(A3, rel=1e-2)
    assert held.noise == pytest.approx(NOISE)
    assert held.intercept_v == pytest.approx(math.sqrt(4 / 3 * abs(A1 / A3)), rel=1e-2)


def test_rf_held_fails_without_a_level(tmp_path):
    write_rf_held(tmp_path, skip=2)
    with pytest.raises(RecordError, match="rf_side_level2.dat"):
        iq_blocks.read_rf_held(tmp_path)


# ----------------------------------------------------------------------------
# TIA pair
# ----------------------------------------------------------------------------

TRANSFER = np.array([[5000 - 300j, 150 + 40j], [-150 - 40j, 5000 - 300j]])
SPACING = 0.5e6
START = 1e-6
TONE_V = 0.1
PRODUCT_V = {"i": 1e-6, "q": 2e-6}


def write_tia_pair(folder, output_cm=0.59, skip=None):
    frequency = SPACING * np.arange(1, 7)
    for column, drive in enumerate(iq_gain.PATHS):
        write_record(folder / f"tia_drive_{drive}.dat",
                     {"frequency": frequency,
                      "i_re": np.full(6, TRANSFER[0, column].real),
                      "i_im": np.full(6, TRANSFER[0, column].imag),
                      "q_re": np.full(6, TRANSFER[1, column].real),
                      "q_im": np.full(6, TRANSFER[1, column].imag)})
    spectrum = np.logspace(5, 7, 41)
    for path, density in (("i", 50e-9), ("q", 60e-9)):
        write_record(folder / f"tia_noise_{path}.dat",
                     {"frequency": spectrum, "onoise_spectrum": np.full(41, density)})

    time = np.arange(START - 10e-9, START + 1 / SPACING + 10e-9, 2e-9)
    lines = ["tia_input_cm_i_v = 0.3", "tia_input_cm_q_v = 0.3",
             f"tia_output_cm_i_v = {output_cm}", "tia_output_cm_q_v = 0.59",
             "tia_temperature_c = 27", "tia_resistor_ohm = 2700",
             f"tia_resistor_density = {4 * 1.380649e-23 * 300.15 * 2700}",
             "tia_pairs = 3", f"tia_start_s = {START}",
             "tia_itone_low_a = 1e-5", "tia_itone_high_a = 2e-5"]
    for pair in (1, 2, 3):
        f1, f2 = (pair + 1) * SPACING, (pair + 2) * SPACING
        lines += [f"tia_f1_hz_{pair} = {f1}", f"tia_f2_hz_{pair} = {f2}"]
        for level, scale in (("low", 1.0), ("high", 2.0)):
            for path in iq_gain.PATHS:
                if (path, level, pair) == skip:
                    continue
                tone = scale * TONE_V
                product = scale ** 3 * PRODUCT_V[path]
                value = (tone * (np.cos(2 * np.pi * f1 * time) + np.cos(2 * np.pi * f2 * time))
                         + product * (np.cos(2 * np.pi * (2 * f1 - f2) * time)
                                      + np.cos(2 * np.pi * (2 * f2 - f1) * time)))
                write_record(folder / f"tia_{path}_{level}_{pair}.dat",
                             {"time": time, "if_diff": value})
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_tia_pair_transfers_noise_and_intercepts(tmp_path):
    write_tia_pair(tmp_path)
    pair = iq_blocks.read_tia_pair(tmp_path, 1e6)
    assert sorted(pair.transfers) == pytest.approx(list(SPACING * np.arange(1, 7)))
    assert pair.transfers[1.5e6] == pytest.approx(TRANSFER)
    assert pair.noise_output["i"] == pytest.approx(50e-9 ** 2)
    assert pair.noise_output["q"] == pytest.approx(60e-9 ** 2)
    assert pair.resistor_ohm == 2700
    for path in iq_gain.PATHS:
        intercepts = dict(pair.products[path])
        assert sorted(intercepts) == pytest.approx([0.5e6, 1e6, 1.5e6, 2e6, 2.5e6, 3e6])
        expected = math.sqrt(TONE_V ** 3 / PRODUCT_V[path])
        assert all(value == pytest.approx(expected, rel=1e-3) for value in intercepts.values())
        assert dict(pair.product_tones[path])[3e6] == (2e6, 2.5e6)


def test_tia_pair_fails_out_of_range_or_missing(tmp_path):
    write_tia_pair(tmp_path, output_cm=1.1)
    with pytest.raises(RecordError, match="tia_output_cm_i_v"):
        iq_blocks.read_tia_pair(tmp_path, 1e6)
    write_tia_pair(tmp_path, skip=("q", "high", 2))
    (tmp_path / "tia_q_high_2.dat").unlink(missing_ok=True)
    with pytest.raises(RecordError, match="tia_q_high_2.dat"):
        iq_blocks.read_tia_pair(tmp_path, 1e6)


def test_tia_pair_fails_on_a_garbled_transfer(tmp_path):
    write_tia_pair(tmp_path)
    path = tmp_path / "tia_drive_q.dat"
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError, match="not a number"):
        iq_blocks.read_tia_pair(tmp_path, 1e6)
