# ============================================================================
# test_iq_loop.py  quadrature loop command
# ============================================================================

import pytest

from julquad import iq_loop

MATRIX_MS = {"y_ii_ms": 0.70, "y_qi_ms": 0.53, "y_iq_ms": -0.52, "y_qq_ms": 0.71}


@pytest.fixture
def corner(tmp_path, monkeypatch):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* stand-in\n")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def loop_log(skip=()):
    values = {name: 0.3 for name in iq_loop.RANGES}
    values.update({name: 50.0 + index for index, name in enumerate(iq_loop.LOOPS)})
    values.update({"phase_margin_deg": 103.9, "cm_phase_margin_deg": 81.8})
    return "".join(f"{name} = {value}\n" for name, value in values.items() if name not in skip)


def stand_in(runs, skip=()):
    def simulate(block, corner, parameters=None, body=None, top=True):
        runs.append((block, dict(parameters or {})))
        folder = corner.folder / block
        folder.mkdir(exist_ok=True)
        if block == "replica":
            text = "".join(f"{name} = {value}\n" for name, value in MATRIX_MS.items())
        else:
            text = loop_log(skip)
        (folder / "run.log").write_text(text)
        return folder
    return simulate


def printed(capsys):
    return {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in capsys.readouterr().out.splitlines() if " = " in line}


def test_loop_deck_takes_the_replica_matrix_in_siemens(corner, monkeypatch, capsys):
    runs = []
    monkeypatch.setattr("julquad.iq_conversion.simulate", stand_in(runs))
    monkeypatch.setattr(iq_loop, "simulate", stand_in(runs))
    assert iq_loop.main() == 0
    assert [block for block, _ in runs] == ["replica", "loop"]
    parameters = runs[1][1]
    assert parameters["y_ii"] == pytest.approx(0.70e-3)
    assert parameters["y_iq"] == pytest.approx(-0.52e-3)
    assert parameters["y_qi"] == pytest.approx(0.53e-3)
    figures = printed(capsys)
    assert figures["phase_margin_deg"] == pytest.approx(103.9)
    assert figures["cm_phase_margin_deg"] == pytest.approx(81.8)
    assert figures["y_qq_ms"] == pytest.approx(0.71)


def test_missing_margin_fails(corner, monkeypatch, capsys):
    monkeypatch.setattr("julquad.iq_conversion.simulate", stand_in([]))
    monkeypatch.setattr(iq_loop, "simulate", stand_in([], skip=("cm_phase_margin_q_deg",)))
    assert iq_loop.main() == 1
    assert "cm_phase_margin_q_deg" in capsys.readouterr().err
