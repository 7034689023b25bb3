#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path


class RunError(Exception):
    pass


# One run is one folder under spec/BENCH/. Its time is from the first file signoff writes there to
# the last one the bench or its post script writes. With one run per core this is its CPU time.

def run_seconds(folder):
    times = []
    for root, _, files in os.walk(folder):
        for name in files:
            times.append(os.lstat(os.path.join(root, name)).st_mtime)
    if not times:
        raise RunError(f"{folder}: the run wrote no file")
    return max(times) - min(times)


def bench_minutes(run_folder):
    spec = Path(run_folder) / "spec"
    if not spec.is_dir():
        raise RunError(f"{run_folder}: no spec folder, so no bench ran there")
    minutes = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [path for path in bench.iterdir() if path.is_dir()]
        if not runs:
            raise RunError(f"{bench}: the bench has no run folder")
        minutes[bench.name] = (len(runs), sum(run_seconds(path) for path in runs) / 60)
    if not minutes:
        raise RunError(f"{spec}: no bench ran")
    return minutes


def main(argv=None):
    parser = argparse.ArgumentParser(description="Minutes of each bench's runs in signoff run folders.")
    parser.add_argument("folders", nargs="+", help="run folders such as build/signoff/trice")
    args = parser.parse_args(argv)
    try:
        rows = []
        for folder in args.folders:
            for bench, (runs, minutes) in bench_minutes(folder).items():
                rows.append((Path(folder).name, bench, runs, minutes))
    except (RunError, OSError) as error:
        print(f"bench_minutes: {error}", file=sys.stderr)
        return 1
    print(f"{'configuration':<16} {'bench':<16} {'runs':>5} {'minutes':>8}")
    for config, bench, runs, minutes in rows:
        print(f"{config:<16} {bench:<16} {runs:>5} {minutes:>8.1f}")
    print(f"{'all':<16} {'':<16} {sum(row[2] for row in rows):>5} {sum(row[3] for row in rows):>8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
