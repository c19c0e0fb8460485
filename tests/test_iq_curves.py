# ============================================================================
# test_iq_curves.py  records behind the quadrature mode's curves
# ============================================================================

import numpy as np
import pytest

from julquad import iq_curves
from julquad.records import RecordError

FREQUENCY = np.array([1e4, 1e5, 1e6, 3e6])


def write_sweep(path, columns, frequency=FREQUENCY):
    names = ["frequency", "sweep_i_re", "sweep_i_im", "sweep_q_re", "sweep_q_im"]
    with open(path, "w") as record:
        record.write(" ".join(names) + "\n")
        np.savetxt(record, np.column_stack([frequency, *columns]), fmt="%.15e")


def write_log(folder, lines):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in lines))


# ----------------------------------------------------------------------------
# Held gain
# ----------------------------------------------------------------------------

def test_wanted_channel_adds_minus_j_times_the_q_drive(tmp_path):
    # Driving I gives 2 on I and 0 on Q; driving Q gives 0 on I and 2j on Q,
    # which falls to half at the top two points on both paths.
    fall = np.array([1.0, 1.0, 0.5, 0.5])
    zero = np.zeros(4)
    write_sweep(tmp_path / "iq_held_i.dat", [2 * fall, zero, zero, zero])
    write_sweep(tmp_path / "iq_held_q.dat", [zero, zero, zero, 2 * fall])
    frequency, gains = iq_curves.held_gain_db(tmp_path, {"i": 20.0, "q": 23.0})
    assert list(frequency) == list(FREQUENCY)
    assert gains["i"] == pytest.approx([20.0, 20.0, 20.0 - 6.0206, 20.0 - 6.0206], abs=1e-3)
    assert gains["q"] == pytest.approx([23.0, 23.0, 23.0 - 6.0206, 23.0 - 6.0206], abs=1e-3)


def test_sweeps_of_different_frequencies_fail(tmp_path):
    ones, zero = np.ones(4), np.zeros(4)
    write_sweep(tmp_path / "iq_held_i.dat", [ones, zero, zero, zero])
    write_sweep(tmp_path / "iq_held_q.dat", [zero, zero, zero, ones], frequency=2 * FREQUENCY)
    with pytest.raises(RecordError, match="differ"):
        iq_curves.held_gain_db(tmp_path, {"i": 20.0, "q": 20.0})


def test_missing_sweep_fails(tmp_path):
    write_sweep(tmp_path / "iq_held_i.dat", [np.ones(4), np.zeros(4), np.zeros(4), np.zeros(4)])
    with pytest.raises(RecordError):
        iq_curves.held_gain_db(tmp_path, {"i": 20.0, "q": 20.0})


# ----------------------------------------------------------------------------
# Samples and compression logs
# ----------------------------------------------------------------------------

def test_samples_in_number_order(tmp_path):
    for number, value in ((10, 31.0), (2, 45.0), (1, 40.0)):
        write_log(tmp_path / f"tt_sample_{number}", [("image_rejection_db", value)])
    write_log(tmp_path / "slow_cold_sample_1", [("image_rejection_db", 20.0)])
    assert iq_curves.sample_figures(tmp_path, "tt", "image_rejection_db") == [40.0, 45.0, 31.0]


def test_no_sample_fails(tmp_path):
    with pytest.raises(RecordError, match="no sample"):
        iq_curves.sample_figures(tmp_path, "tt", "image_rejection_db")


def test_compression_steps_in_level_order(tmp_path):
    write_log(tmp_path, [("stepped_dbm_2", -20.0), ("gain_db_if_diff_2", 24.0),
                         ("stepped_dbm_1", -40.0), ("gain_db_if_diff_1", 25.0),
                         ("p1db_dbm", -18.0)])
    levels, gains = iq_curves.compression_steps(tmp_path / "command.log")
    assert levels == [-40.0, -20.0]
    assert gains == {"if_diff": [25.0, 24.0]}


def test_compression_gain_without_level_fails(tmp_path):
    write_log(tmp_path, [("stepped_dbm_1", -40.0), ("gain_db_if_diff_1", 25.0),
                         ("stepped_dbm_2", -20.0), ("gain_db_if_diff_3", 24.0)])
    with pytest.raises(RecordError, match="do not match"):
        iq_curves.compression_steps(tmp_path / "command.log")


def test_missing_compression_log_fails(tmp_path):
    with pytest.raises(RecordError, match="no compression steps"):
        iq_curves.compression_steps(tmp_path / "command.log")
