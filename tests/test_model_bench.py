import itertools
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import model_bench  # noqa: E402
import model_records  # noqa: E402
from model import trice_model  # noqa: E402
from model.detector_curve import DetectorCurve  # noqa: E402

CASES = ROOT / "tests" / "cases"
NET_VALUES = CASES / "model_net_values.spice"
PA_EXCERPT = CASES / "model_pa_excerpt.sp"
LINEAR_CURVE = CASES / "detector_curve_linear.csv"  # pout_dbm = det_diff_mv / 10 - 5

F0 = 2.45e9
PERIOD = 1 / F0
OMEGA = 2 * math.pi * F0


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
    assert model_bench.two_terminal_value(net, "cwd") == pytest.approx(20e-15, rel=1e-9, abs=0)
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


@pytest.mark.parametrize("line", ["lfeed d feed", "lfeed d feed 3.9.1n", "lfeed d feed abc"])
def test_garbled_value_fails(line):
    with pytest.raises(model_bench.BlockError):
        model_bench.two_terminal_value([line], "lfeed")


def test_continuation_before_any_line_fails():
    with pytest.raises(model_bench.BlockError):
        model_bench.logical_lines("+ l=30\nlfeed d feed 1n\n")


def test_deck_lines_join_continuations_and_skip_control():
    lines = model_bench.deck_lines(PA_EXCERPT.read_text())
    assert model_bench.two_terminal_value(lines, "rant") == pytest.approx(47.0)
    assert model_bench.two_terminal_value(lines, "rvpa") == pytest.approx(0.15)
    stack = model_bench.element(lines, "vstack")
    assert stack[-1] == "0)" and "{t_en+60.1n}" in stack
    assert not any(line.split()[0] in ("tran", "let", "wrdata", "set") for line in lines)
    assert [line.split()[0] for line in model_bench.param_lines(PA_EXCERPT.read_text())] == [".param"] * 5


# NETWORK VALUES
# Every field of the made-up netlist and block figures is a different number, so two fields
# exchanged change the answer.

CAPACITANCE = {"csh": 271e-15, "c0": 652e-15, "ct": 406e-15, "cd1": 1.79e-12, "cq1": 1.81e-12}
RESISTANCE = {"rd": 1.86}
DETECTOR_F = 32e-15
NETWORK = {
    "l_feed": 3.9e-9, "r_feed": 6.1, "c_shunt": 271e-15 + 21e-15, "l_res": 6.5e-9, "r_res": 9.9,
    "c_res": 652e-15, "c_trap": 406e-15, "l_trap": 2.7e-9, "r_trap": 4.2, "l_match": 2.3e-9, "r_match": 3.5,
    "c_out": 31e-15 + 32e-15, "r_load": 47.0, "l_supply": 1.2e-9, "r_supply": 0.15,
    "c_decouple": 3 * 1.79e-12, "r_damp": 1.86, "c_damp": 2 * 1.81e-12,
}


def network():
    net = model_bench.subckt_lines(NET_VALUES.read_text(), "trice_net")
    bench = model_bench.deck_lines(PA_EXCERPT.read_text())
    return model_bench.network_values(net, bench, CAPACITANCE, RESISTANCE, DETECTOR_F)


def test_network_values_known_answer():
    values = network()
    assert set(values) == set(NETWORK)
    for name, value in NETWORK.items():
        assert values[name] == pytest.approx(value, rel=1e-9, abs=0), name


@pytest.mark.parametrize("first, second", list(itertools.combinations(sorted(NETWORK), 2)))
def test_network_known_answer_tells_every_exchange(first, second):
    values = network()
    values[first], values[second] = values[second], values[first]
    assert any(values[name] != pytest.approx(NETWORK[name], rel=1e-6, abs=0) for name in (first, second))


def test_network_values_read_the_record_keys_of_the_model():
    assert set(trice_model.NETWORK_KEYS + list(trice_model.SUPPLY_KEYS)) == set(NETWORK)


@pytest.mark.parametrize("name", ["l0", "cwout", "xcq2"])
def test_network_missing_element_fails(name):
    text = "\n".join(line for line in NET_VALUES.read_text().splitlines() if not line.startswith(name + " "))
    net = model_bench.subckt_lines(text, "trice_net")
    bench = model_bench.deck_lines(PA_EXCERPT.read_text())
    if name == "xcq2":
        values = model_bench.network_values(net, bench, CAPACITANCE, RESISTANCE, DETECTOR_F)
        assert values["c_damp"] == pytest.approx(1.81e-12, rel=1e-9, abs=0)
    else:
        with pytest.raises(model_bench.BlockError):
            model_bench.network_values(net, bench, CAPACITANCE, RESISTANCE, DETECTOR_F)


def test_network_missing_block_figure_fails():
    net = model_bench.subckt_lines(NET_VALUES.read_text(), "trice_net")
    bench = model_bench.deck_lines(PA_EXCERPT.read_text())
    with pytest.raises(model_bench.BlockError, match="ct"):
        model_bench.network_values(net, bench, {k: v for k, v in CAPACITANCE.items() if k != "ct"},
                                   RESISTANCE, DETECTOR_F)


# SWEEP TABLES

def test_sweep_table_rows_and_columns():
    rows, inner = np.array([0.0, 0.9, 1.8]), np.array([-0.3, 0.0, 0.3, 0.6])
    swept = np.tile(inner, len(rows))
    current = np.repeat(rows, len(inner)) * 10 + swept
    table = model_bench.sweep_table({"v": swept, "i": current}, "v", "i", rows, inner)
    assert table.shape == (3, 4)
    assert table[2, 1] == pytest.approx(18.0)
    assert table[0, 3] == pytest.approx(0.6)


@pytest.mark.parametrize("edit", ["short", "axis", "missing"])
def test_sweep_table_garbled_fails(edit):
    rows, inner = np.array([0.0, 0.9, 1.8]), np.array([-0.3, 0.0, 0.3, 0.6])
    columns = {"v": np.tile(inner, len(rows)), "i": np.ones(12)}
    if edit == "short":
        columns = {name: values[:-1] for name, values in columns.items()}
    elif edit == "axis":
        columns["v"] = np.repeat(inner[:3], 4)
    else:
        del columns["i"]
    with pytest.raises(model_bench.BlockError):
        model_bench.sweep_table(columns, "v", "i", rows, inner)


# MIDPOINT ADMITTANCE
# C(V) = 500 fF - 50 fF/V with a conductance of 1 mS, about three times the susceptance at
# 100 MHz, so reading the wrong part of the admittance is plain.

MID_LEVELS = model_bench.axis(-0.3, 2.0, 0.1)


def mid_capacitance_known(volts):
    return 500e-15 - 50e-15 * volts


def admittance_log(levels=MID_LEVELS, conductance=1e-3):
    susceptance = 2 * math.pi * model_bench.MID_ADMITTANCE_HZ * mid_capacitance_known(levels)
    lines = ["Circuit: mid", "Doing analysis at TEMP = 27"]
    lines += [f"mid_y {level:g} = {conductance:e} {value:e}" for level, value in zip(levels, susceptance)]
    return "\n".join(lines) + "\n"


def test_midpoint_capacitance_known_answer():
    capacitance = model_bench.midpoint_capacitance(admittance_log(), MID_LEVELS)
    assert capacitance == pytest.approx(mid_capacitance_known(MID_LEVELS), rel=1e-6, abs=0)


@pytest.mark.parametrize("text, message", [
    (admittance_log(MID_LEVELS[:-1]), "gave 23 of 24 points"),
    (admittance_log().replace("mid_y 0.5 = ", "mid_y 0.5 = x"), "not a SPICE number"),
    (admittance_log(conductance=-1e-3).replace("mid_y 0.5 = -1.000000e-03 ", "mid_y 0.5 = 1 -"), "not positive"),
    ("", "gave 0 of 24 points"),
])
def test_midpoint_capacitance_garbled_fails(text, message):
    with pytest.raises(model_bench.BlockError, match=message):
        model_bench.midpoint_capacitance(text, MID_LEVELS)


# CHARGE FROM CAPACITANCE

def test_integrate_known_answer():
    volts = np.linspace(-0.3, 2.0, 47)
    capacitance = 100e-15 + 50e-15 * volts  # q = 100f v + 25f v^2
    charge = model_bench.integrate(volts, capacitance)
    assert np.interp(0.0, volts, charge) == pytest.approx(0.0, abs=1e-20)
    assert np.interp(2.0, volts, charge) == pytest.approx(300e-15, rel=1e-3, abs=0)
    assert np.interp(-0.3, volts, charge) == pytest.approx(-30e-15 + 2.25e-15, rel=1e-2, abs=0)


# CHARGE SWEEP
# Columns as the charge deck writes them, from the bench's own ramp: a drain of
# q = 300 fF v + 20 fF/V v^2 / 2 with its midpoint at 0.4 of the drain, MIMs of distinct values,
# and the damping resistor of 1.86 ohm at its test voltage.

DRAIN_C0 = 300e-15
DRAIN_SLOPE = 20e-15
MIMS = {"csh": 271e-15, "c0": 652e-15, "ct": 406e-15}


def ramp_columns(step=2e-12, slope_scale=1.0):
    start, end = model_bench.ramp_bounds()
    time = np.arange(0, end + 0.2e-9 + step / 2, step)
    volts = np.interp(time, [0, start, end], [model_bench.DRAIN_LOW_V, model_bench.DRAIN_LOW_V,
                                              model_bench.DRAIN_HIGH_V])
    ramping = (time >= start - 1e-15) & (time <= end + 1e-15)
    slope = np.where(ramping, (model_bench.DRAIN_HIGH_V - model_bench.DRAIN_LOW_V) / (end - start), 0.0) * slope_scale
    columns = {"time": time, "vd_v": volts, "vm_v": 0.4 * volts,
               "id": (DRAIN_C0 + DRAIN_SLOPE * volts) * slope}
    for name, value in MIMS.items():
        columns[f"i_{name}"] = value * slope
    columns["i_rd"] = np.full_like(time, model_bench.DAMP_TEST_V / 1.86)
    return columns


def test_charge_figures_known_answer():
    grid, pair, mid_following, capacitance, resistance = model_bench.charge_figures(ramp_columns(), list(MIMS), ["rd"])
    assert grid[0] == pytest.approx(model_bench.DRAIN_LOW_V) and grid[-1] == pytest.approx(model_bench.DRAIN_HIGH_V)
    expected = DRAIN_C0 * grid + DRAIN_SLOPE * grid**2 / 2
    assert pair == pytest.approx(expected, rel=2e-3, abs=1e-17)
    assert np.interp(0.0, grid, pair) == pytest.approx(0.0, abs=1e-18)
    assert mid_following == pytest.approx(0.4 * grid, abs=1e-9)
    for name, value in MIMS.items():
        assert capacitance[name] == pytest.approx(value, rel=1e-3, abs=0), name
    assert resistance["rd"] == pytest.approx(1.86, rel=1e-9)


def test_charge_figures_follow_the_ramp_slope():
    # Currents of a ramp twice as steep as the drain's voltage column must read twice the MIM.
    _, pair, _, capacitance, _ = model_bench.charge_figures(ramp_columns(slope_scale=2.0), list(MIMS), ["rd"])
    assert capacitance["csh"] == pytest.approx(2 * MIMS["csh"], rel=1e-3, abs=0)
    assert pair[-1] == pytest.approx(2 * (DRAIN_C0 * 7.0 + DRAIN_SLOPE * 49 / 2), rel=2e-3, abs=0)


@pytest.mark.parametrize("edit, message", [
    (lambda columns: columns.pop("vm_v"), "vm_v missing"),
    (lambda columns: columns.pop("i_ct"), "i_ct missing"),
    (lambda columns: columns.update(vd_v=columns["vd_v"][::-1].copy()), "does not rise strictly"),
    (lambda columns: columns.update(vd_v=np.minimum(columns["vd_v"], 6.0)), "does not rise strictly|short of"),
    (lambda columns: columns.update(time=columns["time"] * 0.5), "does not rise strictly"),
    (lambda columns: columns.update(i_rd=np.zeros_like(columns["i_rd"])), "not positive"),
])
def test_charge_figures_garbled_fails(edit, message):
    columns = ramp_columns()
    edit(columns)
    with pytest.raises(model_bench.BlockError, match=message):
        model_bench.charge_figures(columns, list(MIMS), ["rd"])


def test_charge_deck_ramps_every_mim_with_the_drain():
    mims = {"csh": (11.48, 11.48), "c0": (17.9, 17.9)}
    lines = model_bench.deck_lines("title\n" + model_bench.charge_deck(mims, {"rd": ("res", 25.9, 1)}))
    drain = model_bench.element(lines, "vd")[3:]
    assert drain[0].startswith("pwl(") and f"{model_bench.DRAIN_HIGH_V})" in drain[-1]
    for name in mims:
        assert model_bench.element(lines, f"v{name}")[3:] == drain
    assert model_bench.two_terminal_value(lines, "vrd") == pytest.approx(model_bench.DAMP_TEST_V)


def test_detector_deck_tone_at_the_antenna():
    # Each source drives its copy's 50 ohm antenna through 50 ohm, so the antenna carries
    # the table's amplitude.
    lines = model_bench.deck_lines("title\n" + model_bench.detector_deck())
    amplitudes = [0.0] + model_bench.DETECTOR_AMPLITUDES_V
    for index, amplitude in enumerate(amplitudes):
        line = " ".join(model_bench.element(lines, f"vrf{index}"))
        offset, source, frequency, start = map(model_bench.spice_number, line.split("sin(")[1].rstrip(")").split())
        series = model_bench.two_terminal_value(lines, f"rrf{index}")
        load = model_bench.two_terminal_value(lines, f"rant{index}")
        assert offset == 0 and frequency == pytest.approx(F0)
        assert source * load / (series + load) == pytest.approx(amplitude, abs=1e-12)
        assert start == pytest.approx(model_bench.DETECTOR_TONE_START_NS * 1e-9)


def test_drain_charge_takes_out_the_midpoint():
    mid_volts = np.array([-0.3, 0.0, 1.0, 2.0])
    mid_charge = np.array([-0.15e-12, 0.0, 0.5e-12, 0.9e-12])
    pair = np.array([0.0, 1.0e-12, 2.0e-12])
    following = np.array([0.0, 0.5, 1.5])
    charge = model_bench.drain_charge(pair, following, mid_volts, mid_charge)
    assert charge == pytest.approx([0.0, 0.75e-12, 1.3e-12], abs=1e-18)


@pytest.mark.parametrize("following, mid_volts", [
    (np.array([0.0, 2.5]), np.array([-0.3, 0.0, 2.0])),
    (np.array([0.0, 1.0]), np.array([-0.3, 1.0, 0.0])),
])
def test_drain_charge_garbled_fails(following, mid_volts):
    with pytest.raises(model_bench.BlockError):
        model_bench.drain_charge(np.zeros(2), following, mid_volts, np.zeros(3))


# DRIVER
# A trapezoid gate of 1.62 V with a 40 ps rise at 100 ps and a 70 ps fall at 280 ps in each
# period, and a supply current of 2 mA with a ripple five times as large at f0 and 2 f0.

RISE_PS, FALL_PS = 40.0, 70.0


def driver_columns(periods=12, step=1e-12, vdd=1.62):
    time = np.arange(0, periods * PERIOD, step)
    phase = np.mod(time, PERIOD) * 1e12
    gate = np.interp(phase, [0, 100, 100 + RISE_PS, 280, 280 + FALL_PS, PERIOD * 1e12],
                     [0, 0, vdd, vdd, 0, 0])
    idd = 2e-3 + 10e-3 * np.sin(OMEGA * time + 0.3) + 5e-3 * np.cos(2 * OMEGA * time)
    return {"time": time, "vg": gate, "idd": idd}


def test_driver_figures_known_answer():
    gate, power = model_bench.driver_figures(driver_columns(), 1.62)
    assert power == pytest.approx(1.62 * 2e-3, rel=1e-3)
    assert gate["t"][0] == 0 and gate["t"][-1] == pytest.approx(PERIOD)
    edges = trice_model.Gate(gate["t"], gate["vg"], PERIOD)
    assert edges.rise_time == pytest.approx(0.8 * RISE_PS * 1e-12, rel=0.02, abs=0)
    assert edges.fall_time == pytest.approx(0.8 * FALL_PS * 1e-12, rel=0.02, abs=0)
    assert edges.duty == pytest.approx((280 + FALL_PS / 2 - 100 - RISE_PS / 2) / (PERIOD * 1e12), rel=0.01)


@pytest.mark.parametrize("edit, message", [
    (lambda columns: columns.pop("idd"), "idd missing"),
    (lambda columns: columns.update(idd=-columns["idd"]), "not positive"),
    (lambda columns: columns.update({name: values[:300] for name, values in columns.items()}), "shorter"),
])
def test_driver_figures_garbled_fails(edit, message):
    columns = driver_columns()
    edit(columns)
    with pytest.raises(model_bench.BlockError, match=message):
        model_bench.driver_figures(columns, 1.62)


# DETECTOR TRANSFER
# Copy k holds det - det_ref = 10 k mV + 2 k mV/ns (t - start) + k mV of ripple at f0, so the pa
# bench's reading (the period that ends 50 ns after the start) has a known mean and extremes.

def detector_columns(copies=3, start=5e-9, end_ns=55.1, step=4e-12):
    time = np.arange(0, end_ns * 1e-9, step)
    columns = {"time": time}
    for index in range(copies + 1):
        drift = 2e-3 * index * (time - start) / 1e-9
        columns[f"det{index}"] = 0.12 + 10e-3 * index + drift + 1e-3 * index * np.sin(OMEGA * time)
        columns[f"ref{index}"] = np.full_like(time, 0.12)
    columns["idd0"] = np.full_like(time, 20e-6)
    columns["vin"] = 0.5 * np.sin(OMEGA * time)
    columns["iin"] = 30e-15 * 0.5 * OMEGA * np.cos(OMEGA * time) + columns["vin"] / 5e3
    return columns


def expected_levels(index):
    middle = 50e-9 - PERIOD / 2
    mean = 10e-3 * index + 2e-3 * index * middle / 1e-9
    return mean, mean - 1e-3 * index, mean + 1e-3 * index


def test_detector_levels_known_answer():
    mean, low, high = model_bench.detector_levels(detector_columns(), [1, 2, 3], 5e-9)
    for index in (1, 2, 3):
        want = expected_levels(index)
        # The drift over the period widens each extreme by up to half of 2 k mV/ns times one period.
        spread = 1e-3 * index * PERIOD / 1e-9
        assert mean[index - 1] == pytest.approx(want[0], abs=1e-5)
        assert want[1] - spread <= low[index - 1] <= want[1] + 2e-6
        assert want[2] - 2e-6 <= high[index - 1] <= want[2] + spread


def test_detector_levels_are_det_less_ref():
    columns = detector_columns()
    columns["det2"], columns["ref2"] = columns["ref2"], columns["det2"]
    mean, low, high = model_bench.detector_levels(columns, [2], 5e-9)
    assert mean[0] == pytest.approx(-expected_levels(2)[0], abs=1e-5)
    assert high[0] < 0


@pytest.mark.parametrize("edit, message", [
    (lambda columns: columns.pop("ref2"), "ref2 missing"),
    (lambda columns: columns.update({name: values[:12000] for name, values in columns.items()}), "ends before"),
])
def test_detector_levels_garbled_fails(edit, message):
    columns = detector_columns()
    edit(columns)
    with pytest.raises(model_bench.BlockError, match=message):
        model_bench.detector_levels(columns, [1, 2, 3], 5e-9)


def test_input_capacitance_known_answer():
    columns = detector_columns()
    capacitance = model_bench.input_capacitance(columns["time"], columns["vin"], columns["iin"])
    assert capacitance == pytest.approx(30e-15, rel=1e-3, abs=0)
    swapped = model_bench.input_capacitance(columns["time"], columns["iin"], columns["vin"])
    assert swapped != pytest.approx(30e-15, rel=0.5, abs=0)


def test_input_capacitance_without_a_tone_fails():
    time = np.arange(0, 5e-9, 4e-12)
    with pytest.raises(model_bench.BlockError, match="no fundamental"):
        model_bench.input_capacitance(time, np.zeros_like(time), np.zeros_like(time))


def test_detector_figures_known_answer(monkeypatch):
    monkeypatch.setattr(model_bench, "DETECTOR_AMPLITUDES_V", [0.2, 0.4, 0.6])
    detector, capacitance = model_bench.detector_figures(detector_columns(), 1.62)
    assert detector["amplitude_v"] == [0.2, 0.4, 0.6]
    assert detector["diff_v"] == pytest.approx([expected_levels(index)[0] for index in (1, 2, 3)], abs=1e-5)
    assert all(low < mean < high for low, mean, high in
               zip(detector["diff_low_v"], detector["diff_v"], detector["diff_high_v"]))
    assert detector["power_w"] == pytest.approx(1.62 * 20e-6, rel=1e-9)
    assert capacitance == pytest.approx(30e-15, rel=1e-3, abs=0)


@pytest.mark.parametrize("edit, message", [
    (lambda columns: columns.pop("iin"), "iin missing"),
    (lambda columns: columns.update(idd0=-columns["idd0"]), "not positive"),
    (lambda columns: columns.update(iin=columns["iin"] * 100), "out of range"),
])
def test_detector_figures_garbled_fails(monkeypatch, edit, message):
    monkeypatch.setattr(model_bench, "DETECTOR_AMPLITUDES_V", [0.2, 0.4, 0.6])
    columns = detector_columns()
    edit(columns)
    with pytest.raises(model_bench.BlockError, match=message):
        model_bench.detector_figures(columns, 1.8)


# DETECTOR IN THE PART

def waveform(steps=512, amplitudes=(0.5, 0.02, 0.005), phases=(0.7, -1.1, 2.0), shift=0.0):
    time = (np.arange(1, steps + 1) / steps + shift) * PERIOD
    return sum(amplitude * np.cos((order + 1) * OMEGA * time + phase)
               for order, (amplitude, phase) in enumerate(zip(amplitudes, phases)))


def test_drive_terms_rebuild_the_waveform():
    terms = model_bench.drive_terms(waveform())
    assert [order for order, _, _ in terms] == [1, 2, 3, 4, 5]
    assert [amplitude for _, amplitude, _ in terms][:3] == pytest.approx([0.5, 0.02, 0.005], rel=1e-9)
    assert terms[0][2] == pytest.approx(0.0, abs=1e-9) or terms[0][2] == pytest.approx(360.0, abs=1e-9)

    # The sources from t = 0 give the waveform moved so that its fundamental starts at phase 0.
    delay = (-math.pi / 2 - 0.7) / OMEGA
    time = np.linspace(0, 2 * PERIOD, 301)
    rebuilt = sum(amplitude * np.sin(order * OMEGA * time + math.radians(phase)) for order, amplitude, phase in terms)
    original = sum(amplitude * np.cos((order + 1) * OMEGA * (time + delay) + phase)
                   for order, (amplitude, phase) in enumerate(zip((0.5, 0.02, 0.005), (0.7, -1.1, 2.0))))
    assert np.max(np.abs(rebuilt - original)) < 1e-9


def test_drive_terms_keep_the_second_harmonic_phase():
    # The same second harmonic against the fundamental gives the same terms from any start.
    first = model_bench.drive_terms(waveform())
    moved = model_bench.drive_terms(waveform(shift=0.31))
    assert [phase for _, _, phase in moved][:3] == pytest.approx([phase for _, _, phase in first][:3], abs=1e-6)
    flipped = model_bench.drive_terms(waveform(phases=(0.7, -1.1 + math.pi, 2.0)))
    assert abs(flipped[1][2] - first[1][2]) == pytest.approx(180.0, abs=1e-6)


@pytest.mark.parametrize("values", [np.zeros(512), np.full(512, np.nan), np.ones(8)])
def test_drive_terms_garbled_fails(values):
    with pytest.raises(model_bench.BlockError):
        model_bench.drive_terms(values)


def test_drive_lines_chain_to_the_node():
    lines = model_bench.drive_lines([(1, 0.5, 0.0), (2, 0.01, 123.4)], "rf_out", "t_en+en_delay")
    assert lines[0].split()[1:3] == ["rf_out_h1", "0"]
    assert lines[1].split()[1:3] == ["rf_out", "rf_out_h1"]
    assert "{t_en+en_delay}" in lines[1] and "4.900000e+09" in lines[1] and "123.4000)" in lines[1]


def test_comparator_lines_from_the_deck_and_core():
    core = model_bench.subckt_lines((ROOT / "spice" / "trice_core.spice").read_text(), "trice_core")
    control, instances = model_bench.comparator_lines(PA_EXCERPT.read_text(), core)
    names = sorted(line.split()[0] for line in control)
    assert names == ["rthrhi", "rthrlo", "vstack", "vstrobe", "vthrhi", "vthrlo", "xbuf_stack", "xbuf_strobe"]
    assert sorted(line.split()[0] for line in instances) == ["xcmp_hi", "xcmp_lo", "xdet"]
    assert all(" vss" not in line and line.split()[-2] == "0" for line in instances)


def test_comparator_lines_with_an_undriven_pin_fail():
    core = model_bench.subckt_lines((ROOT / "spice" / "trice_core.spice").read_text(), "trice_core")
    text = "\n".join(line for line in PA_EXCERPT.read_text().splitlines() if not line.startswith("xbuf_strobe"))
    with pytest.raises(model_bench.BlockError, match="strobe is not driven"):
        model_bench.comparator_lines(text, core)


def test_tran_steps():
    assert model_bench.tran_steps(PA_EXCERPT.read_text()) == ("8p", "8p")
    assert model_bench.tran_steps("t\n.control\ntran 4p 20n\n.endc\n") == ("4p", "4p")
    with pytest.raises(model_bench.BlockError):
        model_bench.tran_steps(PA_EXCERPT.read_text().replace("tran 8p 66n 0 8p", "op"))


def part_columns(level_mv=100.0, ripple_mv=4.0, start=2.1e-9, end=52.3e-9):
    time = np.arange(0, end, 4e-12)
    det = 0.12 + (level_mv + ripple_mv * np.sin(OMEGA * time)) / 1e3
    return {"time": time, "det": det, "det_ref": np.full_like(time, 0.12), "enable": np.full_like(time, start)}


@pytest.mark.parametrize("pout_dbm, worse_db", [(5.1, -0.5), (4.9, 0.5)])
def test_part_reading_known_answer(pout_dbm, worse_db):
    # 100 mV with 4 mV of ripple reads 4.6 to 5.4 dBm on the linear curve.
    figures = model_bench.part_reading(part_columns(), pout_dbm, DetectorCurve.load(LINEAR_CURVE))
    assert figures["det_diff_mv"] == pytest.approx(100.0, abs=1e-3)
    assert figures["det_error_db"] == pytest.approx(worse_db, abs=1e-3)


def test_part_reading_off_the_curve_gives_no_error():
    figures = model_bench.part_reading(part_columns(level_mv=300.0), 20.0, DetectorCurve.load(LINEAR_CURVE))
    assert figures["det_diff_mv"] == pytest.approx(300.0, abs=1e-3)
    assert "det_error_db" not in figures and "outside the curve" in figures["det_note"]


@pytest.mark.parametrize("edit, message", [
    (lambda columns: columns.pop("det_ref"), "det_ref missing"),
    (lambda columns: columns.update(enable=columns["time"]), "not constant"),
    (lambda columns: columns.update(enable=columns["enable"] + 5e-9), "ends before"),
])
def test_part_reading_garbled_fails(edit, message):
    columns = part_columns()
    edit(columns)
    with pytest.raises(model_bench.BlockError, match=message):
        model_bench.part_reading(columns, 5.0, DetectorCurve.load(LINEAR_CURVE))


# KIT CELLS

def kit_root(tmp_path):
    folder = tmp_path / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice"
    folder.mkdir(parents=True)
    (folder / "sky130_fd_sc_hd.spice").write_text(
        ".subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X\nX0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n"
        ".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\n"
        "X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=2 l=1\n.ends\n")
    return tmp_path


def test_kit_cells_copies_only_the_cells_used(tmp_path):
    text = model_bench.kit_cells("xbuf a 0 0 vdd vdd b sky130_fd_sc_hd__buf_2\n", kit_root(tmp_path))
    assert text.count(".subckt") == 1 and "w=2" in text and text.rstrip().endswith(".ends")
    assert model_bench.kit_cells("r1 a 0 1k\n", tmp_path) == ""


def test_kit_cells_missing_fails(tmp_path):
    with pytest.raises(model_bench.BlockError, match="not in"):
        model_bench.kit_cells("x a b sky130_fd_sc_hd__buf_4\n", kit_root(tmp_path))
    with pytest.raises(model_bench.BlockError):
        model_bench.kit_cells("x a b sky130_fd_sc_hd__buf_2\n", tmp_path / "nokit")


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
