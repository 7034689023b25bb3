import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import model_bench  # noqa: E402
import model_records  # noqa: E402

CASES = ROOT / "tests" / "cases"


# SPICE NUMBERS

@pytest.mark.parametrize("text, value", [
    ("3.951n", 3.951e-9), ("20f", 20e-15), ("6.08", 6.08), ("1meg", 1e6), ("2.5k", 2500.0),
    ("1e-3", 1e-3), ("4.16ohm", 4.16), ("-0.3", -0.3), ("1m", 1e-3),
])
def test_spice_number(text, value):
    assert model_bench.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "n", "abc", "1.2.3"])
def test_spice_number_garbled(text):
    with pytest.raises(model_bench.BlockError):
        model_bench.spice_number(text)


# NETLIST READERS

def test_subckt_values_and_counts():
    net = model_bench.subckt_lines((CASES / "model_net_excerpt.spice").read_text(), "trice_net")
    assert model_bench.two_terminal_value(net, "lfeed") == pytest.approx(3.951e-9)
    assert model_bench.two_terminal_value(net, "cwd") == pytest.approx(20e-15)
    assert model_bench.instance_size(net, "xcd2") == (pytest.approx(29.69), pytest.approx(29.69))
    assert model_bench.count(net, r"xcd\d+") == 2
    assert model_bench.count(net, r"xcq\d+") == 1


def test_missing_subckt_and_element_fail():
    text = (CASES / "model_net_excerpt.spice").read_text()
    with pytest.raises(model_bench.BlockError):
        model_bench.subckt_lines(text, "trice_sw")
    net = model_bench.subckt_lines(text, "trice_net")
    with pytest.raises(model_bench.BlockError):
        model_bench.two_terminal_value(net, "l0")
    with pytest.raises(model_bench.BlockError):
        model_bench.instance_size(net, "rfeed")


# CHARGE FROM CAPACITANCE

def test_integrate_known_answer():
    volts = np.linspace(-0.3, 2.0, 47)
    capacitance = 100e-15 + 50e-15 * volts  # q = 100f v + 25f v^2
    charge = model_bench.integrate(volts, capacitance)
    assert np.interp(0.0, volts, charge) == pytest.approx(0.0, abs=1e-20)
    assert np.interp(2.0, volts, charge) == pytest.approx(300e-15, rel=1e-3)
    assert np.interp(-0.3, volts, charge) == pytest.approx(-30e-15 + 2.25e-15, rel=1e-2)


# SIMULATOR OUTPUT

def test_read_columns(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" time v1 i1\n 0 1 2\n 1e-12 3 4\n 2e-12 5 6\n")
    columns = model_bench.read_columns(path)
    assert list(columns["i1"]) == [2, 4, 6]
    assert list(columns["v1"]) == [1, 3, 5]


@pytest.mark.parametrize("text", ["", " time v1\n 0 1\n", " time v1\n 0 1\n 1 x\n 2 3\n",
                                  " time v1\n 0 1\n 1 2 3\n 2 3\n", " time v1\n 0 1\n 1 nan\n 2 3\n"])
def test_read_columns_garbled(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(model_bench.BlockError):
        model_bench.read_columns(path)


def test_read_columns_missing(tmp_path):
    with pytest.raises(model_bench.BlockError):
        model_bench.read_columns(tmp_path / "absent.txt")


def test_bench_environment_missing(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main([]) != 0


# RECORDS

def test_records_run_read():
    rows = model_records.read_run(CASES / "model_records_run.csv")
    assert [row["vpa"] for row in rows] == ["0.9", "1.2"]


def test_records_garbled_and_missing(tmp_path):
    with pytest.raises(model_records.RecordsError):
        model_records.read_run(CASES / "model_records_garbled.csv")
    with pytest.raises(model_records.RecordsError):
        model_records.read_run(tmp_path / "absent.csv")
    with pytest.raises(model_records.RecordsError):
        model_records.gather(tmp_path)
