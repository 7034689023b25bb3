#!/usr/bin/env python3
import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.detector_curve import DEFAULT_PATH, HEADER, CurveError, DetectorCurve  # noqa: E402

CONFIG = "signoff/trice.toml"
BENCH = "curve"
CORNER = "tt"
VPA_POINTS = [0.45 + 0.15 * index for index in range(10)]
TITLE = "# tools/make_curve.py: detector difference against output power, bench curve at tt"

POINT_LINE = re.compile(r"^(\S+) (\S+) vpa=([^:\s]+): (.*)$")


class SweepError(Exception):
    pass


def sim_command(points=VPA_POINTS):
    at = ",".join(f"{vpa:g}" for vpa in points)
    return ["signoff", "sim", CONFIG, BENCH, "--corner", CORNER, "--at", f"vpa={at}"]


def parse_sim_output(text, bench=BENCH, corner=CORNER):
    """Figures of each supply point as signoff sim prints them, keyed by vpa."""
    points = {}
    for line in text.splitlines():
        match = POINT_LINE.match(line.strip())
        if not match or match.group(1) != bench or match.group(2) != corner:
            continue
        try:
            vpa = float(match.group(3))
        except ValueError:
            raise SweepError(f"unreadable supply point in: {line}") from None
        figures = {}
        for item in match.group(4).split(", "):
            name, equals, value = item.partition("=")
            if not equals:
                raise SweepError(f"vpa={vpa:g}: {match.group(4)}")
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                raise SweepError(f"vpa={vpa:g}: {name.strip()} is not a number ({value})") from None
        points[vpa] = figures
    return points


def curve_rows(points, expected=VPA_POINTS):
    rows = []
    for vpa in expected:
        found = [key for key in points if math.isclose(key, vpa, abs_tol=1e-6)]
        if not found:
            raise SweepError(f"no figures at vpa={vpa:g}")
        figures = points[found[0]]
        values = []
        for name in HEADER:
            if name not in figures:
                raise SweepError(f"vpa={vpa:g}: {name} missing")
            if not math.isfinite(figures[name]):
                raise SweepError(f"vpa={vpa:g}: {name} is not finite")
            values.append(figures[name])
        rows.append((round(values[0], 2), round(values[1], 1)))

    DetectorCurve([row[0] for row in rows], [row[1] for row in rows], source="sweep")
    return rows


def curve_text(rows):
    lines = [TITLE, ",".join(HEADER)]
    lines += [f"{pout:.2f},{diff:.1f}" for pout, diff in rows]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build the typical detector curve.")
    parser.add_argument("--out", default=str(DEFAULT_PATH), help="curve to write")
    parser.add_argument("--points", default=",".join(f"{vpa:g}" for vpa in VPA_POINTS),
                        help="PA supplies in V, comma separated")
    parser.add_argument("--from-output", help="read a saved signoff sim output instead of running it")
    args = parser.parse_args(argv)
    try:
        points = [float(value) for value in args.points.split(",")]
    except ValueError:
        print(f"make_curve: unreadable --points {args.points}", file=sys.stderr)
        return 1

    if args.from_output:
        try:
            text = Path(args.from_output).read_text()
        except OSError as error:
            print(f"make_curve: {args.from_output}: {error.strerror}", file=sys.stderr)
            return 1
    else:
        command = sim_command(points)
        print(" ".join(command), file=sys.stderr)
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        text = result.stdout
        if result.returncode != 0:
            sys.stderr.write(result.stdout + result.stderr)
            print(f"make_curve: signoff sim exited with {result.returncode}", file=sys.stderr)
            return 1

    try:
        rows = curve_rows(parse_sim_output(text), points)
    except (SweepError, CurveError) as error:
        print(f"make_curve: {error}", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(curve_text(rows))
    print(f"make_curve: wrote {len(rows)} points to {args.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
