#!/usr/bin/env python3
import argparse
import bisect
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.detector_curve import DEFAULT_PATH, CurveError, DetectorCurve, OutsideCurve  # noqa: E402

# INTEGRATION
STEPS_PER_PERIOD = 512
SETTLE_TOLERANCE = 1e-4  # largest change of v_d or v_m from one period to the next, as a fraction of vpa
MAX_PERIODS = 400
NEWTON_LIMIT = 60
NEWTON_TOLERANCE = 1e-9  # V

# GATE BANDS, FRACTIONS OF THE GATE SWING
GATE_HIGH = 0.9
GATE_MID = 0.5
GATE_LOW = 0.1

RON_VD = 0.05  # V, drain voltage of the on-resistance
GATE_SPAN_TOLERANCE = 0.01  # of the period
PHASES = ("conduction", "turnoff", "turnon", "off")


class ModelError(Exception):
    pass


class RecordError(ModelError):
    pass


class ConvergenceError(ModelError):
    pass


def solve_increasing(function, guess, describe):
    """Root of an increasing function by Newton, kept inside a bracket once one is known.

    function(v) returns the value and the slope. describe() names the solve when it fails."""
    v = guess
    low, high = -math.inf, math.inf
    for _ in range(NEWTON_LIMIT):
        value, slope = function(v)
        if value > 0:
            high = min(high, v)
        else:
            low = max(low, v)
        proposal = v - value / slope if slope > 0 else math.nan
        if not (low < proposal < high):
            if math.isinf(low) or math.isinf(high):
                width = max(1.0, abs(value))
                proposal = v - width if value > 0 else v + width
            else:
                proposal = 0.5 * (low + high)
        if abs(proposal - v) < NEWTON_TOLERANCE:
            return proposal
        v = proposal
    raise ConvergenceError(describe())


# TABLES

def segment(axis, value):
    """Index j of the segment axis[j]..axis[j+1] that holds value, the end segments extended."""
    j = bisect.bisect_right(axis, value) - 1
    if j < 0:
        return 0
    return j if j < len(axis) - 1 else len(axis) - 2


class Table:
    """Bilinear in a table of values[i][j] at rows[i], columns[j]. Off the table the row value is
    clamped when clamp_rows is set and otherwise runs on along the end cell, as the column value
    always does."""

    def __init__(self, rows, columns, values, clamp_rows):
        self.rows = [float(value) for value in rows]
        self.columns = [float(value) for value in columns]
        self.values = [[float(value) for value in row] for row in values]
        self.clamp_rows = clamp_rows

    def __call__(self, x, y):
        """Value and its slopes along x and y."""
        rows, columns = self.rows, self.columns
        outside = False
        if self.clamp_rows and not rows[0] <= x <= rows[-1]:
            x = min(max(x, rows[0]), rows[-1])
            outside = True
        i = segment(rows, x)
        j = segment(columns, y)
        width = rows[i + 1] - rows[i]
        depth = columns[j + 1] - columns[j]
        a = (x - rows[i]) / width
        b = (y - columns[j]) / depth
        low, high = self.values[i], self.values[i + 1]
        f00, f01, f10, f11 = low[j], low[j + 1], high[j], high[j + 1]
        left = f00 + a * (f10 - f00)
        right = f01 + a * (f11 - f01)
        slope_x = 0.0 if outside else ((1 - b) * (f10 - f00) + b * (f11 - f01)) / width
        return left + b * (right - left), slope_x, (right - left) / depth


class ChargeCurve:
    """Charge linear between its points, the end segments extended."""

    def __init__(self, volts, charge):
        self.volts = [float(value) for value in volts]
        self.charge_points = [float(value) for value in charge]
        self.slopes = [(self.charge_points[j + 1] - self.charge_points[j]) / (self.volts[j + 1] - self.volts[j])
                       for j in range(len(self.volts) - 1)]

    def capacitance(self, v):
        return self.slopes[segment(self.volts, v)]

    def charge(self, v):
        j = segment(self.volts, v)
        return self.charge_points[j] + self.slopes[j] * (v - self.volts[j])

    def charge_and_capacitance(self, v):
        j = segment(self.volts, v)
        return self.charge_points[j] + self.slopes[j] * (v - self.volts[j]), self.slopes[j]


# SWITCH

class Switch:
    """Cascode pair seen from the drain alone: DC current into d and the charge that d stores."""

    def current(self, vg, vd):
        raise NotImplementedError

    def conductance(self, vg, vd):
        raise NotImplementedError

    def charge(self, vd):
        raise NotImplementedError

    def capacitance(self, vd):
        raise NotImplementedError

    def on_resistance(self):
        raise NotImplementedError


class TableSwitch(Switch):
    """Bilinear in the DC table. Outside it, vg is clamped to the table and vd runs on along
    the end segment's slope. The charge is linear between its points and runs on the same way."""

    def __init__(self, vg, vd, current, charge_vd, charge_q):
        self.table = Table(vg, vd, current, clamp_rows=True)
        self.drain = ChargeCurve(charge_vd, charge_q)

    def current(self, vg, vd):
        return self.table(vg, vd)[0]

    def conductance(self, vg, vd):
        return self.table(vg, vd)[2]

    def charge(self, vd):
        return self.drain.charge(vd)

    def capacitance(self, vd):
        return self.drain.capacitance(vd)

    def on_resistance(self):
        vg = self.table.rows[-1]
        current = self.current(vg, RON_VD) - self.current(vg, 0.0)
        if not current > 0:
            raise RecordError(f"switch table conducts no current at vg = {vg} V and vd = {RON_VD} V")
        return RON_VD / current


class IdealSwitch(Switch):
    """A resistor r_on while vg is above the threshold, r_off below it, and no drain charge."""

    def __init__(self, threshold, r_on=1e-3, r_off=1e9):
        self.threshold = float(threshold)
        self.r_on = float(r_on)
        self.r_off = float(r_off)

    def conductance(self, vg, vd):
        return 1 / self.r_on if vg > self.threshold else 1 / self.r_off

    def current(self, vg, vd):
        return vd * self.conductance(vg, vd)

    def charge(self, vd):
        return 0.0

    def capacitance(self, vd):
        return 0.0

    def on_resistance(self):
        return self.r_on


class PairSwitch:
    """Cascode pair with its midpoint m as a node of its own. The nfet_01v8 carries i_low from m
    to ground, the cascode (gate on vdd) carries i_cascode from d into m, and each node stores
    its own charge."""

    top_gate = None  # V, gate voltage of the on-resistance

    def low(self, vg, vm):
        """i_low and its slope along vm."""
        raise NotImplementedError

    def cascode(self, vm, vd):
        """i_cascode and its slopes along vm and vd."""
        raise NotImplementedError

    def drain_charge(self, vd):
        raise NotImplementedError

    def drain_capacitance(self, vd):
        raise NotImplementedError

    def mid_charge(self, vm):
        raise NotImplementedError

    def mid_capacitance(self, vm):
        raise NotImplementedError

    def mid_charge_and_capacitance(self, vm):
        return self.mid_charge(vm), self.mid_capacitance(vm)

    def dc_current(self, vg, vd):
        """Current of the pair with the midpoint at its DC balance."""
        def balance(vm):
            i_cascode, cascode_slope, _ = self.cascode(vm, vd)
            i_low, low_slope = self.low(vg, vm)
            return i_low - i_cascode, low_slope - cascode_slope

        vm = solve_increasing(balance, 0.5 * vd,
                              lambda: f"pair has no DC midpoint at vg = {vg} V and vd = {vd} V")

        # Read the current on the softer side, where the midpoint's last nanovolt matters least.
        i_cascode, cascode_slope, _ = self.cascode(vm, vd)
        i_low, low_slope = self.low(vg, vm)
        return i_low if low_slope <= -cascode_slope else i_cascode

    def on_resistance(self):
        """Drain voltage over current at RON_VD, the midpoint solved, the current at vd = 0 taken out."""
        vg = self.top_gate
        current = self.dc_current(vg, RON_VD) - self.dc_current(vg, 0.0)
        if not current > 0:
            raise RecordError(f"switch pair conducts no current at vg = {vg} V and vd = {RON_VD} V")
        return RON_VD / current


class TablePair(PairSwitch):
    """The pair's DC tables, bilinear. Off the tables vg is clamped and the node voltages run on
    along the end cells. The charges are linear between their points and run on the same way."""

    def __init__(self, vg, vm, i_low, vm_cascode, vd, i_cascode, drain_vd, drain_q, mid_vm, mid_q):
        self.low_table = Table(vg, vm, i_low, clamp_rows=True)
        self.cascode_table = Table(vm_cascode, vd, i_cascode, clamp_rows=False)
        self.drain = ChargeCurve(drain_vd, drain_q)
        self.mid = ChargeCurve(mid_vm, mid_q)
        self.top_gate = self.low_table.rows[-1]

    def low(self, vg, vm):
        value, _, slope = self.low_table(vg, vm)
        return value, slope

    def cascode(self, vm, vd):
        return self.cascode_table(vm, vd)

    def drain_charge(self, vd):
        return self.drain.charge(vd)

    def drain_capacitance(self, vd):
        return self.drain.capacitance(vd)

    def mid_charge(self, vm):
        return self.mid.charge(vm)

    def mid_capacitance(self, vm):
        return self.mid.capacitance(vm)

    def mid_charge_and_capacitance(self, vm):
        return self.mid.charge_and_capacitance(vm)


# GATE WAVEFORM

class Gate:
    """One period of the gate voltage, repeated."""

    def __init__(self, t, vg, period):
        t = np.asarray(t, dtype=float)
        self.period = float(period)
        self.t = t - t[0]
        self.vg = np.asarray(vg, dtype=float)
        self.low = float(self.vg.min())
        self.high = float(self.vg.max())
        if not self.high > self.low:
            raise RecordError("gate waveform has no swing")

        # Close the period on the first point so that interpolation wraps.
        inside = self.t < self.period * (1 - 1e-9)
        self.t = np.append(self.t[inside], self.period)
        self.vg = np.append(self.vg[inside], self.vg[0])

        self.rises = {level: self.crossings(level, rising=True) for level in (GATE_LOW, GATE_MID, GATE_HIGH)}
        self.falls = {level: self.crossings(level, rising=False) for level in (GATE_LOW, GATE_MID, GATE_HIGH)}
        for level in (GATE_LOW, GATE_MID, GATE_HIGH):
            if len(self.rises[level]) == 0 or len(self.falls[level]) == 0:
                raise RecordError(f"gate waveform never crosses {100 * level:.0f} % of its swing both ways")
        if len(self.rises[GATE_MID]) != 1:
            raise RecordError(f"gate waveform has {len(self.rises[GATE_MID])} rising edges in one period, expected 1")

    def level(self, fraction):
        return self.low + fraction * (self.high - self.low)

    def at(self, times):
        return np.interp(np.mod(times, self.period), self.t, self.vg)

    def crossings(self, fraction, rising):
        level = self.level(fraction)
        above = self.vg > level
        if rising:
            index = np.where(~above[:-1] & above[1:])[0]
        else:
            index = np.where(above[:-1] & ~above[1:])[0]
        share = (level - self.vg[index]) / (self.vg[index + 1] - self.vg[index])
        return self.t[index] + share * (self.t[index + 1] - self.t[index])

    def _edge(self, rising):
        """Start and end of the edge through the 50 % crossing, between the 10 % and 90 % levels."""
        middle = (self.rises if rising else self.falls)[GATE_MID][0]
        start_level, end_level = (GATE_LOW, GATE_HIGH) if rising else (GATE_HIGH, GATE_LOW)
        starts = (self.rises if rising else self.falls)[start_level]
        ends = (self.rises if rising else self.falls)[end_level]
        start = middle - np.min(np.mod(middle - starts, self.period))
        end = middle + np.min(np.mod(ends - middle, self.period))
        return start, end

    @property
    def fall_window(self):
        return self._edge(rising=False)

    @property
    def rise_window(self):
        return self._edge(rising=True)

    @property
    def fall_time(self):
        start, end = self.fall_window
        return end - start

    @property
    def rise_time(self):
        start, end = self.rise_window
        return end - start

    @property
    def duty(self):
        return float(np.mod(self.falls[GATE_MID][0] - self.rises[GATE_MID][0], self.period) / self.period)

    def phases(self, times):
        """Name of the switch phase at each time: turn_on, on, turn_off or off, in that order from
        the start of the rising edge."""
        rise_start, rise_end = self.rise_window
        fall_start, fall_end = self.fall_window
        since = np.mod(np.asarray(times) - rise_start, self.period)
        bounds = [np.mod(edge - rise_start, self.period) for edge in (rise_end, fall_start, fall_end)]
        return np.select([since <= bounds[0], since < bounds[1], since <= bounds[2]],
                         ["turn_on", "on", "turn_off"], "off")


# NETWORK

SUPPLY_KEYS = ("l_supply", "r_supply", "c_decouple", "r_damp", "c_damp")


@dataclass
class Network:
    l_feed: float
    r_feed: float
    c_shunt: float
    l_res: float
    r_res: float
    c_res: float
    c_trap: float
    l_trap: float
    r_trap: float
    l_match: float
    r_match: float
    c_out: float
    r_load: float
    trap: bool = True  # without it the match node has no shunt arm
    l_supply: float = None  # bond wire from the ideal vpa source to the vpa node
    r_supply: float = None
    c_decouple: float = None  # direct bank, vpa node to ground
    r_damp: float = None  # damped bank, vpa node to r_damp to c_damp to ground
    c_damp: float = None

    @classmethod
    def without_trap(cls, **values):
        values.update(c_trap=0.0, l_trap=0.0, r_trap=0.0)
        return cls(trap=False, **values)

    @property
    def supply(self):
        """Whether the supply path is there. Without it vpa is stiff at the feed coil."""
        return self.l_supply is not None


# Unknowns of the network. v_match is no state: l_res, l_trap and l_match meet there with no
# capacitor, so its row is the node's current sum and the implicit step solves it with the rest.
# With a stiff vpa the supply rows are algebraic: v_vpa = vpa, i_supply = i_feed, v_cdamp = 0.
I_FEED, V_D, I_RES, V_CRES, V_MATCH, I_TRAP, V_CTRAP, I_MATCH, V_OUT, I_SUPPLY, V_VPA, V_CDAMP = range(12)
UNKNOWNS = 12


def state_equations(network):
    """Rows of d/dt (M x + q_sw(v_d) at d) = A x + b vpa - i_sw at d."""
    M = np.zeros(UNKNOWNS)
    A = np.zeros((UNKNOWNS, UNKNOWNS))
    b = np.zeros(UNKNOWNS)

    # l_feed di_feed/dt = v_vpa - r_feed i_feed - v_d
    M[I_FEED] = network.l_feed
    A[I_FEED, [I_FEED, V_D, V_VPA]] = -network.r_feed, -1, 1

    # c_shunt dv_d/dt + dq_sw/dt = i_feed - i_res - i_sw
    M[V_D] = network.c_shunt
    A[V_D, [I_FEED, I_RES]] = 1, -1

    # l_res di_res/dt = v_d - r_res i_res - v_cres - v_match
    M[I_RES] = network.l_res
    A[I_RES, [V_D, I_RES, V_CRES, V_MATCH]] = 1, -network.r_res, -1, -1

    # c_res dv_cres/dt = i_res
    M[V_CRES] = network.c_res
    A[V_CRES, I_RES] = 1

    # 0 = i_res - i_trap - i_match
    A[V_MATCH, [I_RES, I_TRAP, I_MATCH]] = 1, -1, -1

    if network.trap:
        # l_trap di_trap/dt = v_match - v_ctrap - r_trap i_trap
        M[I_TRAP] = network.l_trap
        A[I_TRAP, [V_MATCH, V_CTRAP, I_TRAP]] = 1, -1, -network.r_trap

        # c_trap dv_ctrap/dt = i_trap
        M[V_CTRAP] = network.c_trap
        A[V_CTRAP, I_TRAP] = 1
    else:
        A[I_TRAP, I_TRAP] = -1
        A[V_CTRAP, V_CTRAP] = -1

    # l_match di_match/dt = v_match - r_match i_match - v_out
    M[I_MATCH] = network.l_match
    A[I_MATCH, [V_MATCH, I_MATCH, V_OUT]] = 1, -network.r_match, -1

    # c_out dv_out/dt = i_match - v_out / r_load
    M[V_OUT] = network.c_out
    A[V_OUT, [I_MATCH, V_OUT]] = 1, -1 / network.r_load

    if network.supply:
        # l_supply di_supply/dt = vpa - r_supply i_supply - v_vpa
        M[I_SUPPLY] = network.l_supply
        A[I_SUPPLY, [I_SUPPLY, V_VPA]] = -network.r_supply, -1
        b[I_SUPPLY] = 1

        # c_decouple dv_vpa/dt = i_supply - i_feed - (v_vpa - v_cdamp) / r_damp
        M[V_VPA] = network.c_decouple
        A[V_VPA, [I_SUPPLY, I_FEED, V_VPA, V_CDAMP]] = 1, -1, -1 / network.r_damp, 1 / network.r_damp

        # c_damp dv_cdamp/dt = (v_vpa - v_cdamp) / r_damp
        M[V_CDAMP] = network.c_damp
        A[V_CDAMP, [V_VPA, V_CDAMP]] = 1 / network.r_damp, -1 / network.r_damp
    else:
        A[I_SUPPLY, [I_FEED, I_SUPPLY]] = 1, -1
        A[V_VPA, V_VPA] = -1
        b[V_VPA] = 1
        A[V_CDAMP, V_CDAMP] = -1
    return M, A, b


def check_network(network):
    positive = ["l_feed", "c_shunt", "l_res", "c_res", "r_load"] + (["c_trap", "l_trap"] if network.trap else [])
    at_least_zero = ["r_feed", "r_res", "r_trap", "r_match", "l_match", "c_out"]
    given = [name for name in SUPPLY_KEYS if getattr(network, name) is not None]
    if given and len(given) < len(SUPPLY_KEYS):
        raise RecordError(f"network supply path has {', '.join(given)} but not "
                          f"{', '.join(name for name in SUPPLY_KEYS if name not in given)}")
    if network.supply:
        positive += ["l_supply", "c_decouple", "r_damp", "c_damp"]
        at_least_zero += ["r_supply"]
    for name in positive:
        if not getattr(network, name) > 0:
            raise RecordError(f"network {name} = {getattr(network, name)} must be positive")
    for name in at_least_zero:
        if not getattr(network, name) >= 0:
            raise RecordError(f"network {name} = {getattr(network, name)} must not be negative")


# STEADY STATE

@dataclass
class Waveforms:
    time: np.ndarray  # the last period, one sample per step
    vg: np.ndarray
    states: np.ndarray  # UNKNOWNS x steps
    i_switch: np.ndarray  # into d
    periods: int
    change_v: float  # largest change of v_d or v_m over the last period
    v_mid: np.ndarray = None  # pair switch only
    i_low: np.ndarray = None

    def __getitem__(self, unknown):
        return self.states[unknown]


class BdfStep:
    """One implicit step of a0 Q(x') - history = h F(x'), reduced to the switch's own nodes.

    The network is linear apart from the switch, so x' = p - s w with p and w from the fixed
    matrix and s = a0 q_sw(v_d) + h i_sw(v_d), the charge and current that the switch takes at d."""

    def __init__(self, a0, M, A, b, vpa, h):
        matrix = a0 * np.diag(M) - h * A
        scale = 1 / np.max(np.abs(matrix), axis=1)
        inverse = np.linalg.inv(matrix * scale[:, None]) * scale[None, :]
        self.a0 = a0
        self.h = h
        self.inverse = inverse
        self.offset = inverse @ (h * vpa * b)
        self.w = inverse[:, V_D].copy()
        self.w_d = float(self.w[V_D])
        if not self.w_d > 0:
            raise ModelError("the drain row of the step matrix is not positive; check the network values")

    def finish(self, p, v, drain_charge, i_switch):
        state = p - (self.a0 * drain_charge + self.h * i_switch) * self.w
        state[V_D] = v
        return state

    def solve(self, history, switch, vg, guess):
        p = self.inverse @ history + self.offset
        p_d = float(p[V_D])
        a0, h, w_d = self.a0, self.h, self.w_d

        def residual(v):
            value = v - p_d + w_d * (a0 * switch.charge(v) + h * switch.current(vg, v))
            slope = 1 + w_d * (a0 * switch.capacitance(v) + h * switch.conductance(vg, v))
            return value, slope

        v = solve_increasing(residual, guess,
                             lambda: f"drain voltage did not converge within a step at vg = {vg:.3f} V")
        i_switch = switch.current(vg, v)
        return self.finish(p, v, switch.charge(v), i_switch), i_switch

    def solve_pair(self, history, mid_history, switch, vg, guess, mid_guess):
        """The step with the midpoint as a second node, a0 q_m(v_m') - mid_history =
        h (i_cascode - i_low). For each trial v_d the midpoint is solved first, so the drain sees
        the pair along that solution, which rises with v_d as the single node does."""
        p = self.inverse @ history + self.offset
        p_d = float(p[V_D])
        a0, h, w_d = self.a0, self.h, self.w_d
        mid = [mid_guess]

        def mid_residual(vm, vd):
            i_cascode, cascode_slope, _ = switch.cascode(vm, vd)
            i_low, low_slope = switch.low(vg, vm)
            charge, capacitance = switch.mid_charge_and_capacitance(vm)
            value = a0 * charge - mid_history - h * (i_cascode - i_low)
            slope = a0 * capacitance + h * (low_slope - cascode_slope)
            return value, slope

        def residual(vd):
            vm = solve_increasing(lambda value: mid_residual(value, vd), mid[0],
                                  lambda: f"midpoint did not converge within a step at vg = {vg:.3f} V")
            mid[0] = vm
            i_cascode, along_vm, along_vd = switch.cascode(vm, vd)
            stiffness = a0 * switch.mid_capacitance(vm) + h * (switch.low(vg, vm)[1] - along_vm)
            follow = h * along_vd / stiffness if stiffness > 0 else 0.0  # dv_m / dv_d
            value = vd - p_d + w_d * (a0 * switch.drain_charge(vd) + h * i_cascode)
            slope = 1 + w_d * (a0 * switch.drain_capacitance(vd) + h * (along_vd + along_vm * follow))
            return value, slope

        vd = solve_increasing(residual, guess,
                              lambda: f"drain voltage did not converge within a step at vg = {vg:.3f} V")
        vm = solve_increasing(lambda value: mid_residual(value, vd), mid[0],
                              lambda: f"midpoint did not converge within a step at vg = {vg:.3f} V")
        i_cascode = switch.cascode(vm, vd)[0]
        i_low = switch.low(vg, vm)[0]
        return self.finish(p, vd, switch.drain_charge(vd), i_cascode), i_cascode, vm, i_low


def settle(network, switch, gate, vpa, frequency, steps_per_period=STEPS_PER_PERIOD,
           tolerance=SETTLE_TOLERANCE, max_periods=MAX_PERIODS):
    """Integrate from rest, switch off, until v_d (and v_m) repeat from one period to the next."""
    check_network(network)
    if steps_per_period < 16 or steps_per_period % 2:
        raise ModelError(f"steps per period {steps_per_period} must be even and at least 16")
    if max_periods < 2:
        raise ModelError(f"period limit {max_periods} leaves no period to compare with")
    pair = isinstance(switch, PairSwitch)
    period = 1 / frequency
    h = period / steps_per_period
    M, A, b = state_equations(network)
    first = BdfStep(1.0, M, A, b, vpa, h)  # backward Euler
    second = BdfStep(1.5, M, A, b, vpa, h)  # BDF2

    step_times = h * np.arange(1, steps_per_period + 1)
    gate_steps = gate.at(step_times)
    drain_charge = switch.drain_charge if pair else switch.charge

    def charge(state):
        q = M * state
        q[V_D] += drain_charge(state[V_D])
        return q

    state = np.zeros(UNKNOWNS)
    state[[V_D, V_CRES, V_VPA]] = vpa
    if network.supply:
        state[V_CDAMP] = vpa
    q_now, q_before = charge(state), None
    v_now, v_before = vpa, vpa
    vm_now, vm_before = 0.0, 0.0
    qm_now, qm_before = (switch.mid_charge(0.0) if pair else 0.0), None

    states = np.zeros((UNKNOWNS, steps_per_period))
    currents = np.zeros(steps_per_period)
    mids = np.zeros(steps_per_period)
    lows = np.zeros(steps_per_period)
    previous = None
    change = math.inf
    for period_index in range(1, max_periods + 1):
        for k in range(steps_per_period):
            if q_before is None:
                step, history, mid_history = first, q_now, qm_now
                guess, mid_guess = v_now, vm_now
            else:
                step, history, mid_history = second, 2 * q_now - 0.5 * q_before, 2 * qm_now - 0.5 * qm_before
                guess, mid_guess = 2 * v_now - v_before, 2 * vm_now - vm_before
            if pair:
                state, i_switch, vm, i_low = step.solve_pair(history, mid_history, switch, gate_steps[k],
                                                             guess, mid_guess)
                qm_before, qm_now = qm_now, switch.mid_charge(vm)
                vm_before, vm_now = vm_now, vm
                mids[k] = vm
                lows[k] = i_low
            else:
                state, i_switch = step.solve(history, switch, gate_steps[k], guess)
                qm_before = qm_now
            q_before, q_now = q_now, charge(state)
            v_before, v_now = v_now, state[V_D]
            states[:, k] = state
            currents[k] = i_switch

        if not np.all(np.isfinite(states)):
            raise ConvergenceError(f"state is not finite in period {period_index}")
        nodes = np.vstack([states[V_D], mids])
        if previous is not None:
            change = largest_change(previous, nodes)
            if change < tolerance * vpa:
                return Waveforms(step_times.copy(), gate_steps.copy(), states.copy(), currents.copy(),
                                 period_index, change, mids.copy() if pair else None,
                                 lows.copy() if pair else None)
        previous = nodes.copy()

    nodes = "drain and midpoint waveforms still move" if pair else "drain waveform still moves"
    raise ConvergenceError(
        f"{nodes} by {1e3 * change:.3f} mV per period after {max_periods} periods "
        f"(limit {1e3 * tolerance * vpa:.3f} mV)")


def largest_change(before, after):
    return float(np.max(np.abs(np.asarray(after) - np.asarray(before))))


# FIGURES

def harmonic(values, order):
    """Amplitude of one harmonic of a period sampled at equal steps."""
    phase = 2 * np.pi * order * np.arange(1, len(values) + 1) / len(values)
    return 2 * abs(np.sum(values * np.exp(-1j * phase))) / len(values)


def drain_peak(vd):
    return float(np.max(vd))


def dbm(watts):
    return 10 * math.log10(watts / 1e-3) if watts > 0 else -math.inf


@dataclass
class Detector:
    amplitude_v: np.ndarray  # tone amplitude at out
    diff_v: np.ndarray  # det - det_ref, mean over the reading period
    diff_low_v: np.ndarray  # least and greatest det - det_ref over the same period
    diff_high_v: np.ndarray
    power_w: float


@dataclass
class DetectorReading:
    amplitude_v: float
    diff_mv: float = None
    power_dbm: float = None
    error_db: float = None
    note: str = ""

    @property
    def on_curve(self):
        return self.power_dbm is not None


def infer_power(detector, amplitude_v, pout_dbm, curve):
    """Output power that the typical curve reads from the detector at this out amplitude. The error
    is the worse of the ripple's two extremes against the output power, as the pa bench reads it."""
    # The fundamental of out stands for the amplitude of the tone that the transfer was taken with.
    reading = DetectorReading(amplitude_v)
    low, high = float(detector.amplitude_v[0]), float(detector.amplitude_v[-1])
    if not low <= amplitude_v <= high:
        reading.note = (f"out amplitude {amplitude_v:.4f} V lies outside the detector transfer "
                        f"({low:.4f} to {high:.4f} V)")
        return reading
    reading.diff_mv = 1e3 * float(np.interp(amplitude_v, detector.amplitude_v, detector.diff_v))
    extremes = [1e3 * float(np.interp(amplitude_v, detector.amplitude_v, values))
                for values in (detector.diff_low_v, detector.diff_high_v)]
    try:
        reading.power_dbm = curve.power_dbm(reading.diff_mv)
        errors = [curve.power_dbm(value) - pout_dbm for value in extremes]
    except OutsideCurve as error:
        reading.power_dbm = None
        reading.note = f"detector difference off the typical curve: {error}"
        return reading
    reading.error_db = max(errors, key=abs)
    return reading


@dataclass
class Record:
    corner: str
    vdd: float
    vpa: float
    temp: float
    frequency_hz: float
    network: Network
    switch: object  # Switch or PairSwitch
    gate: Gate
    driver_power_w: float
    detector: Detector
    source: str = "record"


@dataclass
class Result:
    pout_w: float
    hd2_dbc: float
    pdc_vpa_w: float
    drain_peak_v: float
    losses_w: dict
    eff_overall_pct: float
    eff_drain_pct: float
    ron_ohm: float
    fall_time_ps: float
    rise_time_ps: float
    duty_pct: float
    detector: DetectorReading
    waveforms: Waveforms
    switch_losses_w: dict = None  # pair only: nfet and cascode, each by phase
    mid_peak_v: float = None

    @property
    def pout_dbm(self):
        return dbm(self.pout_w)

    @property
    def loss_switch_w(self):
        return sum(self.losses_w[name] for name in PHASES)

    @property
    def loss_network_w(self):
        names = ["feed", "resonator", "trap", "match", "harmonic", "supply", "damp"]
        return sum(self.losses_w.get(name, 0.0) for name in names)

    @property
    def balance_error_w(self):
        """vpa power less output power and every loss in the stage, zero in a settled period."""
        return self.pdc_vpa_w - self.pout_w - self.loss_switch_w - self.loss_network_w

    def figures(self):
        figures = {
            "pout_dbm": self.pout_dbm,
            "pout_mw": 1e3 * self.pout_w,
            "pdc_vpa_mw": 1e3 * self.pdc_vpa_w,
            "eff_overall_pct": self.eff_overall_pct,
            "eff_drain_pct": self.eff_drain_pct,
            "hd2_dbc": self.hd2_dbc,
            "drain_peak_v": self.drain_peak_v,
            "ron_ohm": self.ron_ohm,
            "fall_time_ps": self.fall_time_ps,
            "rise_time_ps": self.rise_time_ps,
            "duty_pct": self.duty_pct,
        }
        if self.mid_peak_v is not None:
            figures["mid_peak_v"] = self.mid_peak_v
        for name, value in self.losses_w.items():
            figures[f"loss_{name}_mw"] = 1e3 * value
        if self.switch_losses_w:
            for device, phases in self.switch_losses_w.items():
                for phase, value in phases.items():
                    figures[f"loss_{device}_{phase}_mw"] = 1e3 * value
        figures["loss_switch_mw"] = 1e3 * self.loss_switch_w
        figures["loss_network_mw"] = 1e3 * self.loss_network_w
        figures["periods"] = self.waveforms.periods
        figures["det_on_curve"] = int(self.detector.on_curve)
        if self.detector.diff_mv is not None:
            figures["det_diff_mv"] = self.detector.diff_mv
        if self.detector.on_curve:
            figures["det_pout_dbm"] = self.detector.power_dbm
            figures["det_error_db"] = self.detector.error_db
        return figures


def by_phase(dissipation, phases):
    """Mean power of each switch phase over the whole period. Conduction runs from the end of the
    rising edge (90 % of the gate swing) to the start of the falling edge, and turn-off from there
    to its 10 % point."""
    names = {"conduction": "on", "turnoff": "turn_off", "turnon": "turn_on", "off": "off"}
    return {name: float(np.sum(dissipation[phases == phase])) / len(dissipation) for name, phase in names.items()}


def stage_figures(network, switch, gate, vpa, waves):
    """Output power, HD2, vpa power, drain peak and the losses of the stage from the last period."""
    v_out = waves[V_OUT]
    v1 = harmonic(v_out, 1)
    v2 = harmonic(v_out, 2)
    pout = v1**2 / (2 * network.r_load)

    # SWITCH DISSIPATION BY GATE PHASE
    phases = gate.phases(waves.time)
    split = None
    if waves.v_mid is None:
        losses = by_phase(waves[V_D] * waves.i_switch, phases)
    else:
        split = {
            "nfet": by_phase(waves.v_mid * waves.i_low, phases),
            "cascode": by_phase((waves[V_D] - waves.v_mid) * waves.i_switch, phases),
        }
        losses = {name: split["nfet"][name] + split["cascode"][name] for name in PHASES}

    # NETWORK
    losses.update({
        "feed": network.r_feed * float(np.mean(waves[I_FEED] ** 2)),
        "resonator": network.r_res * float(np.mean(waves[I_RES] ** 2)),
        "trap": network.r_trap * float(np.mean(waves[I_TRAP] ** 2)),
        "match": network.r_match * float(np.mean(waves[I_MATCH] ** 2)),
        "harmonic": float(np.mean(v_out**2)) / network.r_load - pout,
    })
    if network.supply:
        losses["supply"] = network.r_supply * float(np.mean(waves[I_SUPPLY] ** 2))
        losses["damp"] = float(np.mean((waves[V_VPA] - waves[V_CDAMP]) ** 2)) / network.r_damp

    return {
        "pout_w": pout,
        "hd2_dbc": 20 * math.log10(v2 / v1) if v1 > 0 and v2 > 0 else -math.inf,
        "v1": v1,
        "pdc_vpa_w": vpa * float(np.mean(waves[I_SUPPLY])),
        "drain_peak_v": drain_peak(waves[V_D]),
        "mid_peak_v": None if waves.v_mid is None else drain_peak(waves.v_mid),
        "losses_w": losses,
        "switch_losses_w": split,
    }


def simulate(record, curve=None, steps_per_period=STEPS_PER_PERIOD, tolerance=SETTLE_TOLERANCE,
             max_periods=MAX_PERIODS):
    if curve is None:
        curve = DetectorCurve.load()
    waves = settle(record.network, record.switch, record.gate, record.vpa, record.frequency_hz,
                   steps_per_period, tolerance, max_periods)
    stage = stage_figures(record.network, record.switch, record.gate, record.vpa, waves)
    if not stage["pdc_vpa_w"] > 0:
        raise ModelError(f"vpa power {1e3 * stage['pdc_vpa_w']:.4f} mW is not positive")

    losses = dict(stage["losses_w"])
    losses["driver"] = record.driver_power_w
    losses["detector"] = record.detector.power_w
    pout = stage["pout_w"]
    total = stage["pdc_vpa_w"] + record.driver_power_w + record.detector.power_w
    return Result(
        pout_w=pout,
        hd2_dbc=stage["hd2_dbc"],
        pdc_vpa_w=stage["pdc_vpa_w"],
        drain_peak_v=stage["drain_peak_v"],
        losses_w=losses,
        eff_overall_pct=100 * pout / total,
        eff_drain_pct=100 * pout / stage["pdc_vpa_w"],
        ron_ohm=record.switch.on_resistance(),
        fall_time_ps=1e12 * record.gate.fall_time,
        rise_time_ps=1e12 * record.gate.rise_time,
        duty_pct=100 * record.gate.duty,
        detector=infer_power(record.detector, stage["v1"], dbm(pout), curve),
        waveforms=waves,
        switch_losses_w=stage["switch_losses_w"],
        mid_peak_v=stage["mid_peak_v"],
    )


# RECORD

NETWORK_KEYS = ["l_feed", "r_feed", "c_shunt", "l_res", "r_res", "c_res", "c_trap", "l_trap", "r_trap",
                "l_match", "r_match", "c_out", "r_load"]
POSITIVE_ELEMENTS = ["l_feed", "c_shunt", "l_res", "c_res", "c_trap", "l_trap", "l_match", "c_out", "r_load"]


def all_numbers(value):
    if isinstance(value, list):
        return all(all_numbers(item) for item in value)
    return isinstance(value, (int, float)) and not isinstance(value, bool)


class Reader:
    """Checked access to the record's JSON, naming the key that fails."""

    def __init__(self, data, source):
        self.data = data
        self.source = source

    def fail(self, message):
        raise RecordError(f"{self.source}: {message}")

    def get(self, path):
        value = self.data
        keys = path.split(".")
        for depth, key in enumerate(keys):
            if not isinstance(value, dict):
                self.fail(f"{'.'.join(keys[:depth])} is not an object")
            if key not in value:
                self.fail(f"missing key {'.'.join(keys[:depth + 1])}")
            value = value[key]
        return value

    def number(self, path, minimum=None, strict=False):
        value = self.get(path)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            self.fail(f"{path} = {value!r} is not a number")
        value = float(value)
        if not math.isfinite(value):
            self.fail(f"{path} = {value} is not finite")
        if minimum is not None and (value <= minimum if strict else value < minimum):
            self.fail(f"{path} = {value} must be {'above' if strict else 'at least'} {minimum}")
        return value

    def array(self, path, dimensions=1, minimum_length=2):
        value = self.get(path)
        if not isinstance(value, list):
            self.fail(f"{path} is not a list")
        if not all_numbers(value):
            self.fail(f"{path} holds a value that is not a number")
        try:
            array = np.array(value, dtype=float)
        except ValueError:
            self.fail(f"{path} has rows of unequal length")
        if array.ndim != dimensions:
            self.fail(f"{path} has {array.ndim} dimensions, expected {dimensions}")
        if array.shape[0] < minimum_length:
            self.fail(f"{path} has {array.shape[0]} points, expected at least {minimum_length}")
        if not np.all(np.isfinite(array)):
            self.fail(f"{path} holds a value that is not finite")
        return array

    def axis(self, path):
        array = self.array(path)
        if np.any(np.diff(array) <= 0):
            self.fail(f"{path} does not rise strictly")
        return array

    def has(self, path):
        *parents, key = path.split(".")
        parent = self.get(".".join(parents)) if parents else self.data
        return isinstance(parent, dict) and key in parent

    def table(self, path, rows_path, columns_path):
        rows = self.axis(rows_path)
        columns = self.axis(columns_path)
        values = self.array(path, dimensions=2)
        if values.shape != (len(rows), len(columns)):
            self.fail(f"{path} is {values.shape[0]} x {values.shape[1]}, expected {len(rows)} x {len(columns)} "
                      f"({rows_path.split('.')[-1]} by {columns_path.split('.')[-1]})")
        return rows, columns, values

    def curve(self, path, axis_name):
        volts = self.axis(f"{path}.{axis_name}")
        charge = self.array(f"{path}.q")
        if len(charge) != len(volts):
            self.fail(f"{path}.q has {len(charge)} points against {len(volts)} of {path}.{axis_name}")
        return volts, charge

    def spans(self, path, axis, low, high):
        if not (axis[0] <= low and axis[-1] >= high):
            self.fail(f"{path} must span {low} to {high} V for the on-resistance")


def record_from_dict(data, source="record"):
    reader = Reader(data, source)
    if not isinstance(data, dict):
        reader.fail("the record is not a JSON object")

    corner = reader.get("corner")
    if not isinstance(corner, str) or not corner:
        reader.fail(f"corner = {corner!r} is not a name")
    vdd = reader.number("vdd", 0, strict=True)
    vpa = reader.number("vpa", 0, strict=True)
    temp = reader.number("temp")
    frequency = reader.number("frequency_hz", 0, strict=True)
    period = 1 / frequency

    # NETWORK
    values = {}
    for key in NETWORK_KEYS:
        strict = key in POSITIVE_ELEMENTS
        values[key] = reader.number(f"network.{key}", 0, strict=strict)
    given = [key for key in SUPPLY_KEYS if reader.has(f"network.{key}")]
    if given and len(given) < len(SUPPLY_KEYS):
        missing = [key for key in SUPPLY_KEYS if key not in given]
        reader.fail(f"network has {', '.join(given)} but not {', '.join(missing)}, and the supply path "
                    f"takes all of {', '.join(SUPPLY_KEYS)} or none")
    for key in given:
        values[key] = reader.number(f"network.{key}", 0, strict=key != "r_supply")
    network = Network(**values)

    # SWITCH AND ITS CHARGE
    charge_vd, charge_q = reader.curve("drain_charge", "vd")
    # A sweep's small dips in q are harmless as long as the MIM shunt outweighs them.
    if np.min(np.diff(charge_q) / np.diff(charge_vd)) + network.c_shunt <= 0:
        reader.fail("drain_charge.q falls faster than c_shunt makes up, a negative drain capacitance")
    if reader.has("switch.i_low"):
        if reader.has("switch.id"):
            reader.fail("switch has both id and i_low, but a record holds either the single-node or the pair table")
        vg_axis, vm_axis, low = reader.table("switch.i_low", "switch.vg", "switch.vm")
        vm_cascode, vd_axis, cascode = reader.table("switch.i_cascode", "switch.vm_cascode", "switch.vd")
        reader.spans("switch.vm", vm_axis, 0, RON_VD)
        reader.spans("switch.vm_cascode", vm_cascode, 0, RON_VD)
        reader.spans("switch.vd", vd_axis, 0, RON_VD)
        mid_vm, mid_q = reader.curve("mid_charge", "vm")
        # The midpoint has no MIM in parallel to make up a dip.
        if np.any(np.diff(mid_q) <= 0):
            reader.fail("mid_charge.q does not rise with vm, a midpoint capacitance that is not positive")
        switch = TablePair(vg_axis, vm_axis, low, vm_cascode, vd_axis, cascode, charge_vd, charge_q, mid_vm, mid_q)
    else:
        vg_axis, vd_axis, table = reader.table("switch.id", "switch.vg", "switch.vd")
        reader.spans("switch.vd", vd_axis, 0, RON_VD)
        switch = TableSwitch(vg_axis, vd_axis, table, charge_vd, charge_q)

    # GATE
    gate_t = reader.axis("gate.t")
    gate_vg = reader.array("gate.vg", minimum_length=3)
    if len(gate_vg) != len(gate_t):
        reader.fail(f"gate.vg has {len(gate_vg)} points against {len(gate_t)} of gate.t")
    span = gate_t[-1] - gate_t[0]
    if abs(span - period) > GATE_SPAN_TOLERANCE * period:
        reader.fail(f"gate.t spans {1e12 * span:.1f} ps, not one period of {1e12 * period:.1f} ps")
    try:
        gate = Gate(gate_t, gate_vg, period)
    except RecordError as error:
        reader.fail(str(error))

    # DRIVER AND DETECTOR
    driver_power = reader.number("driver.power_w", 0)
    amplitude = reader.axis("detector.amplitude_v")
    diff = {}
    for name in ("diff_v", "diff_low_v", "diff_high_v"):
        diff[name] = reader.array(f"detector.{name}")
        if len(diff[name]) != len(amplitude):
            reader.fail(f"detector.{name} has {len(diff[name])} points against {len(amplitude)} "
                        f"of detector.amplitude_v")
    if np.any(diff["diff_low_v"] > diff["diff_v"]) or np.any(diff["diff_high_v"] < diff["diff_v"]):
        reader.fail("detector.diff_v lies outside detector.diff_low_v and detector.diff_high_v")
    detector = Detector(amplitude, diff["diff_v"], diff["diff_low_v"], diff["diff_high_v"],
                        reader.number("detector.power_w", 0))

    return Record(corner, vdd, vpa, temp, frequency, network, switch, gate, driver_power, detector, str(source))


def reject_constant(name):
    raise ValueError(f"{name} is not a number")


def load_record(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RecordError(f"{path}: can't read the record ({error.strerror})") from None
    try:
        data = json.loads(text, parse_constant=reject_constant)
    except ValueError as error:
        raise RecordError(f"{path}: not a valid JSON record ({error})") from None
    return record_from_dict(data, path)


# COMMAND LINE

FORMATS = {"periods": "%d", "det_on_curve": "%d"}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Class-E output stage of TRICE from a block record.")
    parser.add_argument("record", help="block record (JSON)")
    parser.add_argument("--curve", default=str(DEFAULT_PATH), help="typical detector curve")
    parser.add_argument("--steps", type=int, default=STEPS_PER_PERIOD, help="time steps per RF period")
    parser.add_argument("--max-periods", type=int, default=MAX_PERIODS, help="periods before giving up")
    args = parser.parse_args(argv)

    try:
        record = load_record(args.record)
        curve = DetectorCurve.load(args.curve)
        result = simulate(record, curve, steps_per_period=args.steps, max_periods=args.max_periods)
    except (ModelError, CurveError) as error:
        print(f"trice_model: {error}", file=sys.stderr)
        return 1

    for name, value in result.figures().items():
        print(f"{name} = {FORMATS.get(name, '%.6g') % value}")
    if result.detector.note:
        print(f"trice_model: {record.corner}: {result.detector.note}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
