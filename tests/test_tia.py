# ============================================================================
# test_tia.py  TIA block fit on synthetic records
# ============================================================================

import math

import numpy as np
import pytest

from julquad import tia
from julquad.records import RecordError

PAIRS    = [(1.0e6, 1.5e6), (1.5e6, 2.0e6), (2.0e6, 2.5e6)]
PRODUCTS = [0.5e6, 2.0e6, 1.0e6, 2.5e6, 1.5e6, 3.0e6]
START    = 1e-6
WINDOW   = 2e-6
CURRENTS = {"low": 35e-6, "high": 70e-6}
TONES    = {"low": (0.200, 0.100), "high": (0.400, 0.200)}
KELVIN   = 263.15


def settings_text(**changes):
    settings = {"tia_pairs": 3, "tia_start_s": START,
                "tia_itone_low_a": CURRENTS["low"], "tia_itone_high_a": CURRENTS["high"],
                "tia_input_cm_v": 0.297, "tia_output_cm_v": 0.588,
                "tia_temperature_c": KELVIN - 273.15, "tia_resistor_ohm": 2690.0,
                "tia_resistor_density": 4 * 1.380649e-23 * KELVIN * 2690.0}
    for pair, (f1, f2) in enumerate(PAIRS, start=1):
        settings[f"tia_f1_hz_{pair}"] = f1
        settings[f"tia_f2_hz_{pair}"] = f2
    settings.update(changes)
    return "".join(f"{name} = {value!r}\n" for name, value in settings.items())


def write_pair(path, f1, f2, tones, products, seed):
    """Tones and products on a ragged grid, with a start-up burst before the window."""
    generator = np.random.default_rng(seed)
    time = 0.5e-6 + np.cumsum(generator.uniform(0.95e-9, 1.05e-9, size=2600))
    time = time[time < START + WINDOW + 10e-9]
    if_diff = (tones[0] * np.cos(2 * np.pi * f1 * time + 0.4)
               + tones[1] * np.cos(2 * np.pi * f2 * time - 1.2))
    for index, frequency in enumerate((2 * f1 - f2, 2 * f2 - f1)):
        if_diff += products[index] * np.cos(2 * np.pi * frequency * time + 0.9 * index)
    burst = time < START - 20e-9
    if_diff[burst] += 0.05 * np.cos(2 * np.pi * (2 * f1 - f2) * time[burst])
    with open(path, "w") as record:
        record.write(" time                if_diff            \n")
        np.savetxt(record, np.column_stack([time, if_diff]), fmt=" %.12e")


def write_noise(path, frequency, density):
    with open(path, "w") as record:
        record.write(" frequency           onoise_spectrum    \n")
        np.savetxt(record, np.column_stack([frequency, density]), fmt=" %.12e")


NOISE_FREQUENCY = np.logspace(5, 7, 41)
NOISE_DENSITY = 60e-9 * (1 + 1e6 / NOISE_FREQUENCY) ** 0.5


def write_run(folder, products, tones=TONES, **changes):
    """products maps each level to the IM3 amplitude at each product frequency."""
    (folder / "run.log").write_text("Circuit: julquad model block tia at tt\n"
                                    + settings_text(**changes))
    for level in ("low", "high"):
        for pair, (f1, f2) in enumerate(PAIRS, start=1):
            amplitudes = [products[level][2 * f1 - f2], products[level][2 * f2 - f1]]
            write_pair(folder / f"tia_{level}_{pair}.dat", f1, f2, tones[level], amplitudes,
                       seed=10 * pair + len(level))
    write_noise(folder / "tia_noise.dat", NOISE_FREQUENCY, NOISE_DENSITY)


def cubic(low, factor=None):
    """High-level products 8 times the low ones, times an optional factor per frequency."""
    factor = factor or {}
    return {"low": dict(low),
            "high": {frequency: 8 * value * factor.get(frequency, 1.0)
                     for frequency, value in low.items()}}


def expected(tones, product):
    return math.sqrt(math.sqrt(tones[0] * tones[1]) ** 3 / product)


EVEN = {frequency: 40e-6 for frequency in PRODUCTS}


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_intercepts_slopes_and_tones(tmp_path):
    low = {frequency: (30 + 4 * index) * 1e-6 for index, frequency in enumerate(sorted(PRODUCTS))}
    factor = {1.0e6: 2.0, 2.5e6: 0.5}
    write_run(tmp_path, cubic(low, factor))
    result = tia.fit(tmp_path)

    assert [frequency for frequency, _ in result.products] == sorted(PRODUCTS)
    for frequency, oip3 in result.products:
        oip3_low = expected(TONES["low"], low[frequency])
        oip3_high = expected(TONES["high"], 8 * low[frequency] * factor.get(frequency, 1.0))
        assert oip3 == pytest.approx(min(oip3_low, oip3_high), rel=1e-3)

    slopes = dict(result.slopes)
    assert [frequency for frequency, _ in result.slopes] == sorted(PRODUCTS)
    assert slopes[0.5e6] == pytest.approx(3.0, abs=1e-3)
    assert slopes[1.0e6] == pytest.approx(4.0, abs=1e-3)
    assert slopes[2.5e6] == pytest.approx(2.0, abs=1e-3)

    assert result.tone_output_v == pytest.approx((0.150, 0.300), rel=1e-4)

    tones = dict(result.product_tones)
    assert tones[0.5e6] == (1.0e6, 1.5e6)
    assert tones[3.0e6] == (2.0e6, 2.5e6)
    assert tones[1.5e6] == (2.0e6, 2.5e6)


def test_slope_uses_the_tone_currents(tmp_path):
    write_run(tmp_path, cubic(EVEN), tia_itone_high_a=4 * CURRENTS["low"])
    slopes = dict(tia.fit(tmp_path).slopes)
    assert slopes[3.0e6] == pytest.approx(1.5, abs=1e-3)


@pytest.mark.parametrize("worst_frequency", [0.5e6, 3.0e6])
def test_worst_product(tmp_path, worst_frequency):
    low = dict(EVEN)
    low[worst_frequency] = 90e-6
    write_run(tmp_path, cubic(low))
    result = tia.fit(tmp_path)
    assert result.worst_frequency_hz == worst_frequency
    assert result.worst_oip3_v == pytest.approx(expected(TONES["low"], 90e-6), rel=1e-3)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_worst_level(tmp_path, factor):
    write_run(tmp_path, cubic(EVEN, {frequency: factor for frequency in PRODUCTS}))
    result = tia.fit(tmp_path)
    oip3_low = expected(TONES["low"], 40e-6)
    worst = min(oip3_low, oip3_low / math.sqrt(factor))
    assert result.worst_oip3_v == pytest.approx(worst, rel=1e-3)
    for _, oip3 in result.products:
        assert oip3 == pytest.approx(worst, rel=1e-3)


def test_noise_densities(tmp_path):
    write_run(tmp_path, cubic(EVEN))
    result = tia.fit(tmp_path)
    assert result.noise_frequency == pytest.approx(NOISE_FREQUENCY, rel=1e-9)
    assert result.noise_output == pytest.approx(NOISE_DENSITY ** 2, rel=1e-9)


# ----------------------------------------------------------------------------
# Resistor noise check
# ----------------------------------------------------------------------------

def test_resistor_at_4ktr_passes(tmp_path):
    write_run(tmp_path, cubic(EVEN))
    assert tia.fit(tmp_path).resistor_noise_ratio == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("scale", [0.1, 10.0])
def test_resistor_off_4ktr_fails(tmp_path, scale):
    density = scale * 4 * 1.380649e-23 * KELVIN * 2690.0
    write_run(tmp_path, cubic(EVEN), tia_resistor_density=density)
    with pytest.raises(RecordError, match="4kTR"):
        tia.fit(tmp_path)


def test_resistor_temperature_is_in_celsius(tmp_path):
    write_run(tmp_path, cubic(EVEN), tia_temperature_c=KELVIN)
    with pytest.raises(RecordError, match="4kTR"):
        tia.fit(tmp_path)


# ----------------------------------------------------------------------------
# Refused records
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["tia_high_2.dat", "tia_low_3.dat", "tia_noise.dat", "run.log"])
def test_missing_record_fails(tmp_path, name):
    write_run(tmp_path, cubic(EVEN))
    (tmp_path / name).unlink()
    with pytest.raises(RecordError):
        tia.fit(tmp_path)


def test_missing_log_line_fails(tmp_path):
    write_run(tmp_path, cubic(EVEN))
    log = tmp_path / "run.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines()
                           if not line.startswith("tia_f2_hz_3")))
    with pytest.raises(RecordError, match="tia_f2_hz_3"):
        tia.fit(tmp_path)


@pytest.mark.parametrize("cut", ["line", "field"])
def test_truncated_record_fails(tmp_path, cut):
    write_run(tmp_path, cubic(EVEN))
    path = tmp_path / "tia_low_2.dat"
    text = path.read_text()
    text = text[:text.index("\n", len(text) // 2) + 1]
    if cut == "field":
        text = text[:-12]
    path.write_text(text)
    with pytest.raises(RecordError):
        tia.fit(tmp_path)


def test_truncated_noise_record_fails(tmp_path):
    write_run(tmp_path, cubic(EVEN))
    write_noise(tmp_path / "tia_noise.dat", NOISE_FREQUENCY[:30], NOISE_DENSITY[:30])
    with pytest.raises(RecordError, match="short of"):
        tia.fit(tmp_path)


@pytest.mark.parametrize("name,garble", [("tia_high_1.dat", "9.9e-07 0.1x"),
                                          ("tia_high_1.dat", "9.9e-07 nan"),
                                          ("tia_noise.dat", "2.0e+05 ?")])
def test_garbled_line_fails(tmp_path, name, garble):
    write_run(tmp_path, cubic(EVEN))
    path = tmp_path / name
    lines = path.read_text().splitlines()
    lines[3] = garble
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError):
        tia.fit(tmp_path)


def test_window_without_whole_periods_fails(tmp_path):
    write_run(tmp_path, cubic(EVEN), tia_f2_hz_1=1.7e6)
    with pytest.raises(RecordError, match="periods"):
        tia.fit(tmp_path)


def test_window_outside_record_fails(tmp_path):
    write_run(tmp_path, cubic(EVEN), tia_start_s=1.5e-6)
    with pytest.raises(RecordError, match="outside"):
        tia.fit(tmp_path)


@pytest.mark.parametrize("name,value", [("tia_input_cm_v", 0.05), ("tia_output_cm_v", 1.1)])
def test_operating_point_outside_range_fails(tmp_path, name, value):
    write_run(tmp_path, cubic(EVEN), **{name: value})
    with pytest.raises(RecordError, match=name):
        tia.fit(tmp_path)


def test_zero_noise_density_fails(tmp_path):
    write_run(tmp_path, cubic(EVEN))
    density = NOISE_DENSITY.copy()
    density[5] = 0.0
    write_noise(tmp_path / "tia_noise.dat", NOISE_FREQUENCY, density)
    with pytest.raises(RecordError, match="above zero"):
        tia.fit(tmp_path)


def test_levels_in_the_wrong_order_fail(tmp_path):
    write_run(tmp_path, cubic(EVEN), tia_itone_low_a=CURRENTS["high"],
              tia_itone_high_a=CURRENTS["low"])
    with pytest.raises(RecordError, match="level"):
        tia.fit(tmp_path)
