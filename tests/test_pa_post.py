import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LINEAR_CURVE = CASES / "detector_curve_linear.csv"

spec = importlib.util.spec_from_file_location("pa_post", ROOT / "benches" / "pa_post.py")
pa_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pa_post)

F0 = 2.45e9
PERIOD = 1 / F0
EN_RISE = 5.05e-9  # middle of a 100 ps ramp from 5.0 ns
EN_FALL = 56.05e-9  # 51 ns after the rise, as the pa deck has it
END = 58e-9

# KNOWN ANSWERS
V1 = 0.6
HD2_DBC = -30.0
POUT_DBM = 10 * math.log10(V1 ** 2 / 100 / 1e-3)
PDC_MW = 1.0 * 10.0 + 1.8 * 2.0
EFF_PCT = 100 * (V1 ** 2 / 100) / (PDC_MW * 1e-3)
VDS_PEAK = 1.75
DET_REF = 0.8
DIFF_SETTLED_MV = (POUT_DBM + 5) * 10  # on the linear test curve
RAMP = 20e-9


def time_axis(seed=3):
    steps = np.random.default_rng(seed).uniform(0.3e-12, 2.0e-12, int(END / 0.9e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= END]


def ramp(time, start, width):
    return np.clip((time - start) / width, 0.0, 1.0)


def record_columns(offset_mv=0.0, ripple_mv=10.0, glitch_at=None, strobe_step_mv=0.0, fall=56.0e-9,
                   glitch_mv=500.0):
    time = time_axis()
    vdd = 1.8
    pa_on = vdd * (ramp(time, 5.0e-9, 0.1e-9) - ramp(time, fall, 0.1e-9))
    after = time - EN_RISE
    phase = 2 * np.pi * F0 * after

    # Tone twice as large outside the settled window, so a misplaced window shows.
    amplitude = np.where((after >= 28e-9) & (after <= 52e-9), V1, 2 * V1) * (after > 0)
    rf_out = amplitude * (np.sin(phase) + 10 ** (HD2_DBC / 20) * np.sin(2 * phase + 0.7))

    mid = 1.0 + 0.3 * np.sin(phase) ** 2 * (after > 0)
    mid = mid + (VDS_PEAK - mid) * np.exp(-(((time - 56.2e-9) / 20e-12) ** 2))

    diff_mv = DIFF_SETTLED_MV * ramp(time, EN_RISE, RAMP)
    diff_mv = diff_mv + (offset_mv + ripple_mv * np.sin(phase)) * (after > RAMP)
    if glitch_at is not None:
        diff_mv = np.where(np.abs(after - glitch_at) < 0.1e-9, glitch_mv, diff_mv)
    diff_mv = diff_mv + strobe_step_mv * (after > 50e-9)

    return {
        "time": time,
        "pa_on": pa_on,
        "rf_out": rf_out,
        "mid": mid,
        "vpa_v": np.full_like(time, 1.0),
        "ipa": np.full_like(time, 10e-3),
        "vdd_v": np.full_like(time, vdd),
        "idd": np.full_like(time, 2e-3),
        "det": DET_REF + diff_mv / 1e3,
        "det_ref": np.full_like(time, DET_REF),
    }


def write_record(path, columns, names=None):
    names = names or list(columns)
    data = np.column_stack([columns[name] for name in names])
    header = "".join(f" {name:<15}" for name in names)
    np.savetxt(path, data, fmt="% .8e", delimiter=" ", header=header, comments="")
    return path


def run(capsys, *args):
    code = pa_post.main(list(args))
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return code, figures, captured.err


@pytest.fixture(scope="module")
def settled_record(tmp_path_factory):
    return write_record(tmp_path_factory.mktemp("pa") / "pa.txt", record_columns(offset_mv=-5.0))


# OUTPUT STAGE

def test_enable_edges_rise_then_fall(settled_record):
    record = pa_post.read_record(settled_record)
    en_rise, en_fall = pa_post.enable_edges(record)
    assert en_rise == pytest.approx(EN_RISE, abs=2e-12)
    assert en_fall == pytest.approx(EN_FALL, abs=2e-12)


def test_output_figures(capsys, settled_record):
    code, figures, _ = run(capsys, "--record", str(settled_record), "--curve", str(LINEAR_CURVE))
    assert code == 0
    assert figures["pout_dbm"] == pytest.approx(POUT_DBM, abs=0.01)
    assert figures["hd2_dbc"] == pytest.approx(HD2_DBC, abs=0.05)
    assert figures["pdc_mw"] == pytest.approx(PDC_MW, rel=1e-4)
    assert figures["eff_overall_pct"] == pytest.approx(EFF_PCT, abs=0.02)
    assert figures["vds_peak_v"] == pytest.approx(VDS_PEAK, abs=2e-3)


def test_no_curve_prints_the_bootstrap_figures(capsys, settled_record):
    code, figures, _ = run(capsys, "--record", str(settled_record), "--no-curve",
                           "--curve", str(CASES / "absent.csv"))
    assert code == 0
    assert list(figures) == ["pout_dbm", "pdc_mw", "eff_overall_pct", "hd2_dbc", "vds_peak_v",
                             "det_diff_mv"]
    assert figures["det_diff_mv"] == pytest.approx(DIFF_SETTLED_MV - 5.0, abs=0.01)


def test_reads_record_from_signoff_dir(settled_record):
    env = dict(os.environ, SIGNOFF_DIR=str(settled_record.parent))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "pa_post.py"), "--no-curve"],
                            cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert f"pout_dbm = {POUT_DBM:.3f}" in result.stdout.splitlines()


# DETECTOR

def test_detector_error_least_is_worse(capsys, settled_record):
    # Over the read period the difference spans -15 to +5 mV about the match, so -1.5 and +0.5 dB.
    code, figures, _ = run(capsys, "--record", str(settled_record), "--curve", str(LINEAR_CURVE))
    assert code == 0
    assert figures["det_error_db"] == pytest.approx(-1.5, abs=0.01)


def test_detector_error_greatest_is_worse(capsys, tmp_path):
    path = write_record(tmp_path / "pa.txt", record_columns(offset_mv=5.0))
    code, figures, _ = run(capsys, "--record", str(path), "--curve", str(LINEAR_CURVE))
    assert code == 0
    assert figures["det_error_db"] == pytest.approx(1.5, abs=0.01)


def expected_settle_ns(band_mv=20.0):
    # The per-period mean of a linear ramp is its value at the middle of the period.
    first = math.ceil(RAMP * (DIFF_SETTLED_MV - band_mv) / DIFF_SETTLED_MV / PERIOD - 0.5)
    return 1e9 * first * PERIOD


def test_detector_settle(capsys, tmp_path):
    path = write_record(tmp_path / "pa.txt", record_columns(ripple_mv=0.0))
    code, figures, _ = run(capsys, "--record", str(path), "--curve", str(LINEAR_CURVE))
    assert code == 0
    assert figures["det_settle_ns"] == pytest.approx(expected_settle_ns(), abs=1e-3)


def test_detector_settle_restarts_after_excursion(capsys, tmp_path):
    path = write_record(tmp_path / "pa.txt", record_columns(ripple_mv=0.0, glitch_at=40e-9))
    code, figures, _ = run(capsys, "--record", str(path), "--curve", str(LINEAR_CURVE))
    assert code == 0
    # The excursion leaves the curve in the period holding 40 ns, so settling ends with that period.
    assert figures["det_settle_ns"] == pytest.approx(1e9 * math.ceil(40.1e-9 / PERIOD) * PERIOD, abs=1e-3)


def test_detector_read_ends_at_the_strobe(capsys, tmp_path):
    # A step of 30 mV (3 dB on the test curve) right after the strobe must not reach the reading.
    path = write_record(tmp_path / "pa.txt", record_columns(ripple_mv=0.0, strobe_step_mv=30.0))
    code, figures, _ = run(capsys, "--record", str(path), "--curve", str(LINEAR_CURVE))
    assert code == 0
    assert figures["det_diff_mv"] == pytest.approx(DIFF_SETTLED_MV, abs=0.01)
    assert figures["det_error_db"] == pytest.approx(0.0, abs=0.01)


def test_detector_unsettled_at_the_read_lies_past_it(capsys, tmp_path):
    # 190 mV for 0.2 ns lifts the read period's mean by about 4 dB, still on the curve.
    path = write_record(tmp_path / "pa.txt", record_columns(ripple_mv=0.0, glitch_at=49.8e-9, glitch_mv=190.0))
    code, figures, error = run(capsys, "--record", str(path), "--curve", str(LINEAR_CURVE))
    assert code == 0
    assert figures["det_settle_ns"] > 50.0
    assert "not settled" in error


def test_enable_falling_before_the_read_fails(capsys, tmp_path):
    path = write_record(tmp_path / "pa.txt", record_columns(fall=49.0e-9))
    code, _, error = run(capsys, "--record", str(path), "--no-curve")
    assert code == 1
    assert "before the detector is read" in error


def test_detector_outside_curve_gives_no_detector_figures(capsys, tmp_path):
    path = write_record(tmp_path / "pa.txt", record_columns(offset_mv=150.0))
    code, figures, error = run(capsys, "--record", str(path), "--curve", str(LINEAR_CURVE))
    assert code == 0
    assert "outside the curve" in error
    assert "det_error_db" not in figures and "det_settle_ns" not in figures
    assert "pout_dbm" in figures and "hd2_dbc" in figures


def test_missing_curve_fails(capsys, settled_record):
    code, _, error = run(capsys, "--record", str(settled_record), "--curve", str(CASES / "absent.csv"))
    assert code == 1
    assert "absent.csv" in error


# BAD INPUT

def test_missing_record_fails(capsys, tmp_path):
    code, _, error = run(capsys, "--record", str(tmp_path / "pa.txt"), "--no-curve")
    assert code == 1
    assert "can't read" in error


def test_missing_signoff_dir_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, _, error = run(capsys, "--no-curve")
    assert code == 1
    assert "SIGNOFF_DIR" in error


def test_missing_column_fails(capsys, tmp_path):
    columns = record_columns()
    names = [name for name in columns if name != "det_ref"]
    path = write_record(tmp_path / "pa.txt", columns, names)
    code, _, error = run(capsys, "--record", str(path), "--no-curve")
    assert code == 1
    assert "det_ref" in error


def test_garbled_number_fails(capsys, settled_record, tmp_path):
    lines = settled_record.read_text().splitlines()
    lines[1000] = lines[1000].replace("e", "x", 1)
    path = tmp_path / "pa.txt"
    path.write_text("\n".join(lines) + "\n")
    code, _, error = run(capsys, "--record", str(path), "--no-curve")
    assert code == 1
    assert "line 1001" in error


def test_nan_fails(capsys, settled_record, tmp_path):
    lines = settled_record.read_text().splitlines()
    fields = lines[2000].split()
    fields[2] = "nan"
    lines[2000] = " ".join(fields)
    path = tmp_path / "pa.txt"
    path.write_text("\n".join(lines) + "\n")
    code, _, error = run(capsys, "--record", str(path), "--no-curve")
    assert code == 1
    assert "not finite" in error


def test_short_record_fails(capsys, tmp_path):
    columns = record_columns()
    keep = columns["time"] <= 40e-9
    path = write_record(tmp_path / "pa.txt", {name: values[keep] for name, values in columns.items()})
    code, _, error = run(capsys, "--record", str(path), "--no-curve")
    assert code == 1
    assert "never falls" in error


def test_record_ending_at_enable_fall_fails(capsys, tmp_path):
    columns = record_columns()
    keep = columns["time"] <= EN_FALL + 0.2e-9
    path = write_record(tmp_path / "pa.txt", {name: values[keep] for name, values in columns.items()})
    code, _, error = run(capsys, "--record", str(path), "--no-curve")
    assert code == 1
    assert "ends too soon" in error


def test_enable_never_rising_fails(capsys, tmp_path):
    columns = record_columns()
    columns["pa_on"] = np.zeros_like(columns["time"])
    path = write_record(tmp_path / "pa.txt", columns)
    code, _, error = run(capsys, "--record", str(path), "--no-curve")
    assert code == 1
    assert "never rises" in error
