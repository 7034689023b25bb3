import dataclasses
import functools
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from model import trice_model as model  # noqa: E402
from model.detector_curve import DetectorCurve  # noqa: E402

# A made-up record for trying the model, from no simulation: trice_net's values, a pair of about
# 3 ohm on-resistance that limits near 22 mA, a linear 250 fF drain charge, a 40 ps trapezoid gate.
TYPICAL = CASES / "model_typical_record.json"
# Made up the same way as a pair with its midpoint: a 1.5 ohm nfet_01v8 under a 1.5 ohm cascode that
# limits near 30 mA, a midpoint of 0.55 pF falling to 0.37 pF above 0.9 V, and the supply path.
PAIR = CASES / "model_typical_pair_record.json"
GARBLED = CASES / "model_garbled_record.json"

F0 = 2.45e9
OMEGA = 2 * math.pi * F0
PERIOD = 1 / F0


@pytest.fixture(scope="module")
def typical():
    return model.load_record(TYPICAL)


@pytest.fixture(scope="module")
def typical_result(typical):
    return model.simulate(typical)


@pytest.fixture(scope="module")
def pair():
    return model.load_record(PAIR)


@pytest.fixture(scope="module")
def pair_result(pair):
    return model.simulate(pair)


@pytest.fixture(scope="module")
def curve():
    # A test curve of its own, wider than the typical curve, so renewing the product's curve
    # moves no known answer here.
    return DetectorCurve.load(Path(__file__).resolve().parent / "cases" / "detector_curve_linear.csv")


# IDEAL CLASS-E
# Parallel-circuit Class-E with finite DC feed: perfect switch at 50 % duty, lossless parts, and a
# resonator of QL 20 tuned to f0 straight into R. The finite QL leaves about 1 % on power and peak.

R_IDEAL = 50.0
VPA_IDEAL = 1.0
K_SHUNT = 0.685
K_FEED = 0.732
EDGE = 1e-12


def ideal_record(typical, shunt=K_SHUNT, feed=K_FEED, r_feed=0.0, quality=20.0):
    l_res = quality * R_IDEAL / OMEGA
    network = model.Network.without_trap(
        l_feed=feed * R_IDEAL / OMEGA, r_feed=r_feed, c_shunt=shunt / (OMEGA * R_IDEAL),
        l_res=l_res, r_res=0.0, c_res=1 / (OMEGA**2 * l_res),
        l_match=0.0, r_match=0.0, c_out=0.0, r_load=R_IDEAL)
    gate = model.Gate([0, EDGE, PERIOD / 2 - EDGE, PERIOD / 2 + EDGE, PERIOD - EDGE], [0.9, 1.8, 1.8, 0, 0], PERIOD)
    return dataclasses.replace(typical, vpa=VPA_IDEAL, network=network, switch=model.IdealSwitch(0.9),
                               gate=gate, driver_power_w=0.0)


def turn_on(result):
    """Drain voltage and slope against omega t when the switch closes, both over vpa."""
    waves = result.waveforms
    vd = waves[model.V_D]
    on = waves.vg > 0.9
    k = int(np.where(on & ~np.roll(on, 1))[0][0])
    h = PERIOD / len(vd)
    slope = (3 * vd[k - 1] - 4 * vd[k - 2] + vd[k - 3]) / (2 * h * OMEGA)
    return vd[k - 1] / VPA_IDEAL, slope / VPA_IDEAL


@pytest.fixture(scope="module")
def ideal(typical):
    return model.simulate(ideal_record(typical), tolerance=1e-5)


def test_ideal_power_and_peak(ideal):
    assert R_IDEAL * ideal.pout_w / VPA_IDEAL**2 == pytest.approx(1.365, rel=0.02)
    assert ideal.drain_peak_v / VPA_IDEAL == pytest.approx(3.65, rel=0.02)
    assert ideal.eff_drain_pct > 97


def test_ideal_zero_voltage_and_slope_at_turn_on(ideal):
    voltage, slope = turn_on(ideal)
    assert abs(voltage) < 0.05
    assert abs(slope) < 0.25


@pytest.mark.parametrize("shunt, feed", [
    (1.2 * K_SHUNT, K_FEED),
    (0.8 * K_SHUNT, K_FEED),
    (K_SHUNT, 1.2 * K_FEED),
    (K_SHUNT, 0.8 * K_FEED),
    (K_FEED, K_SHUNT),  # the two constants swapped
    (0.1836, K_FEED),  # shunt capacitance of the classic form
])
def test_wrong_shunt_or_feed_breaks_zvs(typical, shunt, feed):
    result = model.simulate(ideal_record(typical, shunt, feed), tolerance=1e-5)
    voltage, _ = turn_on(result)
    assert abs(voltage) > 0.1


# NETWORK KNOWN ANSWER
# A switch that is a transconductor of a sinusoidal gate makes the network linear, so every
# waveform follows from the network's impedances at f0 and 2 f0.

GM = 0.02
GATE_DC, GATE_F0, GATE_2F0, PHASE_2F0 = 0.5, 0.5, 0.1, 0.7


class Transconductor(model.Switch):
    def current(self, vg, vd):
        return GM * vg

    def conductance(self, vg, vd):
        return 0.0

    def charge(self, vd):
        return 0.0

    def capacitance(self, vd):
        return 0.0

    def on_resistance(self):
        return math.inf


# The pa bench's bond wire and trice_net's two vpa banks.
SUPPLY = {"l_supply": 1e-9, "r_supply": 0.1, "c_decouple": 10.7e-12, "r_damp": 1.86, "c_damp": 21.4e-12}


def phasors(network, order, current):
    s = 1j * OMEGA * order
    z_vpa = 0.0
    if network.supply:
        z_bond = network.r_supply + s * network.l_supply
        z_damp = network.r_damp + 1 / (s * network.c_damp)
        z_vpa = 1 / (1 / z_bond + s * network.c_decouple + 1 / z_damp)
    z_feed = network.r_feed + s * network.l_feed + z_vpa
    z_trap = network.r_trap + s * network.l_trap + 1 / (s * network.c_trap)
    z_load = 1 / (1 / network.r_load + s * network.c_out)
    z_match = network.r_match + s * network.l_match + z_load
    z_node = 1 / (1 / z_trap + 1 / z_match)
    z_res = network.r_res + s * network.l_res + 1 / (s * network.c_res) + z_node
    vd = -current / (1 / z_feed + s * network.c_shunt + 1 / z_res)
    i_res = vd / z_res
    v_match = i_res * z_node
    i_match = v_match / z_match
    i_feed = -vd / z_feed
    v_vpa = -i_feed * z_vpa
    result = {"out": i_match * z_load, "feed": i_feed, "resonator": i_res, "trap": v_match / z_trap,
              "match": i_match, "vpa": v_vpa, "supply": i_feed}
    if network.supply:
        result.update(supply=-v_vpa / z_bond, damp=v_vpa / z_damp)
    return result


@functools.lru_cache(maxsize=None)
def linear_case(supply):
    typical = model.load_record(TYPICAL)
    network = dataclasses.replace(typical.network, **SUPPLY) if supply else typical.network
    time = np.arange(1024) * PERIOD / 1024
    vg = GATE_DC + GATE_F0 * np.cos(OMEGA * time) + GATE_2F0 * np.cos(2 * OMEGA * time + PHASE_2F0)
    gate = model.Gate(time, vg, PERIOD)
    waves = model.settle(network, Transconductor(), gate, typical.vpa, F0, tolerance=1e-6)
    figures = model.stage_figures(network, Transconductor(), gate, typical.vpa, waves)
    first = phasors(network, 1, GM * GATE_F0)
    second = phasors(network, 2, GM * GATE_2F0)
    return network, figures, first, second, waves


@pytest.fixture(scope="module", params=[False, True], ids=["stiff vpa", "supply path"])
def linear(request):
    return linear_case(request.param)


def test_linear_output_power_and_hd2(linear):
    network, figures, first, second, _ = linear
    assert figures["pout_w"] == pytest.approx(abs(first["out"]) ** 2 / (2 * network.r_load), rel=1e-3)
    assert figures["hd2_dbc"] == pytest.approx(20 * math.log10(abs(second["out"]) / abs(first["out"])), abs=0.1)
    assert figures["pdc_vpa_w"] == pytest.approx(0.9 * GM * GATE_DC, rel=1e-4)


@pytest.mark.parametrize("coil", ["feed", "resonator", "trap", "match"])
def test_coil_loses_what_its_resistance_says(linear, coil):
    network, figures, first, second, _ = linear
    resistance = getattr(network, {"feed": "r_feed", "resonator": "r_res", "trap": "r_trap", "match": "r_match"}[coil])
    direct = (GM * GATE_DC) ** 2 if coil == "feed" else 0.0
    expected = resistance * (direct + abs(first[coil]) ** 2 / 2 + abs(second[coil]) ** 2 / 2)
    assert figures["losses_w"][coil] == pytest.approx(expected, rel=0.01)


def test_harmonic_power_in_the_load(linear):
    network, figures, first, second, _ = linear
    assert figures["losses_w"]["harmonic"] == pytest.approx(abs(second["out"]) ** 2 / (2 * network.r_load), rel=0.03)


# SUPPLY PATH

def test_supply_path_losses():
    network, figures, first, second, _ = linear_case(True)
    bond = network.r_supply * ((GM * GATE_DC) ** 2 + abs(first["supply"]) ** 2 / 2 + abs(second["supply"]) ** 2 / 2)
    damp = network.r_damp * (abs(first["damp"]) ** 2 / 2 + abs(second["damp"]) ** 2 / 2)
    assert figures["losses_w"]["supply"] == pytest.approx(bond, rel=0.01)
    assert figures["losses_w"]["damp"] == pytest.approx(damp, rel=0.01)


def test_supply_path_ripple_on_vpa():
    _, _, first, second, waves = linear_case(True)
    assert model.harmonic(waves[model.V_VPA], 1) == pytest.approx(abs(first["vpa"]), rel=0.01)
    assert model.harmonic(waves[model.V_VPA], 2) == pytest.approx(abs(second["vpa"]), rel=0.02)
    assert np.mean(waves[model.V_VPA]) == pytest.approx(0.9 - SUPPLY["r_supply"] * GM * GATE_DC, abs=1e-5)


def test_stiff_vpa_has_no_supply_losses():
    _, figures, _, _, waves = linear_case(False)
    assert "supply" not in figures["losses_w"] and "damp" not in figures["losses_w"]
    assert np.all(waves[model.V_VPA] == 0.9)


# TYPICAL RECORD

def test_typical_energy_balance(typical_result):
    assert abs(typical_result.balance_error_w) < 1e-3 * typical_result.pdc_vpa_w
    assert all(value >= 0 for value in typical_result.losses_w.values())


def test_typical_efficiencies(typical, typical_result):
    total = typical_result.pdc_vpa_w + typical.driver_power_w + typical.detector.power_w
    assert typical_result.eff_overall_pct == pytest.approx(100 * typical_result.pout_w / total, rel=1e-9)
    drain = 100 * typical_result.pout_w / typical_result.pdc_vpa_w
    assert typical_result.eff_drain_pct == pytest.approx(drain, rel=1e-9)
    assert typical_result.losses_w["driver"] == typical.driver_power_w


def test_halving_the_step(typical, typical_result):
    finer = model.simulate(typical, steps_per_period=2 * model.STEPS_PER_PERIOD)
    assert abs(finer.pout_dbm - typical_result.pout_dbm) < 0.05
    assert abs(finer.eff_overall_pct - typical_result.eff_overall_pct) < 0.2


def test_pair_record_energy_balance(pair, pair_result):
    assert isinstance(pair.switch, model.TablePair) and pair.network.supply
    assert abs(pair_result.balance_error_w) < 1e-3 * pair_result.pdc_vpa_w
    split = pair_result.switch_losses_w
    for phase in model.PHASES:
        assert split["nfet"][phase] + split["cascode"][phase] == pytest.approx(pair_result.losses_w[phase], rel=1e-9)
    assert all(value >= 0 for value in pair_result.losses_w.values())
    assert pair_result.losses_w["supply"] > 0 and pair_result.losses_w["damp"] > 0
    assert 0 < pair_result.mid_peak_v < pair_result.drain_peak_v


def test_pair_record_halving_the_step(pair, pair_result):
    finer = model.simulate(pair, steps_per_period=2 * model.STEPS_PER_PERIOD)
    assert abs(finer.pout_dbm - pair_result.pout_dbm) < 0.05
    assert abs(finer.eff_overall_pct - pair_result.eff_overall_pct) < 0.2


def test_unconverged_run_fails(typical):
    with pytest.raises(model.ConvergenceError, match="after 3 periods"):
        model.simulate(typical, max_periods=3)


@pytest.mark.parametrize("before, after", [([0.0, 0.0, 0.0], [0.2, -0.5, 0.1]), ([0.0, 0.0, 0.0], [-0.5, 0.2, 0.1])])
def test_largest_change_both_orders(before, after):
    assert model.largest_change(before, after) == pytest.approx(0.5)


@pytest.mark.parametrize("vd", [[0.1, 3.1, 0.2, 2.4, 0.0], [0.1, 2.4, 0.2, 3.1, 0.0]])
def test_drain_peak_both_orders(vd):
    assert model.drain_peak(np.array(vd)) == pytest.approx(3.1)


# SWITCH TABLE

def bilinear(vg, vd):
    return 0.001 + 0.01 * vg + 0.02 * vd + 0.3 * vg * vd


def test_table_is_bilinear_and_extended():
    vg_axis = [0.0, 0.6, 1.8]
    vd_axis = [-0.3, 0.0, 0.5, 2.0, 5.0]
    table = [[bilinear(vg, vd) for vd in vd_axis] for vg in vg_axis]
    switch = model.TableSwitch(vg_axis, vd_axis, table, [0.0, 1.0, 5.0], [0.0, 300e-15, 700e-15])
    assert switch.current(1.1, 0.7) == pytest.approx(bilinear(1.1, 0.7))
    assert switch.conductance(1.1, 0.7) == pytest.approx(0.02 + 0.3 * 1.1)

    # vd runs on along the end segment, vg is clamped to the table
    assert switch.current(1.1, 6.0) == pytest.approx(bilinear(1.1, 6.0))
    assert switch.current(1.1, -0.6) == pytest.approx(bilinear(1.1, -0.6))
    assert switch.current(2.0, 1.0) == pytest.approx(bilinear(1.8, 1.0))
    assert switch.current(-0.2, 1.0) == pytest.approx(bilinear(0.0, 1.0))

    assert switch.charge(0.5) == pytest.approx(150e-15, rel=1e-9, abs=0)
    assert switch.capacitance(3.0) == pytest.approx(100e-15, rel=1e-9, abs=0)
    assert switch.charge(6.0) == pytest.approx(800e-15, rel=1e-9, abs=0)


@pytest.mark.parametrize("middle_ohm, top_ohm", [(2.0, 3.0), (3.0, 2.0)])
def test_on_resistance_at_the_highest_gate(middle_ohm, top_ohm):
    vd_axis = [-0.3, 0.0, 0.1, 1.0]
    table = [[0.0] * 4, [vd / middle_ohm for vd in vd_axis], [vd / top_ohm for vd in vd_axis]]
    switch = model.TableSwitch([0.0, 1.0, 1.8], vd_axis, table, [0.0, 1.0], [0.0, 1e-13])
    assert switch.on_resistance() == pytest.approx(top_ohm)


# PAIR SWITCH

R_CASCODE = 1e-3
C_MID_TINY = 1e-18


def ideal_cascode_pair(data):
    """The single-node table as the nfet_01v8, under a 1 milliohm cascode and a midpoint of 1 aF."""
    switch = data["switch"]
    axis = [-1.0, 0.0, 1.0, 6.0]
    cascode = [[(vd - vm) / R_CASCODE for vd in axis] for vm in axis]
    return model.TablePair(switch["vg"], switch["vd"], switch["id"], axis, axis, cascode,
                           data["drain_charge"]["vd"], data["drain_charge"]["q"],
                           [-1.0, 6.0], [-C_MID_TINY, 6 * C_MID_TINY])


def test_ideal_cascode_reduces_to_the_single_node(typical, typical_result):
    data = json.loads(TYPICAL.read_text())
    pair = model.simulate(dataclasses.replace(typical, switch=ideal_cascode_pair(data)))
    assert pair.pout_dbm == pytest.approx(typical_result.pout_dbm, abs=0.01)
    assert pair.eff_overall_pct == pytest.approx(typical_result.eff_overall_pct, abs=0.05)
    assert pair.drain_peak_v == pytest.approx(typical_result.drain_peak_v, abs=2e-3)
    for phase in model.PHASES:
        assert pair.switch_losses_w["nfet"][phase] == pytest.approx(typical_result.losses_w[phase], rel=0.01, abs=1e-6)
    assert sum(pair.switch_losses_w["cascode"].values()) < 1e-3 * pair.loss_switch_w
    assert pair.ron_ohm == pytest.approx(typical_result.ron_ohm + R_CASCODE, rel=1e-6)


@pytest.mark.parametrize("middle_ohm, top_ohm", [(2.0, 3.0), (3.0, 2.0)])
def test_pair_on_resistance_at_the_highest_gate(middle_ohm, top_ohm):
    axis = [-0.3, 0.0, 0.1, 1.0]
    low = [[0.0] * 4, [vm / middle_ohm for vm in axis], [vm / top_ohm for vm in axis]]
    cascode = [[(vd - vm) / 1.5 for vd in axis] for vm in axis]
    pair = model.TablePair([0.0, 1.0, 1.8], axis, low, axis, axis, cascode, [0.0, 1.0], [0.0, 1e-13],
                           [0.0, 1.0], [0.0, 1e-13])
    assert pair.on_resistance() == pytest.approx(top_ohm + 1.5)


# MIDPOINT DISCHARGE
# A made-up pair: the cascode charges the midpoint from d up to V_CLAMP and never back, and the
# nfet's conductance rises exponentially with vg, so the gate ramp sets a discharge of several
# steps. In the ideal Class-E network with QL 5, turn-on is timed so that d is low when the
# midpoint discharges. The cascode then carries little, and the nfet takes about C V^2 / 2.

V_CLAMP = 1.5
C_MID = 0.1e-12
G_TOP = 1000.0
G_SLOPE_V = 0.06
CLAMP_RISE = 60e-12
CLAMP_FALL_AT = 250e-12


class ClampPair(model.PairSwitch):
    top_gate = 1.8

    def __init__(self, c_mid):
        self.c_mid = c_mid

    def low(self, vg, vm):
        conductance = G_TOP * math.exp(min(vg - 1.8, 0.0) / G_SLOPE_V)
        return conductance * vm, conductance

    def cascode(self, vm, vd):
        top = min(vd, V_CLAMP)
        if top <= vm:
            return 0.0, 0.0, 0.0
        return 2.0 * (top - vm), -2.0, 2.0 if vd < V_CLAMP else 0.0

    def drain_charge(self, vd):
        return 0.0

    def drain_capacitance(self, vd):
        return 0.0

    def mid_charge(self, vm):
        return self.c_mid * vm

    def mid_capacitance(self, vm):
        return self.c_mid


def clamp_run(typical, c_mid):
    record = ideal_record(typical, quality=5.0)
    edges = [0, CLAMP_RISE, CLAMP_FALL_AT, CLAMP_FALL_AT + 5e-12, PERIOD - 1e-12]
    gate = model.Gate(edges, [0, 1.8, 1.8, 0, 0], PERIOD)
    result = model.simulate(dataclasses.replace(record, switch=ClampPair(c_mid), gate=gate))
    phases = gate.phases(result.waveforms.time)
    start = int(np.where(phases == "turn_on")[0][0])
    return result, result.waveforms.v_mid[start - 1]


def test_midpoint_discharge_dissipates_half_c_v_squared(typical):
    result, v_mid = clamp_run(typical, C_MID)
    assert v_mid == pytest.approx(V_CLAMP, rel=0.03)
    expected = C_MID * v_mid**2 / 2 * F0
    assert result.switch_losses_w["nfet"]["turnon"] == pytest.approx(expected, rel=0.03)

    empty, _ = clamp_run(typical, C_MID_TINY)
    assert empty.switch_losses_w["nfet"]["turnon"] < 0.03 * expected


# GATE

FALL = 40e-12
RISE = 100e-12


def trapezoid(start):
    """Gate from 0 to 1.8 V, 40 ps fall and 100 ps rise, sampled from start over one period."""
    time = np.linspace(0, PERIOD, 409)
    shifted = np.mod(time + start, PERIOD)
    rising = np.clip(shifted / RISE, 0, 1)
    falling = np.clip((shifted - PERIOD / 2) / FALL, 0, 1)
    return model.Gate(time, 1.8 * (rising - falling), PERIOD)


@pytest.mark.parametrize("start", [0.0, PERIOD / 4])  # rising edge first, then falling edge first
def test_gate_edges(start):
    gate = trapezoid(start)
    assert 1e12 * gate.fall_time == pytest.approx(0.8 * 1e12 * FALL, abs=0.1)
    assert 1e12 * gate.rise_time == pytest.approx(0.8 * 1e12 * RISE, abs=0.1)
    assert gate.duty == pytest.approx((PERIOD / 2 + FALL / 2 - RISE / 2) / PERIOD, abs=1e-3)


def test_gate_phases():
    gate = trapezoid(0.0)
    times = np.array([5e-12, 50e-12, 95e-12, 150e-12, PERIOD / 2 + 2e-12, PERIOD / 2 + 20e-12,
                      PERIOD / 2 + 38e-12, PERIOD - 10e-12])
    assert list(gate.phases(times)) == ["off", "turn_on", "on", "on", "on", "turn_off", "off", "off"]


def test_gate_with_two_pulses_fails():
    time = np.linspace(0, PERIOD, 8, endpoint=False)
    with pytest.raises(model.RecordError, match="2 rising edges"):
        model.Gate(time, [0, 1.8, 0, 0, 1.8, 1.8, 0, 0], PERIOD)


# DETECTOR

def detector_reading_off_by(curve, offset_db, low_db=None, high_db=None):
    """Transfer whose period mean reads offset_db above the power of a tone, its least and
    greatest difference low_db and high_db above it."""
    amplitude = np.linspace(0.3, 0.6, 31)
    power_dbm = 10 * np.log10(amplitude**2 / (2 * 50.0) / 1e-3)

    def reading(offset):
        return np.array([curve.difference_mv(value + offset) for value in power_dbm]) / 1e3

    low = reading(offset_db if low_db is None else low_db)
    high = reading(offset_db if high_db is None else high_db)
    return model.Detector(amplitude, reading(offset_db), low, high, 0.0)


def tone_power_dbm(amplitude):
    return 10 * math.log10(amplitude**2 / 100 / 1e-3)


@pytest.mark.parametrize("offset_db", [1.0, -1.0])
def test_inferred_power_and_error(curve, offset_db):
    detector = detector_reading_off_by(curve, offset_db)
    amplitude = 0.45
    pout_dbm = tone_power_dbm(amplitude)
    reading = model.infer_power(detector, amplitude, pout_dbm, curve)
    assert reading.on_curve
    assert reading.error_db == pytest.approx(offset_db, abs=0.05)
    assert reading.power_dbm == pytest.approx(pout_dbm + offset_db, abs=0.05)
    assert reading.diff_mv == pytest.approx(curve.difference_mv(pout_dbm + offset_db), abs=0.3)


@pytest.mark.parametrize("low_db, high_db, worse_db", [(-0.4, 0.2, -0.4), (-0.1, 0.5, 0.5)])
def test_error_is_the_worse_ripple_extreme(curve, low_db, high_db, worse_db):
    detector = detector_reading_off_by(curve, 0.05, low_db, high_db)
    amplitude = 0.45
    pout_dbm = tone_power_dbm(amplitude)
    reading = model.infer_power(detector, amplitude, pout_dbm, curve)
    assert reading.error_db == pytest.approx(worse_db, abs=0.05)
    assert reading.power_dbm == pytest.approx(pout_dbm + 0.05, abs=0.05)


def test_reading_off_the_curve_is_reported(curve):
    detector = model.Detector(np.array([0.0, 1.0]), np.array([0.0, 1.0]), np.array([0.0, 0.99]),
                              np.array([0.0, 1.01]), 0.0)
    reading = model.infer_power(detector, 0.5, 7.0, curve)
    assert not reading.on_curve
    assert reading.diff_mv == pytest.approx(500.0)
    assert reading.error_db is None
    assert "off the typical curve" in reading.note


def test_amplitude_outside_the_transfer_is_reported(curve):
    detector = detector_reading_off_by(curve, 0.0)
    reading = model.infer_power(detector, 0.7, 8.9, curve)
    assert not reading.on_curve and reading.diff_mv is None
    assert "outside the detector transfer" in reading.note


def test_typical_detector_figures(typical, typical_result):
    # The model reads its detector through the product's typical curve.
    curve = DetectorCurve.load()
    figures = typical_result.figures()
    assert figures["det_on_curve"] == 1
    # The made-up record's ripple is 1.5 mV below and 2.5 mV above its mean, so the greatest
    # difference gives the worse error.
    high_mv = figures["det_diff_mv"] + 2.5
    assert figures["det_error_db"] == pytest.approx(curve.power_dbm(high_mv) - figures["pout_dbm"], abs=1e-3)
    assert figures["det_error_db"] > figures["det_pout_dbm"] - figures["pout_dbm"]


# RECORD ERRORS

def edit(data, path, value=None, delete=False):
    *parents, key = path.split(".")
    target = data
    for name in parents:
        target = target[name]
    if delete:
        del target[key]
    else:
        target[key] = value(target[key]) if callable(value) else value


def swap_two(values):
    values = list(values)
    values[3], values[4] = values[4], values[3]
    return values


@pytest.mark.parametrize("path, value, delete, message", [
    ("vpa", None, True, "missing key vpa"),
    ("network.c_res", None, True, "missing key network.c_res"),
    ("detector", None, True, "missing key detector"),
    ("switch.id", lambda rows: rows[:-1], False, "switch.id is 18 x 40"),
    ("switch.id", lambda rows: [rows[0][:-1]] + rows[1:], False, "unequal length"),
    ("drain_charge.q", lambda q: q[:-1], False, "drain_charge.q has"),
    ("network.l_feed", "3.951n", False, "network.l_feed = '3.951n' is not a number"),
    ("vdd", True, False, "vdd = True is not a number"),
    ("gate.vg", lambda vg: vg[:5] + ["1.8"] + vg[6:], False, "gate.vg holds a value that is not a number"),
    ("switch.vd", swap_two, False, "switch.vd does not rise strictly"),
    ("gate.t", swap_two, False, "gate.t does not rise strictly"),
    ("detector.amplitude_v", swap_two, False, "detector.amplitude_v does not rise strictly"),
    ("detector.diff_low_v", None, True, "missing key detector.diff_low_v"),
    ("detector.diff_high_v", lambda high: high[:-1], False, "detector.diff_high_v has 20 points against 21"),
    ("detector", lambda detector: dict(detector, diff_low_v=detector["diff_high_v"],
                                       diff_high_v=detector["diff_low_v"]), False,
     "detector.diff_v lies outside detector.diff_low_v and detector.diff_high_v"),
    ("network.c_shunt", 0.0, False, "network.c_shunt = 0.0 must be above 0"),
    ("network.l_match", -2.266e-9, False, "network.l_match = -2.266e-09 must be above 0"),
    ("network.r_feed", -1.0, False, "network.r_feed = -1.0 must be at least 0"),
    ("frequency_hz", 0, False, "frequency_hz = 0.0 must be above 0"),
    ("frequency_hz", 2.0e9, False, "not one period"),
    ("drain_charge.q", lambda q: q[:10] + [q[10] * 0.5] + q[11:], False, "a negative drain capacitance"),
    ("gate.vg", lambda vg: [0.9] * len(vg), False, "no swing"),
    ("switch.vd", lambda vd: [value + 0.5 for value in vd], False, "must span 0"),
])
def test_bad_record_fails(tmp_path, path, value, delete, message):
    data = json.loads(TYPICAL.read_text())
    edit(data, path, value, delete)
    record = tmp_path / "record.json"
    record.write_text(json.dumps(data))
    with pytest.raises(model.RecordError, match=re.escape(message)):
        model.load_record(record)


def drop_supply(keys):
    def edit_network(network):
        return {key: value for key, value in network.items() if key not in keys}
    return edit_network


@pytest.mark.parametrize("path, value, delete, message", [
    ("network", drop_supply(["c_damp"]), False, "network has l_supply, r_supply, c_decouple, r_damp but not c_damp"),
    ("network", drop_supply(["l_supply", "r_damp"]), False, "but not l_supply, r_damp"),
    ("network.r_damp", 0.0, False, "network.r_damp = 0.0 must be above 0"),
    ("network.r_supply", -0.1, False, "network.r_supply = -0.1 must be at least 0"),
    ("mid_charge", None, True, "missing key mid_charge"),
    ("switch.vm_cascode", None, True, "missing key switch.vm_cascode"),
    ("switch.i_cascode", lambda rows: [row[:-1] for row in rows], False,
     "switch.i_cascode is 24 x 39, expected 24 x 40"),
    ("switch.i_low", lambda rows: rows[1:], False, "switch.i_low is 18 x 47, expected 19 x 47 (vg by vm)"),
    ("switch.id", [[0.0]], False, "switch has both id and i_low"),
    ("mid_charge.q", lambda q: q[:5] + [q[4]] + q[6:], False, "mid_charge.q does not rise with vm"),
    ("mid_charge.vm", lambda vm: vm[:-1], False, "mid_charge.q has 24 points against 23 of mid_charge.vm"),
    ("switch.vm", lambda vm: [value + 0.5 for value in vm], False, "switch.vm must span 0"),
])
def test_bad_pair_record_fails(tmp_path, path, value, delete, message):
    data = json.loads(PAIR.read_text())
    edit(data, path, value, delete)
    record = tmp_path / "record.json"
    record.write_text(json.dumps(data))
    with pytest.raises(model.RecordError, match=re.escape(message)):
        model.load_record(record)


def test_network_with_half_the_supply_path_fails(typical):
    network = dataclasses.replace(typical.network, l_supply=1e-9, r_supply=0.1)
    with pytest.raises(model.RecordError, match="supply path has l_supply, r_supply but not c_decouple"):
        model.settle(network, typical.switch, typical.gate, typical.vpa, F0)


@pytest.mark.parametrize("literal, message", [
    ("NaN", "NaN is not a number"),
    ("Infinity", "Infinity is not a number"),
    ("1e999", "network.r_load = inf is not finite"),
])
def test_non_finite_value_fails(tmp_path, literal, message):
    record = tmp_path / "record.json"
    record.write_text(TYPICAL.read_text().replace('"r_load": 50.0', f'"r_load": {literal}'))
    with pytest.raises(model.RecordError, match=message):
        model.load_record(record)


@pytest.mark.parametrize("text, message", [
    (GARBLED.read_text(), "not a valid JSON record"),
    ("[1, 2, 3]", "not a JSON object"),
    ("", "not a valid JSON record"),
])
def test_garbled_record_fails(tmp_path, text, message):
    record = tmp_path / "record.json"
    record.write_text(text)
    with pytest.raises(model.RecordError, match=message):
        model.load_record(record)


def test_missing_record_fails(tmp_path):
    with pytest.raises(model.RecordError, match="can't read the record"):
        model.load_record(tmp_path / "absent.json")


# COMMAND LINE

def run_command(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "model" / "trice_model.py"), *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT)


def test_command_prints_figures(typical_result):
    run = run_command(TYPICAL)
    assert run.returncode == 0, run.stderr
    printed = dict(line.split(" = ") for line in run.stdout.splitlines())
    for name in ("pout_dbm", "eff_overall_pct", "eff_drain_pct", "hd2_dbc", "ron_ohm", "fall_time_ps",
                 "loss_conduction_mw", "loss_turnoff_mw", "loss_network_mw", "loss_driver_mw", "drain_peak_v",
                 "det_pout_dbm", "det_error_db"):
        assert name in printed
    assert float(printed["pout_dbm"]) == pytest.approx(typical_result.pout_dbm, abs=1e-4)
    assert float(printed["fall_time_ps"]) == pytest.approx(32.0, abs=0.1)
    switch = json.loads(TYPICAL.read_text())["switch"]
    top = switch["id"][-1]
    chord = 0.05 / (top[switch["vd"].index(0.05)] - top[switch["vd"].index(0.0)])
    assert float(printed["ron_ohm"]) == pytest.approx(chord, rel=1e-4)


def test_command_prints_pair_figures(pair_result):
    run = run_command(PAIR)
    assert run.returncode == 0, run.stderr
    printed = dict(line.split(" = ") for line in run.stdout.splitlines())
    for device in ("nfet", "cascode"):
        for phase in model.PHASES:
            assert f"loss_{device}_{phase}_mw" in printed
    for name in ("loss_supply_mw", "loss_damp_mw", "mid_peak_v", "det_pout_dbm"):
        assert name in printed
    assert float(printed["pout_dbm"]) == pytest.approx(pair_result.pout_dbm, abs=1e-4)
    assert float(printed["ron_ohm"]) == pytest.approx(pair_result.ron_ohm, rel=1e-5)


@pytest.mark.parametrize("arguments, message", [
    ([GARBLED], "not a valid JSON record"),
    ([TYPICAL, "--max-periods", "2"], "after 2 periods"),
    ([TYPICAL, "--curve", CASES / "detector_curve_garbled.csv"], "detector_curve_garbled.csv"),
])
def test_command_fails(arguments, message):
    run = run_command(*arguments)
    assert run.returncode != 0
    assert message in run.stderr
    assert run.stdout == ""


def test_record_from_dict_checks_like_the_file(typical):
    data = json.loads(TYPICAL.read_text())
    record = model.record_from_dict(dict(data, vpa=1.2))
    assert record.vpa == 1.2 and record.network == typical.network
    with pytest.raises(model.RecordError, match="missing key gate"):
        model.record_from_dict({key: value for key, value in data.items() if key != "gate"})
