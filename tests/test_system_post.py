import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import system_post  # noqa: E402

VDD = 1.8
F0 = 2.45e9


def make_record(sequences, step=1e-9, stop=700e-9):
    """sequences: list of (done_rise_s, win_lo, win_hi); bits change 10 ns before done rises."""
    times = [index * step for index in range(int(stop / step) + 1)]
    done, win_lo, win_hi = [], [], []
    for t in times:
        lo = hi = 0
        d = 0
        for rise, bit_lo, bit_hi in sequences:
            if t >= rise - 10e-9:
                lo, hi = bit_lo, bit_hi
            if rise <= t < rise + 50e-9:
                d = 1
        done.append(d * VDD)
        win_lo.append(lo * VDD)
        win_hi.append(hi * VDD)
    return {"time": times, "vdd_v": [VDD] * len(times), "done": done, "win_lo": win_lo, "win_hi": win_hi}


def write_record(path, record, names=("vdd_v", "done", "win_lo", "win_hi")):
    with open(path, "w") as handle:
        handle.write("time " + " ".join(names) + "\n")
        for index, t in enumerate(record["time"]):
            handle.write(f"{t:.6e} " + " ".join(f"{record[n][index]:.6e}" for n in names) + "\n")


GOOD = [(170e-9, 1, 0), (340e-9, 1, 1), (490e-9, 0, 0)]


def test_good_run_has_no_error():
    assert system_post.window_errors(make_record(GOOD)) == (0, 3)


def test_each_wrong_bit_counts_once():
    stuck_hi = make_record([(170e-9, 1, 0), (340e-9, 1, 1), (490e-9, 0, 1)])
    assert system_post.window_errors(stuck_hi)[0] == 1
    swapped = make_record([(170e-9, 0, 1), (340e-9, 1, 1), (490e-9, 0, 0)])
    assert system_post.window_errors(swapped)[0] == 2
    dead = make_record([(170e-9, 0, 0), (340e-9, 0, 0), (490e-9, 0, 0)])
    assert system_post.window_errors(dead)[0] == 3


def test_bits_that_keep_an_old_result_count():
    # A latch that keeps its last 1 reads 11 in the third sequence.
    kept = make_record([(170e-9, 1, 0), (340e-9, 1, 1), (490e-9, 1, 1)])
    assert system_post.window_errors(kept)[0] == 2


def test_bits_are_read_after_done_not_before():
    # bits that settle only 2 ns after done rises are still read right
    record = make_record(GOOD)
    shifted = dict(record)
    shifted["win_hi"] = [0.0 if t < 342e-9 else value for t, value in zip(record["time"], record["win_hi"])]
    assert system_post.window_errors(shifted)[0] == 0
    late = dict(record)
    late["win_hi"] = [0.0 if t < 350e-9 else value for t, value in zip(record["time"], record["win_hi"])]
    assert system_post.window_errors(late)[0] == 1


def test_missing_and_extra_done_edges():
    missing = make_record(GOOD[:2])
    assert system_post.window_errors(missing) == (2, 2)
    extra = make_record(GOOD + [(650e-9, 1, 1)])
    assert system_post.window_errors(extra) == (1, 4)


def run_post(tmp_path, text):
    path = tmp_path / "system.txt"
    if text is not None:
        path.write_text(text)
    return subprocess.run([sys.executable, "benches/system_post.py", str(path)],
                          capture_output=True, text=True, cwd=Path(__file__).resolve().parents[1])


def test_command_prints_figure(tmp_path):
    write_record(tmp_path / "system.txt", make_record(GOOD))
    result = subprocess.run([sys.executable, "benches/system_post.py", str(tmp_path / "system.txt")],
                            capture_output=True, text=True, cwd=Path(__file__).resolve().parents[1])
    assert result.returncode == 0
    assert "window_errors = 0" in result.stdout


@pytest.mark.parametrize("text", [
    None,
    "",
    "time vdd_v done win_lo\n" + "0 1.8 0 0\n" * 20,
    "time vdd_v done win_lo win_hi\n" + "0 1.8 0 0 0\n" * 5 + "1e-9 1.8 x 0 0\n" + "2e-9 1.8 0 0 0\n" * 10,
    "time vdd_v done win_lo win_hi\n" + "0 1.8 0 0 0\n" * 3,
    "time vdd_v done win_lo win_hi\n" + "0 1.8 0 0\n" * 20,
    "time vdd_v done win_lo win_hi\n" + "0 1.8 nan 0 0\n" * 20,
])
def test_bad_record_fails(tmp_path, text):
    result = run_post(tmp_path, text)
    assert result.returncode != 0
    assert "window_errors" not in result.stdout


def test_expect_option(tmp_path):
    write_record(tmp_path / "system.txt", make_record([(170e-9, 0, 0)]))
    root = Path(__file__).resolve().parents[1]
    below = subprocess.run([sys.executable, "benches/system_post.py", "--expect", "00", str(tmp_path / "system.txt")],
                           capture_output=True, text=True, cwd=root)
    assert "window_errors = 0" in below.stdout
    inside = subprocess.run([sys.executable, "benches/system_post.py", "--expect", "10", str(tmp_path / "system.txt")],
                            capture_output=True, text=True, cwd=root)
    assert "window_errors = 1" in inside.stdout
    bad = subprocess.run([sys.executable, "benches/system_post.py", "--expect", "1x", str(tmp_path / "system.txt")],
                         capture_output=True, text=True, cwd=root)
    assert bad.returncode != 0


# OUTPUT POWER OF THE FIRST BURST

EN_RISE = 45.05e-9  # middle of a 100 ps ramp from 45.0 ns
EN_FALL = 165.05e-9


def dbm(amplitude):
    return 10 * np.log10(amplitude ** 2 / 100 / 1e-3)


def make_burst(amplitude, second=0.0, rise=EN_RISE, fall=EN_FALL, step=5e-12, stop=180e-9):
    """One burst that reads 00 at 170 ns, its tone twice as large outside the settled window."""
    record = make_record([(170e-9, 0, 0)], step=step, stop=stop)
    time = np.asarray(record["time"])

    def edge(middle):
        return np.clip((time - middle + 50e-12) / 100e-12, 0.0, 1.0)

    after = time - rise
    phase = 2 * np.pi * F0 * after
    scale = np.where((after >= 28e-9) & (after <= 52e-9), amplitude, 2 * amplitude) * (after > 0)
    record["pa_on"] = list(VDD * (edge(rise) - edge(fall)))
    record["rf_out"] = list(scale * (np.sin(phase + 0.3) + second * np.sin(2 * phase + 1.1)))
    return record


@pytest.mark.parametrize("amplitude", [0.5, 0.25])
def test_output_power_of_a_known_tone(amplitude):
    assert system_post.output_power_dbm(make_burst(amplitude)) == pytest.approx(dbm(amplitude), abs=0.02)


def test_only_the_fundamental_counts():
    assert system_post.output_power_dbm(make_burst(0.3, second=0.5)) == pytest.approx(dbm(0.3), abs=0.02)


def test_window_follows_the_rise_of_pa_on():
    later = make_burst(0.4, rise=60.05e-9)
    assert system_post.output_power_dbm(later) == pytest.approx(dbm(0.4), abs=0.02)


def test_window_bits_read_as_before_with_the_new_columns():
    burst = make_burst(0.5)
    assert system_post.window_errors(burst, [(0, 0)]) == (0, 1)
    assert system_post.window_errors(burst, [(1, 0)]) == (1, 1)


@pytest.mark.parametrize("change", ["no_rf_out", "no_pa_on", "never_rises", "falls_early", "ends_early",
                                    "coarse", "silent"])
def test_output_power_fails_on_a_bad_record(change):
    record = make_burst(0.5)
    if change in ("no_rf_out", "no_pa_on"):
        del record[change[3:]]
    elif change == "never_rises":
        record["pa_on"] = [0.0] * len(record["time"])
    elif change == "falls_early":
        record = make_burst(0.5, fall=EN_RISE + 45e-9)
    elif change == "ends_early":
        record = make_burst(0.5, stop=EN_RISE + 40e-9)
    elif change == "coarse":
        record = make_burst(0.5, step=1e-9)
    else:
        record["rf_out"] = [0.0] * len(record["time"])
    with pytest.raises(system_post.RecordError):
        system_post.output_power_dbm(record)


BURST_COLUMNS = ("vdd_v", "done", "win_lo", "win_hi", "pa_on", "rf_out")


def run_pout(path):
    return subprocess.run([sys.executable, "benches/system_post.py", "--expect", "00", "--pout", str(path)],
                          capture_output=True, text=True, cwd=ROOT)


def test_command_prints_output_power(tmp_path):
    write_record(tmp_path / "system.txt", make_burst(0.5), BURST_COLUMNS)
    result = run_pout(tmp_path / "system.txt")
    assert result.returncode == 0, result.stderr
    assert "window_errors = 0" in result.stdout
    printed = [line for line in result.stdout.splitlines() if line.startswith("pout_dbm = ")]
    assert len(printed) == 1
    assert float(printed[0].split("=")[1]) == pytest.approx(dbm(0.5), abs=0.02)


def test_command_without_the_option_prints_no_power(tmp_path):
    write_record(tmp_path / "system.txt", make_burst(0.5), BURST_COLUMNS)
    result = subprocess.run([sys.executable, "benches/system_post.py", "--expect", "00", str(tmp_path / "system.txt")],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0
    assert "window_errors = 0" in result.stdout
    assert "pout_dbm" not in result.stdout


@pytest.mark.parametrize("name", ["system_no_rf_out.txt", "system_pa_on_never_rises.txt"])
def test_command_fails_on_a_bad_record(name):
    result = run_pout(CASES / name)
    assert result.returncode != 0
    assert "pout_dbm" not in result.stdout
    assert "window_errors" not in result.stdout
