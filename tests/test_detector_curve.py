import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from model.detector_curve import CurveError, DetectorCurve, OutsideCurve  # noqa: E402

spec = importlib.util.spec_from_file_location("make_curve", ROOT / "tools" / "make_curve.py")
make_curve = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_curve)

SIM_OUTPUT = CASES / "make_curve_sim.txt"


# CURVE READER

@pytest.fixture
def bent():
    return DetectorCurve.load(CASES / "detector_curve_bent.csv")


@pytest.mark.parametrize("diff_mv, pout_dbm", [
    (40.0, 0.0),
    (55.0, 1.5),
    (100.0, 4.5),
    (160.0, 6.75),
    (250.0, 9.0),
])
def test_interpolates_power(bent, diff_mv, pout_dbm):
    assert bent.power_dbm(diff_mv) == pytest.approx(pout_dbm, abs=1e-9)


@pytest.mark.parametrize("diff_mv", [39.9, 250.1, -100.0])
def test_outside_curve_raises(bent, diff_mv):
    with pytest.raises(OutsideCurve):
        bent.power_dbm(diff_mv)


@pytest.mark.parametrize("pout_dbm, diff_mv", [(0.0, 40.0), (1.5, 55.0), (6.75, 160.0), (9.0, 250.0)])
def test_inverse_lookup(bent, pout_dbm, diff_mv):
    assert bent.difference_mv(pout_dbm) == pytest.approx(diff_mv, abs=1e-9)
    assert bent.power_dbm(bent.difference_mv(pout_dbm)) == pytest.approx(pout_dbm, abs=1e-9)


@pytest.mark.parametrize("pout_dbm", [-0.1, 9.1, float("nan")])
def test_inverse_lookup_outside_raises(bent, pout_dbm):
    with pytest.raises(CurveError):
        bent.difference_mv(pout_dbm)


def test_nan_difference_raises(bent):
    with pytest.raises(CurveError):
        bent.power_dbm(float("nan"))


@pytest.mark.parametrize("name, message", [
    ("detector_curve_non_monotonic.csv", "not monotonic"),
    ("detector_curve_garbled.csv", "not numeric"),
    ("absent.csv", "can't read"),
])
def test_bad_curve_file_raises(name, message):
    with pytest.raises(CurveError, match=message):
        DetectorCurve.load(CASES / name)


@pytest.mark.parametrize("text, message", [
    ("pout_dbm,det_diff_mv\n0,40\n3,70\n", "first line"),
    ("# no header\n0,40\n3,70\n", "header"),
    ("# one point\npout_dbm,det_diff_mv\n0,40\n", "two points"),
    ("# short row\npout_dbm,det_diff_mv\n0,40\n3\n", "fields"),
    ("# nan\npout_dbm,det_diff_mv\n0,40\n3,nan\n", "not finite"),
    ("# falling power\npout_dbm,det_diff_mv\n3,40\n0,70\n", "output power"),
    ("# falling difference\npout_dbm,det_diff_mv\n0,70\n3,40\n", "not monotonic"),
])
def test_bad_curve_text_raises(tmp_path, text, message):
    path = tmp_path / "curve.csv"
    path.write_text(text)
    with pytest.raises(CurveError, match=message):
        DetectorCurve.load(path)


# CURVE BUILDER

def test_parses_every_point():
    points = make_curve.parse_sim_output(SIM_OUTPUT.read_text())
    assert sorted(points) == pytest.approx(make_curve.VPA_POINTS)
    assert points[0.9]["pout_dbm"] == pytest.approx(5.4321)
    assert points[0.9]["det_diff_mv"] == pytest.approx(81.234)


def test_writes_rounded_curve(tmp_path):
    out = tmp_path / "curve.csv"
    assert make_curve.main(["--from-output", str(SIM_OUTPUT), "--out", str(out)]) == 0
    lines = out.read_text().splitlines()
    assert lines[0].startswith("# tools/make_curve.py")
    assert lines[1] == "pout_dbm,det_diff_mv"
    assert lines[2] == "-0.51,38.5"
    assert lines[5] == "5.43,81.2"
    assert lines[-1] == "11.24,167.8"
    assert len(lines) == 12

    curve = DetectorCurve.load(out)
    assert curve.power_dbm(81.2) == pytest.approx(5.43)


def test_rebuild_gives_same_file(tmp_path):
    first, second = tmp_path / "first.csv", tmp_path / "second.csv"
    for out in (first, second):
        assert make_curve.main(["--from-output", str(SIM_OUTPUT), "--out", str(out)]) == 0
    assert first.read_bytes() == second.read_bytes()


def test_points_option_sets_the_sweep(tmp_path, capsys):
    out = tmp_path / "build" / "curve.csv"
    code = make_curve.main(["--from-output", str(SIM_OUTPUT), "--out", str(out), "--points", "0.45,0.9,1.8"])
    assert code == 0
    assert out.read_text().splitlines()[2:] == ["-0.51,38.5", "5.43,81.2", "11.24,167.8"]

    code = make_curve.main(["--from-output", str(SIM_OUTPUT), "--out", str(out), "--points", "0.45,0.5"])
    assert code == 1
    assert "vpa=0.5" in capsys.readouterr().err


def test_sim_command_spans_the_sweep():
    command = make_curve.sim_command()
    assert command[:7] == ["signoff", "sim", "signoff/trice.toml", "curve", "--corner", "tt", "--at"]
    points = [float(value) for value in command[7].removeprefix("vpa=").split(",")]
    assert points[0] == pytest.approx(0.45) and points[-1] == pytest.approx(1.8)
    assert len(points) == 10


def edited_output(tmp_path, edit):
    path = tmp_path / "sim.txt"
    path.write_text(edit(SIM_OUTPUT.read_text().splitlines()))
    return path


@pytest.mark.parametrize("edit, message", [
    (lambda lines: "\n".join(line for line in lines if "vpa=1.2:" not in line), "vpa=1.2"),
    (lambda lines: "\n".join(line.replace("det_diff_mv=95.75", "det_diff_mv=195.75") for line in lines),
     "not monotonic"),
    (lambda lines: "\n".join(line.replace("pout_dbm=3.8912", "pout_dbm=3.8x12") for line in lines),
     "not a number"),
    (lambda lines: "\n".join(line.replace(", det_diff_mv=52.049", "") for line in lines), "det_diff_mv missing"),
    (lambda lines: "\n".join(
        "curve tt vpa=0.6: the post of bench curve exited with 1: no record" if "vpa=0.6:" in line else line
        for line in lines), "vpa=0.6"),
])
def test_bad_sweep_fails(tmp_path, capsys, edit, message):
    out = tmp_path / "curve.csv"
    code = make_curve.main(["--from-output", str(edited_output(tmp_path, edit)), "--out", str(out)])
    assert code == 1
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_missing_output_fails(tmp_path, capsys):
    code = make_curve.main(["--from-output", str(tmp_path / "absent.txt"), "--out", str(tmp_path / "c.csv")])
    assert code == 1
    assert "absent.txt" in capsys.readouterr().err
