import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "cmp_known_answer.spice"
MEASURE = ROOT / "benches" / "cmp_measure.spice"
FIGURE = re.compile(r"^(\w+) = (\S+)$")

GAIN = 0.4
TAU = 3e-9
OFFSET_A = 3.7e-3
OFFSET_B = -1.3e-3
SLOPE = 0.02
LEAN = 2.4e-3
TONE_START = 0.102e-9
STROBE = 56.05e-9
TONES = {"lo": 0.2818, "hi": 0.6607}
SEARCH_MV = 0.35  # half the search's last bracket and the held sample's ripple


def run_case(tmp_path, **parameters):
    text = CASE.read_text()
    for name, value in parameters.items():
        text, count = re.subn(rf"^\.param {name}=.*$", f".param {name}={value}", text, flags=re.M)
        assert count == 1, name

    # The measurement is placed in the deck as signoff places an included file. Read through
    # .include, its alter lines failed in ngspice.
    deck = tmp_path / "deck.sp"
    deck.write_text(f"cmp measurement on a stand-in\n{text}\n{MEASURE.read_text()}\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures, result


def level_v(amplitude):
    return GAIN * amplitude * (1 - math.exp(-(STROBE - TONE_START) / TAU))


def after_low_mv(level, offset=OFFSET_A):
    return 1e3 * (offset + SLOPE * level)


def after_high_mv(level, offset=OFFSET_B, lean=LEAN):
    return 1e3 * (offset + SLOPE * level + lean)


# KNOWN ANSWERS

@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    figures, result = run_case(tmp_path_factory.mktemp("cmp"))
    assert result.returncode == 0, result.stdout + result.stderr
    return figures


def test_settling_is_the_pole(nominal):
    assert nominal["det_settle_ns"] == pytest.approx(1e9 * TAU * math.log(20), abs=0.15)


def test_held_difference_and_ripple(nominal):
    assert nominal["det_diff_mv"] == pytest.approx(1e3 * GAIN * 1.6, abs=0.2)
    assert nominal["det_ripple_mv"] == pytest.approx(2 * 0.1e-3 * 1.6 * 1e3, abs=0.03)
    assert nominal["det_ref_v"] == pytest.approx(0.5, abs=1e-6)


def test_offset_near_zero_after_both_decisions(nominal):
    assert nominal["cmp_offset_mv"] == pytest.approx(after_low_mv(0), abs=SEARCH_MV)
    assert nominal["cmp_offset_after_high_mv"] == pytest.approx(after_high_mv(0), abs=SEARCH_MV)


@pytest.mark.parametrize("name", ["lo", "hi"])
def test_offsets_at_the_levels_after_both_decisions(nominal, name):
    level = level_v(TONES[name])
    assert nominal[f"cmp_level_{name}_mv"] == pytest.approx(1e3 * level, abs=0.3)
    assert nominal[f"cmp_offset_{name}_mv"] == pytest.approx(after_low_mv(level), abs=SEARCH_MV)
    assert nominal[f"cmp_offset_{name}_after_high_mv"] == pytest.approx(after_high_mv(level), abs=SEARCH_MV)


def test_decision_and_headroom_delays(nominal):
    # 10 mV of overdrive in the decision run, 0.09 V less the offset in the burst run
    assert nominal["cmp_decision_ns"] == pytest.approx(0.3 + 1e-12 / 10e-3 * 1e9, abs=0.01)
    overdrive = GAIN * 1.6 - 0.55 - after_low_mv(GAIN * 1.6) * 1e-3
    assert nominal["cmp_headroom_ns"] == pytest.approx(0.3 + 1e-12 / overdrive * 1e9, abs=0.01)


def test_supply_power(nominal):
    assert nominal["test_power_uw"] == pytest.approx(1.8**2 / 18e3 * 1e6, rel=1e-3)


def test_histories_and_comparators_keep_their_places(tmp_path):
    # xcmp_a reads -2.9 mV after "det low" and would read -6.3 mV after "det high"; xcmp_b reads
    # -1.6 mV after "det high" and would read 1.8 mV after "det low". A swap of either shows.
    figures, _ = run_case(tmp_path, offset_a="-2.9m", offset_b="1.8m", lean="-3.4m")
    assert figures["cmp_offset_mv"] == pytest.approx(-2.9, abs=SEARCH_MV)
    assert figures["cmp_offset_after_high_mv"] == pytest.approx(-1.6, abs=SEARCH_MV)
    level = level_v(TONES["lo"])
    assert figures["cmp_offset_lo_mv"] == pytest.approx(after_low_mv(level, -2.9e-3), abs=SEARCH_MV)
    assert figures["cmp_offset_lo_after_high_mv"] == pytest.approx(after_high_mv(level, 1.8e-3, -3.4e-3),
                                                                   abs=SEARCH_MV)


def test_offset_beyond_the_window_reads_at_its_edge(tmp_path):
    figures, _ = run_case(tmp_path, offset_a="25m", offset_b="-25m", slope="0")
    for name in ("cmp_offset_mv", "cmp_offset_lo_mv", "cmp_offset_hi_mv"):
        assert 15.5 <= figures[name] <= 16
    for name in ("cmp_offset_after_high_mv", "cmp_offset_lo_after_high_mv", "cmp_offset_hi_after_high_mv"):
        assert -16 <= figures[name] <= -15.5


def test_det_moved_by_the_thresholds_keeps_the_offsets(tmp_path):
    figures, _ = run_case(tmp_path, share="0.05")
    assert figures["cmp_offset_mv"] == pytest.approx(after_low_mv(0), abs=SEARCH_MV)
    assert figures["cmp_offset_after_high_mv"] == pytest.approx(after_high_mv(0), abs=SEARCH_MV)
    level = 1e-3 * figures["cmp_level_hi_mv"]
    assert level == pytest.approx(level_v(TONES["hi"]), abs=0.03)
    assert abs(level - level_v(TONES["hi"])) > 0.015
    assert figures["cmp_offset_hi_mv"] == pytest.approx(after_low_mv(level), abs=SEARCH_MV)
    assert figures["cmp_offset_hi_after_high_mv"] == pytest.approx(after_high_mv(level), abs=SEARCH_MV)


def test_ripple_is_read_as_its_mean(tmp_path):
    # 1.4 and 3.3 mV of ripple peak at the levels, which the stand-in comparators never see. The
    # mean over one period of 60 ps steps reads within 0.1 mV.
    figures, _ = run_case(tmp_path, ripple="5m")
    for name in ("lo", "hi"):
        level = level_v(TONES[name])
        assert figures[f"cmp_level_{name}_mv"] == pytest.approx(1e3 * level, abs=0.3)
        assert figures[f"cmp_offset_{name}_mv"] == pytest.approx(after_low_mv(level), abs=SEARCH_MV + 0.1)
        assert figures[f"cmp_offset_{name}_after_high_mv"] == pytest.approx(after_high_mv(level),
                                                                          abs=SEARCH_MV + 0.1)


def test_slower_pole_settles_later(tmp_path):
    figures, _ = run_case(tmp_path, tau="6n")
    assert figures["det_settle_ns"] == pytest.approx(6 * math.log(20), abs=0.3)


# BROKEN INPUT

def test_comparator_that_never_decides_gives_no_delay_or_offset(tmp_path):
    figures, result = run_case(tmp_path, decides="0")
    assert result.returncode == 0, result.stdout + result.stderr
    for name in ("det_settle_ns", "det_diff_mv", "det_ripple_mv", "det_ref_v", "test_power_uw"):
        assert name in figures
    assert figures["det_diff_mv"] == pytest.approx(1e3 * GAIN * 1.6, abs=0.2)
    assert not {"cmp_headroom_ns", "cmp_decision_ns"} & figures.keys()
    assert not [name for name in figures if name.startswith("cmp_offset")]
    assert "search decisions followed the wrong earlier decision or missed their threshold" in result.stdout


def test_comparator_the_clearing_strobe_cannot_set_prints_no_offset(tmp_path):
    # 40 mV of offset keeps xcmp_b low through its "det high" clearing decision.
    figures, result = run_case(tmp_path, offset_b="40m")
    assert result.returncode == 0, result.stdout + result.stderr
    assert not [name for name in figures if name.startswith("cmp_offset")]
    assert "cmp_decision_ns" in figures
    assert "search decisions followed the wrong earlier decision or missed their threshold" in result.stdout


def test_missing_threshold_source_fails(tmp_path):
    text = CASE.read_text()
    case = tmp_path / "case.spice"
    case.write_text(re.sub(r"^vthr_b .*$", "rthr_b thr_b 0 1k", text, flags=re.M))
    deck = tmp_path / "deck.sp"
    deck.write_text(f"cmp measurement on a stand-in\n{case.read_text()}\n{MEASURE.read_text()}\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300)
    assert not [line for line in result.stdout.splitlines() if line.startswith("cmp_offset")]
    assert re.search(r"error", result.stdout + result.stderr, flags=re.I)
