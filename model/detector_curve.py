import csv
import math
from pathlib import Path

import numpy as np

HEADER = ["pout_dbm", "det_diff_mv"]
DEFAULT_PATH = Path(__file__).resolve().parents[1] / "data" / "detector_curve_tt.csv"


class CurveError(ValueError):
    pass


class OutsideCurve(CurveError):
    pass


class DetectorCurve:
    def __init__(self, pout_dbm, det_diff_mv, source="curve"):
        self.source = str(source)
        self.pout_dbm = np.asarray(pout_dbm, dtype=float)
        self.det_diff_mv = np.asarray(det_diff_mv, dtype=float)
        check_points(self.pout_dbm, self.det_diff_mv, self.source)

    @classmethod
    def load(cls, path=DEFAULT_PATH):
        path = Path(path)
        try:
            text = path.read_text()
        except OSError as error:
            raise CurveError(f"{path}: can't read the detector curve ({error.strerror})") from None
        pout, diff = parse_text(text, path)
        return cls(pout, diff, source=path)

    @property
    def diff_range_mv(self):
        return float(self.det_diff_mv[0]), float(self.det_diff_mv[-1])

    def power_dbm(self, diff_mv):
        """Inferred output power for one detector difference, never extrapolated."""
        return self._lookup(diff_mv, self.det_diff_mv, self.pout_dbm, "detector difference", "mV")

    def difference_mv(self, pout_dbm):
        """Detector difference at one output power, the inverse lookup, never extrapolated."""
        return self._lookup(pout_dbm, self.pout_dbm, self.det_diff_mv, "output power", "dBm")

    def _lookup(self, value, known, wanted, name, unit):
        value = float(value)
        low, high = float(known[0]), float(known[-1])
        if not math.isfinite(value):
            raise CurveError(f"{self.source}: {name} {value} is not a number")
        if value < low or value > high:
            raise OutsideCurve(
                f"{self.source}: {name} {value:.2f} {unit} lies outside "
                f"the curve ({low:.2f} to {high:.2f} {unit})")
        return float(np.interp(value, known, wanted))

    def contains(self, diff_mv):
        low, high = self.diff_range_mv
        return math.isfinite(diff_mv) and low <= diff_mv <= high


def parse_text(text, source="curve"):
    lines = text.splitlines()
    if not lines or not lines[0].startswith("#"):
        raise CurveError(f"{source}: the first line must be a comment naming the generator")
    body = [line for line in lines[1:] if line.strip()]
    rows = list(csv.reader(body))
    if not rows or [cell.strip() for cell in rows[0]] != HEADER:
        raise CurveError(f"{source}: expected the header {','.join(HEADER)}")

    pout, diff = [], []
    for number, row in enumerate(rows[1:], start=3):
        if len(row) != 2:
            raise CurveError(f"{source}: row {number} has {len(row)} fields, expected 2")
        try:
            values = [float(cell) for cell in row]
        except ValueError:
            raise CurveError(f"{source}: row {number} is not numeric: {','.join(row)}") from None
        if not all(math.isfinite(value) for value in values):
            raise CurveError(f"{source}: row {number} is not finite: {','.join(row)}")
        pout.append(values[0])
        diff.append(values[1])
    return pout, diff


def check_points(pout_dbm, det_diff_mv, source="curve"):
    if pout_dbm.ndim != 1 or pout_dbm.shape != det_diff_mv.shape:
        raise CurveError(f"{source}: power and difference columns differ in length")
    if len(pout_dbm) < 2:
        raise CurveError(f"{source}: a curve needs at least two points")
    if not (np.all(np.isfinite(pout_dbm)) and np.all(np.isfinite(det_diff_mv))):
        raise CurveError(f"{source}: the curve holds a value that is not finite")

    # The comparators read a rising difference as more power, so both columns must rise.
    if np.any(np.diff(pout_dbm) <= 0):
        raise CurveError(f"{source}: output power does not rise strictly from row to row")
    if np.any(np.diff(det_diff_mv) <= 0):
        raise CurveError(f"{source}: detector difference is not monotonic in output power")
