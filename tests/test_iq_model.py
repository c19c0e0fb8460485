# ============================================================================
# test_iq_model.py  image rejection of julquad_iq from block decks
# ============================================================================

import cmath
import json
import math
import subprocess

import numpy as np
import pytest

from julquad import iq_model, model_bench, quadrature, threephase
from julquad.records import RecordError

F_LO = 2.4e9
PERIOD = 1 / F_LO
SHORT = 2e-3         # short-circuit IF current per RF pin volt, A/V
TRANSIMPEDANCE = 5e3  # V/A

# g = 10^(-0.5/20) = 0.944061 and phi = 0: 20 log10(1.944061 / 0.055939)
GAIN_MISMATCH_DB = 30.8199

# g = 1 and phi = 2 deg: 20 log10(cot 1 deg) = 20 log10(57.2900)
PHASE_ERROR_DB = 35.1616

# An image tone 2 deg off against a wanted tone that is not: 20 log10(1 / sin 1 deg)
IMAGE_TONE_DB = 35.1629


def currents(phase_error_deg=0.0, ratio=1.0, theta=0.7):
    """Short-circuit paths with Q lagging I by 90 deg less the phase error."""
    in_phase = SHORT * cmath.exp(1j * theta)
    quadrature_path = ratio * in_phase * cmath.exp(1j * math.radians(phase_error_deg - 90))
    return quadrature.Paths(in_phase, quadrature_path)


def diagonal(in_phase, quadrature_path):
    return np.array([[in_phase, 0], [0, quadrature_path]], dtype=complex)


# ----------------------------------------------------------------------------
# Composition
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("transimpedance", [TRANSIMPEDANCE, TRANSIMPEDANCE * cmath.exp(-0.36j)])
def test_ideal_currents_and_equal_tias(transimpedance):
    paths = iq_model.wanted(currents(), diagonal(transimpedance, transimpedance))
    assert paths.gain_in_phase_db == pytest.approx(20.0, abs=1e-9)
    assert paths.gain_quadrature_db == pytest.approx(20.0, abs=1e-9)
    assert paths.phase_error_deg == pytest.approx(0.0, abs=1e-9)
    assert paths.image_rejection_db > 140
    assert iq_model.image_tone_rejection_db(currents(), diagonal(transimpedance,
                                                                 transimpedance)) > 140


@pytest.mark.parametrize("low", ["q", "i"])
def test_gain_mismatch_in_one_tia(low):
    weak = TRANSIMPEDANCE * 10 ** (-0.5 / 20)
    matrix = diagonal(TRANSIMPEDANCE, weak) if low == "q" else diagonal(weak, TRANSIMPEDANCE)
    paths = iq_model.wanted(currents(), matrix)
    assert paths.gain_ratio == pytest.approx(10 ** ((-0.5 if low == "q" else 0.5) / 20))
    assert paths.image_rejection_db == pytest.approx(GAIN_MISMATCH_DB, abs=1e-3)
    assert iq_model.image_tone_rejection_db(currents(), matrix) == pytest.approx(
        GAIN_MISMATCH_DB, abs=1e-3)


@pytest.mark.parametrize("error_deg", [2.0, -2.0])
def test_phase_error_in_the_currents_moves_phi(error_deg):
    matrix = diagonal(TRANSIMPEDANCE, TRANSIMPEDANCE * cmath.exp(0.01j))
    base = iq_model.wanted(currents(), matrix)
    moved = iq_model.wanted(currents(error_deg), matrix)
    assert moved.phase_error_deg - base.phase_error_deg == pytest.approx(error_deg, abs=1e-9)

    plain = iq_model.wanted(currents(error_deg), diagonal(TRANSIMPEDANCE, TRANSIMPEDANCE))
    assert plain.image_rejection_db == pytest.approx(PHASE_ERROR_DB, abs=1e-3)


def test_image_tone_lands_at_negative_if():
    positive, negative = quadrature.sidebands(
        *iq_model.image(currents(), diagonal(TRANSIMPEDANCE, TRANSIMPEDANCE)))
    assert abs(negative) == pytest.approx(SHORT * TRANSIMPEDANCE, rel=1e-12)
    assert abs(positive) < 1e-12


def test_tia_phase_skew_and_quad_phase_error():
    # The wanted tone sees the sum of both errors, an image tone their
    # difference, so equal errors cancel for the image tone alone.
    skew = cmath.exp(1j * math.radians(1.0))
    matrix = diagonal(TRANSIMPEDANCE, TRANSIMPEDANCE * skew)
    paths = iq_model.wanted(currents(1.0), matrix)
    assert paths.phase_error_deg == pytest.approx(2.0, abs=1e-9)
    assert iq_model.image_tone_rejection_db(currents(1.0), matrix) > 140
    assert iq_model.image_tone_rejection_db(currents(-1.0), matrix) == pytest.approx(
        IMAGE_TONE_DB, abs=1e-3)


def test_cross_coupling_is_taken_by_the_matrix():
    matrix = np.array([[TRANSIMPEDANCE, 300.0], [0.0, TRANSIMPEDANCE]], dtype=complex)
    paths = iq_model.wanted(currents(theta=0.0), matrix)
    assert paths.in_phase == pytest.approx(SHORT * (TRANSIMPEDANCE - 300j))
    assert paths.quadrature == pytest.approx(-1j * SHORT * TRANSIMPEDANCE)


# ----------------------------------------------------------------------------
# TIA pair log
# ----------------------------------------------------------------------------

RESPONSE = {10e3: np.array([[5187 - 6j, 98 + 1j], [-97 - 2j, 5180 - 7j]]),
            1e6: np.array([[5131 - 619j, 118 + 61j], [-117 - 62j, 5120 - 600j]]),
            3e6: np.array([[4700 - 1763j, 244 + 113j], [-243 - 112j, 4690 - 1750j]])}


def tia_pair_log(response=RESPONSE):
    lines = []
    for point, (frequency, matrix) in enumerate(response.items(), start=1):
        for column, drive in enumerate(iq_model.PAIRS):
            lines.append(f"tia_pair_hz_{point} = {frequency:g}")
            for row, output in enumerate(iq_model.PAIRS):
                lines.append(f"tia_pair_{output}{drive}_re_{point} = {matrix[row, column].real:g}")
                lines.append(f"tia_pair_{output}{drive}_im_{point} = {matrix[row, column].imag:g}")
    return "\n".join(lines) + "\n"


def test_tia_pair_matrix_is_output_by_drive(tmp_path):
    (tmp_path / "run.log").write_text(tia_pair_log())
    response = iq_model.read_tia_pair(tmp_path, points=3)
    for frequency, matrix in RESPONSE.items():
        assert np.array_equal(iq_model.at(response, frequency), matrix)


def test_tia_pair_missing_figure_fails(tmp_path):
    text = tia_pair_log().replace("tia_pair_qi_im_3", "tia_pair_qi_im")
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(RecordError, match="tia_pair_qi_im_3"):
        iq_model.read_tia_pair(tmp_path, points=3)


def test_tia_pair_garbled_figure_fails(tmp_path):
    text = tia_pair_log().replace("tia_pair_ii_re_2 = 5131", "tia_pair_ii_re_2 = 5131 V")
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(RecordError, match="no line for tia_pair_ii_re_2"):
        iq_model.read_tia_pair(tmp_path, points=3)


def test_frequency_not_run_fails():
    with pytest.raises(RecordError, match="not run at 2e\\+06"):
        iq_model.at(RESPONSE, 2e6)


# ----------------------------------------------------------------------------
# RF currents records
# ----------------------------------------------------------------------------

START = 12e-9
SETTLE = 0.5e-9
PERIODS = 8
STEP = SETTLE + PERIODS * PERIOD + 0.25e-9
CLAMP = 0.01
PIN = 0.019
ADMITTANCE = np.array([[0.6e-3, -0.43e-3], [0.41e-3, 0.58e-3]])

def rf_currents_log(**changes):
    figures = {"rf_currents_lo_hz": F_LO, "rf_currents_start_s": START,
               "rf_currents_step_s": STEP, "rf_currents_settle_s": SETTLE,
               "rf_currents_periods": PERIODS, "rf_currents_clamp_step_v": CLAMP,
               "rf_currents_cm_i_v": 0.2998, "rf_currents_cm_q_v": 0.2997, **changes}
    return "".join(f"{name} = {value}\n" for name, value in figures.items())


def write_record(path, time, columns):
    lines = [" ".join(["time", *columns])]
    values = np.column_stack([time, *columns.values()])
    lines += [" ".join(f"{value:.12e}" for value in row) for row in values]
    path.write_text("\n".join(lines) + "\n")


def rf_currents_records(folder, short_circuit, gate_offset=0.0):
    """Running record of the rf_side deck for known paths and admittance.

    Every clamp carries LO-rate spikes as large as the signal. The gates
    swing with the LO about 0.54 V, gate_offset away from it at the first
    step and settling with a 3 ns time constant.
    """
    time = np.arange(0.0, START + 6 * STEP, PERIOD / 97)
    step = np.clip(np.floor((time - START) / STEP).astype(int), 0, 5)
    spikes = 40e-6 * np.exp(-((time % PERIOD - PERIOD / 2) / 30e-12) ** 2)
    rf_phase = threephase.STEP * np.minimum(step, 2)
    rf_on = (step < 3).astype(float)

    pairs = {}
    for row, (pair, path) in enumerate(zip(iq_model.PAIRS, (short_circuit.in_phase,
                                                            short_circuit.quadrature))):
        driven = np.zeros_like(time)
        for column in range(2):
            driven -= (step == column + 4) * ADMITTANCE[row, column] * CLAMP
        signal = rf_on * PIN * abs(path) * np.cos(cmath.phase(path) + rf_phase)
        pairs[pair] = signal + driven

    columns = {}
    for pair, difference in pairs.items():
        columns[f"i_{pair}p"] = 0.3e-3 + difference + spikes
        columns[f"i_{pair}n"] = 0.3e-3 - difference + 2 * spikes
    columns["rf_diff"] = rf_on * PIN * np.cos(2 * np.pi * F_LO * time + rf_phase + 0.4)
    for index, gate in enumerate(iq_model.GATES):
        swing = 0.6 * np.clip(np.sin(2 * np.pi * (F_LO * time - index / 4)), 0, None) ** 4
        columns[gate] = (0.54 + swing - np.mean(swing)
                         + gate_offset * np.exp(-(time - START) / 3e-9))
    write_record(folder / "rf_currents_running.dat", time, columns)


def rf_currents_folder(folder, short_circuit=None, gate_offset=0.0):
    rf_currents_records(folder, short_circuit or currents(3.0, 0.98), gate_offset=gate_offset)
    (folder / "run.log").write_text(rf_currents_log())
    return folder


def test_rf_currents_known_paths_and_admittance(tmp_path):
    result = iq_model.read_rf_currents(rf_currents_folder(tmp_path))
    expected = currents(3.0, 0.98)
    assert result.pin_amplitude == pytest.approx(PIN, rel=1e-5)
    assert result.short_circuit.in_phase == pytest.approx(expected.in_phase, rel=1e-5)
    assert result.short_circuit.quadrature == pytest.approx(expected.quadrature, rel=1e-5)
    assert result.short_circuit.phase_error_deg == pytest.approx(3.0, abs=1e-4)
    assert result.admittance == pytest.approx(ADMITTANCE, rel=1e-5)
    assert result.input_cm == (0.2998, 0.2997)


@pytest.mark.parametrize("offset", [0.6e-3, -0.4e-3])
def test_gate_drift_from_the_final_mean(tmp_path, offset):
    result = iq_model.read_rf_currents(rf_currents_folder(tmp_path, gate_offset=offset))
    assert result.gate_drift == pytest.approx(abs(offset), rel=0.03)


def test_gate_drift_over_a_millivolt_fails(tmp_path):
    rf_currents_folder(tmp_path, gate_offset=-1.5e-3)
    with pytest.raises(RecordError, match="1.5 mV from its final value"):
        iq_model.read_rf_currents(tmp_path)


def test_remaining_approach_adds_the_geometric_tail():
    assert iq_model.remaining_approach(0.8, 0.4, 0.2) == pytest.approx(0.2)
    assert iq_model.remaining_approach(-0.8, -0.2, -0.05) == pytest.approx(0.05)
    # moving away, so the last step is taken again
    assert iq_model.remaining_approach(0.1, 0.2, 0.5) == pytest.approx(0.3)


def test_equal_steps_of_a_settled_gate_read_as_the_step():
    # Two steps of 13 uV, as a settled gate shows them from the RF steps;
    # the tail of a geometric series would read 1.7 mV here.
    assert iq_model.remaining_approach(0.538422, 0.538435, 0.538448) == pytest.approx(
        13e-6, rel=0.01)


def test_gate_drift_during_the_steps_is_seen(tmp_path):
    """A gate that moves after the first step is caught by its final mean."""
    rf_currents_folder(tmp_path)
    record = tmp_path / "rf_currents_running.dat"
    lines = record.read_text().splitlines()
    names = lines[0].split()
    column = names.index("gate_ph90")
    moved = [lines[0]]
    for line in lines[1:]:
        values = line.split()
        time = float(values[0])
        values[column] = f"{float(values[column]) + 2e-3 * (time > START + 3 * STEP):.12e}"
        moved.append(" ".join(values))
    record.write_text("\n".join(moved) + "\n")
    with pytest.raises(RecordError, match="2 mV from its final value"):
        iq_model.read_rf_currents(tmp_path)


def test_record_that_starts_at_the_first_step_fails(tmp_path):
    rf_currents_folder(tmp_path)
    (tmp_path / "run.log").write_text(rf_currents_log(rf_currents_start_s=START - 5e-9))
    with pytest.raises(RecordError, match="starts too late"):
        iq_model.read_rf_currents(tmp_path)


def test_rf_currents_without_gate_record_fails(tmp_path):
    rf_currents_folder(tmp_path)
    record = tmp_path / "rf_currents_running.dat"
    record.write_text(record.read_text().replace("gate_ph90", "gate_x", 1))
    with pytest.raises(RecordError, match="no column gate_ph90"):
        iq_model.read_rf_currents(tmp_path)


@pytest.mark.parametrize("weak", ["i", "q"])
def test_rf_currents_without_conversion_fail(tmp_path, weak):
    paths = currents()
    scale = {"i": (1e-6, 1.0), "q": (1.0, 1e-6)}[weak]
    rf_currents_folder(tmp_path, quadrature.Paths(paths.in_phase * scale[0],
                                                  paths.quadrature * scale[1]))
    with pytest.raises(RecordError, match=f"the {weak.upper()} quad delivers"):
        iq_model.read_rf_currents(tmp_path)


def test_rf_currents_without_running_record_fails(tmp_path):
    rf_currents_folder(tmp_path)
    (tmp_path / "rf_currents_running.dat").unlink()
    with pytest.raises(RecordError, match="no such record"):
        iq_model.read_rf_currents(tmp_path)


def test_rf_currents_garbled_figure_fails(tmp_path):
    rf_currents_folder(tmp_path)
    (tmp_path / "run.log").write_text(rf_currents_log(rf_currents_periods="eight"))
    with pytest.raises(RecordError, match="no line for rf_currents_periods"):
        iq_model.read_rf_currents(tmp_path)


def test_rf_currents_window_into_the_next_step_fails(tmp_path):
    rf_currents_folder(tmp_path)
    (tmp_path / "run.log").write_text(rf_currents_log(rf_currents_settle_s=1e-9))
    with pytest.raises(RecordError, match="another step"):
        iq_model.read_rf_currents(tmp_path)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

@pytest.fixture
def corner(tmp_path, monkeypatch):
    kit = tmp_path / "kit" / "libs.tech" / "ngspice"
    (kit / "models").mkdir(parents=True)
    (kit / "osdi").mkdir()
    (kit / "osdi" / "psp103.osdi").write_text("")
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.lib {kit / 'models' / 'cornerMOSlv.lib'} mos_tt_mismatch\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    folder = tmp_path / "run"
    folder.mkdir()
    for name, value in (("SIGNOFF_CORNER", "tt"), ("SIGNOFF_HEADER", header),
                        ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_DIR", folder),
                        ("SIGNOFF_SEED", "3")):
        monkeypatch.setenv(name, str(value))
    return model_bench.Corner.from_environment()


def fake_ngspice(monkeypatch, failing=None, without_records=False):
    """ngspice that prints each block's figures and writes its records."""
    def run(command, cwd, stdout, stderr):
        block = cwd.name
        if block == failing:
            stdout.write("Error: no such vector i_ip\n")
        elif block == "rf_side":
            if not without_records:
                rf_currents_records(cwd, currents(3.0, 0.98))
            stdout.write(rf_currents_log())
        else:
            stdout.write(TIA_BIAS_LOG + tia_pair_log(IMAGE_RESPONSE))
        return subprocess.CompletedProcess(command, 0)
    monkeypatch.setattr(model_bench.subprocess, "run", run)


TIA_BIAS_LOG = "tia_pair_cm_i_v = 0.2991\ntia_pair_cm_q_v = 0.2993\n"
IMAGE_RESPONSE = {3e6: RESPONSE[3e6]}


def test_command_assembles_the_three_decks(corner, monkeypatch, capsys):
    fake_ngspice(monkeypatch)
    assert iq_model.main([]) == 0

    rf_deck = (corner.folder / "rf_side" / "run.sp").read_text().splitlines()
    assert rf_deck[0].startswith("julquad model block rf_side")
    assert rf_deck[1] == f".include {corner.header}"
    assert rf_deck[2] == f".include {corner.netlist}"
    assert rf_deck[3].endswith("spice/julquad_iq.spice")
    assert rf_deck[4] == ".param flo = 2400000000"
    # the clamps sit at the common mode of the TIA pair's operating point
    assert rf_deck[5:7] == [".param cm_i = 0.2991", ".param cm_q = 0.2993"]
    assert rf_deck[-2].endswith("benches/model_iq/rf_side.inc")

    bias_deck = (corner.folder / "tia_bias" / "run.sp").read_text().splitlines()
    assert bias_deck[-2].endswith("benches/model_iq/tia_pair.inc")
    tia_deck = (corner.folder / "tia_pair" / "run.sp").read_text().splitlines()
    assert tia_deck[-2].endswith("benches/model_iq/tia_pair.inc")
    given = {line.split()[1]: float(line.split()[3]) for line in tia_deck
             if line.startswith(".param y_")}
    assert given == pytest.approx({"y_ii": ADMITTANCE[0, 0], "y_iq": ADMITTANCE[0, 1],
                                   "y_qi": ADMITTANCE[1, 0], "y_qq": ADMITTANCE[1, 1]},
                                  rel=1e-5)

    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    for name in ("gain_i_db", "gain_q_db", "gain_ratio", "phase_error_deg",
                 "image_rejection_db", "y_ii_ms", "y_qi_ms", "y_iq_ms", "y_qq_ms"):
        assert math.isfinite(float(printed[name]))
    assert float(printed["y_qi_ms"]) == pytest.approx(0.41, rel=1e-5)
    saved = json.loads((corner.folder / "iq_model.json").read_text())
    assert saved["seed"] == "3"
    assert saved["figures"]["image_rejection_db"] == pytest.approx(
        float(printed["image_rejection_db"]), rel=1e-5)


@pytest.mark.parametrize("failing", ["tia_bias", "rf_side", "tia_pair"])
def test_failed_block_prints_no_figure(corner, monkeypatch, capsys, failing):
    fake_ngspice(monkeypatch, failing=failing)
    assert iq_model.main([]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "no such vector" in output.err


def test_records_of_an_earlier_run_are_not_read(corner, monkeypatch, capsys):
    fake_ngspice(monkeypatch)
    assert iq_model.main([]) == 0
    capsys.readouterr()
    fake_ngspice(monkeypatch, without_records=True)
    assert iq_model.main([]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "no such record" in output.err
