#!/usr/bin/env python3
import argparse
import json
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

F0 = 2.45e9
PERIOD = 1 / F0
GATE_POINTS = 200
NGSPICE_TIMEOUT_S = 900

# SWEEP RANGES
DRAIN_LOW_V = -0.3
DRAIN_HIGH_V = 7.0  # 3.65 times the highest vpa of the records
DRAIN_STEP_V = 0.02
GATE_STEPS = 36
MID_LOW_V = -0.3
MID_HIGH_V = 2.0
MID_STEP_V = 0.02
CASCODE_MID_STEP_V = 0.05
RAMP_NS = 5.0
DETECTOR_AMPLITUDES_V = [0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0]
RECORD_VPA_V = [0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.5, 1.65, 1.8]
DETECTOR_READ_NS = (54.592, 55.0)  # the last period before 50 ns after the tone starts, as in pa_post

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


def subckt_lines(text, name):
    lines = []
    inside = False
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == name:
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            return lines
        if inside:
            if line.lstrip().startswith("+") and lines:
                lines[-1] += " " + line.lstrip()[1:]
            else:
                lines.append(line.strip())
    raise BlockError(f"subcircuit {name} not found in the netlist")


def element(lines, name):
    for line in lines:
        words = line.split()
        if words[0].lower() == name:
            return words
    raise BlockError(f"element {name} not found")


def two_terminal_value(lines, name):
    return spice_number(element(lines, name)[3])


def instance_size(lines, name):
    words = element(lines, name)
    params = dict(word.lower().split("=", 1) for word in words if "=" in word)
    try:
        return spice_number(params["w"]), spice_number(params["l"])
    except KeyError:
        raise BlockError(f"{name} has no w and l") from None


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
    if data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise BlockError(f"{path}: garbled columns")
    return {column: data[:, index] for index, column in enumerate(names)}


# SWITCH DC SWEEPS
# The pair is swept as its two devices, with sources on the midpoint. The cascode gate sits on a
# stiff vdd, as its MIM bypass holds it at RF. The nfet_01v8 is swept with the drain tied to the
# midpoint, so that the cascode carries nothing, and the cascode with the nfet_01v8 off.

def axis(low, high, step):
    return np.round(np.arange(low, high + step / 2, step), 6)


def grid_sweep(runs, name, body, rows, columns, column_source, current):
    run_deck(runs, name, body)
    data = read_columns(runs.folder / f"{name}.txt")
    if len(data[current]) != len(rows) * len(columns):
        raise BlockError(f"{name} sweep has {len(data[current])} points, expected {len(rows) * len(columns)}")
    swept = data[column_source].reshape(len(rows), len(columns))
    if not np.allclose(swept[0], columns, atol=1e-6):
        raise BlockError(f"{name} sweep's inner axis is not the one asked for")
    return data[current].reshape(len(rows), len(columns))


def switch_sweep(runs, vdd):
    gate = np.arange(GATE_STEPS + 1) * (vdd / GATE_STEPS)
    mid = axis(MID_LOW_V, MID_HIGH_V, MID_STEP_V)
    low = grid_sweep(runs, "switch_low", f"""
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
.endc""", gate, mid, "vm_v", "i_low")

    cascode_mid = axis(MID_LOW_V, MID_HIGH_V, CASCODE_MID_STEP_V)
    drain = axis(DRAIN_LOW_V, DRAIN_HIGH_V, DRAIN_STEP_V)
    cascode = grid_sweep(runs, "switch_cascode", f"""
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
.endc""", cascode_mid, drain, "vd_v", "i_cascode")
    return {"vg": gate.tolist(), "vm": mid.tolist(), "i_low": low.tolist(),
            "vm_cascode": cascode_mid.tolist(), "vd": drain.tolist(), "i_cascode": cascode.tolist()}


# MIDPOINT CAPACITANCE
# The cascode conducts at every midpoint voltage, so a ramp would read its current. The
# capacitance is taken from the admittance at each bias instead, with the drain held at 2 V
# as in the off half of the period.

def mid_capacitance(runs, vdd):
    mid = axis(MID_LOW_V, MID_HIGH_V, 0.1)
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
  ac lin 1 100meg 100meg
  let c_mid = imag(-i(vm))/(2*pi*100e6)
  echo "c_mid $level = $&c_mid"
  destroy
end
.endc"""
    run_deck(runs, "mid", body)
    text = (runs.folder / "mid.log").read_text()
    found = {round(float(match.group(1)), 6): spice_number(match.group(2))
             for match in re.finditer(r"^c_mid (\S+) = (\S+)", text, re.MULTILINE)}
    if len(found) != len(mid):
        raise BlockError(f"midpoint admittance gave {len(found)} of {len(mid)} points")
    capacitance = np.array([found[round(value, 6)] for value in mid])
    if not np.all(capacitance > 0):
        raise BlockError("midpoint capacitance is not positive")
    return mid, capacitance


def integrate(volts, capacitance):
    charge = np.concatenate([[0.0], np.cumsum(np.diff(volts) * (capacitance[1:] + capacitance[:-1]) / 2)])
    return charge - np.interp(0.0, volts, charge)


# CHARGE SWEEP OF THE DRAIN AND THE NETWORK'S PASSIVES
# A slow ramp's displacement current gives each capacitance, with the gate held off and the
# midpoint left to follow the drain. The midpoint's own charge is taken out of the drain's.

def charge_sweep(runs, vdd, mims, resistors):
    ramp = f"pwl(0 {DRAIN_LOW_V} 0.2n {DRAIN_LOW_V} {0.2 + RAMP_NS}n {DRAIN_HIGH_V})"
    lines = [f"vd d 0 {ramp}", "vg g 0 0", "vcas vdd 0 {vdd}", "xsw d g vdd 0 trice_sw"]
    for name, (width, length) in mims.items():
        lines.append(f"v{name} n_{name} 0 {ramp}")
        lines.append(f"x{name} n_{name} 0 sky130_fd_pr__cap_mim_m3_1 w={width} l={length}")
    for name, (model, width, length) in resistors.items():
        lines.append(f"v{name} n_{name} 0 1")
        lines.append(f"x{name} n_{name} 0 {model} w={width} l={length}")
    currents = list(mims) + list(resistors)
    names = " ".join(f"i_{name}" for name in currents)
    lets = "\n".join(f"let i_{name} = -i(v{name})" for name in currents)
    body = "\n".join(lines) + f"""
.control
set num_threads=1
tran 5p {0.4 + RAMP_NS}n 0 5p
let vd_v = v(d)
let vm_v = v(xsw.mid)
let id = -i(vd)
{lets}
set wr_singlescale
set wr_vecnames
wrdata charge.txt vd_v vm_v id {names}
.endc"""
    run_deck(runs, "charge", body)
    columns = read_columns(runs.folder / "charge.txt")
    time = columns["time"]
    ramp_window = (time > 0.25e-9) & (time < (0.15 + RAMP_NS) * 1e-9)
    slope = (DRAIN_HIGH_V - DRAIN_LOW_V) / (RAMP_NS * 1e-9)

    # pair charge against drain voltage
    window = (time >= 0.2e-9) & (time <= (0.2 + RAMP_NS) * 1e-9)
    volts = columns["vd_v"][window]
    current = columns["id"][window]
    pair = np.concatenate([[0.0], np.cumsum(np.diff(time[window]) * (current[1:] + current[:-1]) / 2)])
    pair -= np.interp(0.0, volts, pair)
    grid = axis(DRAIN_LOW_V, DRAIN_HIGH_V, 0.05)
    pair_charge = np.interp(grid, volts, pair)
    mid_following = np.interp(grid, volts, columns["vm_v"][window])

    capacitance = {name: float(np.mean(columns[f"i_{name}"][ramp_window]) / slope) for name in mims}
    resistance = {name: 1 / float(np.mean(columns[f"i_{name}"][ramp_window])) for name in resistors}
    for name, value in {**capacitance, **resistance}.items():
        if not value > 0:
            raise BlockError(f"{name} reads {value}")
    return grid, pair_charge, mid_following, capacitance, resistance


# DRIVER INTO THE SWITCH GATE
# The drain sits at vpa. At tt and 1.2 V the in-circuit gate of the pa bench, put in this
# waveform's place, moved the model's output power by 0.1 dB.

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
tran 1p 12n 0 1p
let vg = v(g)
let pdd = -{vdd}*i(vvdd)
set wr_singlescale
set wr_vecnames
wrdata driver.txt vg pdd
.endc"""
    run_deck(runs, "driver", body)
    columns = read_columns(runs.folder / "driver.txt")
    time = columns["time"]
    end = time[-1]
    start = end - 10 * PERIOD
    grid = start + np.arange(10 * 400) * (PERIOD / 400)
    power = float(np.mean(np.interp(grid, time, columns["pdd"])))
    gate_time = np.arange(GATE_POINTS + 1) * (PERIOD / GATE_POINTS)
    gate = np.interp(end - PERIOD + gate_time, time, columns["vg"])
    if not power > 0:
        raise BlockError(f"driver power {power} W is not positive")
    return {"t": gate_time.tolist(), "vg": gate.tolist()}, power


# DETECTOR TRANSFER
# One detector a tone amplitude, with the comparators' flying capacitors as its load, as in
# benches/trice_det.sp; the quiet copy gives the quiescent power.

def detector_run(runs, vdd):
    lines = []
    amplitudes = [0.0] + DETECTOR_AMPLITUDES_V
    for index, amplitude in enumerate(amplitudes):
        lines += [
            f"vvdd{index} vdd{index} 0 {{vdd}}",
            f"vrf{index} rf_s{index} 0 sin(0 {2 * amplitude} {F0} 5n)",
            f"rrf{index} rf_s{index} rf{index} 50",
            f"rant{index} rf{index} 0 50",
            f"xdet{index} rf{index} det{index} ref{index} vdd{index} 0 trice_det",
            f"xcd{index} 0 det{index} sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6",
            f"xcr{index} 0 ref{index} sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6",
        ]
    measures = "\n".join(
        f"let diff{index} = v(det{index}) - v(ref{index})\n"
        f"meas tran level{index} avg diff{index} from={DETECTOR_READ_NS[0]}n to={DETECTOR_READ_NS[1]}n\n"
        f"echo \"level {index} = $&level{index}\""
        for index in range(len(amplitudes)))
    middle = len(amplitudes) // 2
    body = "\n".join(lines) + f"""
.control
set num_threads=1
tran 4p 55.5n 0 4p
{measures}
let quiet = -{vdd}*i(vvdd0)
meas tran quiet_power avg quiet from=50n to=55n
echo "quiet_power = $&quiet_power"
let vin = v(rf{middle})
let iin = (v(rf_s{middle}) - v(rf{middle}))/50 - v(rf{middle})/50
set wr_singlescale
set wr_vecnames
wrdata detector_input.txt vin iin
.endc"""
    run_deck(runs, "detector", body)
    text = (runs.folder / "detector.log").read_text()
    levels = {}
    for match in re.finditer(r"^level (\d+) = (\S+)", text, re.MULTILINE):
        levels[int(match.group(1))] = spice_number(match.group(2))
    quiet = re.search(r"^quiet_power = (\S+)", text, re.MULTILINE)
    if len(levels) != len(amplitudes) or not quiet:
        raise BlockError("detector run printed too few levels")
    difference = [levels[index] for index in range(1, len(amplitudes))]

    # input capacitance from the fundamental of the detector's current over the last four periods
    columns = read_columns(runs.folder / "detector_input.txt")
    time = columns["time"]
    periods = 4
    grid = time[-1] - periods * PERIOD + np.arange(periods * 400) * (PERIOD / 400)
    phase = np.exp(-2j * np.pi * F0 * grid)
    voltage = np.sum(np.interp(grid, time, columns["vin"]) * phase)
    current = np.sum(np.interp(grid, time, columns["iin"]) * phase)
    capacitance = float((current / voltage).imag / (2 * np.pi * F0))
    if not 0 < capacitance < 1e-12:
        raise BlockError(f"detector input capacitance {capacitance} F is out of range")
    return {"amplitude_v": DETECTOR_AMPLITUDES_V, "diff_v": difference,
            "power_w": spice_number(quiet.group(1))}, capacitance


# NETWORK AT THE CORNER
# The supply path is the pa bench's package bond wire and trice_net's two vpa banks.

def count(lines, pattern):
    return sum(1 for line in lines if re.fullmatch(pattern, line.split()[0].lower()))


def network_values(net, bench, capacitance, resistance, detector_capacitance):
    return {
        "l_feed": two_terminal_value(net, "lfeed"),
        "r_feed": two_terminal_value(net, "rfeed"),
        "c_shunt": capacitance["csh"] + two_terminal_value(net, "cwd"),
        "l_res": two_terminal_value(net, "l0"),
        "r_res": two_terminal_value(net, "r0"),
        "c_res": capacitance["c0"],
        "c_trap": capacitance["ct"],
        "l_trap": two_terminal_value(net, "lt"),
        "r_trap": two_terminal_value(net, "rt"),
        "l_match": two_terminal_value(net, "lm"),
        "r_match": two_terminal_value(net, "rm"),
        "c_out": two_terminal_value(net, "cwout") + detector_capacitance,
        "r_load": two_terminal_value(bench, "rant"),
        "l_supply": two_terminal_value(bench, "lvpa"),
        "r_supply": two_terminal_value(bench, "rvpa"),
        "c_decouple": capacitance["cd1"] * count(net, r"xcd\d+"),
        "r_damp": resistance["rd"],
        "c_damp": capacitance["cq1"] * count(net, r"xcq\d+"),
    }


def bench_lines(path):
    lines = []
    for raw in Path(path).read_text().splitlines()[1:]:
        line = raw.split("$")[0].strip()
        if line and not line.startswith(("*", ".")) and not line.startswith("+"):
            lines.append(line)
    return lines


def block_record(folder, header, netlist, corner, vdd, vpa, temp):
    runs = Runs(Path(folder), header, netlist)
    net = subckt_lines(Path(netlist).read_text(), "trice_net")
    core = subckt_lines((ROOT / "spice" / "trice_core.spice").read_text(), "trice_core")
    bench = bench_lines(ROOT / "benches" / "pa.sp")
    mims = {name: instance_size(net, f"x{name}") for name in ("csh", "c0", "ct", "cd1", "cq1")}
    damp = element(net, "xrd")
    resistors = {"rd": (damp[3],) + instance_size(net, "xrd")}

    switch = switch_sweep(runs, vdd)
    mid, mid_capacitance_f = mid_capacitance(runs, vdd)
    drain, pair_charge, mid_following, capacitance, resistance = charge_sweep(runs, vdd, mims, resistors)
    mid_charge = integrate(mid, mid_capacitance_f)
    drain_charge = pair_charge - np.interp(mid_following, mid, mid_charge)
    gate, driver_power = driver_run(runs, vdd, vpa, two_terminal_value(core, "cwg"))
    detector, detector_capacitance = detector_run(runs, vdd)
    return {
        "corner": corner, "vdd": vdd, "vpa": vpa, "temp": temp, "frequency_hz": F0,
        "network": network_values(net, bench, capacitance, resistance, detector_capacitance),
        "switch": switch,
        "drain_charge": {"vd": drain.tolist(), "q": drain_charge.tolist()},
        "mid_charge": {"vm": mid.tolist(), "q": mid_charge.tolist()},
        "gate": gate,
        "driver": {"power_w": driver_power},
        "detector": detector,
    }


# TRANSISTOR BENCH AT THE SAME CORNER

def pa_run(folder, header, netlist):
    lines = (ROOT / "benches" / "pa.sp").read_text().splitlines()
    body = [line.replace("$ROOT", str(ROOT)) for line in lines[1:] if line.strip().lower() != ".end"]
    run_deck(Runs(Path(folder), header, netlist), "pa", "\n".join(body))
    record = pa_post.read_record(Path(folder) / "pa.txt")
    return pa_post.measure(record)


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
        record = block_record(folder / "blocks", header, netlist, corner, vdd, vpa, temp)
        record_path = folder / "model_blocks.json"
        record_path.write_text(json.dumps(record, indent=1))
        result = trice_model.simulate(trice_model.load_record(record_path))
    except (BlockError, trice_model.ModelError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    model = result.figures()
    (folder / "model_figures.txt").write_text("".join(f"{name} = {value:.6g}\n" for name, value in model.items()))
    for name in PRINTED:
        print(f"{name} = {model[name]:.4g}")
    if args.records:
        try:
            write_records(record, folder / "model_records.csv")
        except trice_model.ModelError as error:
            print(f"model_bench: records: {error}", file=sys.stderr)
            return 1
        return 0

    try:
        transistors = pa_run(folder / "pa", header, netlist)
    except (BlockError, pa_post.MeasureError) as error:
        print(f"model_bench: pa bench: {error}", file=sys.stderr)
        return 1
    print(f"pa_pout_dbm = {transistors['pout_dbm']:.3f}")
    print(f"pa_eff_overall_pct = {transistors['eff_overall_pct']:.3f}")
    print(f"pout_error_db = {abs(model['pout_dbm'] - transistors['pout_dbm']):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
