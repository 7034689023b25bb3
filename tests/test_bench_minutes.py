import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import bench_minutes  # noqa: E402

START = 1_700_000_000.0


def make_run(folder, seconds, files=("run.sp", "run.log", "post.log")):
    folder.mkdir(parents=True)
    for index, name in enumerate(files):
        path = folder / name
        path.write_text(name)
        stamp = START + seconds * index / max(1, len(files) - 1)
        os.utime(path, (stamp, stamp))


def test_minutes_add_up_by_bench(tmp_path):
    make_run(tmp_path / "spec" / "pa" / "tt_vpa_0.9", 60)
    make_run(tmp_path / "spec" / "pa" / "tt_vpa_0.9_sample_1", 30)
    make_run(tmp_path / "spec" / "cmp" / "tt", 240)
    minutes = bench_minutes.bench_minutes(tmp_path)
    assert minutes["pa"] == (2, pytest.approx(1.5))
    assert minutes["cmp"] == (1, pytest.approx(4.0))


def test_run_time_spans_first_to_last_file(tmp_path):
    # The middle file's stamp must not shorten the span, whatever its name sorts to.
    folder = tmp_path / "run"
    make_run(folder, 90, files=("z_first", "a_middle", "m_last"))
    assert bench_minutes.run_seconds(folder) == pytest.approx(90)


def test_command_prints_a_total(tmp_path, capsys):
    make_run(tmp_path / "trice" / "spec" / "pa" / "tt", 120)
    make_run(tmp_path / "trice" / "spec" / "system" / "tt", 180)
    assert bench_minutes.main([str(tmp_path / "trice")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1].split()[-1] == "5.0"
    assert any(line.split()[:2] == ["trice", "system"] and line.split()[-1] == "3.0" for line in lines)


def test_folder_without_spec_fails(tmp_path, capsys):
    assert bench_minutes.main([str(tmp_path)]) == 1
    assert "no spec folder" in capsys.readouterr().err


def test_empty_run_fails(tmp_path, capsys):
    (tmp_path / "spec" / "pa" / "tt").mkdir(parents=True)
    assert bench_minutes.main([str(tmp_path)]) == 1
    assert "wrote no file" in capsys.readouterr().err


def test_bench_without_runs_fails(tmp_path, capsys):
    (tmp_path / "spec" / "pa").mkdir(parents=True)
    assert bench_minutes.main([str(tmp_path)]) == 1
    assert "no run folder" in capsys.readouterr().err
