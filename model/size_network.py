#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
RUN_DIR = ROOT / "build" / "size_network"
SWITCH_NETLIST = ROOT / "build" / "extracted" / "trice_sw.spice"  # signoff extract signoff/trice_sw.toml trice_sw

# OPERATING POINT
F0 = 2.45e9
OMEGA = 2 * math.pi * F0
COIL_Q = 10.0
R_ANTENNA = 50.0
VDD = 1.8
VPA_LOW = 0.9
VPA_HIGH = 1.2
P_DRAIN = 11.0e-3  # fundamental at the drain, vpa 0.9 V; sets R near the lowest that the L-match and HD2 allow

# PARALLEL-CIRCUIT CLASS-E, FINITE DC FEED
K_LOAD = 1.365
K_SHUNT = 0.685
K_FEED = 0.732
K_PEAK_VOLTAGE = 3.65
K_PEAK_CURRENT = 3.6
K_CONDUCTION = 3.14
DRAIN_V2_OVER_V1 = 0.53  # ideal drain waveform

# TARGETS AND ESTIMATES
HD2_ROW_DBC = -25.0
HD2_MARGIN_DB = 5.0
QL_MIN = 1.0  # below this the resonator current is no longer sinusoidal
QL_STEP = 0.1
TRAP_DETUNE = np.arange(0.95, 1.15 + 1e-9, 0.005)  # L_t C_t (2 omega)^2 tried when centring the trap
CHARGE_ALLOWANCE = 1.0
DRIVER_OVERHEAD = 1.5  # a taper of 3 adds a third, a ninth and so on
MIDPOINT_RATIO = 0.5  # nfet_01v8 on-resistance over the cascode's
P_TEST_MODE = 0.2e-3
C_WIRE_OUT = 30e-15  # antenna route, the same estimate as in trice_net
C_WIRE_DRAIN = 20e-15  # drain route from trice_sw to the coils, the same estimate as in trice_net
L_PACKAGE = 1.0e-9  # vpa bond wire that the damping resistor works against
BYPASS_RATIO = 10.0
DECOUPLING_RATIO = 10.0
DAMPED_RATIO = 2.0  # damped bank over the direct bank
DAMPING_FRACTION = 1 / 3  # damping resistor over the bond wire's impedance against all the decoupling

# KIT DEVICES
MIM_MAX_SIDE = 30.0  # um; larger capacitors are repeated instances
POLY_SHEET = 48.2  # ohm/sq, res_generic_po
POLY_LENGTH = 1.0  # um, damping resistor
NFET_FINGER = 2.0  # um, nfet_01v8
CASCODE_FINGER = 5.0  # um, nfet_g5v0d10v5


class SizingError(Exception):
    pass


# MIM CORNERS
def mim_corner(name):
    """Area capacitance (F/um^2) and edge growth (um) of cap_mim_m3_1 from the kit."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SizingError("PDK_ROOT is not set")
    path = Path(pdk) / "sky130A" / "libs.tech" / "combined" / "continuous" / f"parameters_cap_{name}.spice"
    if not path.is_file():
        raise SizingError(f"missing kit file {path}")
    values = {}
    for key in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        match = re.search(rf"\.param\s+{key}\s*=\s*\{{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}}", path.read_text())
        if not match:
            raise SizingError(f"{key} not found in {path}")
        values[key] = float(match.group(1)) + float(match.group(2))
    return values["sw_cap_mim_ca"], values["sw_cap_mim_dw"] * 1e6


def mim_capacitance(side, corner):
    area_cap, growth = corner
    return area_cap * (side + growth) ** 2


def mim_side(capacitance, corner):
    """Square side (um, 0.01 um grid) of one MIM instance of the given capacitance."""
    area_cap, growth = corner
    side = round(math.sqrt(capacitance / area_cap) - growth, 2)
    if side < 2.0:
        raise SizingError(f"MIM of {capacitance * 1e15:.1f} fF is below the 2 um minimum side")
    return side


def mim_array(capacitance, corner):
    """Instance count and side for a capacitor larger than one instance."""
    count = 1
    while mim_capacitance(MIM_MAX_SIDE, corner) * count < capacitance:
        count += 1
    return count, mim_side(capacitance / count, corner)


# CLASS-E LOAD
def coil_resistance(inductance):
    return OMEGA * inductance / COIL_Q


def class_e(p_drain, vpa):
    """Load, shunt capacitance and feed coil with the feed coil's DC drop counted."""
    veff = vpa
    for _ in range(50):
        r_load = K_LOAD * veff**2 / p_drain
        l_feed = K_FEED * r_load / OMEGA
        idc = p_drain / veff
        veff = vpa - idc * coil_resistance(l_feed)
    return {
        "veff": veff,
        "idc": idc,
        "r_load": r_load,
        "c_shunt": K_SHUNT / (OMEGA * r_load),
        "l_feed": l_feed,
        "r_feed": coil_resistance(l_feed),
    }


def resonator(r_load, ql):
    l0 = ql * r_load / OMEGA
    return {"l0": l0, "r0": coil_resistance(l0), "c0": 1 / (OMEGA**2 * l0)}


# L-MATCH WITH THE 2F0 TRAP
def trap_arm(l_trap, c_trap, omega):
    return coil_resistance(l_trap) + 1j * omega * l_trap + 1 / (1j * omega * c_trap)


def antenna_load(omega, c_out):
    return 1 / (1 / R_ANTENNA + 1j * omega * c_out)


def match_input(l_match, l_trap, c_trap, omega, c_out):
    series = antenna_load(omega, c_out) + coil_resistance(l_match) + 1j * omega * l_match
    return 1 / (1 / series + 1 / trap_arm(l_trap, c_trap, omega))


def solve_match(r_prime, c_out=C_WIRE_OUT, detune=1.0):
    """Series coil and trap coil for an input of exactly r_prime at f0, losses included.

    detune is L_t C_t (2 omega)^2, so 1.0 puts the trap's notch exactly on 2f0.
    """
    if r_prime <= R_ANTENNA:
        raise SizingError(f"resistance after the resonator ({r_prime:.1f} ohm) is not above {R_ANTENNA:.0f} ohm")
    q = math.sqrt(r_prime / R_ANTENNA - 1)
    x = np.array([q * R_ANTENNA / OMEGA, r_prime / (3 * OMEGA * q)])

    def error(values):
        l_match, l_trap = values
        z = match_input(l_match, l_trap, detune / (4 * OMEGA**2 * l_trap), OMEGA, c_out) - r_prime
        return np.array([z.real, z.imag])

    for _ in range(50):
        f = error(x)
        if np.max(np.abs(f)) < 1e-9 * r_prime:
            break
        jacobian = np.empty((2, 2))
        for k in range(2):
            step = np.zeros(2)
            step[k] = 1e-6 * x[k]
            jacobian[:, k] = (error(x + step) - f) / step[k]
        x = x - np.linalg.solve(jacobian, f)
    else:
        raise SizingError("L-match did not converge")
    l_match, l_trap = x
    return {"q_match": q, "l_match": l_match, "r_match": coil_resistance(l_match), "detune": detune,
            "l_trap": l_trap, "r_trap": coil_resistance(l_trap), "c_trap": detune / (4 * OMEGA**2 * l_trap)}


def match_efficiency(net, c_out=C_WIRE_OUT):
    """Power in the antenna over power into the match at f0."""
    z_in = match_input(net["l_match"], net["l_trap"], net["c_trap"], OMEGA, c_out)
    z_load = antenna_load(OMEGA, c_out)
    series = z_load + net["r_match"] + 1j * OMEGA * net["l_match"]
    v_out = abs(z_load / series)
    return (v_out**2 / R_ANTENNA) / (1 / z_in).real


# SECOND HARMONIC
def transfer(net, omega, c0, c_trap, c_out=C_WIRE_OUT):
    """v(out) over v(d) through the resonator and the match."""
    z_load = antenna_load(omega, c_out)
    series = z_load + net["r_match"] + 1j * omega * net["l_match"]
    z_node = 1 / (1 / series + 1 / trap_arm(net["l_trap"], c_trap, omega))
    z_resonator = net["r0"] + 1j * omega * net["l0"] + 1 / (1j * omega * c0)
    return (z_node / (z_node + z_resonator)) * (z_load / series)


def hd2_dbc(net, corner):
    c0 = mim_capacitance(net["c0_side"], corner)
    c_trap = mim_capacitance(net["c_trap_side"], corner)
    ratio = abs(transfer(net, 2 * OMEGA, c0, c_trap)) / abs(transfer(net, OMEGA, c0, c_trap))
    return 20 * math.log10(DRAIN_V2_OVER_V1 * ratio)


# LOSSES
def efficiency_chain(vpa, veff, r_load, r0, match_eff, r_on):
    """Fraction kept by each loss in the chain from the supply to the antenna."""
    chain = {
        "feed_dc": veff / vpa,
        "feed_rf": 1 / (1 + r_load / (COIL_Q * K_FEED * r_load)),
        "switch": 1 / (1 + K_CONDUCTION * r_on / r_load),
        "resonator": (r_load - r0) / r_load,
        "match": match_eff,
    }
    chain["network"] = chain["feed_dc"] * chain["feed_rf"] * chain["resonator"] * chain["match"]
    chain["total"] = chain["network"] * chain["switch"]
    return chain


# NETWORK
def trap_network(load, ql, corners, detune):
    net = dict(load, ql=round(float(ql), 2))
    net.update(resonator(net["r_load"], net["ql"]))
    net["r_prime"] = net["r_load"] - net["r0"]
    net.update(solve_match(net["r_prime"], detune=detune))
    net["c0_side"] = mim_side(net["c0"], corners["nom"])
    net["c_trap_side"] = mim_side(net["c_trap"], corners["nom"])
    net["hd2"] = {name: hd2_dbc(net, corner) for name, corner in corners.items()}
    return net


def centre_trap(load, ql, corners):
    """Trap whose worst HD2 over the MIM corners is least.

    The MIM corners move C_t while the coil stays, so a notch placed exactly on 2f0 at nominal is far
    off it at the low corner. Setting it between the corners gives up some rejection at nominal for
    more at the worst corner.
    """
    nets = [trap_network(load, ql, corners, detune) for detune in TRAP_DETUNE]
    return min(nets, key=lambda net: max(net["hd2"].values()))


def size_network(p_drain, vpa, corners, ql=None, detune=None):
    """Network values; with ql None, the lowest QL whose HD2 holds the margin at every MIM corner.

    With detune None the trap is centred over the MIM corners.
    """
    load = dict(class_e(p_drain, vpa), p_drain=p_drain)
    candidates = [ql] if ql is not None else np.arange(QL_MIN, 6.0 + 1e-9, QL_STEP)
    for value in candidates:
        if detune is None:
            net = centre_trap(load, value, corners)
        else:
            net = trap_network(load, value, corners, detune)
        if ql is not None or max(net["hd2"].values()) <= HD2_ROW_DBC - HD2_MARGIN_DB:
            return net
    raise SizingError(f"no QL up to 6 brings HD2 {HD2_MARGIN_DB:.0f} dB inside {HD2_ROW_DBC:.0f} dBc")


def supply_parts(net, corner):
    """vpa decoupling against the feed coil, and a damped bank against the package bond wire.

    The direct bank must stay undamped, because the feed coil's RF current returns through it.
    """
    c_decoupling = DECOUPLING_RATIO / (OMEGA**2 * net["l_feed"])
    count, side = mim_array(c_decoupling, corner)
    damped_count = int(round(DAMPED_RATIO * count))
    c_total = (count + damped_count) * mim_capacitance(side, corner)
    r_damping = DAMPING_FRACTION * math.sqrt(L_PACKAGE / c_total)
    return {"c_decoupling": c_decoupling, "decoupling_count": count, "decoupling_side": side,
            "damped_count": damped_count, "r_damping": r_damping,
            "damping_width": round(POLY_SHEET * POLY_LENGTH / r_damping, 1)}


# NGSPICE
# The benches run in ngspice's HSPICE compatibility mode, which moves the switch's charge, so
# every run here uses the same start-up lines.
SPICE_INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]


def models_line(process):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SizingError("PDK_ROOT is not set")
    return f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice {process}"


def run_ngspice(name, deck, wanted):
    RUN_DIR.mkdir(parents=True, exist_ok=True)
    path = RUN_DIR / f"{name}.sp"
    path.write_text(deck)
    (RUN_DIR / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(RUN_DIR))
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=RUN_DIR, env=environment, capture_output=True,
                                text=True, timeout=900)
    except FileNotFoundError:
        raise SizingError("ngspice is not on the PATH")
    (RUN_DIR / f"{name}.log").write_text(result.stdout + result.stderr)
    values = {key: float(number) for key, number in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", result.stdout, re.M)}
    missing = [key for key in wanted if key not in values]
    if result.returncode != 0 or missing:
        raise SizingError(f"ngspice run {name} failed (missing {', '.join(missing) or 'nothing'}), see {RUN_DIR / (name + '.log')}")
    return values


def switch_devices(path):
    """The nfet_01v8 and nfet_g5v0d10v5 of trice_sw, each as one device.

    An extracted netlist holds one device a finger, so widths, fingers and junctions are summed.
    """
    if not Path(path).is_file():
        raise SizingError(f"missing switch netlist {path} (make extract writes it from the layout)")
    fingers = {"switch": [], "cascode": []}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^x\w+\s+\w+\s+\w+\s+\w+\s+\w+\s+sky130_fd_pr__(nfet_01v8|nfet_g5v0d10v5)\s+(.*)$", line.strip(), re.I)
        if match:
            kind = "switch" if match.group(1) == "nfet_01v8" else "cascode"
            parameters = {k: float(v) for k, v in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)", match.group(2))}
            if "w" not in parameters or "l" not in parameters:
                raise SizingError(f"a {match.group(1)} in {path} has no width or length")
            fingers[kind].append(parameters)
    devices = {}
    for kind, parts in fingers.items():
        if not parts:
            raise SizingError(f"no {kind} device with a width in {path}")
        if len({part["l"] for part in parts}) > 1:
            raise SizingError(f"the {kind} fingers in {path} have different lengths")
        device = {"l": parts[0]["l"], "nf": sum(part.get("nf", 1) for part in parts)}
        for name in ("w", "ad", "as", "pd", "ps"):
            device[name] = sum(part.get(name, 0.0) for part in parts)
        device["text"] = " ".join(f"{name}={device[name]:.6g}" for name in ("w", "l", "nf", "ad", "as", "pd", "ps"))
        devices[kind] = device
    return devices


def read_curve(path):
    """Drain voltage, drain charge and midpoint voltage of a charge run, in ramp order."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError:
        raise SizingError(f"missing charge record {path}") from None
    rows = []
    for line in lines[1:]:
        try:
            rows.append([float(field) for field in line.split()])
        except ValueError:
            raise SizingError(f"{path}: a line is not numeric") from None
    if len(rows) < 10 or any(len(row) != 4 for row in rows):
        raise SizingError(f"{path}: expected columns time, v(d), i(vd), v(mid) over the ramp")
    time, drain, current, mid = np.array(rows).T
    if not np.all(np.isfinite(rows)):
        raise SizingError(f"{path}: a value is not finite")
    if np.any(np.diff(time) <= 0) or np.any(np.diff(drain) < 0):
        raise SizingError(f"{path}: the drain ramp is not monotonic")
    charge = np.concatenate([[0.0], np.cumsum(-0.5 * (current[1:] + current[:-1]) * np.diff(time))])
    return {"v": drain, "q": charge, "mid": mid}


def charge_equivalent(curve, peak):
    """Q(Vpk)/Vpk from 0 V, the figure that the switch check holds to the shunt capacitance."""
    if peak > curve["v"][-1]:
        raise SizingError(f"charge ramp ends at {curve['v'][-1]:.2f} V, below the {peak:.2f} V peak")
    return float(np.interp(peak, curve["v"], curve["q"])) / peak


def swing_capacitance(curve, peak):
    """Energy-equivalent capacitance of the drain swing above the knee, and the knee.

    The midpoint follows the drain until the cascode cuts off, and the knee is mid(Vpk). The charge
    put in below the knee fills the midpoint and the cascode channel and is dumped by the switch at
    turn-on, because the drain of this current-limited switch is still near the knee when the gate
    rises. Above the knee the tank swings against the cascode's drain junction, its gate overlap
    and the route, and a linear capacitor storing the same energy over that swing gives the same
    drain peak. The shunt MIM makes up the rest of this, while the switch check stays on the full
    charge from 0 V.
    """
    knee = float(np.interp(peak, curve["v"], curve["mid"]))
    if knee >= peak:
        raise SizingError(f"the midpoint reaches the {peak:.2f} V peak, so the cascode never cuts off")
    grid = np.linspace(knee, peak, 400)
    charge = np.interp(grid, curve["v"], curve["q"])
    energy = float(np.sum(0.5 * (grid[1:] + grid[:-1]) * np.diff(charge)))
    return 2 * energy / (peak**2 - knee**2), knee


def measure_charge(path, process, vdd, temps):
    """Charge figures of trice_sw, gate low, midpoint free, at both supplies and each temperature."""
    peaks = {"0v9": K_PEAK_VOLTAGE * VPA_LOW, "1v2": K_PEAK_VOLTAGE * VPA_HIGH}
    ramp = 2e-9
    top = 1.05 * max(peaks.values())
    lines = [f"trice_sw drain charge, {process}", models_line(process), ".option scale=1e-6",
             f".include {Path(path).resolve()}",
             f"vd d 0 pwl 0 0 {ramp} {top}", "vg g 0 0", f"vdd vdd 0 {vdd}", "x1 d g vdd 0 trice_sw",
             "vd_dc d_dc 0 1.0", f"vg_dc g_dc 0 {vdd}", "x2 d_dc g_dc vdd 0 trice_sw",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    tags = {}
    for temp in temps:
        tag = f"{process}_{'m' if temp < 0 else ''}{abs(temp)}"
        tags[tag] = RUN_DIR / f"charge_{tag}.txt"
        lines += [f"option temp={temp}", f"tran 2p {ramp} 0 2p", f"wrdata {tags[tag].name} v(d) i(vd) v(x1.mid)",
                  "op", f"let i_{tag} = -i(vd_dc)", f"print i_{tag}"]
    lines += [".endc", ".end", ""]
    for record in tags.values():
        record.unlink(missing_ok=True)
    currents = run_ngspice(f"charge_{process}", "\n".join(lines), [f"i_{tag}" for tag in tags])

    figures = {"c_eq": {}, "c_swing": {}, "knee": {}, "currents": {}}
    for tag, record in tags.items():
        curve = read_curve(record)
        for label, peak in peaks.items():
            figures["c_eq"][f"{tag}_{label}"] = charge_equivalent(curve, peak)
            swing, knee = swing_capacitance(curve, peak)
            figures["c_swing"][f"{tag}_{label}"] = swing
            figures["knee"][f"{tag}_{label}"] = knee
        figures["currents"][tag] = currents[f"i_{tag}"]
    return figures


def measure_devices(path):
    """On-resistance and gate capacitance per um at typical, and the cascode gate capacitance."""
    devices = switch_devices(path)
    switch, cascode = devices["switch"]["text"], devices["cascode"]["text"]
    lines = ["trice_sw devices, tt", models_line("tt"), ".option scale=1e-6",
             f"vd1 d1 0 0.05", f"vg1 g1 0 {VDD}", f"xm1 d1 g1 0 0 sky130_fd_pr__nfet_01v8 {switch}",
             f"vg2 g2 0 pwl 0 0 1n {VDD}", f"xm2 0 g2 0 0 sky130_fd_pr__nfet_01v8 {switch}",
             f"vg3 g3 0 pwl 0 0 1n {VDD}", f"xm3 0 g3 0 0 sky130_fd_pr__nfet_g5v0d10v5 {cascode}",
             f".include {Path(path).resolve()}",
             f"vd4 d4 0 0.05", f"vg4 g4 0 {VDD}", f"vdd4 vdd4 0 {VDD}", "x4 d4 g4 vdd4 0 trice_sw",
             ".control", "set num_threads=1", "option temp=27", "op",
             "let r_switch = 0.05/(-i(vd1))", "let r_pair = 0.05/(-i(vd4))",
             "print r_switch", "print r_pair", "tran 2p 1n",
             "meas tran q_gate integ i(vg2) from=0 to=1n", "meas tran q_cascode integ i(vg3) from=0 to=1n",
             f"let c_gate = -q_gate/{VDD}", f"let c_cascode = -q_cascode/{VDD}",
             "print c_gate", "print c_cascode", ".endc", ".end", ""]
    values = run_ngspice("devices_tt", "\n".join(lines), ["r_switch", "r_pair", "c_gate", "c_cascode"])
    return values, devices


# SWITCH
def round_width(width, finger):
    return max(2, 2 * math.floor(width / (2 * finger))) * finger


def worst_of(values):
    """Key of the largest value."""
    if not values:
        raise SizingError("no switch charge was measured")
    return max(values, key=values.get)


def size_switch(path, net):
    devices = switch_devices(path)
    charges = {"c_eq": {}, "c_swing": {}, "knee": {}, "currents": {}}
    for process, vdd, temps in (("ss", 1.62, (85, -40)), ("ff", 1.98, (85,))):
        for key, values in measure_charge(path, process, vdd, temps).items():
            charges[key].update(values)
    device_values, _ = measure_devices(path)

    c_eq = charges["c_eq"]
    worst = worst_of(c_eq)
    allowance = CHARGE_ALLOWANCE * net["c_shunt"]
    w_cascode = devices["cascode"]["w"]
    w_switch = devices["switch"]["w"]
    cascode_limit = round_width(w_cascode * allowance / c_eq[worst], CASCODE_FINGER)

    r_switch = device_values["r_switch"]
    r_per_um = r_switch * w_switch
    c_per_um = device_values["c_gate"] / w_switch
    r_cascode = device_values["r_pair"] - r_switch
    return {
        "w_switch": w_switch, "w_cascode": w_cascode, "cascode_limit": cascode_limit,
        "c_eq": c_eq, "worst": worst, "allowance": allowance,
        "c_swing": charges["c_swing"], "knee": charges["knee"],
        "c_swing_mean": float(np.mean(list(charges["c_swing"].values()))),
        "r_per_um": r_per_um, "c_per_um": c_per_um, "r_cascode": r_cascode, "r_pair": device_values["r_pair"],
        "c_cascode_gate": device_values["c_cascode"],
        "currents": charges["currents"],
    }


def balance_width(sw, r_load, p_out):
    """nfet_01v8 width where its conduction loss equals the driver's C V^2 f."""
    return math.sqrt(K_CONDUCTION * sw["r_per_um"] * p_out / (r_load * DRIVER_OVERHEAD * sw["c_per_um"] * VDD**2 * F0))


def midpoint_width(sw):
    """nfet_01v8 width whose on-resistance is MIDPOINT_RATIO of the cascode's.

    The cascode saturates well below the Class-E peak current at ss, and every
    tenth of a volt on the midpoint takes it from the cascode's gate drive, so the
    bottom device is made wider than the loss balance alone asks for.
    """
    return sw["r_per_um"] / (MIDPOINT_RATIO * sw["r_cascode"])


# REPORT
def report(net, supply, sw, chain, figures):
    rows = [
        ("fundamental power at the drain", f"{net['p_drain'] * 1e3:.3f}", "mW"),
        ("supply after feed coil Veff", f"{net['veff']:.4f}", "V"),
        ("DC current Idc", f"{net['idc'] * 1e3:.3f}", "mA"),
        ("load at the drain R", f"{net['r_load']:.2f}", "ohm"),
        ("shunt capacitance", f"{net['c_shunt'] * 1e15:.1f}", "fF"),
        ("feed coil", f"{net['l_feed'] * 1e9:.3f}", "nH"),
        ("feed coil resistance", f"{net['r_feed']:.3f}", "ohm"),
        ("resonator QL", f"{net['ql']:.2f}", ""),
        ("resonator coil L0", f"{net['l0'] * 1e9:.3f}", "nH"),
        ("resonator coil resistance", f"{net['r0']:.3f}", "ohm"),
        ("resonator capacitor C0", f"{net['c0'] * 1e15:.1f}", "fF"),
        ("C0 MIM side", f"{net['c0_side']:.2f}", "um"),
        ("resistance after resonator R'", f"{net['r_prime']:.2f}", "ohm"),
        ("L-match Q", f"{net['q_match']:.3f}", ""),
        ("match series coil", f"{net['l_match'] * 1e9:.3f}", "nH"),
        ("match series coil resistance", f"{net['r_match']:.3f}", "ohm"),
        ("trap detuning L_t C_t (2 omega)^2", f"{net['detune']:.3f}", ""),
        ("trap coil", f"{net['l_trap'] * 1e9:.3f}", "nH"),
        ("trap coil resistance", f"{net['r_trap']:.3f}", "ohm"),
        ("trap capacitor", f"{net['c_trap'] * 1e15:.1f}", "fF"),
        ("trap MIM side", f"{net['c_trap_side']:.2f}", "um"),
        ("antenna wire load", f"{C_WIRE_OUT * 1e15:.1f}", "fF"),
        ("HD2 at antenna, MIM nominal", f"{net['hd2']['nom']:.1f}", "dBc"),
        ("HD2 at antenna, MIM low", f"{net['hd2']['low']:.1f}", "dBc"),
        ("HD2 at antenna, MIM high", f"{net['hd2']['high']:.1f}", "dBc"),
        ("vpa decoupling needed", f"{supply['c_decoupling'] * 1e12:.2f}", "pF"),
        ("vpa decoupling MIM", f"{supply['decoupling_count']} x {supply['decoupling_side']:.2f}", "um"),
        ("vpa damped MIM", f"{supply['damped_count']} x {supply['decoupling_side']:.2f}", "um"),
        ("damping resistor", f"{supply['r_damping']:.2f}", "ohm"),
        ("damping res_generic_po", f"w {supply['damping_width']:.1f} l {POLY_LENGTH:.2f}", "um"),
    ]
    for key in sorted(sw["c_eq"]):
        rows.append((f"switch charge equivalent {key}", f"{sw['c_eq'][key] * 1e15:.1f}", "fF"))
    rows += [
        ("switch charge, worst of all", f"{sw['c_eq'][sw['worst']] * 1e15:.1f}", "fF"),
        ("charge allowance", f"{sw['allowance'] * 1e15:.1f}", "fF"),
    ]
    for key in sorted(sw["c_swing"]):
        rows.append((f"switch swing capacitance {key}", f"{sw['c_swing'][key] * 1e15:.1f}", "fF"))
        rows.append((f"switch knee {key}", f"{sw['knee'][key]:.3f}", "V"))
    rows += [
        ("switch swing capacitance, mean", f"{sw['c_swing_mean'] * 1e15:.1f}", "fF"),
        ("shunt MIM", f"{net['c_shunt_mim'] * 1e15:.1f}", "fF"),
        ("shunt MIM side", f"{net['c_shunt_side']:.2f}", "um"),
        ("cascode width, written", f"{sw['w_cascode']:.1f}", "um"),
        ("cascode width, charge limit", f"{sw['cascode_limit']:.1f}", "um"),
        ("cascode gate capacitance", f"{sw['c_cascode_gate'] * 1e15:.1f}", "fF"),
        ("cascode bypass needed", f"{BYPASS_RATIO * sw['c_cascode_gate'] * 1e12:.2f}", "pF"),
        ("cascode bypass MIM", f"{figures['bypass_count']} x {figures['bypass_side']:.2f}", "um"),
        ("nfet_01v8 on-resistance", f"{sw['r_per_um']:.1f}", "ohm um"),
        ("nfet_01v8 gate capacitance", f"{sw['c_per_um'] * 1e15:.3f}", "fF/um"),
        ("cascode on-resistance, written", f"{sw['r_cascode']:.2f}", "ohm"),
        ("nfet_01v8 width, balance", f"{figures['w_balance']:.1f}", "um"),
        ("nfet_01v8 width, midpoint", f"{figures['w_midpoint']:.1f}", "um"),
        ("nfet_01v8 width, sized", f"{figures['w_switch']:.1f}", "um"),
        ("nfet_01v8 width, written", f"{sw['w_switch']:.1f}", "um"),
        ("switch on-resistance, written", f"{sw['r_pair']:.2f}", "ohm"),
        ("driver power", f"{figures['p_driver'] * 1e3:.2f}", "mW"),
    ]
    for key in sorted(sw["currents"]):
        rows.append((f"switch current at 1 V drain, {key}", f"{sw['currents'][key] * 1e3:.2f}", "mA"))
    rows += [
        ("peak current need at vpa 1.2 V", f"{figures['i_peak_high'] * 1e3:.2f}", "mA"),
    ]
    for key in sorted(sw["currents"]):
        rows.append((f"current over need, {key}", f"{sw['currents'][key] / figures['i_peak_high']:.2f}", ""))
    for key in ("feed_dc", "feed_rf", "resonator", "match", "network", "switch", "total"):
        rows.append((f"kept by {key.replace('_', ' ')}", f"{100 * chain[key]:.1f}", "%"))
    rows += [
        ("network loss", f"{100 * (1 - chain['network']):.1f}", "%"),
        ("estimated Pout at vpa 0.9 V", f"{figures['pout_dbm']:.2f}", "dBm"),
        ("estimated PA supply power", f"{figures['pdc_pa'] * 1e3:.2f}", "mW"),
        ("estimated overall efficiency", f"{figures['eff_overall']:.1f}", "%"),
    ]
    width = max(len(row[0]) for row in rows)
    for name, value, unit in rows:
        print(f"{name:<{width}}  {value:>16}  {unit}")


def main(argv=None):
    global RUN_DIR
    parser = argparse.ArgumentParser(description="Size the TRICE output network and check the switch.")
    parser.add_argument("--switch", default=str(SWITCH_NETLIST), help="trice_sw netlist to measure")
    parser.add_argument("--json", help="write every value to this file")
    parser.add_argument("--p-drain-mw", type=float, default=P_DRAIN * 1e3, help="fundamental power at the drain")
    parser.add_argument("--ql", type=float, help="fix QL instead of choosing it")
    parser.add_argument("--run-dir", default=str(RUN_DIR), help="folder for the ngspice decks and logs")
    args = parser.parse_args(argv)
    RUN_DIR = Path(args.run_dir)

    try:
        corners = {name: mim_corner(name) for name in ("nom", "low", "high")}
        p_drain = args.p_drain_mw * 1e-3
        net = size_network(p_drain, VPA_LOW, corners, args.ql)
        supply = supply_parts(net, corners["nom"])
        sw = size_switch(args.switch, net)

        # The MIM makes up the shunt capacitance on the swing above the knee, not on the full charge
        # from 0 V, which the check below still holds; see swing_capacitance.
        net["c_shunt_mim"] = net["c_shunt"] - sw["c_swing_mean"] - C_WIRE_DRAIN
        smallest = mim_capacitance(2.0, corners["nom"])
        net["c_shunt_side"] = mim_side(net["c_shunt_mim"], corners["nom"]) if net["c_shunt_mim"] >= smallest else 0.0

        chain = efficiency_chain(VPA_LOW, net["veff"], net["r_load"], net["r0"], match_efficiency(net), sw["r_pair"])
        p_out = p_drain * chain["total"]
        figures = {"w_balance": balance_width(sw, net["r_load"], p_out), "w_midpoint": midpoint_width(sw)}
        figures["w_switch"] = 2 * NFET_FINGER * math.ceil(max(figures["w_balance"], figures["w_midpoint"]) / (2 * NFET_FINGER))
        figures["p_driver"] = DRIVER_OVERHEAD * sw["c_per_um"] * sw["w_switch"] * VDD**2 * F0
        figures["bypass_count"], figures["bypass_side"] = mim_array(BYPASS_RATIO * sw["c_cascode_gate"], corners["nom"])
        figures["i_peak_high"] = K_PEAK_CURRENT * class_e(p_drain, VPA_HIGH)["veff"] / net["r_load"]
        figures["pout_dbm"] = 10 * math.log10(p_out / 1e-3)
        figures["pdc_pa"] = VPA_LOW * net["idc"]
        figures["eff_overall"] = 100 * p_out / (figures["pdc_pa"] + figures["p_driver"] + P_TEST_MODE)
        report(net, supply, sw, chain, figures)
        if args.json:
            values = {"network": {k: v for k, v in net.items() if k != "hd2"}, "hd2": net["hd2"], "supply": supply,
                      "switch": sw, "chain": chain, "figures": figures}
            Path(args.json).parent.mkdir(parents=True, exist_ok=True)
            Path(args.json).write_text(json.dumps(values, indent=1, default=float))
        if sw["c_eq"][sw["worst"]] > sw["allowance"]:
            raise SizingError(
                f"switch drain charge {sw['c_eq'][sw['worst']] * 1e15:.1f} fF ({sw['worst']}) exceeds the shunt "
                f"capacitance allowance {sw['allowance'] * 1e15:.1f} fF; the cascode may be at most "
                f"{sw['cascode_limit']:.0f} um wide")
    except SizingError as error:
        print(f"size_network: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
