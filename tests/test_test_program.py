import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.detector_curve import DetectorCurve  # noqa: E402

DECKS = ["benches/system.sp", "benches/system_detuned.sp", "benches/pa.sp"]


def deck_params(path):
    params = {}
    for line in (ROOT / path).read_text().splitlines():
        for name, value in re.findall(r"\b(\w+)=([-+0-9.eE]+)(?=\s|$)", line) if line.startswith(".param") else []:
            params[name] = float(value)
    return params


@pytest.mark.parametrize("deck", DECKS)
def test_thresholds_follow_the_typical_curve(deck):
    params = deck_params(deck)
    curve = DetectorCurve.load()
    for pin in ("thr_lo", "thr_hi"):
        level_mv = curve.difference_mv(params[f"{pin}_dbm"])
        assert params[f"{pin}_v"] * 1e3 == pytest.approx(level_mv, abs=1.0), \
            f"{deck}: {pin}_v should be {level_mv / 1e3:.4f} V"


def test_thresholds_are_read():
    params = deck_params("benches/system.sp")
    assert params["thr_lo_dbm"] < params["thr_hi_dbm"]
    assert 0 < params["thr_lo_v"] < params["thr_hi_v"]
