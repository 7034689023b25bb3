#!/usr/bin/env python3
import argparse
import cmath
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import pa_post  # noqa: E402
from model import trice_model  # noqa: E402
from model.detector_curve import CurveError, DetectorCurve  # noqa: E402

F0 = pa_post.F0
PERIOD = pa_post.PERIOD
GATE_POINTS = 200
NGSPICE_TIMEOUT_S = 900

# SWEEP RANGES
DRAIN_LOW_V = -0.3
DRAIN_HIGH_V = 7.0  # 3.65 times the highest vpa of the records
DRAIN_STEP_V = 0.02
DRAIN_GRID_STEP_V = 0.05
GATE_STEPS = 36
MID_LOW_V = -0.3
MID_HIGH_V = 2.0
MID_STEP_V = 0.02
MID_ADMITTANCE_STEP_V = 0.1
MID_ADMITTANCE_HZ = 100e6
CASCODE_MID_STEP_V = 0.05
RAMP_START_NS = 0.2
RAMP_NS = 5.0
RAMP_GUARD_NS = 0.05  # left out at both ends of the ramp, where the source turns
DAMP_TEST_V = 1.0
DRIVER_PERIODS = 10
DETECTOR_AMPLITUDES_V = [0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0]
DETECTOR_TONE_START_NS = 5.0
DETECTOR_INPUT_PERIODS = 4
READ_MARGIN_NS = 0.1  # simulated past the end of the detector reading
DRIVE_HARMONICS = 5
RECORD_VPA_V = [0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.5, 1.65, 1.8]

# figures of the model that the bench prints, the rest go to model_figures.txt
PRINTED = ["pout_dbm", "eff_overall_pct", "eff_drain_pct", "hd2_dbc", "ron_ohm", "fall_time_ps",
           "loss_conduction_mw", "loss_turnoff_mw", "loss_turnon_mw", "loss_network_mw", "loss_driver_mw"]

SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
               "p": 1e-12, "f": 1e-15}


class BlockError(Exception):
    pass


# NETLIST

def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise BlockError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2), 1.0)


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise BlockError(f"continuation with nothing to continue: {raw.strip()}")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subckt_lines(text, name):
    lines = []
    inside = False
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            return lines
        if inside:
            lines.append(line)
    raise BlockError(f"subcircuit {name} not found in the netlist")


def deck_lines(text):
    """Top-level element lines of a deck, the title line, dot cards and subcircuits left out."""
    lines = []
    depth = 0
    for line in logical_lines("\n".join(text.splitlines()[1:])):
        word = line.split()[0].lower()
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif word == ".control":
            depth += 1
        elif word == ".endc":
            depth -= 1
        elif depth == 0 and not word.startswith("."):
            lines.append(line)
    return lines


def param_lines(text):
    # .csparam lines too, because the pa bench chooses its time step with one
    return [line for line in logical_lines("\n".join(text.splitlines()[1:]))
            if line.split()[0].lower() in (".param", ".csparam")]


def element(lines, name):
    for line in lines:
        words = line.split()
        if words[0].lower() == name:
            return words
    raise BlockError(f"element {name} not found")


def two_terminal_value(lines, name):
    words = element(lines, name)
    if len(words) < 4:
        raise BlockError(f"{name} has no value")
    return spice_number(words[3])


def instance_size(lines, name):
    words = element(lines, name)
    params = dict(word.lower().split("=", 1) for word in words if "=" in word)
    try:
        return spice_number(params["w"]), spice_number(params["l"])
    except KeyError:
        raise BlockError(f"{name} has no w and l") from None


def count(lines, pattern):
    return sum(1 for line in lines if re.fullmatch(pattern, line.split()[0].lower()))


def element_nets(line):
    """Nets of one element line: the two ends of a source or passive, every pin of an instance."""
    words = re.sub(r"\([^)]*\)", "()", line).split()
    if words[0][0].lower() == "x":
        pins = [word for word in words[1:] if "=" not in word]
        return [net.lower() for net in pins[:-1]]
    return [net.lower() for net in words[1:3]]


def driving_lines(lines, nets, stops):
    """Every element that reaches nets without passing through stops, the nets' sources and buffers."""
    wanted = {net.lower() for net in nets}
    stops = {net.lower() for net in stops}
    chosen = []
    grown = True
    while grown:
        grown = False
        for line in lines:
            if line in chosen:
                continue
            touched = set(element_nets(line))
            if touched & wanted:
                chosen.append(line)
                wanted |= touched - stops
                grown = True
    return chosen


# KIT CELLS
# A command bench's netlist holds only the project's cells, so the logic buffers of a deck are
# copied from the kit's standard-cell netlist.

def kit_cells(body, pdk_root=None):
    names = sorted(set(name.lower() for name in re.findall(r"\b(sky130_fd_sc_hd__\w+)", body, re.IGNORECASE)))
    if not names:
        return ""
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise BlockError("PDK_ROOT is not set, so the kit's standard cells can't be read")
    path = Path(root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
    try:
        text = path.read_text()
    except OSError as error:
        raise BlockError(f"{path}: {error.strerror}") from None
    cells = []
    for name in names:
        match = re.search(rf"^\.subckt {name}\s.*?^\.ends\b", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
        if not match:
            raise BlockError(f"{name} is not in {path}")
        cells.append(match.group(0))
    return "\n".join(cells) + "\n"


# NGSPICE

@dataclass
class Runs:
    folder: Path
    header: str
    netlist: str


def run_deck(runs, name, body):
    folder = runs.folder
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(f"{name}\n.include {runs.header}\n.include {runs.netlist}\n{body}\n.end\n")
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=NGSPICE_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BlockError(f"{name}: ngspice ran past {NGSPICE_TIMEOUT_S} s") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BlockError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    for line in (result.stdout + result.stderr).splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "warning" not in line.lower():
            raise BlockError(f"{name}: {line.strip()}")
    return folder


def read_columns(path):
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise BlockError(f"{path}: {error.strerror}") from None
    if len(lines) < 3:
        raise BlockError(f"{path}: too few lines")
    names = lines[0]
    try:
        data = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError:
        raise BlockError(f"{path}: a line is not numeric") from None
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise BlockError(f"{path}: garbled columns")
    return {column: data[:, index] for index, column in enumerate(names)}


def need(columns, *names):
    missing = [name for name in names if name not in columns]
    if missing:
        raise BlockError(f"column {', '.join(missing)} missing from the run")
    return [np.asarray(columns[name], dtype=float) for name in names]


def window(time, start, end):
    tolerance = 1e-15  # a time point printed on a breakpoint
    inside = (time >= start - tolerance) & (time <= end + tolerance)
    if np.count_nonzero(inside) < 3:
        raise BlockError(f"the run holds fewer than three points from {start:.4g} to {end:.4g} s")
    return inside


def last_periods(time, periods, period=PERIOD, points=400):
    """Equal steps over the last whole periods of a run."""
    start = time[-1] - periods * period
    if start < time[0]:
        raise BlockError(f"the run is shorter than {periods} periods")
    return start + np.arange(periods * points) * (period / points)


# SWITCH DC SWEEPS
# The pair is swept as its two devices, with sources on the midpoint. The cascode gate sits on a
# stiff vdd, as its MIM bypass holds it at RF. The nfet_01v8 is swept with the drain tied to the
# midpoint, so that the cascode carries nothing, and the cascode with the nfet_01v8 off.

def axis(low, high, step):
    return np.round(np.arange(low, high + step / 2, step), 6)


def sweep_table(columns, source, current, rows, columns_axis):
    """One current as a rows x columns table, the inner sweep along the columns."""
    swept, values = need(columns, source, current)
    if len(values) != len(rows) * len(columns_axis):
        raise BlockError(f"{current} sweep has {len(values)} points, expected {len(rows) * len(columns_axis)}")
    swept = swept.reshape(len(rows), len(columns_axis))
    if not np.allclose(swept, np.broadcast_to(columns_axis, swept.shape), atol=1e-6):
        raise BlockError(f"{current} sweep's inner axis is not the one asked for")
    return values.reshape(len(rows), len(columns_axis))


def switch_sweep(runs, vdd):
    gate = np.arange(GATE_STEPS + 1) * (vdd / GATE_STEPS)
    mid = axis(MID_LOW_V, MID_HIGH_V, MID_STEP_V)
    run_deck(runs, "switch_low", f"""
vm xsw.mid 0 0
vtie d xsw.mid 0
vg g 0 0
vcas vdd 0 {{vdd}}
xsw d g vdd 0 trice_sw
.control
set num_threads=1
dc vm {MID_LOW_V} {MID_HIGH_V} {MID_STEP_V} vg 0 {vdd * (1 + 0.5 / GATE_STEPS):.6f} {vdd / GATE_STEPS:.6f}
let i_low = -i(vm)
let vm_v = v(xsw.mid)
set wr_singlescale
set wr_vecnames
wrdata switch_low.txt vm_v i_low
.endc""")
    low = sweep_table(read_columns(runs.folder / "switch_low.txt"), "vm_v", "i_low", gate, mid)

    cascode_mid = axis(MID_LOW_V, MID_HIGH_V, CASCODE_MID_STEP_V)
    drain = axis(DRAIN_LOW_V, DRAIN_HIGH_V, DRAIN_STEP_V)
    run_deck(runs, "switch_cascode", f"""
vd d 0 0
vm xsw.mid 0 0
vg g 0 0
vcas vdd 0 {{vdd}}
xsw d g vdd 0 trice_sw
.control
set num_threads=1
dc vd {DRAIN_LOW_V} {DRAIN_HIGH_V} {DRAIN_STEP_V} vm {MID_LOW_V} {MID_HIGH_V + CASCODE_MID_STEP_V / 2:.6f} {CASCODE_MID_STEP_V}
let i_cascode = -i(vd)
let vd_v = v(d)
set wr_singlescale
set wr_vecnames
wrdata switch_cascode.txt vd_v i_cascode
.endc""")
    cascode = sweep_table(read_columns(runs.folder / "switch_cascode.txt"), "vd_v", "i_cascode",
                          cascode_mid, drain)
    return {"vg": gate.tolist(), "vm": mid.tolist(), "i_low": low.tolist(),
            "vm_cascode": cascode_mid.tolist(), "vd": drain.tolist(), "i_cascode": cascode.tolist()}


# MIDPOINT CAPACITANCE
# The cascode conducts at every midpoint voltage, so a ramp would read its current. The
# capacitance is taken from the admittance at each bias instead, with the drain held at 2 V
# as in the off half of the period.

def midpoint_capacitance(text, levels, frequency=MID_ADMITTANCE_HZ):
    """Capacitance at each level from the printed admittance lines 'mid_y LEVEL = G B'."""
    found = {}
    for match in re.finditer(r"^mid_y (\S+) = (\S+) (\S+)\s*$", text, re.MULTILINE):
        try:
            level = round(float(match.group(1)), 6)
        except ValueError:
            raise BlockError(f"midpoint level '{match.group(1)}' is not a number") from None
        spice_number(match.group(2))
        found[level] = spice_number(match.group(3))
    missing = [value for value in levels if round(float(value), 6) not in found]
    if missing:
        raise BlockError(f"midpoint admittance gave {len(levels) - len(missing)} of {len(levels)} points")
    capacitance = np.array([found[round(float(value), 6)] for value in levels]) / (2 * math.pi * frequency)
    if not np.all(capacitance > 0):
        raise BlockError("midpoint capacitance is not positive")
    return capacitance


def mid_capacitance(runs, vdd):
    mid = axis(MID_LOW_V, MID_HIGH_V, MID_ADMITTANCE_STEP_V)
    body = f"""
vd d 0 2
vm xsw.mid 0 dc 0 ac 1
vg g 0 0
vcas vdd 0 {{vdd}}
xsw d g vdd 0 trice_sw
.control
set num_threads=1
foreach level {" ".join(f"{value:g}" for value in mid)}
  alter vm dc = $level
  ac lin 1 {MID_ADMITTANCE_HZ:g} {MID_ADMITTANCE_HZ:g}
  let g_mid = real(-i(vm))
  let b_mid = imag(-i(vm))
  echo "mid_y $level = $&g_mid $&b_mid"
  destroy
end
.endc"""
    run_deck(runs, "mid", body)
    return mid, midpoint_capacitance((runs.folder / "mid.log").read_text(), mid)


def integrate(volts, capacitance):
    charge = np.concatenate([[0.0], np.cumsum(np.diff(volts) * (capacitance[1:] + capacitance[:-1]) / 2)])
    return charge - np.interp(0.0, volts, charge)


# CHARGE SWEEP OF THE DRAIN AND THE NETWORK'S PASSIVES
# A slow ramp's displacement current gives each capacitance, with the gate held off and the
# midpoint left to follow the drain. The midpoint's own charge is taken out of the drain's.
# Every MIM sits on its own source with the drain's ramp.

def ramp_bounds():
    start = RAMP_START_NS * 1e-9
    return start, start + RAMP_NS * 1e-9


def pair_charge(columns, start, end, grid):
    """Charge into the drain against its voltage over the ramp, zero at 0 V, and the midpoint
    voltage that goes with it."""
    time, volts, mid, current = need(columns, "time", "vd_v", "vm_v", "id")
    inside = window(time, start, end)
    volts, mid, current, time = volts[inside], mid[inside], current[inside], time[inside]
    if np.any(np.diff(volts) <= 0):
        raise BlockError("the drain ramp does not rise strictly")
    if volts[0] > grid[0] + 1e-4 or volts[-1] < grid[-1] - 1e-4:
        raise BlockError(f"the drain ramp spans {volts[0]:.3f} to {volts[-1]:.3f} V, "
                         f"short of {grid[0]:.3f} to {grid[-1]:.3f} V")
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    charge -= np.interp(0.0, volts, charge)
    return np.interp(grid, volts, charge), np.interp(grid, volts, mid)


def ramp_capacitance(time, volts, current, start, end):
    """Charge over voltage change of one ramped capacitor, the ramp's ends left out."""
    inside = window(time, start + RAMP_GUARD_NS * 1e-9, end - RAMP_GUARD_NS * 1e-9)
    time, volts, current = time[inside], volts[inside], current[inside]
    swing = volts[-1] - volts[0]
    if not swing > 0:
        raise BlockError("the ramp does not rise over its window")
    charge = float(np.sum(np.diff(time) * (current[1:] + current[:-1]) / 2))
    return charge / swing


def resistance(volts, current):
    mean = float(np.mean(current))
    if not mean > 0:
        raise BlockError(f"resistor current {mean} A is not positive")
    return volts / mean


def charge_deck(mims, resistors):
    start, end = ramp_bounds()
    ramp = f"pwl(0 {DRAIN_LOW_V} {start:.6e} {DRAIN_LOW_V} {end:.6e} {DRAIN_HIGH_V})"
    lines = [f"vd d 0 {ramp}", "vg g 0 0", "vcas vdd 0 {vdd}", "xsw d g vdd 0 trice_sw"]
    for name, (width, length) in mims.items():
        lines.append(f"v{name} n_{name} 0 {ramp}")
        lines.append(f"x{name} n_{name} 0 sky130_fd_pr__cap_mim_m3_1 w={width} l={length}")
    for name, (model, width, length) in resistors.items():
        lines.append(f"v{name} n_{name} 0 {DAMP_TEST_V}")
        lines.append(f"x{name} n_{name} 0 {model} w={width} l={length}")
    currents = list(mims) + list(resistors)
    names = " ".join(f"i_{name}" for name in currents)
    lets = "\n".join(f"let i_{name} = -i(v{name})" for name in currents)
    saved = " ".join(f"i(v{name})" for name in currents)
    body = "\n".join(lines) + f"""
.control
set num_threads=1
save v(d) v(xsw.mid) i(vd) {saved}
tran 5p {end + READ_MARGIN_NS * 1e-9:.6e} 0 5p
let vd_v = v(d)
let vm_v = v(xsw.mid)
let id = -i(vd)
{lets}
set wr_singlescale
set wr_vecnames
wrdata charge.txt vd_v vm_v id {names}
.endc"""
    return body


def charge_sweep(runs, mims, resistors):
    run_deck(runs, "charge", charge_deck(mims, resistors))
    return charge_figures(read_columns(runs.folder / "charge.txt"), list(mims), list(resistors))


def charge_figures(columns, mims, resistors):
    start, end = ramp_bounds()
    grid = axis(DRAIN_LOW_V, DRAIN_HIGH_V, DRAIN_GRID_STEP_V)
    pair, mid_following = pair_charge(columns, start, end, grid)
    time, volts = need(columns, "time", "vd_v")
    capacitance = {name: ramp_capacitance(time, volts, need(columns, f"i_{name}")[0], start, end) for name in mims}
    resistance_ohm = {name: resistance(DAMP_TEST_V, need(columns, f"i_{name}")[0]) for name in resistors}
    for name, value in capacitance.items():
        if not value > 0:
            raise BlockError(f"{name} reads {value} F")
    return grid, pair, mid_following, capacitance, resistance_ohm


def drain_charge(pair, mid_following, mid_volts, mid_charge):
    """The pair's charge less what the midpoint holds at the voltage that it followed to."""
    mid_volts = np.asarray(mid_volts, dtype=float)
    if np.any(np.diff(mid_volts) <= 0):
        raise BlockError("midpoint charge axis does not rise strictly")
    following = np.asarray(mid_following, dtype=float)
    if following.min() < mid_volts[0] - 1e-6 or following.max() > mid_volts[-1] + 1e-6:
        raise BlockError(f"the midpoint follows the drain from {following.min():.3f} to {following.max():.3f} V, "
                         f"outside its charge curve ({mid_volts[0]:.3f} to {mid_volts[-1]:.3f} V)")
    return np.asarray(pair, dtype=float) - np.interp(following, mid_volts, mid_charge)


# DRIVER INTO THE SWITCH GATE
# The drain sits at vpa. At tt and 1.2 V the in-circuit gate of the pa bench, put in this
# waveform's place, moved the model's output power by 0.1 dB.

def gate_period(time, vg, points=GATE_POINTS):
    """The last period of the gate, on points + 1 equal steps that close the period."""
    if time[-1] - time[0] < PERIOD:
        raise BlockError("the driver run is shorter than one period")
    steps = np.arange(points + 1) * (PERIOD / points)
    return steps, np.interp(time[-1] - PERIOD + steps, time, vg)


def supply_power(time, current, volts, periods):
    """Mean power over the last whole periods of a run."""
    grid = last_periods(time, periods)
    return volts * float(np.mean(np.interp(grid, time, current)))


def driver_figures(columns, vdd):
    time, vg, idd = need(columns, "time", "vg", "idd")
    gate_time, gate = gate_period(time, vg)
    power = supply_power(time, idd, vdd, DRIVER_PERIODS)
    if not power > 0:
        raise BlockError(f"driver power {power} W is not positive")
    return {"t": gate_time.tolist(), "vg": gate.tolist()}, power


def driver_run(runs, vdd, vpa, gate_route):
    body = f"""
.param trf={PERIOD:.6e}
vvdd vdd 0 {{vdd}}
vcas vdd_sw 0 {{vdd}}
vdrain d 0 {vpa}
vrf rf_s 0 pulse(0 {{vdd}} 1n 40p 40p {{trf/2-40p}} {{trf}})
rrf rf_s rf_in 50
ven pa_on 0 {{vdd}}
xdrv rf_in pa_on pre vdd 0 trice_drv
xdrvout pre g vdd 0 trice_drvout
xsw d g vdd_sw 0 trice_sw
cwg g 0 {gate_route}
.control
set num_threads=1
save v(g) i(vvdd)
tran 1p 12n 0 1p
let vg = v(g)
let idd = -i(vvdd)
set wr_singlescale
set wr_vecnames
wrdata driver.txt vg idd
.endc"""
    run_deck(runs, "driver", body)
    return driver_figures(read_columns(runs.folder / "driver.txt"), vdd)


# DETECTOR TRANSFER
# One detector a tone amplitude, with the comparators' flying capacitors as its load, as in
# benches/trice_det.sp, read like the pa bench with the tone's start as the enable. The quiet copy
# gives the quiescent power, and the copy at the middle amplitude the input capacitance.

def detector_levels(columns, copies, start):
    """Mean, least and greatest det - det_ref over the pa bench's reading period of each copy, in V."""
    time = need(columns, "time")[0]
    if time[-1] < start + pa_post.DETECTOR_READ:
        raise BlockError(f"the detector run ends before its reading, {1e9 * pa_post.DETECTOR_READ:g} ns "
                         f"after the tone starts")
    mean, low, high = [], [], []
    for index in copies:
        det, ref = need(columns, f"det{index}", f"ref{index}")
        reading = pa_post.detector_reading({"time": time, "det": det, "det_ref": ref}, start) / 1e3
        mean.append(float(np.mean(reading)))
        low.append(float(np.min(reading)))
        high.append(float(np.max(reading)))
    return mean, low, high


def input_capacitance(time, voltage, current, periods=DETECTOR_INPUT_PERIODS):
    """Capacitance of the fundamental of current over voltage in the last whole periods."""
    grid = last_periods(time, periods)
    phase = np.exp(-2j * np.pi * F0 * grid)
    voltage_phasor = np.sum(np.interp(grid, time, voltage) * phase)
    current_phasor = np.sum(np.interp(grid, time, current) * phase)
    if abs(voltage_phasor) == 0:
        raise BlockError("the detector input has no fundamental")
    return float((current_phasor / voltage_phasor).imag / (2 * np.pi * F0))


def detector_figures(columns, vdd):
    start = DETECTOR_TONE_START_NS * 1e-9
    mean, low, high = detector_levels(columns, range(1, len(DETECTOR_AMPLITUDES_V) + 1), start)
    time, quiet_current = need(columns, "time", "idd0")
    power = supply_power(time, quiet_current, vdd, DRIVER_PERIODS)
    if not power > 0:
        raise BlockError(f"detector power {power} W is not positive")
    capacitance = input_capacitance(time, *need(columns, "vin", "iin"))
    if not 0 < capacitance < 1e-12:
        raise BlockError(f"detector input capacitance {capacitance} F is out of range")
    return {"amplitude_v": DETECTOR_AMPLITUDES_V, "diff_v": mean, "diff_low_v": low, "diff_high_v": high,
            "power_w": power}, capacitance


def detector_deck():
    lines = []
    amplitudes = [0.0] + DETECTOR_AMPLITUDES_V
    middle = len(amplitudes) // 2
    start = DETECTOR_TONE_START_NS * 1e-9
    for index, amplitude in enumerate(amplitudes):
        tap = f"rf{index}" if index != middle else f"rf_sense{index}"
        lines += [
            f"vvdd{index} vdd{index} 0 {{vdd}}",
            f"vrf{index} rf_s{index} 0 sin(0 {2 * amplitude} {F0} {start:.6e})",
            f"rrf{index} rf_s{index} rf{index} 50",
            f"rant{index} rf{index} 0 50",
            f"xdet{index} {tap} det{index} ref{index} vdd{index} 0 trice_det",
            f"xcd{index} 0 det{index} sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6",
            f"xcr{index} 0 ref{index} sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6",
        ]
    lines.append(f"vsense rf{middle} rf_sense{middle} 0")
    toned = range(1, len(amplitudes))
    written = " ".join(f"det{index} ref{index}" for index in toned)
    saved = " ".join(f"v(det{index}) v(ref{index})" for index in toned)
    lets = "\n".join(f"let det{index} = v(det{index})\nlet ref{index} = v(ref{index})" for index in toned)
    body = "\n".join(lines) + f"""
.control
set num_threads=1
save {saved} i(vvdd0) v(rf{middle}) i(vsense)
tran 4p {start + pa_post.DETECTOR_READ + READ_MARGIN_NS * 1e-9:.6e} 0 4p
{lets}
let idd0 = -i(vvdd0)
let vin = v(rf{middle})
let iin = i(vsense)
set wr_singlescale
set wr_vecnames
wrdata detector.txt {written} idd0 vin iin
.endc"""
    return body


def detector_run(runs, vdd):
    run_deck(runs, "detector", detector_deck())
    return detector_figures(read_columns(runs.folder / "detector.txt"), vdd)


# NETWORK AT THE CORNER
# The supply path is the pa bench's package bond wire and trice_net's two vpa banks.

def network_values(net, bench, capacitance, resistance_ohm, detector_capacitance):
    def block(figures, name):
        if name not in figures:
            raise BlockError(f"the block runs give no value for {name}")
        return figures[name]

    return {
        "l_feed": two_terminal_value(net, "lfeed"),
        "r_feed": two_terminal_value(net, "rfeed"),
        "c_shunt": block(capacitance, "csh") + two_terminal_value(net, "cwd"),
        "l_res": two_terminal_value(net, "l0"),
        "r_res": two_terminal_value(net, "r0"),
        "c_res": block(capacitance, "c0"),
        "c_trap": block(capacitance, "ct"),
        "l_trap": two_terminal_value(net, "lt"),
        "r_trap": two_terminal_value(net, "rt"),
        "l_match": two_terminal_value(net, "lm"),
        "r_match": two_terminal_value(net, "rm"),
        "c_out": two_terminal_value(net, "cwout") + detector_capacitance,
        "r_load": two_terminal_value(bench, "rant"),
        "l_supply": two_terminal_value(bench, "lvpa"),
        "r_supply": two_terminal_value(bench, "rvpa"),
        "c_decouple": block(capacitance, "cd1") * count(net, r"xcd\d+"),
        "r_damp": block(resistance_ohm, "rd"),
        "c_damp": block(capacitance, "cq1") * count(net, r"xcq\d+"),
    }


def pa_deck():
    return (ROOT / "benches" / "pa.sp").read_text()


def block_record(folder, header, netlist, corner, vdd, vpa, temp):
    runs = Runs(Path(folder), header, netlist)
    net = subckt_lines(Path(netlist).read_text(), "trice_net")
    core = subckt_lines((ROOT / "spice" / "trice_core.spice").read_text(), "trice_core")
    bench = deck_lines(pa_deck())
    mims = {name: instance_size(net, f"x{name}") for name in ("csh", "c0", "ct", "cd1", "cq1")}
    damp = element(net, "xrd")
    resistors = {"rd": (damp[3],) + instance_size(net, "xrd")}

    switch = switch_sweep(runs, vdd)
    mid, mid_capacitance_f = mid_capacitance(runs, vdd)
    drain, pair, mid_following, capacitance, resistance_ohm = charge_sweep(runs, mims, resistors)
    mid_charge = integrate(mid, mid_capacitance_f)
    gate, driver_power = driver_run(runs, vdd, vpa, two_terminal_value(core, "cwg"))
    detector, detector_capacitance = detector_run(runs, vdd)
    return {
        "corner": corner, "vdd": vdd, "vpa": vpa, "temp": temp, "frequency_hz": F0,
        "network": network_values(net, bench, capacitance, resistance_ohm, detector_capacitance),
        "switch": switch,
        "drain_charge": {"vd": drain.tolist(), "q": drain_charge(pair, mid_following, mid, mid_charge).tolist()},
        "mid_charge": {"vm": mid.tolist(), "q": mid_charge.tolist()},
        "gate": gate,
        "driver": {"power_w": driver_power},
        "detector": detector,
    }


# DETECTOR IN THE PART
# trice_det and both trice_cmp instances of trice_core, driven at the antenna node by the model's
# own output waveform from the pa bench's enable, with its stack, strobe and threshold pins. The
# reading is pa_post's, so the model's detector figures have the pa row's definition.

def drive_terms(values, orders=DRIVE_HARMONICS):
    """Amplitude and sine phase in degrees of each harmonic of one period sampled at equal steps
    (sample n at n/len of the period), shifted in time so that the fundamental starts at phase 0."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 4 * orders or not np.all(np.isfinite(values)):
        raise BlockError("the output waveform has too few points or a value that is not finite")
    steps = np.arange(1, len(values) + 1) / len(values)
    phasors = [2 * np.sum(values * np.exp(-2j * np.pi * order * steps)) / len(values)
               for order in range(1, orders + 1)]
    if abs(phasors[0]) == 0:
        raise BlockError("the output waveform has no fundamental")
    shift = -90.0 - math.degrees(cmath.phase(phasors[0]))
    return [(order, abs(phasor), (90.0 + math.degrees(cmath.phase(phasor)) + order * shift) % 360.0)
            for order, phasor in enumerate(phasors, start=1)]


def drive_lines(terms, node, start):
    """Sine sources in series from ground to node, each starting at start (a SPICE expression)."""
    lines = []
    below = "0"
    for index, (order, amplitude, phase) in enumerate(terms):
        above = node if index == len(terms) - 1 else f"{node}_h{order}"
        lines.append(f"vdrive{order} {above} {below} sin(0 {amplitude:.6e} {order * F0:.6e} {{{start}}} 0 {phase:.4f})")
        below = above
    return lines


def comparator_lines(deck_text, core):
    """The comparator control of the pa bench and trice_core's detector and comparators."""
    bench = deck_lines(deck_text)
    instances = [line for line in core if line.split()[-1].lower() in ("trice_det", "trice_cmp")]
    if not any(line.split()[-1].lower() == "trice_det" for line in instances):
        raise BlockError("trice_core has no trice_det")
    pins = set()
    for line in instances:
        pins |= set(element_nets(line))
    outside = [line for line in bench if line.split()[-1].lower() != "trice_core"]
    control = driving_lines(outside, ["stack", "strobe", "thr_lo", "thr_hi"], ["0", "vdd"])
    driven = set()
    for line in control:
        driven |= set(element_nets(line))
    for pin in ("stack", "strobe", "thr_lo", "thr_hi"):
        if pin not in pins or pin not in driven:
            raise BlockError(f"the pa bench's comparator pin {pin} is not driven")
    renamed = [re.sub(r"\bvss\b", "0", line) for line in instances]
    return control, renamed


def tran_steps(deck_text):
    """Step and largest step of the deck's transient."""
    match = re.search(r"^\s*tran\s+(\S+)\s+\S+(?:\s+\S+\s+(\S+))?", deck_text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise BlockError("the pa bench has no tran line")
    step = match.group(1)
    return step, match.group(2) or step


def detector_in_part(runs, out_values, deck_text, core):
    control, instances = comparator_lines(deck_text, core)
    start = "t_en+en_delay"
    step, largest = tran_steps(deck_text)
    lines = param_lines(deck_text) + ["vvdd vdd 0 {vdd}", f"venable enable 0 {{{start}}}"] + control
    lines += drive_lines(drive_terms(out_values), "rf_out", start) + instances
    body = "\n".join(lines) + f"""
.csparam stop_time={{{start}+{pa_post.DETECTOR_READ + READ_MARGIN_NS * 1e-9:.6e}}}
.control
set num_threads=1
save v(det) v(det_ref) v(enable)
tran {step} $&stop_time 0 {largest}
let det = v(det)
let det_ref = v(det_ref)
let enable = v(enable)
set wr_singlescale
set wr_vecnames
wrdata detector_in_part.txt det det_ref enable
.endc"""
    run_deck(runs, "detector_in_part", kit_cells(body) + body)
    return read_columns(runs.folder / "detector_in_part.txt")


def part_reading(columns, pout_dbm, curve):
    """det_diff_mv and det_error_db of a detector run as pa_post reads the pa bench. A reading off
    the curve gives det_note in place of det_error_db."""
    time, det, ref, enable = need(columns, "time", "det", "det_ref", "enable")
    start = float(enable[0])
    if not np.allclose(enable, start, rtol=0, atol=1e-15):
        raise BlockError("the enable time column is not constant")
    if time[-1] < start + pa_post.DETECTOR_READ:
        raise BlockError("the detector run ends before its reading")
    record = {"time": time, "det": det, "det_ref": ref}
    figures = {"det_diff_mv": float(np.mean(pa_post.detector_reading(record, start)))}
    try:
        figures["det_error_db"] = pa_post.detector_error(record, start, pout_dbm, curve)
    except CurveError as error:
        figures["det_note"] = str(error)
    return figures


# TRANSISTOR BENCH AT THE SAME CORNER

def pa_run(folder, header, netlist, curve):
    lines = pa_deck().splitlines()
    body = "\n".join(line.replace("$ROOT", str(ROOT)) for line in lines[1:] if line.strip().lower() != ".end")
    run_deck(Runs(Path(folder), header, netlist), "pa", kit_cells(body) + body)
    record = pa_post.read_record(Path(folder) / "pa.txt")
    return pa_post.measure(record, curve)


def write_records(record, path):
    names = ["pout_dbm", "eff_overall_pct", "eff_drain_pct", "hd2_dbc"]
    lines = [",".join(["corner", "temp", "vdd", "vpa"] + names)]
    for vpa in RECORD_VPA_V:
        point = trice_model.simulate(trice_model.record_from_dict(dict(record, vpa=vpa)))
        figures = point.figures()
        lines.append(",".join([record["corner"], f"{record['temp']:g}", f"{record['vdd']:g}", f"{vpa:g}"]
                              + [f"{figures[name]:.4f}" for name in names]))
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model of the output stage against the pa bench.")
    parser.add_argument("--records", action="store_true",
                        help="sweep vpa through the model and write model_records.csv, without the pa bench")
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        vpa = float(os.environ["SIGNOFF_VPA"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"model_bench: environment of the run incomplete ({error})", file=sys.stderr)
        return 2

    try:
        curve = DetectorCurve.load()
        record = block_record(folder / "blocks", header, netlist, corner, vdd, vpa, temp)
        record_path = folder / "model_blocks.json"
        record_path.write_text(json.dumps(record, indent=1))
        result = trice_model.simulate(trice_model.load_record(record_path), curve)
    except (BlockError, CurveError, trice_model.ModelError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    model = result.figures()
    if args.records:
        (folder / "model_figures.txt").write_text("".join(f"{name} = {value:.6g}\n" for name, value in model.items()))
        for name in PRINTED:
            print(f"{name} = {model[name]:.4g}")
        try:
            write_records(record, folder / "model_records.csv")
        except trice_model.ModelError as error:
            print(f"model_bench: records: {error}", file=sys.stderr)
            return 1
        return 0

    # The detector figures of the table give way to those of the detector in the part.
    try:
        columns = detector_in_part(Runs(folder / "blocks", header, netlist), result.waveforms[trice_model.V_OUT],
                                   pa_deck(), subckt_lines((ROOT / "spice" / "trice_core.spice").read_text(),
                                                           "trice_core"))
        part = part_reading(columns, model["pout_dbm"], curve)
    except BlockError as error:
        print(f"model_bench: detector in the part: {error}", file=sys.stderr)
        return 1
    model = {name: value for name, value in model.items() if not name.startswith("det_")}
    model.update((name, value) for name, value in part.items() if name != "det_note")
    (folder / "model_figures.txt").write_text("".join(f"{name} = {value:.6g}\n" for name, value in model.items()))
    for name in PRINTED:
        print(f"{name} = {model[name]:.4g}")
    if "det_note" in part:
        print(f"model_bench: {part['det_note']}; det_error_db is not given", file=sys.stderr)

    try:
        transistors = pa_run(folder / "pa", header, netlist, curve)
    except (BlockError, pa_post.MeasureError) as error:
        print(f"model_bench: pa bench: {error}", file=sys.stderr)
        return 1
    print(f"pa_pout_dbm = {transistors['pout_dbm']:.3f}")
    print(f"pa_eff_overall_pct = {transistors['eff_overall_pct']:.3f}")
    print(f"pout_error_db = {abs(model['pout_dbm'] - transistors['pout_dbm']):.3f}")
    for name in ("det_diff_mv", "det_error_db"):
        if name in model:
            print(f"{name} = {model[name]:.3f}")
        if name in transistors:
            print(f"pa_{name} = {transistors[name]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
