#!/usr/bin/env python3
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.detector_curve import DEFAULT_PATH, CurveError, DetectorCurve  # noqa: E402

F0 = 2.45e9
PERIOD = 1 / F0
POINTS_PER_PERIOD = 400
LOAD_OHM = 50.0

# WINDOWS, FROM EN_RISE
SETTLED_START = 30e-9
SETTLED_END = 50e-9
DETECTOR_READ = 50e-9  # strobe
SETTLE_BAND_DB = 2.0
AFTER_FALL = 1e-9  # record kept past en_fall for the turn-off peak
TIME_TOLERANCE = 1e-12

COLUMNS = ["time", "pa_on", "rf_out", "mid", "vpa_v", "ipa", "vdd_v", "idd", "det", "det_ref"]


class MeasureError(Exception):
    pass


# RECORD

def read_record(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: can't read the record ({error.strerror})") from None
    lines = [line for line in lines if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: the record is empty")

    names = lines[0].split()
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise MeasureError(f"{path}: column {', '.join(missing)} missing from the header")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: the record has fewer than two time points")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        row = int(np.where(~np.all(np.isfinite(data), axis=1))[0][0]) + 2
        raise MeasureError(f"{path}: line {row} holds a value that is not finite")
    record = {name: data[:, names.index(name)] for name in COLUMNS}
    if np.any(np.diff(record["time"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return record


def resample(record, values, start, periods):
    grid = start + np.arange(periods * POINTS_PER_PERIOD) * (PERIOD / POINTS_PER_PERIOD)
    return np.interp(grid, record["time"], values)


# EDGES

def crossings(time, values, level, rising):
    above = values > level
    if rising:
        index = np.where(~above[:-1] & above[1:])[0]
    else:
        index = np.where(above[:-1] & ~above[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def enable_edges(record):
    level = float(np.median(record["vdd_v"])) / 2
    rises = crossings(record["time"], record["pa_on"], level, rising=True)
    if len(rises) == 0:
        raise MeasureError("pa_on never rises through vdd/2")
    en_rise = rises[0]
    falls = crossings(record["time"], record["pa_on"], level, rising=False)
    falls = falls[falls > en_rise]
    if len(falls) == 0:
        raise MeasureError("pa_on never falls through vdd/2 after it rose")
    en_fall = falls[0]

    if en_fall < en_rise + DETECTOR_READ - TIME_TOLERANCE:
        raise MeasureError(
            f"pa_on falls {1e9 * (en_fall - en_rise):.2f} ns after it rose, "
            f"before the detector is read")
    if record["time"][-1] < en_fall + AFTER_FALL:
        raise MeasureError("the record ends too soon after pa_on falls")
    return en_rise, en_fall


# FIGURES

def harmonic(values, order):
    phase = 2 * np.pi * order * np.arange(len(values)) / POINTS_PER_PERIOD
    return 2 * abs(np.sum(values * np.exp(-1j * phase))) / len(values)


def output_figures(record, en_rise):
    periods = int(math.floor((SETTLED_END - SETTLED_START) / PERIOD + 1e-6))
    start = en_rise + SETTLED_END - periods * PERIOD
    rf_out = resample(record, record["rf_out"], start, periods)
    v1 = harmonic(rf_out, 1)
    v2 = harmonic(rf_out, 2)
    if v1 <= 0 or v2 <= 0:
        raise MeasureError("rf_out has no fundamental or second harmonic to measure")

    supply = record["vpa_v"] * record["ipa"] + record["vdd_v"] * record["idd"]
    pdc = float(np.mean(resample(record, supply, start, periods)))
    if pdc <= 0:
        raise MeasureError(f"DC power {1e3 * pdc:.3f} mW is not positive")

    p1 = v1 ** 2 / (2 * LOAD_OHM)
    return {
        "pout_dbm": 10 * math.log10(p1 / 1e-3),
        "pdc_mw": 1e3 * pdc,
        "eff_overall_pct": 100 * p1 / pdc,
        "hd2_dbc": 20 * math.log10(v2 / v1),
        "vds_peak_v": float(np.max(record["mid"])),
    }


def detector_period(record, start):
    return 1e3 * resample(record, record["det"] - record["det_ref"], start, 1)


def detector_reading(record, en_rise):
    # The comparators decide on the last whole period before the strobe, 50 ns after enable.
    return detector_period(record, en_rise + DETECTOR_READ - PERIOD)


def detector_error(record, en_rise, pout_dbm, curve):
    diff_mv = detector_reading(record, en_rise)
    errors = [curve.power_dbm(value) - pout_dbm for value in (diff_mv.min(), diff_mv.max())]
    return max(errors, key=abs)


def detector_settle(record, en_rise, pout_dbm, curve):
    # Whole periods from enable, then the read period itself. A detector still outside the band
    # when it is read gives a time past the read, so the row fails.
    starts = [en_rise + index * PERIOD for index in range(int(math.floor(DETECTOR_READ / PERIOD + 1e-6)))]
    starts.append(en_rise + DETECTOR_READ - PERIOD)
    last_outside = -1
    for index, start in enumerate(starts):
        diff_mv = float(np.mean(detector_period(record, start)))
        if not (curve.contains(diff_mv) and abs(curve.power_dbm(diff_mv) - pout_dbm) <= SETTLE_BAND_DB):
            last_outside = index
    if last_outside == len(starts) - 1:
        print(f"pa_post: the detector is not settled when it is read, "
              f"{1e9 * DETECTOR_READ:.0f} ns after enable", file=sys.stderr)
    return 1e9 * (last_outside + 1) * PERIOD


def measure(record, curve=None):
    en_rise, _ = enable_edges(record)
    figures = output_figures(record, en_rise)
    figures["det_diff_mv"] = float(np.mean(detector_reading(record, en_rise)))
    if curve is not None:
        # A detector reading off the curve leaves out only the two detector figures, so a dead
        # or detuned PA still gets its output figures and the detector rows report no value.
        try:
            figures["det_error_db"] = detector_error(record, en_rise, figures["pout_dbm"], curve)
            figures["det_settle_ns"] = detector_settle(record, en_rise, figures["pout_dbm"], curve)
        except CurveError as error:
            print(f"pa_post: {error}; det_error_db and det_settle_ns are not given", file=sys.stderr)
    return figures


FORMATS = {
    "pout_dbm": "%.3f",
    "pdc_mw": "%.4f",
    "eff_overall_pct": "%.3f",
    "hd2_dbc": "%.2f",
    "vds_peak_v": "%.4f",
    "det_diff_mv": "%.3f",
    "det_error_db": "%.3f",
    "det_settle_ns": "%.3f",
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the pa bench from its record.")
    parser.add_argument("--no-curve", action="store_true",
                        help="skip the detector error and settling, for building the curve")
    parser.add_argument("--curve", default=str(DEFAULT_PATH), help="typical detector curve")
    parser.add_argument("--record", help="record to read (default: $SIGNOFF_DIR/pa.txt)")
    args = parser.parse_args(argv)

    try:
        if args.record:
            record_path = Path(args.record)
        elif os.environ.get("SIGNOFF_DIR"):
            record_path = Path(os.environ["SIGNOFF_DIR"]) / "pa.txt"
        else:
            raise MeasureError("SIGNOFF_DIR is not set and no --record was given")
        curve = None if args.no_curve else DetectorCurve.load(args.curve)
        figures = measure(read_record(record_path), curve)
    except (MeasureError, CurveError) as error:
        print(f"pa_post: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {FORMATS[name] % value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
