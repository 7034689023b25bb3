import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import system_post  # noqa: E402

VDD = 1.8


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


def write_record(path, record):
    names = ["vdd_v", "done", "win_lo", "win_hi"]
    with open(path, "w") as handle:
        handle.write("time " + " ".join(names) + "\n")
        for index, t in enumerate(record["time"]):
            handle.write(f"{t:.6e} " + " ".join(f"{record[n][index]:.6e}" for n in names) + "\n")


def test_good_run_has_no_error():
    record = make_record([(170e-9, 0, 0), (370e-9, 1, 0), (570e-9, 1, 1)])
    assert system_post.window_errors(record) == (0, 3)


def test_each_wrong_bit_counts_once():
    stuck_hi = make_record([(170e-9, 0, 0), (370e-9, 1, 0), (570e-9, 1, 0)])
    assert system_post.window_errors(stuck_hi)[0] == 1
    swapped = make_record([(170e-9, 0, 0), (370e-9, 0, 1), (570e-9, 1, 1)])
    assert system_post.window_errors(swapped)[0] == 2
    dead = make_record([(170e-9, 0, 0), (370e-9, 0, 0), (570e-9, 0, 0)])
    assert system_post.window_errors(dead)[0] == 3


def test_bits_are_read_after_done_not_before():
    # bits that settle only 2 ns after done rises are still read right
    record = make_record([(170e-9, 0, 0), (370e-9, 1, 0), (570e-9, 1, 1)])
    shifted = dict(record)
    shifted["win_hi"] = [0.0 if t < 572e-9 else VDD for t in record["time"]]
    assert system_post.window_errors(shifted)[0] == 0
    late = dict(record)
    late["win_hi"] = [0.0 if t < 580e-9 else VDD for t in record["time"]]
    assert system_post.window_errors(late)[0] == 1


def test_missing_and_extra_done_edges():
    missing = make_record([(170e-9, 0, 0), (370e-9, 1, 0)])
    assert system_post.window_errors(missing) == (2, 2)
    extra = make_record([(170e-9, 0, 0), (370e-9, 1, 0), (570e-9, 1, 1), (650e-9, 1, 1)])
    assert system_post.window_errors(extra) == (1, 4)


def run_post(tmp_path, text):
    path = tmp_path / "system.txt"
    if text is not None:
        path.write_text(text)
    return subprocess.run([sys.executable, "benches/system_post.py", str(path)],
                          capture_output=True, text=True, cwd=Path(__file__).resolve().parents[1])


def test_command_prints_figure(tmp_path):
    write_record(tmp_path / "system.txt", make_record([(170e-9, 0, 0), (370e-9, 1, 0), (570e-9, 1, 1)]))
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
