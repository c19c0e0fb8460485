# ============================================================================
# test_iq_conversion.py  quadrature conversion command
# ============================================================================

import math

import pytest

from julquad import iq_conversion
from tests.test_admittance import RING, log_text
from tests.test_quadrature import iq_record, write_run


@pytest.fixture
def corner(tmp_path, monkeypatch):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* stand-in\n")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def stand_in(record, matrix, replica_skip=()):
    """A simulate() that leaves known records in place of ngspice runs."""
    def simulate(block, corner, parameters=None, body=None, top=True):
        folder = corner.folder / block
        folder.mkdir(exist_ok=True)
        held = log_text(matrix)
        if block == "replica":
            lines = [line for line in held.splitlines()
                     if line.startswith("y_") and line.split()[0] not in replica_skip]
            (folder / "run.log").write_text("\n".join(lines) + "\n")
        else:
            assert parameters["y_ii"] == pytest.approx(matrix[0, 0])
            assert parameters["y_qi"] == pytest.approx(matrix[1, 0])
            write_run(folder, record)
            with open(folder / "run.log", "a") as log:
                log.write(held)
        return folder
    return simulate


@pytest.fixture(autouse=True)
def model(monkeypatch):
    """The model's figures, stood in, with each path's gain settable."""
    gains = {"model_gain_i_db": 23.5, "model_gain_q_db": 23.5}

    def figures(corner, conversion, settings, network):
        assert (conversion / "run.log").is_file()
        assert network["y_ii"] > 0
        return {**gains, "iip3_dbm": 2.0, "noise_nv": 3.0}

    monkeypatch.setattr(iq_conversion, "model_figures", figures)
    return gains


def printed(capsys):
    return {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in capsys.readouterr().out.splitlines() if " = " in line}


def test_gain_is_the_dc_gain_times_the_held_ratio(corner, monkeypatch, capsys):
    # Equal paths with the ring admittance: both wanted ratios are equal, so
    # the paths stay balanced and each gain is 20 log 15 plus the ratio.
    monkeypatch.setattr(iq_conversion, "simulate", stand_in(iq_record(15.0, 15.0, 0.8, 0.0), RING))
    assert iq_conversion.main() == 0
    figures = printed(capsys)
    assert figures["dc_gain_i_db"] == pytest.approx(20 * math.log10(15.0), abs=0.01)
    assert figures["gain_i_db"] == pytest.approx(figures["dc_gain_i_db"] + figures["ratio_i_db"],
                                                 abs=1e-4)
    assert figures["gain_ratio"] == pytest.approx(1.0, abs=1e-3)
    assert figures["image_rejection_db"] > 60


def test_gain_ratio_and_phase_error_set_the_image_rejection(corner, monkeypatch, capsys):
    # g = 0.9 and phi = +3 deg give 24.61 dB, and both readings agree when
    # the IF paths are alike.
    monkeypatch.setattr(iq_conversion, "simulate", stand_in(iq_record(15.0, 13.5, 0.8, 3.0), RING))
    assert iq_conversion.main() == 0
    figures = printed(capsys)
    assert figures["gain_ratio"] == pytest.approx(0.9, rel=2e-3)
    assert figures["phase_error_deg"] == pytest.approx(3.0, abs=0.05)
    assert figures["balance_rejection_db"] == pytest.approx(24.61, abs=0.05)
    assert figures["image_rejection_db"] == pytest.approx(
        min(figures["balance_rejection_db"], figures["image_tone_rejection_db"]))
    assert figures["gain_db"] == pytest.approx(figures["gain_q_db"])


@pytest.mark.parametrize("offsets, worst_mv", [((0.012, -0.007), 12.0), ((0.004, -0.009), 9.0)])
def test_running_offset_is_the_larger_path(corner, monkeypatch, capsys, offsets, worst_mv):
    record = iq_record(15.0, 15.0, 0.8, 0.0, offsets=offsets)
    monkeypatch.setattr(iq_conversion, "simulate", stand_in(record, RING))
    assert iq_conversion.main() == 0
    figures = printed(capsys)
    assert figures["offset_i_running_mv"] == pytest.approx(1e3 * offsets[0], abs=0.1)
    assert figures["offset_q_running_mv"] == pytest.approx(1e3 * offsets[1], abs=0.1)
    assert figures["offset_running_mv"] == pytest.approx(worst_mv, abs=0.1)


def test_missing_admittance_entry_fails(corner, monkeypatch, capsys):
    monkeypatch.setattr(iq_conversion, "simulate",
                        stand_in(iq_record(15.0, 15.0, 0.8, 0.0), RING, replica_skip=("y_qq_ms",)))
    assert iq_conversion.main() == 1
    assert "y_qq_ms" in capsys.readouterr().err


def test_fails_without_its_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert iq_conversion.main() == 1
    assert "SIGNOFF_CORNER" in capsys.readouterr().err


@pytest.mark.parametrize("offsets, worst", [((0.3, -0.5), 0.5), ((-0.5, 0.3), 0.5)])
def test_gain_error_is_the_larger_path(corner, monkeypatch, capsys, model, offsets, worst):
    monkeypatch.setattr(iq_conversion, "simulate", stand_in(iq_record(15.0, 15.0, 0.8, 0.0), RING))
    assert iq_conversion.main() == 0
    transistors = printed(capsys)
    model["model_gain_i_db"] = transistors["gain_i_db"] + offsets[0]
    model["model_gain_q_db"] = transistors["gain_q_db"] + offsets[1]
    assert iq_conversion.main() == 0
    figures = printed(capsys)
    assert figures["gain_difference_i_db"] == pytest.approx(offsets[0], abs=1e-4)
    assert figures["gain_difference_q_db"] == pytest.approx(offsets[1], abs=1e-4)
    assert figures["gain_error_db"] == pytest.approx(worst, abs=1e-4)
    assert figures["iip3_dbm"] == 2.0


def test_admittance_matrix_follows_the_replica_names():
    matrix = iq_conversion.admittance_matrix({"y_ii": 1.0, "y_iq": 2.0, "y_qi": 3.0, "y_qq": 4.0})
    assert matrix.tolist() == [[1.0, 2.0], [3.0, 4.0]]
