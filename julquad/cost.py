# ============================================================================
# cost.py  seconds of each bench in a finished signoff run
# ============================================================================

import argparse
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

from julquad.model_bench import CPU_FILE
from julquad.records import RecordError


@dataclass
class Run:
    group: str        # configuration, with the fault under which it ran
    bench: str
    folder: Path
    wall: float       # first command line written to the last file written, s
    cpu: float        # summed CPU of the command's ngspice runs, s, or None


def run_cost(folder):
    """Wall and ngspice CPU seconds of one run folder."""
    commands = list(folder.glob("*.cmd"))
    files = [path for path in folder.rglob("*") if path.is_file()]
    start = min(path.stat().st_mtime for path in commands)
    wall = max(path.stat().st_mtime for path in files) - start
    records = list(folder.rglob(CPU_FILE))
    cpu = None
    if records:
        try:
            cpu = sum(float(path.read_text()) for path in records)
        except ValueError:
            raise RecordError(f"{folder}: a {CPU_FILE} file holds no number") from None
    return wall, cpu


def runs(root):
    """Every bench run under a signoff folder, its faults' runs included.

    A run folder is spec/BENCH/RUN with a command line file (*.cmd) that
    signoff writes as the run starts.
    """
    root = Path(root)
    if not (root / "spec").is_dir():
        raise RecordError(f"{root}: no spec folder, so no finished signoff run")
    found = []
    for spec in sorted(root.rglob("spec")):
        if not spec.is_dir():
            continue
        relative = spec.parent.relative_to(root)
        group = root.name if relative == Path(".") else f"{root.name}/{relative.parts[1]}"
        for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
            for folder in sorted(path for path in bench.iterdir() if path.is_dir()):
                if any(folder.glob("*.cmd")):
                    found.append(Run(group, bench.name, folder, *run_cost(folder)))
    if not found:
        raise RecordError(f"{root}: no bench run folders")
    return found


def seconds(run):
    return run.cpu if run.cpu is not None else run.wall


def table(all_runs):
    """Rows of (group, bench, runs, seconds, longest, source), largest first."""
    grouped = defaultdict(list)
    for run in all_runs:
        grouped[run.group, run.bench].append(run)
    rows = []
    for (group, bench), members in grouped.items():
        source = "cpu" if all(run.cpu is not None for run in members) else "wall"
        rows.append((group, bench, len(members), sum(seconds(run) for run in members),
                     max(seconds(run) for run in members), source))
    return sorted(rows, key=lambda row: -row[3])


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="seconds of each bench in finished signoff runs: ngspice CPU where a "
                    "command bench recorded it, otherwise each run's wall time")
    parser.add_argument("folders", nargs="+", type=Path, help="signoff folders, build/signoff/NAME")
    arguments = parser.parse_args(argv)
    try:
        rows = table([run for folder in arguments.folders for run in runs(folder)])
    except RecordError as error:
        print(f"cost: {error}", file=sys.stderr)
        return 1
    total = sum(row[3] for row in rows)
    print(f"{'configuration':24s} {'bench':20s} {'runs':>5s} {'seconds':>9s} {'longest':>8s} "
          f"{'share':>6s}  source")
    for group, bench, count, summed, longest, source in rows:
        print(f"{group:24s} {bench:20s} {count:5d} {summed:9.0f} {longest:8.0f} "
              f"{100 * summed / total:5.1f}%  {source}")
    print(f"{'total':24s} {'':20s} {sum(row[2] for row in rows):5d} {total:9.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
