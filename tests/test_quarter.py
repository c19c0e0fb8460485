# ============================================================================
# test_quarter.py  crossing, gap and timing of the 25% LO phases
# ============================================================================

import numpy as np
import pytest

from julquad import quarter
from julquad.records import RecordError

PERIOD = 416.6667e-12
QUARTER = PERIOD / 4
PERIODS = 4
START = 3 * PERIOD
TURN_ON = 0.8

# Trapezoids of 1.2 V with 40 ps edges and a 64.17 ps top are a quarter
# period wide at half height, so adjacent phases cross at 0.6 V. Under
# 0.8 V a falling edge spends its last 26.67 ps and a rising edge its first
# 26.67 ps, so every transition leaves 13.33 ps with no gate above 0.8 V and
# each gate is above it for 64.17 + 2 x 13.33 = 90.83 ps.
EDGE = 40e-12
TOP = QUARTER - EDGE


def trapezoid(time, delay):
    phase = (time - delay) % PERIOD
    return 1.2 * np.clip(np.minimum(phase / EDGE, (2 * EDGE + TOP - phase) / EDGE), 0, 1)


def record(shift=None, stop=START + (PERIODS + 1.5) * PERIOD):
    time = np.arange(0.0, stop, 0.5e-12)
    delays = [20e-12 + index * QUARTER for index in range(4)]
    for index, extra in (shift or {}).items():
        delays[index] += extra
    gates = {phase: trapezoid(time, delay) for phase, delay in zip(quarter.PHASES, delays)}
    return time, gates, np.full(time.size, 1e-3), np.full(time.size, 0.45)


def measure(*data):
    return quarter.measure(*data, START, PERIOD, PERIODS, TURN_ON)


def test_evenly_spaced_phases():
    result = measure(*record())
    assert result.worst_crossing == pytest.approx(0.6, abs=1e-3)
    assert result.margin == pytest.approx(0.2, abs=1e-3)
    assert result.gap_fraction == pytest.approx(4 * 13.333e-12 / PERIOD, abs=1e-3)
    assert result.widths["ph90"] == pytest.approx(90.83e-12, abs=0.05e-12)
    assert result.spacing_error == pytest.approx(0.0, abs=0.05e-12)
    assert result.gate_top == pytest.approx(1.2)
    assert result.supply == pytest.approx(1e-3)
    assert result.bias == pytest.approx(0.45)


@pytest.mark.parametrize("late", [1, 3])
def test_late_phase_raises_its_crossing_with_the_next(late):
    # A phase 5 ps late falls 5 ps after the next one starts to rise, so the
    # two cross at 22.5/40 of the swing, 0.675 V, and the one before it at
    # 17.5/40, 0.525 V, wherever the late one sits.
    result = measure(*record({late: 5e-12}))
    following = quarter.PHASES[(late + 1) % 4]
    before = quarter.PHASES[late - 1]
    assert result.crossings[quarter.PHASES[late], following] == pytest.approx(0.675, abs=1e-3)
    assert result.crossings[before, quarter.PHASES[late]] == pytest.approx(0.525, abs=1e-3)
    assert result.margin == pytest.approx(0.125, abs=1e-3)
    assert result.spacing_error == pytest.approx(5e-12, abs=0.05e-12)


def test_two_phases_together_miss_the_margin():
    result = measure(*record({2: QUARTER}))
    assert result.crossings["ph180", "ph270"] == pytest.approx(1.2, abs=1e-3)
    assert result.margin == pytest.approx(-0.4, abs=1e-3)


def test_a_phase_without_pulses_has_no_timing():
    time, gates, supply, bias = record()
    gates["ph90"] = np.zeros(time.size)
    result = measure(time, gates, supply, bias)
    assert result.widths["ph90"] is None
    assert result.spacing_error is None
    assert result.widths["ph0"] == pytest.approx(90.83e-12, abs=0.05e-12)


def test_short_record_fails():
    with pytest.raises(RecordError, match="lie outside"):
        measure(*record(stop=START + PERIODS * PERIOD))


def write(folder, lines=None, skip=()):
    time, gates, supply, bias = record()
    columns = [time] + [gates[phase] for phase in quarter.PHASES] + [supply, bias]
    text = [" time " + " ".join(quarter.PHASES) + " lo_supply bias"]
    text += [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    for index, line in (lines or {}).items():
        text[index] = line
    (folder / "quarter.dat").write_text("\n".join(text) + "\n")
    settings = {"quarter_period_s": PERIOD, "quarter_start_s": START,
                "quarter_periods": PERIODS, "quarter_turn_on_v": TURN_ON}
    (folder / "run.log").write_text("".join(f"{name} = {value:.10g}\n"
                                            for name, value in settings.items()
                                            if name not in skip))


def test_run_folder(tmp_path):
    write(tmp_path)
    assert quarter.read(tmp_path).margin == pytest.approx(0.2, abs=1e-3)


def test_garbled_line_fails(tmp_path):
    write(tmp_path, lines={500: "1.0e-9 0.1 0.2 x 0.3 1e-3 0.45"})
    with pytest.raises(RecordError, match="not a number"):
        quarter.read(tmp_path)


def test_missing_setting_fails(tmp_path):
    write(tmp_path, skip=("quarter_turn_on_v",))
    with pytest.raises(RecordError, match="quarter_turn_on_v"):
        quarter.read(tmp_path)


def test_missing_column_fails(tmp_path):
    write(tmp_path)
    path = tmp_path / "quarter.dat"
    path.write_text(path.read_text().replace(" bias\n", " offset\n", 1))
    with pytest.raises(RecordError, match="no column bias"):
        quarter.read(tmp_path)
