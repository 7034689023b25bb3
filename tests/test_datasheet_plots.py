import shutil
import struct
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import datasheet_plots  # noqa: E402

# Every datasheet_* input in tests/cases is made up for these tests and comes from no simulation.
CONFIG = CASES / "datasheet_config.toml"
RUN = CASES / "datasheet_run"
VALUES = RUN / "spec" / "values.csv"
VPA_SWEEP = CASES / "datasheet_pout_vs_vpa.csv"
TEMP_VDD_SWEEP = CASES / "datasheet_pout_vs_temp_vdd.csv"
WAVEFORM = CASES / "datasheet_waveform.txt"
CURVE = CASES / "detector_curve_linear.csv"
FIRST_GATE_FALL = 30.6265e-9  # as the waveform case was written, 30.15 ns after pa_on rises
LABELS = ["values=signoff run of commit 0000000", "records=make records of commit 1111111",
          "waveform=signoff sim pa of commit 2222222", "curve=make curve of commit 3333333"]


def arguments(out, **changed):
    paths = {"config": CONFIG, "values": VALUES, "vpa-sweep": VPA_SWEEP, "temp-vdd-sweep": TEMP_VDD_SWEEP,
             "waveform": WAVEFORM, "curve": CURVE, "out": out} | changed
    argv = [word for name, path in paths.items() for word in (f"--{name}", str(path))]
    return argv + [word for label in LABELS for word in ("--run", label)]


def table():
    rows, benches, _ = datasheet_plots.read_config(CONFIG)
    values = datasheet_plots.read_values(VALUES)
    return {line[0]: line for line in datasheet_plots.row_table(rows, benches, values, RUN)}


# ROW TABLE

def test_worst_is_the_least_margin_in_either_order():
    low_row = {"name": "pout", "min": 3}
    high_row = {"name": "vds", "max": 1.9}
    for row, values, expected in ((low_row, [(2.5, "a"), (3.9, "b")], (2.5, "a")),
                                  (high_row, [(1.2, "a"), (1.45, "b")], (1.45, "b"))):
        assert datasheet_plots.worst(values, row) == expected
        assert datasheet_plots.worst(values[::-1], row) == expected


def test_margin_is_positive_inside():
    assert datasheet_plots.margin(3.5, {"min": 3}) == pytest.approx(0.5)
    assert datasheet_plots.margin(2.5, {"min": 3}) == pytest.approx(-0.5)
    assert datasheet_plots.margin(1.2, {"max": 1.9}) == pytest.approx(0.7)
    assert datasheet_plots.margin(-1.5, {"min": -2, "max": 2}) == pytest.approx(0.5)
    assert datasheet_plots.margin(1.8, {"min": -2, "max": 2}) == pytest.approx(0.2)


def test_known_row_table():
    lines = table()
    assert lines["pout_0v9"][2:] == ["at least 3 dBm", "2.5 dBm", "ss_hot vpa=0.9", "-0.5 dB", "extracted"]
    assert lines["vds_switch"][2:] == ["at most 1.9 V", "1.45 V", "ff_hot vpa=1.2", "+0.45 V", "extracted"]
    assert lines["detector_error"][2:6] == ["-2 to 2 dB", "-1.2 dB", "ff_hot vpa=0.9, 3sigma of 20 samples", "+0.8 dB"]
    assert lines["cmp_offset"][3:] == ["10.4 mV", "ss_cold, 3sigma of 20 samples", "-0.4 mV", "schematic"]
    assert lines["model_agreement"][-1] == "model"
    assert lines["logic_bench"][3] == "not measured"


def test_rows_follow_the_include_first():
    assert list(table()) == ["pout_0v9", "vds_switch", "detector_error", "model_agreement", "logic_bench",
                             "cmp_offset"]


def test_garbled_values_fail(tmp_path):
    garbled = tmp_path / "spec" / "values.csv"
    garbled.parent.mkdir()
    text = VALUES.read_text().replace("1.45,V", "1,45,V")
    garbled.write_text(text)
    with pytest.raises(datasheet_plots.DatasheetError, match="line 5 has 6 fields"):
        datasheet_plots.read_values(garbled)
    garbled.write_text(VALUES.read_text().replace("2.5,dBm", "low,dBm"))
    with pytest.raises(datasheet_plots.DatasheetError, match="'low' is not a number"):
        datasheet_plots.read_values(garbled)
    garbled.write_text(VALUES.read_text().replace("row,where,value", "row,place,value"))
    with pytest.raises(datasheet_plots.DatasheetError, match="header"):
        datasheet_plots.read_values(garbled)


def test_missing_and_garbled_values_exit_nonzero(tmp_path, capsys):
    assert datasheet_plots.main(arguments(tmp_path, values=tmp_path / "none.csv")) == 1
    assert "none.csv: can't read the signoff values" in capsys.readouterr().err

    garbled = tmp_path / "values.csv"
    garbled.write_text(VALUES.read_text().replace("schematic", "drawn", 1))
    assert datasheet_plots.main(arguments(tmp_path, values=garbled)) == 1
    assert "netlist 'drawn'" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.png"))


def test_row_outside_the_configuration_fails(tmp_path):
    values = datasheet_plots.read_values(VALUES)
    values["pout_1v2"] = [(4.0, "tt vpa=1.2", "dBm", "schematic")]
    rows, benches, _ = datasheet_plots.read_config(CONFIG)
    with pytest.raises(datasheet_plots.DatasheetError, match="pout_1v2"):
        datasheet_plots.row_table(rows, benches, values, RUN)


def test_source_needs_the_run_netlists(tmp_path):
    shutil.copytree(RUN / "spec", tmp_path / "spec")
    rows, benches, _ = datasheet_plots.read_config(CONFIG)
    values = datasheet_plots.read_values(VALUES)
    with pytest.raises(datasheet_plots.DatasheetError, match="no netlists folder"):
        datasheet_plots.row_table(rows, benches, values, tmp_path)


# MODEL RECORDS

def test_record_with_a_garbled_line_fails():
    with pytest.raises(datasheet_plots.DatasheetError, match=r"line 13: pout_dbm '0.66 dBm' is not a number"):
        datasheet_plots.read_record(CASES / "datasheet_pout_vs_vpa_garbled.csv", datasheet_plots.VPA_COLUMNS,
                                    text_columns=("corner",))


def test_record_with_a_missing_column_fails():
    with pytest.raises(datasheet_plots.DatasheetError, match="column hd2_dbc missing"):
        datasheet_plots.read_record(CASES / "datasheet_pout_vs_vpa_no_hd2.csv", datasheet_plots.VPA_COLUMNS,
                                    text_columns=("corner",))


def test_a_bad_record_writes_nothing(tmp_path, capsys):
    garbled = CASES / "datasheet_pout_vs_vpa_garbled.csv"
    assert datasheet_plots.main(arguments(tmp_path, **{"vpa-sweep": garbled})) == 1
    assert "line 13" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def test_record_without_its_comment_fails(tmp_path):
    bare = tmp_path / "pout_vs_vpa.csv"
    bare.write_text("".join(line for line in VPA_SWEEP.read_text().splitlines(True) if not line.startswith("#")))
    with pytest.raises(datasheet_plots.DatasheetError, match="first line must be a comment"):
        datasheet_plots.read_record(bare, datasheet_plots.VPA_COLUMNS, text_columns=("corner",))


def test_sweeps_split_at_the_nominal_point():
    record = datasheet_plots.read_record(TEMP_VDD_SWEEP, datasheet_plots.TEMP_VDD_COLUMNS)
    held = (record["vdd"] == 1.8) & (record["vpa"] == 0.9)
    points = datasheet_plots.sweep(record, "case", held, "temp", "temperature")
    assert points["temp"].tolist() == [-40, 27, 85]
    assert points["pout_dbm"].tolist() == [4.68, 3.88, 3.18]


# WAVEFORM

def test_two_periods_start_at_the_gate_fall():
    part = datasheet_plots.two_periods(datasheet_plots.read_waveform(WAVEFORM))
    assert part["first"] == pytest.approx(FIRST_GATE_FALL, abs=5e-12)
    assert part["time_ps"][-1] <= 2 * datasheet_plots.PERIOD * 1e12
    assert part["time_ps"][-1] > 1.9 * datasheet_plots.PERIOD * 1e12


def test_waveform_whose_enable_never_rises_fails(tmp_path):
    lines = WAVEFORM.read_text().splitlines()
    held = [" ".join([fields[0], "1.8", *fields[2:]]) for fields in (line.split() for line in lines[1:])]
    record = tmp_path / "waves.txt"
    record.write_text("\n".join([lines[0], *held]) + "\n")
    with pytest.raises(datasheet_plots.DatasheetError, match="pa_on never rises"):
        datasheet_plots.two_periods(datasheet_plots.read_waveform(record))


def test_waveform_short_of_the_settled_part_fails(tmp_path):
    short = tmp_path / "waves.txt"
    short.write_text("\n".join(WAVEFORM.read_text().splitlines()[:400]) + "\n")
    with pytest.raises(datasheet_plots.DatasheetError, match="settled part"):
        datasheet_plots.two_periods(datasheet_plots.read_waveform(short))


# WHOLE SCRIPT

def test_figures_and_rows_are_written(tmp_path):
    assert datasheet_plots.main(arguments(tmp_path)) == 0
    for name in datasheet_plots.FIGURES.values():
        data = (tmp_path / name).read_bytes()
        assert data[:8] == b"\x89PNG\r\n\x1a\n", name
        assert struct.unpack(">II", data[16:24]) == (640, 420), name
        assert len(data) < 60_000, name
    rows = (tmp_path / "datasheet_rows.rst").read_text().splitlines()
    assert rows[0].startswith(".. Generated by tools/datasheet_plots.py from tests/cases/datasheet_run/spec/values.csv")
    assert ".. |records_run| replace:: make records of commit 1111111" in rows


def test_a_missing_or_empty_run_label_fails(tmp_path, capsys):
    argv = arguments(tmp_path)
    assert datasheet_plots.main(argv[:-2]) == 1
    assert "no run label for curve" in capsys.readouterr().err
    assert datasheet_plots.main(argv[:-2] + ["--run", "curve= "]) == 1
    assert "no run label for curve" in capsys.readouterr().err
