"""Run time of each bench from the run folders of the last sign-off runs.

A run folder holds one simulation: its deck (run.sp) or its command (command.log.cmd) is written first, and
its last file when the run ends. ngspice runs on one thread, so while no two runs share a core, the time
between the two is the run's CPU time. Usage: python3 -m clinicfront.runtime [build/signoff]
"""
import sys
from collections import defaultdict
from pathlib import Path

FIRST = ("run.sp", "command.log.cmd")


def run_seconds(folder):
    """Seconds from the first file a run writes to the last one, or None for a folder that is no run."""
    first = [folder / name for name in FIRST if (folder / name).is_file()]
    if not first:
        return None
    start = min(path.stat().st_mtime for path in first)
    end = max(path.stat().st_mtime for path in folder.rglob("*") if path.is_file())
    return end - start


def table(root):
    """{(configuration, bench): (runs, seconds)} over every run folder below each configuration's spec/."""
    found = defaultdict(lambda: [0, 0.0])
    for spec in sorted(Path(root).glob("*/spec")):
        for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
            for run in sorted(path for path in bench.iterdir() if path.is_dir()):
                seconds = run_seconds(run)
                if seconds is None:
                    raise SystemExit(f"{run} holds neither {' nor '.join(FIRST)}")
                entry = found[(spec.parent.name, bench.name)]
                entry[0] += 1
                entry[1] += seconds
    if not found:
        raise SystemExit(f"no run folders under {root}/*/spec")
    return found


def main(argv):
    root = argv[0] if argv else "build/signoff"
    found = table(root)
    print("| Configuration | Bench | Runs | Seconds |")
    print("|---|---|---|---|")
    totals = defaultdict(lambda: [0, 0.0])
    for (config, bench), (runs, seconds) in sorted(found.items(), key=lambda item: (item[0][0], -item[1][1])):
        print(f"| {config} | {bench} | {runs} | {seconds:.0f} |")
        totals[config][0] += runs
        totals[config][1] += seconds
    for config, (runs, seconds) in sorted(totals.items()):
        print(f"| {config} | all rows | {runs} | {seconds:.0f} |")


if __name__ == "__main__":
    main(sys.argv[1:])
