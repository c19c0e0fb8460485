# ============================================================================
# test_conversion.py  conversion command
# ============================================================================

import math

import pytest

from julquad import conversion
from tests.test_threephase import settling_record, write_run

RESISTANCE = 561.25


@pytest.fixture
def corner(tmp_path, monkeypatch):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* stand-in\n")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def stand_in(runs, replica_log=f"quad_resistance_ohm = {RESISTANCE}\n"):
    """A simulate() that leaves known records in place of ngspice runs."""
    def simulate(block, corner, parameters=None, body=None, top=True):
        runs.append((block, dict(parameters or {}), body.name))
        folder = corner.folder / block
        folder.mkdir(exist_ok=True)
        if block == "replica":
            (folder / "run.log").write_text(replica_log)
            return folder
        time, if_diff, rf_diff = settling_record(0.30, 1.0, 0.0, 0.0215, 6e-9)
        write_run(folder, time, if_diff, rf_diff, ratio_db=-0.4)
        return folder
    return simulate


def printed(capsys):
    return {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in capsys.readouterr().out.splitlines() if " = " in line}


def test_replica_runs_first_and_sets_the_three_phase_deck(corner, monkeypatch):
    runs = []
    monkeypatch.setattr(conversion, "simulate", stand_in(runs))
    assert conversion.main([]) == 0
    assert [block for block, _, _ in runs] == ["replica", "gain"]
    assert runs[0][2] == "replica.inc"
    assert runs[1][1] == {"fratio": 3e6, "rsc_ohm": RESISTANCE}


def test_gain_with_the_replica_resistance(corner, monkeypatch, capsys):
    monkeypatch.setattr(conversion, "simulate", stand_in([]))
    assert conversion.main([]) == 0
    figures = printed(capsys)
    assert figures["quad_resistance_ohm"] == pytest.approx(RESISTANCE)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(0.30 / 0.0215) - 0.4, abs=0.02)


def test_replica_without_its_figure_fails(corner, monkeypatch, capsys):
    runs = []
    monkeypatch.setattr(conversion, "simulate", stand_in(runs, replica_log="quad_current_p = 1\n"))
    assert conversion.main([]) == 1
    assert "quad_resistance_ohm" in capsys.readouterr().err
    assert [block for block, _, _ in runs] == ["replica"]


def test_negative_resistance_fails(corner, monkeypatch, capsys):
    monkeypatch.setattr(conversion, "simulate",
                        stand_in([], replica_log="quad_resistance_ohm = -560\n"))
    assert conversion.main([]) == 1
    assert "resistance" in capsys.readouterr().err


def test_replica_deck_places_the_mixer_first():
    # The kit draws mismatch in netlist order, so the replica keeps the draws
    # it had beside the mixer only while the mixer comes first.
    lines = [line.split()[1] for line in (conversion.BODIES / "replica.inc").read_text().splitlines()
             if line.startswith(".include")]
    assert lines == ["../mixer.inc", "../held_gates.inc", "../quad_resistance.inc"]
