# ============================================================================
# test_two_tone.py  intercept and IM3 slope of the two-tone bench
# ============================================================================

import math

import numpy as np
import pytest

from julquad import bench
from julquad.records import RecordError

# A 99 MHz LO keeps the records short; each RF tone still fits a whole
# number of periods into the 0.75 MHz spacing.
F_LO = 99e6
F1, F2 = 1.5e6, 2.25e6
START = 20e-9
WINDOW = 1 / (F2 - F1)


def write_level(path, pin, gain, products):
    time = np.arange(0.0, START + WINDOW + 5e-9, 0.1e-9)
    rf = pin * (np.sin(2 * np.pi * (F_LO + F1) * time) + np.sin(2 * np.pi * (F_LO + F2) * time))
    if_diff = gain * pin * (np.cos(2 * np.pi * F1 * time) + np.cos(2 * np.pi * F2 * time))
    if_diff += products[0] * np.cos(2 * np.pi * (2 * F1 - F2) * time)
    if_diff += products[1] * np.cos(2 * np.pi * (2 * F2 - F1) * time)
    with open(path, "w") as record:
        record.write("time if_diff rf_diff\n")
        np.savetxt(record, np.column_stack([time, if_diff, rf]), fmt="%.15e")


def write_run(folder, f1=F1, f2=F2, pin=10e-3, gain=15.0, products=(2e-5, 1e-5)):
    (folder / "run.log").write_text(
        f"two_tone_lo_hz = {F_LO}\ntwo_tone_if1_hz = {f1}\ntwo_tone_if2_hz = {f2}\n"
        f"two_tone_start_s = {START}\n")
    write_level(folder / "two_tone_low.dat", pin, gain, products)
    write_level(folder / "two_tone_high.dat", 2 * pin, gain, [8 * value for value in products])


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines()}


def expected_intercept(pin, gain, product):
    pin_dbm = 10 * math.log10(pin ** 2 / (2 * 100.0) / 1e-3)
    return pin_dbm + (20 * math.log10(gain * pin) - 20 * math.log10(product)) / 2


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("products", [(2e-5, 1e-5), (1e-5, 2e-5)])
def test_intercept_slope_and_worst(tmp_path, capsys, products):
    write_run(tmp_path, products=products)
    bench.two_tone(tmp_path)
    found = figures(capsys.readouterr().out)

    assert found["pin_dbm_low"] == pytest.approx(10 * math.log10(1e-4 / 200 / 1e-3), abs=0.01)
    assert found["gain_db_low"] == pytest.approx(20 * math.log10(15.0), abs=0.01)
    for index in (1, 2):
        assert found[f"iip3_dbm_low_{index}"] == pytest.approx(
            expected_intercept(10e-3, 15.0, products[index - 1]), abs=0.05)
        assert found[f"im3_slope_{index}"] == pytest.approx(3.0, abs=0.01)
    worst = expected_intercept(10e-3, 15.0, max(products))
    assert found["iip3_dbm"] == pytest.approx(worst, abs=0.05)


# ----------------------------------------------------------------------------
# Refused records
# ----------------------------------------------------------------------------

def test_missing_record_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "two_tone_high.dat").unlink()
    with pytest.raises(RecordError):
        bench.two_tone(tmp_path)


def test_tones_in_the_wrong_order_fail(tmp_path):
    write_run(tmp_path, f1=F2, f2=F1)
    with pytest.raises(RecordError):
        bench.two_tone(tmp_path)


def test_window_of_no_whole_periods_fails(tmp_path):
    # A 0.8 MHz spacing leaves 1.875 periods of the 1.5 MHz tone.
    write_run(tmp_path, f2=2.3e6)
    with pytest.raises(RecordError):
        bench.two_tone(tmp_path)
