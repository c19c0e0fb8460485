# ============================================================================
# test_iq_mismatch.py  I/Q path matching split by block
# ============================================================================

import cmath
import json
import math
import re
import shutil

import numpy as np
import pytest

from julquad import iq_mismatch, iq_model, model_bench, quadrature, threephase
from julquad.records import RecordError

F_LO = 2.4e9
PERIOD = 1 / F_LO
SHORT = 2e-3
TRANSIMPEDANCE = 5e3
CASES = iq_mismatch.ROOT / "tests" / "cases"

# One kit device in each subcircuit that holds a group, and a continued line
CELLS = """* cells
.subckt lo_quarter start stop out bias vdd vss
XM1 nand start stack vss sg13_lv_nmos w=9u l=0.13u ng=2 m=1
XC1 drive out cap_cmim w=25.8u l=25.8u m=1
.ends
.subckt quad in_p in_n lo_p lo_n out_p out_n vss
X0 in_p lo_n out_n vss sg13_lv_nmos w=3.2e-05 l=1.3e-07
+ ng=16 m=1
.ends
.subckt tia_opamp in_p in_n out_p out_n cmc ib_p ib_n vdd vss
X3 mid_p zero_p vss rppd l=9u w=1u
.ends
.subckt cmfb in_p in_n vref cmc ib vdd vss
X1 sense sense vss vss sg13_lv_nmos w=8e-06 l=1e-06
.ends
.subckt bias_iq ibias ib_gm vref vlo vdd vss
XM30 vlo vlo vss vss sg13_lv_nmos w=10u l=0.13u ng=5 m=1
.ends
.subckt transconductor rf_p rf_n out_p out_n ib vdd vss
XM1 out_p gate vss vss sg13_lv_nmos w=40u l=0.3u ng=50 m=1
xwire out_p vss cparasitic c=10f
.ends
"""


def switched_off(text):
    """Names of the devices that a copy marks mm_ok=0."""
    lines = text.splitlines()
    names = []
    for index, line in enumerate(lines):
        if line == "+ mm_ok=0":
            back = index - 1
            while lines[back].startswith("+"):
                back -= 1
            names.append(lines[back].split()[0])
    return names


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def test_devices_outside_the_kept_group_lose_their_mismatch():
    text = iq_mismatch.without_mismatch(CELLS, {"quad"})
    assert sorted(switched_off(text)) == sorted(["XM1", "XC1", "X3", "X1", "XM30", "XM1"])
    lines = text.splitlines()
    continued = lines.index("+ ng=16 m=1")
    assert lines[continued + 1] != "+ mm_ok=0"
    assert "xwire out_p vss cparasitic c=10f" in lines


def test_keeping_every_group_leaves_the_netlist_as_it_was():
    cells = {cell for group in iq_mismatch.GROUPS.values() for cell in group}
    assert iq_mismatch.without_mismatch(CELLS, cells) == CELLS


@pytest.mark.parametrize("subckt, line, message", [
    ("spare", "XM9 a b c d sg13_lv_pmos w=1u l=1u", "belongs to no group"),
    ("lo_quarter", "XM9 a b c d sg13_lv_pmos w=1u l=1u mm_ok=1", "mm_ok already"),
    ("lo_quarter", "XM9 a b c d sg13_lv_nmos_rf w=1u l=1u", "neither a project cell"),
    ("lo_quarter", "XM9 a b c d sg13_lv_pmos w = 1u l=1u", "spaces around"),
])
def test_unplaced_or_unknown_devices_fail(subckt, line, message):
    text = CELLS + f".subckt {subckt} a b c d\n{line}\n.ends\n"
    with pytest.raises(RecordError, match=message):
        iq_mismatch.without_mismatch(text, set())


def test_every_device_of_the_top_levels_falls_in_one_group(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)
    counts = {}
    for group in iq_mismatch.GROUPS:
        _, top = iq_mismatch.state_files(tmp_path / group, netlist, (group,))
        counts[group] = {name: switched_off((top.parent / name).read_text())
                         for name in ("julquad.spice", "julquad_iq.spice")}
    _, top = iq_mismatch.state_files(tmp_path / "none", netlist, ())
    every = {name: switched_off((top.parent / name).read_text())
             for name in ("julquad.spice", "julquad_iq.spice")}

    # Rf, Cf and Cin of julquad_if, Cc of both RF sides, and the gate
    # capacitors and resistors of julquad_lo
    assert sorted(every["julquad.spice"]) == sorted(
        ["xccp", "xccn", "xrfp", "xrfn", "xcfp", "xcfn", "xcin",
         "xcgd", "xcgx", "xrgd", "xrgx"])
    assert sorted(every["julquad_iq.spice"]) == ["xccn", "xccp"]
    for name, devices in every.items():
        kept = [group for group in iq_mismatch.GROUPS
                for device in devices if device not in counts[group][name]]
        assert len(kept) == len(devices)
    assert "xrfp" not in counts["passives"]["julquad.spice"]
    assert "xccp" not in counts["rest"]["julquad_iq.spice"]


# ----------------------------------------------------------------------------
# Errors of the paths
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ratio, phase_deg, expected", [
    (1.05, 0.0, 0.05),
    (0.95, 0.0, 0.05),
    (1.0, 2.0, 2 * math.sin(math.radians(1.0))),
    (1.0, -2.0, 2 * math.sin(math.radians(1.0))),
    (1.05, 2.0, abs(1.05 * cmath.exp(1j * math.radians(2.0)) - 1)),
])
def test_complex_error(ratio, phase_deg, expected):
    values = iq_mismatch.errors({"gain_ratio": ratio, "phase_error_deg": phase_deg,
                                 "image_rejection_db": 30.0})
    assert values["gain_error"] == pytest.approx(ratio - 1, abs=1e-12)
    assert values["complex_error"] == pytest.approx(expected, rel=1e-9)


def test_complex_error_sets_image_rejection():
    # The image rejection is 20 log10(|1 + g e^(j phi)| / |g e^(j phi) - 1|).
    balance = 1.02 * cmath.exp(1j * math.radians(1.0))
    paths = quadrature.Paths(1.0, -1j * balance)
    values = iq_mismatch.errors({"gain_ratio": paths.gain_ratio,
                                 "phase_error_deg": paths.phase_error_deg,
                                 "image_rejection_db": paths.image_rejection_db})
    assert paths.image_rejection_db == pytest.approx(
        20 * math.log10(abs(1 + balance) / values["complex_error"]), abs=1e-9)


# ----------------------------------------------------------------------------
# RF side record
# ----------------------------------------------------------------------------

START = 60e-9
SETTLE = 0.5e-9
PERIODS = 8
STEP = SETTLE + PERIODS * PERIOD + 0.25e-9
CLAMP = 0.01
PIN = 0.0183
ADMITTANCE = np.array([[0.58e-3, -0.36e-3], [0.35e-3, 0.63e-3]])
BIAS = 0.55


def rf_log(**changes):
    figures = {"rf_currents_lo_hz": F_LO, "rf_currents_start_s": START,
               "rf_currents_step_s": STEP, "rf_currents_settle_s": SETTLE,
               "rf_currents_periods": PERIODS, "rf_currents_clamp_step_v": CLAMP,
               "rf_currents_cm_i_v": 0.3199, "rf_currents_cm_q_v": 0.3172, **changes}
    return "".join(f"{name} = {value}\n" for name, value in figures.items())


def write_rf_record(folder, short_circuit, drift=None, stop=START + 6 * STEP):
    """Running record of the rf_side deck for known paths and admittance.

    The gates are 25% pulses about BIAS. drift maps a gate to (amplitude, time
    constant) of an exponential settling of its mean.
    """
    time = np.arange(START - 12e-9, stop, PERIOD / 97)
    step = np.clip(np.floor((time - START) / STEP).astype(int), 0, 5)
    spikes = 40e-6 * np.exp(-((time % PERIOD - PERIOD / 2) / 30e-12) ** 2)
    rf_phase = threephase.STEP * np.minimum(step, 2)
    rf_on = (step < 3).astype(float)

    columns = {}
    for row, (pair, path) in enumerate(zip(iq_model.PAIRS, (short_circuit.in_phase,
                                                            short_circuit.quadrature))):
        driven = np.zeros_like(time)
        for column in range(2):
            driven -= (step == column + 4) * ADMITTANCE[row, column] * CLAMP
        difference = rf_on * PIN * abs(path) * np.cos(cmath.phase(path) + rf_phase) + driven
        columns[f"i_{pair}p"] = 0.3e-3 + difference + spikes
        columns[f"i_{pair}n"] = 0.3e-3 - difference + 2 * spikes
    columns["rf_diff"] = rf_on * PIN * np.cos(2 * np.pi * F_LO * time + rf_phase + 0.4)
    for index, gate in enumerate(iq_model.GATES):
        phase = (time / PERIOD - index / 4) % 1
        columns[gate] = BIAS - 0.15 + 0.6 * (phase < 0.25)
        if drift and gate in drift:
            amplitude, constant = drift[gate]
            columns[gate] += amplitude * np.exp(-(time - START) / constant)

    lines = [" ".join(["time", *columns])]
    values = np.column_stack([time, *columns.values()])
    lines += [" ".join(f"{value:.12e}" for value in row) for row in values]
    (folder / "rf_currents_running.dat").write_text("\n".join(lines) + "\n")
    (folder / "run.log").write_text(rf_log())
    return folder


def paths(phase_error_deg=0.0, ratio=1.0):
    in_phase = SHORT * cmath.exp(0.7j)
    return quadrature.Paths(
        in_phase, ratio * in_phase * cmath.exp(1j * math.radians(phase_error_deg - 90)))


def test_running_record_alone_gives_paths_and_admittance(tmp_path):
    result = iq_model.read_rf_currents(write_rf_record(tmp_path, paths(1.5, 1.07)))
    assert result.short_circuit.gain_ratio == pytest.approx(1.07, rel=1e-5)
    assert result.short_circuit.phase_error_deg == pytest.approx(1.5, abs=1e-4)
    assert result.admittance == pytest.approx(ADMITTANCE, rel=1e-5)


def test_settled_gates_give_no_drift(tmp_path):
    result = iq_model.read_rf_currents(write_rf_record(tmp_path, paths()))
    assert result.gate_drift < 1e-9


def test_drift_above_a_millivolt_fails_after_printing_it(capsys):
    record = {"gate_drift_v": {"nominal": 0.2e-3, "all": 1.3e-3}, "errors": {}}
    with pytest.raises(RecordError, match="1.3 mV"):
        iq_mismatch.report(record)
    assert capsys.readouterr().out == "gate_drift_mv = 1.3\n"


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

# Gain error that each group alone puts on its side: (RF side, TIA pair)
EFFECTS = {"pulse": (0.04, 0.0), "quads": (0.01, 0.0), "passives": (0.0, -0.02),
           "opamps": (0.0, 0.005), "rest": (0.003, -0.001)}


def groups_on(state):
    """Groups whose devices keep their mismatch in a state's netlists."""
    text = state.corner.netlist.read_text() + (state.top.parent / "julquad.spice").read_text()
    off = set(switched_off(text))
    names = {"pulse": "XC1", "quads": "X0", "passives": "xrfp", "opamps": "X3", "rest": "XM30"}
    return {group for group, name in names.items() if name not in off}


@pytest.fixture
def corner(tmp_path, monkeypatch):
    kit = tmp_path / "kit" / "libs.tech" / "ngspice"
    (kit / "models").mkdir(parents=True)
    (kit / "osdi").mkdir()
    (kit / "osdi" / "psp103.osdi").write_text("")
    header = tmp_path / "header.spice"
    library = kit / "models" / "cornerMOSlv.lib"
    header.write_text(f"* slow_cold sample 4\n.lib {library} mos_ss_mismatch\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)
    folder = tmp_path / "run"
    folder.mkdir()
    for name, value in (("SIGNOFF_CORNER", "slow_cold"), ("SIGNOFF_HEADER", header),
                        ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_DIR", folder),
                        ("SIGNOFF_SEED", "4")):
        monkeypatch.setenv(name, str(value))
    return model_bench.Corner.from_environment()


def fake_decks(monkeypatch, drift=0.1e-3):
    """Decks whose paths follow the groups left on in the netlists they are given."""
    calls = []

    def input_cm(state, seconds):
        calls.append(("tia_bias", state.corner.folder.name, frozenset(groups_on(state))))
        return 0.32, 0.317

    def rf_side(state, cm, seconds):
        on = groups_on(state)
        calls.append(("rf_side", state.corner.folder.name, frozenset(on)))
        ratio = np.prod([1 + EFFECTS[group][0] for group in on])
        return iq_model.RfCurrents(paths(0.0, ratio), ADMITTANCE * ratio, cm, PIN, 0.0,
                                  drift)

    def tia_pair(state, admittance, seconds):
        on = groups_on(state)
        calls.append(("tia_pair", state.corner.folder.name, frozenset(on)))
        ratio = np.prod([1 + EFFECTS[group][1] for group in on])
        return np.diag([TRANSIMPEDANCE, TRANSIMPEDANCE * ratio]).astype(complex)

    for name, function in (("input_cm", input_cm), ("rf_side", rf_side),
                           ("tia_pair", tia_pair)):
        monkeypatch.setattr(iq_mismatch, name, function)
    return calls


def test_each_group_runs_only_its_own_side(corner, monkeypatch, capsys):
    calls = fake_decks(monkeypatch)
    assert iq_mismatch.main([]) == 0
    ran = {(deck, state): on for deck, state, on in calls}
    assert len(ran) == len(calls)

    every = frozenset(iq_mismatch.GROUPS)
    assert ran["rf_side", "all"] == ran["tia_pair", "all"] == every
    assert ran["rf_side", "nominal"] == ran["tia_pair", "nominal"] == frozenset()
    for group in ("pulse", "quads"):
        assert ran["rf_side", group] == {group}
        assert ran["tia_pair", group] == frozenset()
        assert ("tia_bias", group) not in ran
    for group in ("passives", "opamps"):
        assert ("rf_side", group) not in ran
        assert ran["tia_pair", group] == {group}
    assert ran["tia_bias", "rest"] == ran["rf_side", "rest"] == ran["tia_pair", "rest"] == {"rest"}

    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    for group, (rf, tia) in EFFECTS.items():
        expected = (1 + rf) * (1 + tia) - 1
        assert float(printed[f"gain_error_pct_{group}"]) == pytest.approx(100 * expected,
                                                                         rel=1e-4)
    everything = np.prod([(1 + rf) * (1 + tia) for rf, tia in EFFECTS.values()]) - 1
    assert float(printed["gain_error_pct"]) == pytest.approx(100 * everything, rel=1e-4)
    assert float(printed["gain_error_pct_nominal"]) == pytest.approx(0.0, abs=1e-6)
    assert float(printed["gate_drift_mv"]) == pytest.approx(0.1)

    record = json.loads((corner.folder / iq_mismatch.RECORD).read_text())
    assert record["seed"] == "4"
    assert record["errors"]["pulse"]["gain_error"] == pytest.approx(0.04, rel=1e-6)


def test_drifting_gates_fail_the_seed_and_leave_no_record(corner, monkeypatch, capsys):
    fake_decks(monkeypatch)
    assert iq_mismatch.main([]) == 0
    fake_decks(monkeypatch, drift=1.5e-3)
    assert iq_mismatch.main([]) == 1
    output = capsys.readouterr()
    assert "gate_drift_mv = 1.5" in output.out
    assert "above 1 mV" in output.err
    assert not (corner.folder / iq_mismatch.RECORD).exists()


# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

# Gain errors of all mismatch at four seeds, rms sqrt(12.5) %, and each group
# alone at a constant complex error
ALL_ERRORS = [0.03, -0.04, 0.05, 0.0]
GROUP_ERRORS = {"pulse": 0.03, "quads": 0.01, "passives": 0.01, "opamps": 0.002,
                "rest": 0.005}


def write_seed(folder, corner, sample, gain_error, phase_error_deg=0.0, seed=None):
    def entry(error, phase=0.0):
        ratio = 1 + error
        complex_error = abs(ratio * cmath.exp(1j * math.radians(phase)) - 1)
        return {"gain_error": error, "phase_error_deg": phase, "complex_error": complex_error,
                "image_rejection_db": 20 * math.log10(2 / max(complex_error, 1e-7))}

    errors = {"nominal": entry(1e-4), "all": entry(gain_error, phase_error_deg)}
    errors.update({group: entry(value) for group, value in GROUP_ERRORS.items()})
    path = (folder / f"iq_mismatch_{corner}" / "spec" / "iq_mismatch"
            / f"{corner}_sample_{sample}" / iq_mismatch.RECORD)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"corner": corner, "seed": str(seed or sample),
                                "errors": errors}))
    return path


def write_crossing(folder, corner, sample, margin_mv):
    path = (folder / "quarter_crossing" / "spec" / "quarter_crossing"
            / f"{corner}_sample_{sample}" / "post.log")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"crossing_mv = 700\ncrossing_margin_mv = {margin_mv}\n")
    return path


def configuration(tmp_path, samples=4):
    text = (iq_mismatch.CONFIGURATION.read_text()
            .replace("samples = 30", f"samples = {samples}"))
    path = tmp_path / "iq_mismatch.toml"
    path.write_text(text)
    return path


def run_folder(tmp_path, all_errors=ALL_ERRORS, margins=(80.0, 64.0, 70.0, 90.0)):
    folder = tmp_path / "mismatch"
    for corner in ("tt", "slow_cold"):
        for sample, error in enumerate(all_errors, start=1):
            write_seed(folder, corner, sample, error, phase_error_deg=0.5 * (corner == "tt"))
    for corner in ("fast_hot", "fast_low"):
        for sample, margin in enumerate(margins, start=1):
            write_crossing(folder, corner, sample, margin + (corner == "fast_low") * 60)
    return folder


def test_configuration_rows():
    rows = iq_mismatch.rows_of(iq_mismatch.CONFIGURATION)
    assert rows == {"iq_mismatch": (["tt", "slow_cold"], 30),
                    "quarter_crossing": (["fast_hot", "fast_low"], 30)}


def test_known_errors_give_known_rms_and_shares(tmp_path):
    spread = iq_mismatch.spread(run_folder(tmp_path) / "iq_mismatch_slow_cold", "slow_cold", 4)
    assert spread.rms("all", "gain_error") == pytest.approx(math.sqrt(12.5e-4), rel=1e-9)
    assert spread.rms("all", "complex_error") == pytest.approx(math.sqrt(12.5e-4), rel=1e-9)
    assert spread.rms("all", "phase_error_deg") == pytest.approx(0.0, abs=1e-12)
    assert spread.share("pulse") == pytest.approx(9e-4 / 12.5e-4, rel=1e-9)
    assert spread.share("opamps") == pytest.approx(4e-6 / 12.5e-4, rel=1e-9)
    assert spread.seeds == [1, 2, 3, 4]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_seed_is_the_lowest_image_rejection(tmp_path, order):
    errors = [0.01, -0.06, 0.05, 0.02][::order]
    spread = iq_mismatch.spread(run_folder(tmp_path, errors) / "iq_mismatch_tt", "tt", 4)
    worst = spread.worst()
    assert spread.seeds[worst] == (2 if order == 1 else 3)
    assert spread.errors["all"]["gain_error"][worst] == pytest.approx(-0.06)


def test_summary_table(tmp_path):
    folder = run_folder(tmp_path)
    lines = iq_mismatch.summarize(folder, configuration(tmp_path))
    text = (folder / "iq_mismatch.rst").read_text()
    assert text == "\n".join(lines) + "\n"
    rows = {}
    for line in lines:
        label, *values = re.split(r"\s{2,}", line)
        rows[label] = values
    assert rows["RMS gain error (%)"] == ["3.54", "3.54"]
    assert rows["RMS phase error (deg)"] == ["0.500", "0.000"]
    assert rows["Share, pulse generators"][1] == "0.720"
    assert rows["Share, sum of the groups"][1] == f"{(9 + 1 + 1 + 0.04 + 0.25) / 12.5:.3f}"
    assert float(rows["Share, pulse generators"][0]) < 0.7
    assert rows["Worst seed"] == ["3", "3"]
    assert rows["Image rejection, worst seed (dB)"][1] == f"{20 * math.log10(2 / 0.05):.2f}"
    crossing = [line.split() for line in lines if line.startswith("fast_")]
    assert crossing == [["fast_hot", "4", "64.0", "2"], ["fast_low", "4", "124.0", "2"]]


@pytest.mark.parametrize("damage", ["missing", "garbled", "no group", "not finite",
                                    "other corner", "repeated seed", "crossing missing",
                                    "crossing garbled"])
def test_missing_or_garbled_record_fails(tmp_path, damage):
    folder = run_folder(tmp_path)
    record = write_seed(folder, "slow_cold", 3, 0.05)
    content = json.loads(record.read_text())
    crossing = write_crossing(folder, "fast_low", 4, 150.0)
    if damage == "missing":
        shutil.rmtree(record.parent)
    elif damage == "garbled":
        record.write_text(record.read_text()[:-40])
    elif damage == "no group":
        del content["errors"]["quads"]
        record.write_text(json.dumps(content))
    elif damage == "not finite":
        record.write_text(record.read_text().replace(
            f'"gain_error": {content["errors"]["all"]["gain_error"]}', '"gain_error": NaN', 1))
    elif damage == "other corner":
        content["corner"] = "tt"
        record.write_text(json.dumps(content))
    elif damage == "repeated seed":
        write_seed(folder, "slow_cold", 3, 0.05, seed=2)
    elif damage == "crossing missing":
        crossing.unlink()
    else:
        crossing.write_text("crossing_margin_mv = 150 mV\n")
    with pytest.raises(RecordError):
        iq_mismatch.summarize(folder, configuration(tmp_path))
    assert not (folder / "iq_mismatch.rst").exists()


def test_summary_command_fails_on_a_short_run(tmp_path, capsys):
    folder = run_folder(tmp_path, ALL_ERRORS[:3])
    assert iq_mismatch.main(["summary", str(folder), "--configuration",
                             str(configuration(tmp_path))]) == 1
    assert "tt_sample_4" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------

def test_notes_stay_out_of_the_printed_figures_and_errors_in_them_count(corner, monkeypatch):
    def run(command, cwd, stdout, stderr):
        stdout.write("tia_pair_cm_i_v = 0.3")
        stderr.write("Note: Starting dynamic gmin stepping\n")
        stdout.write("19\n")
        return model_bench.subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(model_bench.subprocess, "run", run)
    folder = model_bench.simulate("tia_bias", corner, body=iq_model.BODIES / "tia_pair.inc")
    assert (folder / "run.log").read_text() == "tia_pair_cm_i_v = 0.319\n"

    def failing(command, cwd, stdout, stderr):
        stderr.write("Error: no such vector hz\n")
        return model_bench.subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(model_bench.subprocess, "run", failing)
    with pytest.raises(RecordError, match="no such vector hz"):
        model_bench.simulate("tia_bias", corner, body=iq_model.BODIES / "tia_pair.inc")
