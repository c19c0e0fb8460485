# ============================================================================
# test_cost.py  seconds of each bench from run folders
# ============================================================================

import os

import pytest

from julquad import cost
from julquad.records import RecordError


def deck_run(folder, start, stop):
    folder.mkdir(parents=True)
    for name, when in (("run.log.cmd", start), ("run.sp", start), ("run.log", stop - 1),
                       ("post.log", stop)):
        (folder / name).write_text("x\n")
        os.utime(folder / name, (when, when))


def command_run(folder, start, stop, blocks):
    folder.mkdir(parents=True)
    for name, when in (("command.log.cmd", start), ("command.log", stop)):
        (folder / name).write_text("x\n")
        os.utime(folder / name, (when, when))
    for block, seconds in blocks.items():
        (folder / block).mkdir()
        (folder / block / cost.CPU_FILE).write_text(f"{seconds}\n")
        os.utime(folder / block / cost.CPU_FILE, (start + 1, start + 1))


@pytest.fixture
def signoff_folder(tmp_path):
    root = tmp_path / "julquad"
    deck_run(root / "spec" / "offset" / "tt_sample_1", 1000, 1003)
    deck_run(root / "spec" / "offset" / "tt_sample_2", 1000, 1005)
    deck_run(root / "spec" / "tone" / "tt", 1000, 1280)
    command_run(root / "spec" / "supply" / "tt_sample_1", 1000, 1200,
                {"replica": 20.5, "supply": 60.25})
    deck_run(root / "faults" / "miller_size" / "run" / "spec" / "loop" / "tt", 2000, 2004)
    return root


def test_wall_from_timestamps_and_cpu_from_the_command(signoff_folder):
    rows = {(group, bench): row for group, bench, *row in
            cost.table(cost.runs(signoff_folder))}
    assert rows["julquad", "offset"] == [2, pytest.approx(8), pytest.approx(5), "wall"]
    assert rows["julquad", "supply"] == [1, pytest.approx(80.75), pytest.approx(80.75), "cpu"]
    assert rows["julquad/miller_size", "loop"][1] == pytest.approx(4)


def test_rows_run_largest_first(signoff_folder):
    order = [bench for _, bench, *_ in cost.table(cost.runs(signoff_folder))]
    assert order == ["tone", "supply", "offset", "loop"]


def test_printed_total(signoff_folder, capsys):
    assert cost.main([str(signoff_folder)]) == 0
    last = capsys.readouterr().out.splitlines()[-1].split()
    assert last[0] == "total" and float(last[-1]) == pytest.approx(3 + 5 + 280 + 80.75 + 4, abs=1)


def test_folder_without_runs_fails(tmp_path, capsys):
    assert cost.main([str(tmp_path)]) == 1
    assert "no spec folder" in capsys.readouterr().err
    (tmp_path / "spec" / "tone").mkdir(parents=True)
    with pytest.raises(RecordError, match="no bench run"):
        cost.runs(tmp_path)


def test_garbled_cpu_record_fails(signoff_folder):
    (signoff_folder / "spec" / "supply" / "tt_sample_1" / "replica" / cost.CPU_FILE).write_text("n/a\n")
    with pytest.raises(RecordError, match="no number"):
        cost.runs(signoff_folder)
