# ============================================================================
# test_model_bench.py  block runs of the model bench
# ============================================================================

import math
import subprocess

import pytest

from julquad import model_bench
from julquad.records import RecordError


@pytest.fixture
def corner(tmp_path, monkeypatch):
    kit = tmp_path / "kit" / "libs.tech" / "ngspice"
    (kit / "models").mkdir(parents=True)
    (kit / "osdi").mkdir()
    (kit / "osdi" / "psp103.osdi").write_text("")
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.lib {kit / 'models' / 'cornerMOSlv.lib'} mos_tt\n.temp 27\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    folder = tmp_path / "run"
    folder.mkdir()
    for name, value in (("SIGNOFF_CORNER", "tt"), ("SIGNOFF_HEADER", header),
                        ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_DIR", folder)):
        monkeypatch.setenv(name, str(value))
    return model_bench.Corner.from_environment()


def fake_ngspice(monkeypatch, log, status=0):
    def run(command, cwd, stdout, stderr):
        stdout.write(log)
        return subprocess.CompletedProcess(command, status)
    monkeypatch.setattr(model_bench.subprocess, "run", run)


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def test_deck_holds_header_netlist_top_parameters_and_body(corner, monkeypatch):
    fake_ngspice(monkeypatch, "all fine\n")
    folder = model_bench.simulate("switching", corner, {"rsc_ohm": 568.2})
    deck = (folder / "run.sp").read_text().splitlines()
    assert deck[0].startswith("julquad model block switching")
    assert deck[1] == f".include {corner.header}"
    assert deck[2] == f".include {corner.netlist}"
    assert deck[3].endswith("spice/julquad.spice")
    assert ".param flo = 2400000000" in deck
    assert ".param rsc_ohm = 568.2" in deck
    assert deck[-2].endswith("benches/model/switching.inc")
    assert "psp103.osdi" in (folder / ".spiceinit").read_text()


def test_error_line_voids_a_run(corner, monkeypatch):
    fake_ngspice(monkeypatch, "Error: no such vector i_d\n")
    with pytest.raises(RecordError, match="no such vector"):
        model_bench.simulate("switching", corner)


def test_aborted_transient_voids_a_run(corner, monkeypatch):
    fake_ngspice(monkeypatch, "doAnalyses: TRAN:  Timestep too small\n")
    with pytest.raises(RecordError):
        model_bench.simulate("switching", corner)


def test_non_zero_exit_voids_a_run(corner, monkeypatch):
    fake_ngspice(monkeypatch, "", status=1)
    with pytest.raises(RecordError, match="exited with 1"):
        model_bench.simulate("switching", corner)


def test_missing_body_fails(corner):
    with pytest.raises(RecordError, match="no such deck body"):
        model_bench.simulate("nothing", corner)


def test_header_without_a_kit_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* no kit\n.temp 27\n")
    with pytest.raises(RecordError):
        model_bench.kit_osdi(header)


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert model_bench.main([]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Whole bench
# ----------------------------------------------------------------------------

def test_missing_block_record_fails_the_bench(corner, monkeypatch, capsys):
    def simulate(block, corner, parameters=None, body=None, top=True):
        folder = corner.folder / block
        folder.mkdir(exist_ok=True)
        return folder
    monkeypatch.setattr(model_bench, "simulate", simulate)
    assert model_bench.main([]) == 1
    assert "no such log" in capsys.readouterr().err


def test_garbled_block_record_fails_the_bench(corner, monkeypatch, capsys):
    def simulate(block, corner, parameters=None, body=None, top=True):
        folder = corner.folder / block
        folder.mkdir(exist_ok=True)
        (folder / "run.log").write_text("switching_lo_hz = 2.4e9\nswitching_start_s = x\n")
        (folder / "switching_gates.dat").write_text("time lo_d lo_x\n0 1.2 0\n1e-12 1.2 zero\n")
        return folder
    monkeypatch.setattr(model_bench, "simulate", simulate)
    assert model_bench.main([]) == 1
    assert "no line for" in capsys.readouterr().err


def test_run_records_its_cpu_seconds(corner, monkeypatch):
    fake_ngspice(monkeypatch, "all fine\n")
    folder = model_bench.simulate("switching", corner)
    assert float((folder / model_bench.CPU_FILE).read_text()) >= 0


# ----------------------------------------------------------------------------
# Transistor gain
# ----------------------------------------------------------------------------

def three_phase_ngspice(monkeypatch, tau, status=0):
    """ngspice that leaves a settling three-phase record and its log."""
    from tests.test_threephase import settling_record, write_run

    def run(command, cwd, stdout, stderr):
        time, if_diff, rf_diff = settling_record(0.30, 1.0, 0.0, 0.0215, tau)
        write_run(cwd, time, if_diff, rf_diff, ratio_db=-0.6)
        stdout.write((cwd / "run.log").read_text())
        return subprocess.CompletedProcess(command, status)
    monkeypatch.setattr(model_bench.subprocess, "run", run)


def test_transistor_gain_from_the_short_record(corner, monkeypatch):
    three_phase_ngspice(monkeypatch, 6e-9)
    gain = model_bench.transistor_gain_db(corner, 568.0)
    assert gain == pytest.approx(20 * math.log10(0.30 / 0.0215) - 0.6, abs=0.02)


def test_unsettled_record_gives_no_transistor_gain(corner, monkeypatch, capsys):
    three_phase_ngspice(monkeypatch, 200e-9)
    assert model_bench.transistor_gain_db(corner, 568.0) is None
    assert "no gain_error_db" in capsys.readouterr().err


def test_failed_transistor_run_stops_the_bench(corner, monkeypatch):
    three_phase_ngspice(monkeypatch, 6e-9, status=1)
    with pytest.raises(RecordError, match="exited with 1"):
        model_bench.transistor_gain_db(corner, 568.0)
