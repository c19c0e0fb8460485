# ============================================================================
# test_rf_side.py  fits of the held-LO RF side and TIA transimpedance
# ============================================================================

import math

import numpy as np
import pytest

from julquad import rf_side
from julquad.records import RecordError

F_LO = 2.4e9
SAMPLES = 64
SETTLE = 5e-9
PERIODS = 8
SOURCES = (0.025, 0.05, 0.075)
PIN_PHASE = 0.3

A1 = 6.2e-3 * np.exp(2.93j)
A3 = 0.04 * np.exp(-1.1j)
NOISE = {1: 4.4e-22, 2: 9e-22, 3: 3.2e-22, 4: 7e-22, 5: 2.8e-22}


def write_level(path, amplitude, a1, a3, drift=0.0):
    step = 1.0 / (SAMPLES * F_LO)
    time = np.arange(round((SETTLE + 2 * PERIODS / F_LO + 1e-9) / step)) * step
    angle = 2 * np.pi * F_LO * time + PIN_PHASE
    pin = amplitude * np.cos(angle)

    # Fundamental from a1 and a3, with a third harmonic and an offset that the
    # fit must reject. drift makes the compression settle over 2 ns.
    settling = 1 - drift * np.exp(-(time - SETTLE) / 2e-9)
    compression = 0.75 * a3 * amplitude ** 2 * settling
    current = np.real((a1 + compression) * amplitude * np.exp(1j * angle))
    current += 0.25 * abs(a3) * amplitude ** 3 * np.cos(3 * angle) + 2e-6
    with open(path, "w") as record:
        record.write("time i_d rf_diff\n")
        np.savetxt(record, np.column_stack([time, current, pin]), fmt="%.15e")


def write_sweep(path, columns, rows):
    with open(path, "w") as record:
        record.write(" ".join(["frequency", *columns]) + "\n")
        np.savetxt(record, rows, fmt="%.15e")


def single_pole(frequency, resistance=4.9e3, pole=12e6):
    return resistance / (1 + 1j * frequency / pole)


def write_run(folder, a1=A1, a3=A3, periods=PERIODS, drift=0.0, noise=NOISE):
    (folder / "run.log").write_text(
        f"rf_side_levels = {len(SOURCES)}\nrf_side_lo_hz = 2.4E+09\n"
        f"rf_side_settle_s = {SETTLE}\nrf_side_periods = {periods}\n"
        "rf_side_z_start_hz = 10000\nrf_side_z_stop_hz = 1E+07\n")
    for index, amplitude in enumerate(SOURCES, start=1):
        write_level(folder / f"rf_side_level{index}.dat", amplitude, a1, a3, drift)

    frequency = np.logspace(4, 7, 61)
    z = single_pole(frequency)
    write_sweep(folder / "rf_side_z.dat", ["z_re", "z_im"],
                np.column_stack([frequency, z.real, z.imag]))
    harmonics = sorted(noise)
    write_sweep(folder / "rf_side_noise.dat", ["density"],
                np.column_stack([[harmonic * F_LO for harmonic in harmonics],
                                 [noise[harmonic] for harmonic in harmonics]]))


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("a3", [A3, -A3, 0.5 * A3])
def test_polynomial_is_recovered(tmp_path, a3):
    write_run(tmp_path, a3=a3)
    result = rf_side.fit(tmp_path)

    assert result.a1 == pytest.approx(A1, rel=1e-6)
    assert result.a3 == pytest.approx(a3, rel=1e-4)
    assert result.amplitudes == pytest.approx(SOURCES, rel=1e-9)
    assert result.intercept_v == pytest.approx(math.sqrt(4 / 3 * abs(A1 / a3)), rel=1e-4)
    assert result.residual < 1e-7

    # currents are referred to the pin phase, not to the record's time origin
    expected = [(A1 + 0.75 * a3 * amplitude ** 2) * amplitude for amplitude in SOURCES]
    assert result.currents == pytest.approx(expected, rel=1e-6)


def test_later_window_is_used(tmp_path):
    # A small drift passes the settling check and must give the later window's
    # mean compression, 2 % away from the earlier one.
    write_run(tmp_path, drift=0.05)
    result = rf_side.fit(tmp_path)
    window = PERIODS / F_LO
    late = 1 - 0.05 * 2e-9 / window * (np.exp(-window / 2e-9) - np.exp(-2 * window / 2e-9))
    assert result.a3 == pytest.approx(A3 * late, rel=2e-4)
    assert result.a1 == pytest.approx(A1, rel=1e-6)
    compression = result.currents / result.amplitudes - A1
    assert compression == pytest.approx(0.75 * A3 * late * np.array(SOURCES) ** 2, rel=2e-3)


def test_rf_terms_alone():
    amplitudes = np.array([0.02, 0.04, 0.06, 0.08])
    currents = (A1 + 0.75 * A3 * amplitudes ** 2) * amplitudes
    a1, a3, residual = rf_side.rf_terms(amplitudes, currents)
    assert a1 == pytest.approx(A1, rel=1e-12)
    assert a3 == pytest.approx(A3, rel=1e-9)
    assert residual < 1e-12


@pytest.mark.parametrize("errors", [(1e-3, 3e-4), (3e-4, 1e-3)])
def test_residual_is_the_largest_misfit(errors):
    amplitudes = np.array([0.02, 0.04, 0.06, 0.08])
    currents = (A1 + 0.75 * A3 * amplitudes ** 2) * amplitudes
    currents[0] *= 1 + errors[0]
    currents[-1] *= 1 + errors[1]
    a1, a3, residual = rf_side.rf_terms(amplitudes, currents)

    model = a1 + 0.75 * a3 * amplitudes ** 2
    misfit = np.abs(currents / amplitudes - model) / np.abs(model)
    assert residual == pytest.approx(misfit.max(), rel=1e-9)
    assert 1e-4 < residual < 1e-3


def test_current_division(tmp_path):
    # The transconductor is a Norton source gm v with output impedance Zo,
    # feeding the held switch Ron and the load ZL (Cc and the TIA input).
    omega = 2 * np.pi * F_LO
    gm = 12e-3
    output = 1 / (1 / 900 + 1j * omega * 0.6e-12)
    switch = 25.0
    load = 1 / (1j * omega * 3e-12) + 1 / (1j * omega * 5e-12)

    # node analysis of that circuit, for a pin voltage of 1 V
    node = gm / (1 / output + 1 / (switch + load))
    delivered = node / (switch + load)

    write_run(tmp_path, a1=-delivered)
    result = rf_side.fit(tmp_path)
    hand = gm * output / (output + switch + load)
    assert result.a1 == pytest.approx(-hand, rel=1e-6)
    assert abs(result.a1) < 0.9 * gm


def test_transimpedance_is_read_back(tmp_path):
    write_run(tmp_path)
    result = rf_side.fit(tmp_path)
    assert result.frequency == pytest.approx(np.logspace(4, 7, 61), rel=1e-12)
    assert result.transimpedance == pytest.approx(single_pole(result.frequency), rel=1e-12)
    assert abs(result.transimpedance[0]) == pytest.approx(4.9e3, rel=1e-5)


def test_noise_is_a_quarter_of_the_difference(tmp_path):
    write_run(tmp_path)
    result = rf_side.fit(tmp_path)
    assert result.noise == pytest.approx({1: 1.1e-22, 3: 0.8e-22, 5: 0.7e-22}, rel=1e-12, abs=0)


# ----------------------------------------------------------------------------
# Refused records
# ----------------------------------------------------------------------------

def test_missing_record_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "rf_side_level2.dat").unlink()
    with pytest.raises(RecordError):
        rf_side.fit(tmp_path)


@pytest.mark.parametrize("name", ["rf_side_level3.dat", "rf_side_z.dat", "rf_side_noise.dat"])
@pytest.mark.parametrize("whole_lines", [True, False])
def test_truncated_record_fails(tmp_path, name, whole_lines):
    write_run(tmp_path)
    path = tmp_path / name
    text = path.read_text()
    if whole_lines:
        lines = text.splitlines(keepends=True)
        path.write_text("".join(lines[: len(lines) // 2]))
    else:
        path.write_text(text[: len(text) // 2 + 7])
    with pytest.raises(RecordError):
        rf_side.fit(tmp_path)


@pytest.mark.parametrize("name", ["rf_side_level1.dat", "rf_side_z.dat", "rf_side_noise.dat"])
def test_garbled_line_fails(tmp_path, name):
    write_run(tmp_path)
    path = tmp_path / name
    lines = path.read_text().splitlines()
    lines[2] = lines[2].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError):
        rf_side.fit(tmp_path)


@pytest.mark.parametrize("density", [0.0, -3.2e-22])
def test_non_positive_density_fails(tmp_path, density):
    write_run(tmp_path, noise={**NOISE, 3: density})
    with pytest.raises(RecordError):
        rf_side.fit(tmp_path)


def test_missing_harmonic_fails(tmp_path):
    write_run(tmp_path, noise={harmonic: density for harmonic, density in NOISE.items()
                               if harmonic != 5})
    with pytest.raises(RecordError):
        rf_side.fit(tmp_path)


def test_missing_setting_fails(tmp_path):
    write_run(tmp_path)
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("rf_side_periods", "rf_side_period"))
    with pytest.raises(RecordError):
        rf_side.fit(tmp_path)


def test_window_of_part_periods_fails(tmp_path):
    write_run(tmp_path, periods=7.5)
    with pytest.raises(RecordError):
        rf_side.fit(tmp_path)


def test_unsettled_compression_fails(tmp_path):
    write_run(tmp_path, drift=1.0)
    with pytest.raises(RecordError, match="between windows"):
        rf_side.fit(tmp_path)


def test_negative_transimpedance_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "rf_side_z.dat"
    frequency = np.logspace(4, 7, 61)
    z = -single_pole(frequency)
    write_sweep(path, ["z_re", "z_im"], np.column_stack([frequency, z.real, z.imag]))
    with pytest.raises(RecordError):
        rf_side.fit(tmp_path)


def test_missing_transimpedance_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "rf_side_z.dat").unlink()
    with pytest.raises(RecordError):
        rf_side.fit(tmp_path)
