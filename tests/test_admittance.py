# ============================================================================
# test_admittance.py  held IF ratios of the quadrature paths
# ============================================================================

import math

import numpy as np
import pytest

from julquad import admittance
from julquad.records import RecordError

G = 0.5e-3
TRANSIMPEDANCE = 1000.0

# Virtual-ground impedance of each TIA at the low, mid and high points. It
# rises with frequency as the loop gain falls.
INPUT_OHMS = {"low": 0.0, "mid": 200j, "high": 1000j}

# Drawn current per volt, rows I and Q, columns I and Q
RING = np.array([[G, -G], [G, G]])
PLAN_RING = np.array([[G, G], [-G, G]])
NO_CROSS = np.array([[G, 0.0], [0.0, G]])


def held_responses(matrix):
    """Outputs of both paths for a unit current into the I pair or the Q pair."""
    responses = {}
    for point, impedance in INPUT_OHMS.items():
        network = np.linalg.inv(np.eye(2) + impedance * matrix)
        for drive, column in (("i", 0), ("q", 1)):
            for row, path in enumerate(admittance.PATHS):
                responses[drive, path, point] = TRANSIMPEDANCE * network[row, column]
    return responses


def log_text(matrix, skip=(), replace=None):
    """A run.log of the held bench, with some figures left out or printed as given."""
    values = {}
    for (drive, path, point), value in held_responses(matrix).items():
        values[f"drive_{drive}_{path}_{point}_re"] = f"{value.real:.10g}"
        values[f"drive_{drive}_{path}_{point}_im"] = f"{value.imag:.10g}"
    for name, value in zip(admittance.ENTRIES, 1e3 * matrix[[0, 1, 0, 1], [0, 0, 1, 1]]):
        values[name] = f"{value:.10g}"
    values["held_fratio_hz"] = "3E+06"
    values.update(replace or {})
    return "".join(f"{name} = {value}\n" for name, value in values.items() if name not in skip)


def figures_of(tmp_path, matrix, **changes):
    log = tmp_path / "run.log"
    log.write_text(log_text(matrix, **changes))
    return admittance.figures(log)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_no_cross_term_gives_equal_ratios(tmp_path):
    found = figures_of(tmp_path, NO_CROSS)
    expected = 20 * math.log10(1 / abs(1 + 1000j * G))
    for path in admittance.PATHS:
        assert found[f"ratio_{path}_db"] == pytest.approx(expected, abs=1e-6)
        assert found[f"image_ratio_{path}_db"] == pytest.approx(expected, abs=1e-6)
        assert found[f"ratio_{path}_deg"] == pytest.approx(found[f"image_ratio_{path}_deg"], abs=1e-6)


def test_ring_ratio_by_hand(tmp_path):
    # 1 + jX G (1 + j) = 0.5 + 0.5j for the wanted tone, 1.5 + 0.5j for the image
    found = figures_of(tmp_path, RING)
    for path in admittance.PATHS:
        assert found[f"ratio_{path}_db"] == pytest.approx(20 * math.log10(math.sqrt(2)), abs=1e-6)
        assert found[f"ratio_{path}_deg"] == pytest.approx(-45.0, abs=1e-6)
        assert found[f"image_ratio_{path}_db"] == pytest.approx(-10 * math.log10(2.5), abs=1e-6)
        assert found[f"image_ratio_{path}_deg"] == pytest.approx(-math.degrees(math.atan(1 / 3)),
                                                                 abs=1e-6)


def test_flatness_by_hand(tmp_path):
    # 1 + 0.1j (1 + j) = 0.9 + 0.1j at the mid point
    found = figures_of(tmp_path, RING)
    expected = 20 * math.log10(abs(0.9 + 0.1j) / abs(0.5 + 0.5j))
    assert found["flatness_i_db"] == pytest.approx(expected, abs=1e-6)
    assert found["flatness_q_db"] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("matrix, wanted_rises", [(RING, True), (PLAN_RING, False)])
def test_wanted_and_image_move_apart(tmp_path, matrix, wanted_rises):
    # A rising input impedance lifts the channel that sees G (1 + j) and
    # lowers the one that sees G (1 - j). The ring's order picks which.
    found = figures_of(tmp_path, matrix)
    for path in admittance.PATHS:
        wanted, image = found[f"ratio_{path}_db"], found[f"image_ratio_{path}_db"]
        assert (wanted > 0) == wanted_rises
        assert (image > 0) != wanted_rises
        assert abs(wanted - image) > 6.0


def test_complex_form():
    ring = dict(zip(admittance.ENTRIES, (0.6, 0.4, -0.4, 0.6)))
    assert admittance.complex_form(ring) == (pytest.approx(0.6 + 0.4j), pytest.approx(0))
    plan = dict(zip(admittance.ENTRIES, (0.6, -0.4, 0.4, 0.6)))
    assert admittance.complex_form(plan)[0] == pytest.approx(0.6 - 0.4j)
    uneven = dict(zip(admittance.ENTRIES, (0.8, 0.3, -0.5, 0.4)))
    own, conjugate = admittance.complex_form(uneven)
    assert own == pytest.approx(0.6 + 0.4j)
    assert conjugate == pytest.approx(0.2 - 0.1j)


def test_admittance_figures(tmp_path):
    found = figures_of(tmp_path, RING)
    assert found["y_ii_ms"] == pytest.approx(0.5)
    assert found["y_qi_ms"] == pytest.approx(0.5)
    assert found["y_iq_ms"] == pytest.approx(-0.5)
    assert found["admittance_re_ms"] == pytest.approx(0.5)
    assert found["admittance_im_ms"] == pytest.approx(0.5)
    assert found["admittance_conjugate_ms"] == pytest.approx(0, abs=1e-9)


# ----------------------------------------------------------------------------
# Bad records
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["drive_q_q_high_im", "drive_i_i_low_re", "y_qq_ms"])
def test_missing_figure(tmp_path, name):
    with pytest.raises(RecordError, match=name):
        figures_of(tmp_path, RING, skip=[name])


@pytest.mark.parametrize("text", ["1.2.3", "nan", "failed", ""])
def test_garbled_figure(tmp_path, text):
    with pytest.raises(RecordError, match="drive_i_q_mid_re"):
        figures_of(tmp_path, RING, replace={"drive_i_q_mid_re": text})


def test_no_output_at_the_low_point(tmp_path):
    zeros = {f"drive_{drive}_i_low_{part}": "0" for drive in admittance.DRIVES
             for part in ("re", "im")}
    with pytest.raises(RecordError, match="no output"):
        figures_of(tmp_path, RING, replace=zeros)


def test_main_fails_without_a_log(tmp_path, capsys):
    assert admittance.main(["--folder", str(tmp_path)]) == 1
    assert "no such log" in capsys.readouterr().err
