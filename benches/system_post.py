#!/usr/bin/env python3
import argparse
import math
import os
import sys

import numpy as np

from pa_post import LOAD_OHM, PERIOD, SETTLED_END, SETTLED_START, crossings, harmonic, resample

# Expected (win_lo, win_hi) after each test sequence: in window, above, RF stopped.
EXPECTED = [(1, 0), (1, 1), (0, 0)]
SAMPLE_DELAY_S = 5e-9

# Linear interpolation over coarser steps reads the fundamental low.
MAX_STEP_S = PERIOD / 40


class RecordError(Exception):
    pass


def read_record(path):
    if not os.path.isfile(path):
        raise RecordError(f"{path}: no such record")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise RecordError(f"{path}: empty record")
    header = lines[0]
    if header[0] != "time" and not header[0].startswith("time"):
        raise RecordError(f"{path}: header does not start with time: {header}")
    columns = {name: [] for name in header}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(header):
            raise RecordError(f"{path}:{number}: {len(row)} fields, header has {len(header)}")
        for name, text in zip(header, row):
            try:
                value = float(text)
            except ValueError:
                raise RecordError(f"{path}:{number}: not a number: {text}") from None
            if not math.isfinite(value):
                raise RecordError(f"{path}:{number}: not finite: {text}")
            columns[name].append(value)
    for name in ("vdd_v", "done", "win_lo", "win_hi"):
        if name not in columns:
            raise RecordError(f"{path}: no column {name}")
    if len(columns[header[0]]) < 10:
        raise RecordError(f"{path}: record too short")
    columns["time"] = columns[header[0]]
    return columns


def value_at(times, values, t):
    for index in range(1, len(times)):
        if times[index] >= t:
            t0, t1 = times[index - 1], times[index]
            v0, v1 = values[index - 1], values[index]
            return v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    raise RecordError(f"sample time {t:.3e} s lies after the record's end")


def rising_edges(times, values, threshold):
    edges = []
    for index in range(1, len(times)):
        if values[index - 1] < threshold <= values[index]:
            t0, t1 = times[index - 1], times[index]
            v0, v1 = values[index - 1], values[index]
            edges.append(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0))
    return edges


def window_errors(record, expected=EXPECTED):
    """Wrong window bits: each sequence's bits are read just after done rises.

    A sequence whose done never rises counts both its bits as wrong, and every
    extra done edge counts as one more error.
    """
    times = record["time"]
    vdd = sum(record["vdd_v"]) / len(record["vdd_v"])
    threshold = vdd / 2
    edges = rising_edges(times, record["done"], threshold)
    errors = 0
    for position, bits in enumerate(expected):
        if position >= len(edges):
            errors += 2
            continue
        t = edges[position] + SAMPLE_DELAY_S
        read = tuple(int(value_at(times, record[name], t) > threshold) for name in ("win_lo", "win_hi"))
        errors += sum(int(a != b) for a, b in zip(read, bits))
    errors += max(0, len(edges) - len(expected))
    return errors, len(edges)


def output_power_dbm(record):
    """Fundamental power into the antenna over the pa bench's settled window of the first burst."""
    for name in ("pa_on", "rf_out"):
        if name not in record:
            raise RecordError(f"no column {name}")
    time = np.asarray(record["time"])
    pa_on = np.asarray(record["pa_on"])
    level = float(np.median(record["vdd_v"])) / 2

    rises = crossings(time, pa_on, level, rising=True)
    if len(rises) == 0:
        raise RecordError("pa_on never rises through vdd/2")
    en_rise = rises[0]
    periods = int(math.floor((SETTLED_END - SETTLED_START) / PERIOD + 1e-6))
    end = en_rise + SETTLED_END
    start = end - periods * PERIOD

    falls = crossings(time, pa_on, level, rising=False)
    if np.any((falls > en_rise) & (falls < end)):
        raise RecordError("pa_on falls before the settled window ends")
    if time[-1] < end:
        raise RecordError("the record ends before the settled window does")
    first = max(int(np.searchsorted(time, start)) - 1, 0)
    last = int(np.searchsorted(time, end)) + 1
    step = float(np.max(np.diff(time[first:last])))
    if step > MAX_STEP_S:
        raise RecordError(f"the record steps {1e12 * step:.1f} ps in the settled window, "
                          f"more than {1e12 * MAX_STEP_S:.1f} ps")

    v1 = harmonic(resample(record, np.asarray(record["rf_out"]), start, periods), 1)
    if v1 <= 0:
        raise RecordError("rf_out has no fundamental")
    return 10 * math.log10(v1 ** 2 / (2 * LOAD_OHM) / 1e-3)


def parse_expected(text):
    expected = []
    for item in text.split(","):
        item = item.strip()
        if len(item) != 2 or any(bit not in "01" for bit in item):
            raise ValueError(f"--expect takes pairs of bits such as 00,10,11, not {text!r}")
        expected.append((int(item[0]), int(item[1])))
    return expected


def main(argv=None):
    parser = argparse.ArgumentParser(description="Window errors of the system bench")
    parser.add_argument("record", nargs="?", help="default: $SIGNOFF_DIR/system.txt")
    parser.add_argument("--expect", default="10,11,00",
                        help="win_lo win_hi after each sequence, comma separated (default 10,11,00)")
    parser.add_argument("--pout", action="store_true",
                        help="also print pout_dbm, the first burst's output power (needs pa_on and rf_out)")
    args = parser.parse_args(argv)
    try:
        expected = parse_expected(args.expect)
    except ValueError as error:
        parser.error(str(error))
    path = args.record or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "system.txt")
    try:
        record = read_record(path)
        errors, sequences = window_errors(record, expected)
        pout_dbm = output_power_dbm(record) if args.pout else None
    except RecordError as error:
        print(f"system_post: {error}", file=sys.stderr)
        return 1
    print(f"sequences_done = {sequences}")
    print(f"window_errors = {errors}")
    if pout_dbm is not None:
        print(f"pout_dbm = {pout_dbm:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
