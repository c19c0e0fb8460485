# ============================================================================
# test_compression.py  1 dB points of the compression benches
# ============================================================================

import math

import numpy as np
import pytest

from julquad import compression
from julquad.records import RecordError

# A 99 MHz LO keeps the records short. The wanted tone converts to 1 MHz and
# the stepped one to 4 MHz, and the 1 us window holds whole periods of both.
F_LO = 99e6
START = 50e-9
TEST = compression.Test(1e6, 4e6, -45, 1e-6, (-40, -20))


def dbm(amplitude):
    return 10 * math.log10(amplitude ** 2 / (2 * 100.0) / 1e-3)


def write_level(path, wanted, stepped, gains, stop=START + 1e-6 + 5e-9):
    """Pin amplitudes of both tones and each output's gain for the wanted one."""
    time = np.arange(0.0, stop, 0.1e-9)
    rf = wanted * np.sin(2 * np.pi * (F_LO + 1e6) * time)
    rf += stepped * np.sin(2 * np.pi * (F_LO + 4e6) * time)
    columns = [time]
    for gain in gains.values():
        columns.append(gain * wanted * np.cos(2 * np.pi * 1e6 * time)
                       + 0.3 * stepped * np.cos(2 * np.pi * 4e6 * time))
    columns.append(rf)
    with open(path, "w") as record:
        record.write(" ".join(["time", *gains, "rf_diff"]) + "\n")
        np.savetxt(record, np.column_stack(columns), fmt="%.15e")


def level(path, **kwargs):
    return compression.read_level(path, TEST, start=START, f_lo=F_LO, **kwargs)


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines()}


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_one_db_point_between_steps():
    point = compression.one_db_point([-40.0, -20.0, -10.0], [20.0, 19.5, 18.0])
    assert point == pytest.approx(-20.0 + 10.0 / 3.0)


def test_one_db_point_on_a_step():
    assert compression.one_db_point([-40.0, -20.0, -10.0], [20.0, 19.0, 15.0]) == -20.0


def test_expansion_first_then_compression():
    point = compression.one_db_point([-40.0, -30.0, -20.0], [20.0, 20.5, 18.5])
    assert point == pytest.approx(-30.0 + 10.0 * 1.5 / 2.0)


def test_source_amplitude():
    assert compression.source_amplitude(0.0) == pytest.approx(math.sqrt(0.2) / 0.9)
    assert compression.source_amplitude(-20.0) == pytest.approx(math.sqrt(0.2) / 9.0)


def test_level_from_a_record(tmp_path):
    write_level(tmp_path / "tones.dat", 2e-3, 10e-3, {"if_diff": 9.0})
    step = level(tmp_path / "tones.dat")
    assert step.stepped_dbm == pytest.approx(dbm(10e-3), abs=0.01)
    assert step.gains_db["if_diff"] == pytest.approx(20 * math.log10(9.0), abs=0.01)


def test_single_tone_reads_itself(tmp_path):
    write_level(tmp_path / "tones.dat", 0.0, 10e-3, {"if_diff": 9.0})
    single = compression.Test(4e6, 4e6, None, 1e-6, (-40, -20))
    step = compression.read_level(tmp_path / "tones.dat", single, start=START, f_lo=F_LO)
    assert step.stepped_dbm == pytest.approx(dbm(10e-3), abs=0.01)
    assert step.gains_db["if_diff"] == pytest.approx(20 * math.log10(0.3), abs=0.01)


@pytest.mark.parametrize("order", [("if_i_diff", "if_q_diff"), ("if_q_diff", "if_i_diff")])
def test_lower_point_of_two_outputs(capsys, order):
    gains = {order[0]: [20.0, 19.5, 18.0], order[1]: [20.0, 18.0, 16.0]}
    steps = [compression.Step(level_dbm, {name: values[index] for name, values in gains.items()})
             for index, level_dbm in enumerate([-40.0, -20.0, -10.0])]
    compression.figures(steps)
    found = figures(capsys.readouterr().out)
    assert found[f"p1db_dbm_{order[0]}"] == pytest.approx(-20.0 + 10.0 / 3.0, abs=1e-3)
    assert found[f"p1db_dbm_{order[1]}"] == pytest.approx(-30.0)
    assert found["p1db_dbm"] == pytest.approx(-30.0)
    assert found["small_signal_gain_db"] == pytest.approx(20.0)


# ----------------------------------------------------------------------------
# Records that cannot give a point
# ----------------------------------------------------------------------------

def test_no_compression_fails():
    with pytest.raises(RecordError, match="short of 1 dB"):
        compression.one_db_point([-40.0, -20.0], [20.0, 19.5])


def test_falling_levels_fail():
    with pytest.raises(RecordError, match="do not rise"):
        compression.one_db_point([-20.0, -40.0], [20.0, 18.0])


def test_record_shorter_than_its_window_fails(tmp_path):
    write_level(tmp_path / "tones.dat", 2e-3, 10e-3, {"if_diff": 9.0}, stop=START + 0.5e-6)
    with pytest.raises(RecordError, match="ends before"):
        level(tmp_path / "tones.dat")


def test_window_off_whole_periods_fails(tmp_path):
    write_level(tmp_path / "tones.dat", 2e-3, 10e-3, {"if_diff": 9.0})
    odd = compression.Test(1e6, 4e6, -45, 0.9e-6, (-40, -20))
    with pytest.raises(RecordError, match="periods"):
        compression.read_level(tmp_path / "tones.dat", odd, start=START, f_lo=F_LO)


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError):
        level(tmp_path / "tones.dat")


def test_record_without_output_fails(tmp_path):
    write_level(tmp_path / "tones.dat", 2e-3, 10e-3, {"if_diff": 9.0})
    text = (tmp_path / "tones.dat").read_text().replace("if_diff", "out_diff", 1)
    (tmp_path / "tones.dat").write_text(text)
    with pytest.raises(RecordError, match="no IF column"):
        level(tmp_path / "tones.dat")


def test_garbled_record_fails(tmp_path):
    write_level(tmp_path / "tones.dat", 2e-3, 10e-3, {"if_diff": 9.0})
    lines = (tmp_path / "tones.dat").read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    (tmp_path / "tones.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError):
        level(tmp_path / "tones.dat")
