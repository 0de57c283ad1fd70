"""Minutes of each bench in a sign-off run.

Reads the run's report.json for each check group's seconds, and each
bench's run folders under spec/ for the wall time of every simulation: from
the command file that signoff writes when it starts the run (*.cmd) to the
last log written in that folder (*.log: the simulator's, then the
post-processor's). Each run is one ngspice thread, so the
sum over a bench's runs is its core-minutes.

    python3 -m bamvik.bench_minutes build/signoff/bamvik
"""

import json
import sys
from pathlib import Path


def run_minutes(folder):
    """Wall minutes of the run in one folder, or None when it holds no *.cmd."""
    files = [path for path in folder.iterdir() if path.is_file()]
    commands = [path for path in files if path.name.endswith(".cmd")]
    if not commands:
        return None
    logs = [path for path in files if path.name.endswith(".log")]
    if not logs:
        raise ValueError(f"{folder} has a command file and no log")
    start = min(path.stat().st_mtime for path in commands)
    end = max(path.stat().st_mtime for path in logs)
    return (end - start) / 60.0


def bench_minutes(spec):
    """{bench: [minutes of each run]} from the run folders under spec/."""
    table = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = []
        for folder in sorted(path for path in bench.rglob("*") if path.is_dir()):
            minutes = run_minutes(folder)
            if minutes is not None:
                runs.append(minutes)
        if not runs:
            raise ValueError(f"no run folder with a command file under {bench}")
        table[bench.name] = runs
    if not table:
        raise ValueError(f"no bench folder under {spec}")
    return table


def group_seconds(report):
    """{check group: seconds} from report.json."""
    data = json.loads(report.read_text())
    checks = data.get("checks")
    if not isinstance(checks, dict) or "spec" not in checks:
        raise ValueError(f"{report} has no spec check")
    return {name: float(check["seconds"]) for name, check in checks.items()}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m bamvik.bench_minutes RUN_FOLDER", file=sys.stderr)
        return 2
    root = Path(argv[0])
    try:
        groups = group_seconds(root / "report.json")
        table = bench_minutes(root / "spec")
    except (OSError, ValueError, KeyError, TypeError) as error:
        print(f"bench_minutes: {error}", file=sys.stderr)
        return 1
    print("check group minutes (report.json): " + ", ".join(
        f"{name} {seconds / 60.0:.1f}" for name, seconds in groups.items()))
    print(f"{'bench':<20} {'runs':>5} {'longest min':>12} {'core-min':>9}")
    total = 0.0
    for bench, runs in table.items():
        total += sum(runs)
        print(f"{bench:<20} {len(runs):>5} {max(runs):>12.1f} {sum(runs):>9.1f}")
    print(f"{'all benches':<20} {sum(len(r) for r in table.values()):>5} {'':>12} {total:>9.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
