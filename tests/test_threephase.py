# ============================================================================
# test_threephase.py  three-phase routine and bench figures
# ============================================================================

import math

import numpy as np
import pytest

from julquad import bench, threephase
from julquad.records import RecordError, phasor, read_wrdata

F_LO = 2.4e9
STARTS = [0.0, 20e-9, 40e-9]
SETTLE = 8e-9
PERIODS = 24


def step_record(amplitude, theta, offset, pin, order=1, stop=60e-9, seed=3):
    """IF levels A cos(theta + k order 120) + offset, RF pin at fLO, on a ragged time grid."""
    generator = np.random.default_rng(seed)
    time = np.cumsum(generator.uniform(2e-12, 6e-12, size=int(stop / 4e-12) + 200))
    time = np.concatenate(([0.0], time[time < stop], [stop]))
    step = np.searchsorted(STARTS, time, side="right") - 1
    rf_phase = order * threephase.STEP * step
    level = amplitude * np.cos(theta + rf_phase) + offset
    ripple = 0.05 * np.cos(2 * np.pi * 2 * F_LO * time + 0.3)
    if_diff = level + ripple
    rf_diff = pin * np.cos(2 * np.pi * F_LO * time + 1.1 + rf_phase)
    return time, if_diff, rf_diff


# ----------------------------------------------------------------------------
# Solver
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_solve_known_amplitude_phase_offset(order):
    levels = [0.25 * math.cos(0.7 + k * order * threephase.STEP) - 0.04 for k in range(3)]
    amplitude, theta, offset = threephase.solve(levels, order)
    assert amplitude == pytest.approx(0.25, rel=1e-9)
    assert theta == pytest.approx(0.7, abs=1e-9)
    assert offset == pytest.approx(-0.04, abs=1e-12)


def test_solve_wrong_order_mirrors_phase():
    levels = [0.25 * math.cos(0.7 + k * threephase.STEP) for k in range(3)]
    amplitude, theta, _ = threephase.solve(levels, -1)
    assert amplitude == pytest.approx(0.25, rel=1e-9)
    assert theta == pytest.approx(-0.7, abs=1e-9)


def test_solve_sign_of_offset_and_phase():
    levels = [-0.25 * math.cos(0.2 + k * threephase.STEP) + 0.1 for k in range(3)]
    amplitude, theta, offset = threephase.solve(levels, 1)
    assert amplitude == pytest.approx(0.25, rel=1e-9)
    assert math.cos(theta) == pytest.approx(-math.cos(0.2), abs=1e-9)
    assert offset == pytest.approx(0.1, abs=1e-12)


def test_solve_refuses_two_levels():
    with pytest.raises(RecordError):
        threephase.solve([0.1, 0.2], 1)


# ----------------------------------------------------------------------------
# Record fit
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_fit_gain_from_ragged_record(order):
    time, if_diff, rf_diff = step_record(0.30, 2.0, 0.015, 0.02, order)
    result = threephase.fit(time, if_diff, rf_diff, F_LO, STARTS, SETTLE, PERIODS, order)
    assert result.amplitude == pytest.approx(0.30, rel=1e-3)
    assert result.offset == pytest.approx(0.015, abs=1e-4)
    assert result.pin_amplitude == pytest.approx(0.02, rel=1e-3)
    assert result.gain_db == pytest.approx(20 * math.log10(15.0), abs=0.01)


def test_fit_divides_by_pin_not_source():
    source = 0.025
    pin = 0.86 * source
    time, if_diff, rf_diff = step_record(0.30, 0.4, 0.0, pin)
    result = threephase.fit(time, if_diff, rf_diff, F_LO, STARTS, SETTLE, PERIODS)
    assert result.gain == pytest.approx(0.30 / pin, rel=2e-3)
    assert result.pin_amplitude / source == pytest.approx(0.86, rel=2e-3)


def test_fit_refuses_truncated_record():
    time, if_diff, rf_diff = step_record(0.3, 0.0, 0.0, 0.02, stop=45e-9)
    with pytest.raises(RecordError, match="outside"):
        threephase.fit(time, if_diff, rf_diff, F_LO, STARTS, SETTLE, PERIODS)


def test_fit_refuses_window_into_next_step():
    time, if_diff, rf_diff = step_record(0.3, 0.0, 0.0, 0.02)
    with pytest.raises(RecordError, match="next step"):
        threephase.fit(time, if_diff, rf_diff, F_LO, STARTS, 15e-9, PERIODS)


def settling_record(amplitude, theta, offset, pin, tau, order=1, stop=60e-9, seed=5):
    """As step_record, with each IF level reached through one time constant tau."""
    time, _, rf_diff = step_record(amplitude, theta, offset, pin, order, stop, seed)
    targets = [amplitude * math.cos(theta + order * threephase.STEP * k) + offset
               for k in range(3)]
    level = np.empty_like(time)
    start_level = offset + 0.2
    for k, start in enumerate(STARTS):
        following = STARTS[k + 1] if k < 2 else np.inf
        inside = (time >= start) & (time < following)
        level[inside] = targets[k] + (start_level - targets[k]) * np.exp(-(time[inside] - start) / tau)
        if k < 2:
            start_level = targets[k] + (start_level - targets[k]) * math.exp(-(following - start) / tau)
    ripple = 0.05 * np.cos(2 * np.pi * 2 * F_LO * time + 0.3)
    return time, level + ripple, rf_diff


@pytest.mark.parametrize("order", [1, -1])
def test_settling_fit_finds_levels_before_they_settle(order):
    time, if_diff, rf_diff = settling_record(0.30, 2.0, 0.015, 0.02, 6e-9, order)
    result = threephase.fit(time, if_diff, rf_diff, F_LO, STARTS, SETTLE, PERIODS, order,
                            settling=True)
    assert result.gain_db == pytest.approx(20 * math.log10(15.0), abs=0.01)
    assert result.offset == pytest.approx(0.015, abs=1e-4)
    assert result.tau == pytest.approx(6e-9, rel=0.02)
    # the span means alone read the gain low
    assert 20 * math.log10(result.amplitude / result.span_amplitude) > 0.5


def test_settling_fit_of_a_settled_record_gives_the_means():
    time, if_diff, rf_diff = step_record(0.30, 2.0, 0.015, 0.02)
    result = threephase.fit(time, if_diff, rf_diff, F_LO, STARTS, SETTLE, PERIODS, settling=True)
    assert result.amplitude == pytest.approx(0.30, rel=1e-3)
    assert result.amplitude == pytest.approx(result.span_amplitude, rel=1e-3)


def test_settling_slower_than_the_span_fails():
    time, if_diff, rf_diff = settling_record(0.30, 2.0, 0.015, 0.02, 100e-9)
    with pytest.raises(RecordError, match="slower"):
        threephase.fit(time, if_diff, rf_diff, F_LO, STARTS, SETTLE, PERIODS, settling=True)


def test_ringing_steps_fail_the_settling_fit():
    time, if_diff, rf_diff = settling_record(0.30, 2.0, 0.015, 0.02, 6e-9)
    since = time - np.array(STARTS)[np.searchsorted(STARTS, time, side="right") - 1]
    if_diff = if_diff + 0.1 * np.exp(-since / 6e-9) * np.cos(2 * np.pi * since / 4e-9)
    with pytest.raises(RecordError, match="one exponential"):
        threephase.fit(time, if_diff, rf_diff, F_LO, STARTS, SETTLE, PERIODS, settling=True)


def test_phasor_refuses_part_period():
    time, _, rf_diff = step_record(0.3, 0.0, 0.0, 0.02)
    with pytest.raises(RecordError):
        phasor(time, rf_diff, F_LO, 1e-9, 2.5)


# ----------------------------------------------------------------------------
# Bench files
# ----------------------------------------------------------------------------

def write_run(folder, time, if_diff, rf_diff, ratio_db=-0.4, extra=""):
    with open(folder / "three_phase.dat", "w") as record:
        record.write(" time if_diff rf_diff\n")
        for row in zip(time, if_diff, rf_diff):
            record.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    (folder / "run.log").write_text(
        f"three_phase_lo_hz = {F_LO:g}\n"
        + "".join(f"three_phase_step{k}_s = {start:g}\n" for k, start in enumerate(STARTS))
        + f"three_phase_settle_s = {SETTLE:g}\nthree_phase_periods = {PERIODS}\n"
        + "three_phase_order = 1\nrf_source_mv = 25\n"
        + f"if_ratio_db = {ratio_db}\n" + extra)


def figures(text):
    return {line.split("=")[0].strip(): float(line.split("=")[1])
            for line in text.splitlines() if "=" in line}


def test_conversion_adds_if_ratio(tmp_path, capsys):
    time, if_diff, rf_diff = step_record(0.30, 1.0, 0.0, 0.0215)
    write_run(tmp_path, time, if_diff, rf_diff, ratio_db=-0.4)
    assert bench.main(["conversion", "--folder", str(tmp_path)]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["gain_db"] == pytest.approx(20 * math.log10(0.30 / 0.0215) - 0.4, abs=0.02)
    assert printed["pin_to_source"] == pytest.approx(0.86, rel=2e-3)


def test_conversion_takes_the_settled_gain(tmp_path, capsys):
    time, if_diff, rf_diff = settling_record(0.30, 1.0, 0.0, 0.0215, 6e-9)
    write_run(tmp_path, time, if_diff, rf_diff, ratio_db=-0.4)
    assert bench.main(["conversion", "--folder", str(tmp_path)]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["gain_db"] == pytest.approx(20 * math.log10(0.30 / 0.0215) - 0.4, abs=0.02)
    assert printed["settling_tau_ns"] == pytest.approx(6.0, rel=0.02)
    assert printed["settling_correction_db"] > 0.5


def write_supply_run(folder, time, current, rf_diff, z_ohm=4900.0, ripple_db=-60.0, drop=""):
    with open(folder / "supply_currents.dat", "w") as record:
        record.write(" time sc_diff rf_diff\n")
        for row in zip(time, current, rf_diff):
            record.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    settings = {"supply_lo_hz": F_LO, "supply_start_s": STARTS[0],
                "supply_step_s": STARTS[1] - STARTS[0], "supply_settle_s": SETTLE,
                "supply_periods": PERIODS, "quad_resistance_ohm": 590.0,
                "z_1mhz_ohm": z_ohm, "ripple_gain_db": ripple_db}
    (folder / "run.log").write_text("".join(f"{name} = {value:g}\n"
                                            for name, value in settings.items() if name != drop))


@pytest.mark.parametrize("z_ohm, ripple_db", [(4900.0, -60.0), (2450.0, -25.0)])
def test_supply_rejection_is_short_circuit_gain_over_ripple(tmp_path, capsys, z_ohm, ripple_db):
    # 75 uA of short-circuit current for 21.5 mV at the pins, an offset of
    # 2 uA and 50 uA of ripple at 2 fLO, which the period average removes
    time, levels, rf_diff = step_record(0.075, 1.0, 0.002, 0.0215)
    write_supply_run(tmp_path, time, 1e-3 * levels, rf_diff, z_ohm, ripple_db)
    assert bench.main(["supply", "--folder", str(tmp_path)]) == 0
    printed = figures(capsys.readouterr().out)
    gain_db = 20 * math.log10(75e-6 / 0.0215 * z_ohm)
    assert printed["short_circuit_ms"] == pytest.approx(1e3 * 75e-6 / 0.0215, rel=2e-3)
    assert printed["conversion_1mhz_db"] == pytest.approx(gain_db, abs=0.02)
    assert printed["rejection_db"] == pytest.approx(gain_db - ripple_db, abs=0.02)


@pytest.mark.parametrize("drop", ["ripple_gain_db", "z_1mhz_ohm"])
def test_supply_without_a_figure_fails(tmp_path, capsys, drop):
    time, levels, rf_diff = step_record(0.075, 1.0, 0.002, 0.0215)
    write_supply_run(tmp_path, time, 1e-3 * levels, rf_diff, drop=drop)
    assert bench.main(["supply", "--folder", str(tmp_path)]) == 1
    assert drop in capsys.readouterr().err


def test_supply_without_transimpedance_fails(tmp_path, capsys):
    time, levels, rf_diff = step_record(0.075, 1.0, 0.002, 0.0215)
    write_supply_run(tmp_path, time, 1e-3 * levels, rf_diff, z_ohm=-1.0)
    assert bench.main(["supply", "--folder", str(tmp_path)]) == 1
    assert "z_1mhz_ohm" in capsys.readouterr().err


def test_garbled_record_fails(tmp_path, capsys):
    time, if_diff, rf_diff = step_record(0.30, 1.0, 0.0, 0.0215)
    write_run(tmp_path, time, if_diff, rf_diff)
    lines = (tmp_path / "three_phase.dat").read_text().splitlines()
    lines[500] = lines[500].replace("e", "#", 1)
    (tmp_path / "three_phase.dat").write_text("\n".join(lines) + "\n")
    assert bench.main(["conversion", "--folder", str(tmp_path)]) == 1
    assert "not a number" in capsys.readouterr().err


def test_missing_setting_fails(tmp_path, capsys):
    time, if_diff, rf_diff = step_record(0.30, 1.0, 0.0, 0.0215)
    write_run(tmp_path, time, if_diff, rf_diff)
    log = (tmp_path / "run.log").read_text().replace("if_ratio_db", "if_ratio")
    (tmp_path / "run.log").write_text(log)
    assert bench.main(["conversion", "--folder", str(tmp_path)]) == 1
    assert "if_ratio_db" in capsys.readouterr().err


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError):
        read_wrdata(tmp_path / "three_phase.dat")


def test_missing_column_fails(tmp_path, capsys):
    time, if_diff, rf_diff = step_record(0.30, 1.0, 0.0, 0.0215)
    write_run(tmp_path, time, if_diff, rf_diff)
    record = tmp_path / "three_phase.dat"
    record.write_text(record.read_text().replace("rf_diff", "rf_pin", 1))
    with pytest.raises(RecordError, match="no column rf_diff"):
        read_wrdata(record, columns=("if_diff", "rf_diff"))
    assert bench.main(["conversion", "--folder", str(tmp_path)]) == 1
    assert "no column rf_diff" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Tone and leakage
# ----------------------------------------------------------------------------

def test_tone_gain(tmp_path, capsys):
    f_rf, f_if = 2.403e9, 3e6
    time = np.linspace(0, 400e-9, 400001)
    rf_diff = 0.02 * np.cos(2 * np.pi * f_rf * time + 0.5)
    if_diff = 0.25 * np.cos(2 * np.pi * f_if * time - 1.0) + 0.01 + 0.03 * np.cos(2 * np.pi * 2 * 2.4e9 * time)
    np.savetxt(tmp_path / "tone.dat", np.column_stack([time, if_diff, rf_diff]),
               header="time if_diff rf_diff", comments=" ")
    (tmp_path / "run.log").write_text(
        "tone_rf_hz = 2.403e9\ntone_if_hz = 3e6\ntone_start_s = 50e-9\ntone_periods = 1\n")
    assert bench.main(["tone", "--folder", str(tmp_path)]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["gain_db"] == pytest.approx(20 * math.log10(12.5), abs=0.01)


def test_leakage_dbm(tmp_path, capsys):
    time = np.linspace(0, 20e-9, 20001)
    rf_diff = 1e-3 * np.cos(2 * np.pi * 2.4e9 * time)
    # 2.5 mV at the Cc nodes, with a DC level and a 3 fLO term that the
    # phasor at fLO must leave out
    cc_diff = 0.2 + 2.5e-3 * np.sin(2 * np.pi * 2.4e9 * time) + 1e-3 * np.cos(
        2 * np.pi * 7.2e9 * time)
    np.savetxt(tmp_path / "leakage.dat", np.column_stack([time, rf_diff, cc_diff]),
               header="time rf_diff cc_diff", comments=" ")
    (tmp_path / "run.log").write_text(
        "leak_lo_hz = 2.4e9\nleak_start_s = 5e-9\nleak_periods = 24\n")
    assert bench.main(["leakage", "--folder", str(tmp_path)]) == 0
    printed = figures(capsys.readouterr().out)
    # 1 mV peak into 100 ohm is 5 nW, -53.0 dBm
    assert printed["lo_dbm"] == pytest.approx(-53.01, abs=0.01)
    assert printed["lo_cc_mv"] == pytest.approx(2.5, rel=1e-3)


def test_fit_removes_lo_leak_from_pin_amplitude():
    time, if_diff, rf_diff = step_record(0.30, 0.4, 0.0, 0.02)
    leak = 0.004 * np.cos(2 * np.pi * F_LO * time - 0.6)
    result = threephase.fit(time, if_diff, rf_diff + leak, F_LO, STARTS, SETTLE, PERIODS)
    assert result.pin_amplitude == pytest.approx(0.02, rel=2e-3)
    assert result.pin_leak == pytest.approx(0.004, rel=1e-2)


def test_fit_refuses_pins_that_ignore_the_steps():
    time, if_diff, _ = step_record(0.30, 0.4, 0.0, 0.02)
    steady = 0.02 * np.cos(2 * np.pi * F_LO * time)
    with pytest.raises(RecordError, match="do not follow"):
        threephase.fit(time, if_diff, steady, F_LO, STARTS, SETTLE, PERIODS)
