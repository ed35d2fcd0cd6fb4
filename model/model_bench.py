#!/usr/bin/env python3
"""Verilog-A model of the detector and DAC against the transistors at one corner.

The blocks are simulated on transistors at the corner: the sense device alone over VGS and VDS, pb_core's copy
into a compare node held at VMID, pb_dac at its single-bit words, pb_load with a current injected into CMP_P,
and pb_cmp's threshold on a slow ramp. The model's parameters follow from those runs, the model runs pb_sar's
search in ngspice, and its code is compared with the code of a full calibration on transistors.

With --skew the P detector is fitted as well: MSP alone over VSG and VSD, and pb_pdet's copy into the compare
node at VMID, which gives k_P and the offsets of its two loops. The model then runs the P search, and its P
code is compared with the P code of a skew-mode calibration on transistors. pb_pdet comes from the simulated
netlist, or from its schematic where the netlist holds none, as pb_top includes it then. Without either, MSP is
taken from the psense bench and k_P and the offsets keep the values of P_DEFAULTS.
"""

import argparse
import json
import math
import os
import re
import shutil
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from measure import calmeas
from measure import comp
from measure import waves

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
DECKS = ROOT / "model" / "decks"
MODEL = ROOT / "build" / "model" / "pb_detector.osdi"
BITS = 5
WORDS = 2 ** BITS
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

# Bench references, as in the calibration bench
VREF_G = 0.6
VREF_D = 0.3

# Comparator ramp, in LSB either side of VMID, and its injection resistor
RAMP_LSB = 0.75
RAMP_DECISIONS = 50
INJECTION_OHM = 100e3
DECISION_READ_S = 45e-9
LEVEL_READ_S = 1e-9

DAC_WORDS = [0] + [1 << bit for bit in range(BITS)] + [WORDS - 1]
SENSE_POINTS = 9

# Parameters of the model that the block runs set; every other one keeps its default in the Verilog-A source
FITTED = ["tnom", "ispec", "vt0", "slope", "dibl", "opamp_offset", "ratio", "iref", "unit_error",
          "bit_error0", "bit_error1", "bit_error2", "bit_error3", "bit_error4", "r_load", "vmid_ratio", "r_mid", "offset"]
FITTED_P = ["ispec_p", "vt0_p", "slope_p", "dibl_p", "source_offset", "drain_offset", "ratio_p"]

# The P sense law's names in the model, and k_P (pb_pdet's one copy unit beside nine pass units) and the loop
# offsets while no pb_pdet is simulated
P_NAMES = {"ispec": "ispec_p", "vt0": "vt0_p", "slope": "slope_p", "dibl": "dibl_p", "vt_tc": "vt_tc_p",
           "mobility_exponent": "mobility_exponent_p", "vt_shift": "vt_shift_p", "sense_error": "sense_error_p"}
P_DEFAULTS = {"source_offset": 0.0, "drain_offset": 0.0, "ratio_p": 1 / 9}
P_SENSE_BENCH = BENCHES / "psense.sp"
P_SCHEMATIC = ROOT / "spice" / "pb_pdet.spice"


class ModelBenchError(ValueError):
    pass


# Logs

def points(text, tag, columns):
    """Rows of numbers echoed by a deck as 'tag value value ...'. A line that starts with the tag but does not
    hold exactly that many finite numbers fails."""
    found = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError as error:
            raise ModelBenchError(f"cannot read '{line.strip()}'") from error
        if len(values) != columns or not all(math.isfinite(value) for value in values):
            raise ModelBenchError(f"expected {columns} finite numbers in '{line.strip()}'")
        found.append(values)
    if not found:
        raise ModelBenchError(f"no '{tag}' line in the log")
    return np.array(found)


# Sense device

def thermal_voltage(temperature_c):
    return BOLTZMANN * (temperature_c + KELVIN) / CHARGE


def softplus(x):
    return np.where(x > 40.0, x, np.log1p(np.exp(np.minimum(x, 40.0))))


def sense_law(vgs, vds, temperature_c, parameters):
    """The sense current of the model: EKV forward less reverse current, with DIBL and the temperature law of
    pb_detector.va (threshold linear in temperature, specific current as T^(2 - mobility exponent))."""
    p = {"vt_tc": 0.0, "mobility_exponent": 1.5, "vt_shift": 0.0, "sense_error": 0.0} | parameters
    ut = thermal_voltage(temperature_c)
    ratio = (temperature_c + KELVIN) / (p["tnom"] + KELVIN)
    vt = p["vt0"] + p["vt_tc"] * (temperature_c - p["tnom"]) + p["vt_shift"] - p["dibl"] * vds
    forward = softplus((vgs - vt) / (2 * p["slope"] * ut))
    reverse = softplus((vgs - vt - p["slope"] * vds) / (2 * p["slope"] * ut))
    return p["ispec"] * ratio ** (2 - p["mobility_exponent"]) * (forward ** 2 - reverse ** 2) * (1 + p["sense_error"])


def p_law(parameters):
    """The P sense law's parameters under the N law's names, for sense_law."""
    return {"tnom": parameters["tnom"]} | {name: parameters[p_name] for name, p_name in P_NAMES.items() if p_name in parameters}


def p_names(parameters):
    """The N law's names of a sense fit renamed to the P law's."""
    return {P_NAMES.get(name, name): value for name, value in parameters.items()}


def p_bias(parameters, vref_g=VREF_G, vref_d=VREF_D):
    """VSG and VSD of MSP with the loops' offsets, as the model takes them."""
    source_gate = vref_g + parameters["source_offset"]
    return source_gate, source_gate - vref_d - parameters["drain_offset"]


def fit_sense(rows, temperature_c, tnom=None):
    """The sense law's parameters from rows of (VGS, VDS, current), on the log of the current. At one temperature
    these are ispec, vt0, slope and dibl at that temperature. With a temperature for each row, vt_tc and the
    mobility exponent are fitted as well, about tnom. Returns the parameters and the largest relative error."""
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 3 or len(rows) < 6:
        raise ModelBenchError(f"the sense fit needs at least 6 points of VGS, VDS and current, got {rows.shape}")
    vgs, vds, current = rows.T
    temperatures = np.broadcast_to(np.asarray(temperature_c, dtype=float), current.shape)
    levels = np.unique(temperatures)
    tnom = float(levels[0]) if tnom is None and len(levels) == 1 else tnom
    if np.any(current <= 0):
        raise ModelBenchError("a sense current is not positive, so the drain current's sign is swapped")
    for level in levels:
        here = temperatures == level
        at_drain = here & np.isclose(vds, np.median(vds[here]), atol=5e-3)
        order = np.argsort(vgs[at_drain])
        if at_drain.sum() < 3 or np.any(np.diff(current[at_drain][order]) <= 0):
            raise ModelBenchError(f"the sense current does not rise with VGS at the regulated drain at {level:g} C")

    names = ["ispec", "vt0", "slope", "dibl"] + (["vt_tc", "mobility_exponent"] if len(levels) > 1 else [])

    def parameters(x):
        return {"tnom": tnom, "ispec": math.exp(x[0])} | dict(zip(names[1:], x[1:]))

    def residual(x):
        return np.log(sense_law(vgs, vds, temperatures, parameters(x))) - np.log(current)

    start = [math.log(current.max()), 0.45, 1.3, 0.05, -1e-3, 1.5][:len(names)]
    lower = [-30, 0.0, 1.0, 0.0, -5e-3, 0.0][:len(names)]
    upper = [0, 1.0, 3.0, 0.5, 5e-3, 3.0][:len(names)]
    result = least_squares(residual, start, bounds=(lower, upper))
    if not result.success:
        raise ModelBenchError(f"the sense fit did not converge: {result.message}")
    fitted = {name: float(value) for name, value in parameters(result.x).items() if name != "tnom"}
    return fitted, float(np.max(np.abs(np.expm1(result.fun))))


# Netlist

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise ModelBenchError(f"cannot read the value '{text}'")
    return float(match[1]) * UNITS.get(match[2] or "", 1.0)


class Device:
    """A kit MOS instance: its four nodes in upper case, its model and its size parameters as written."""

    def __init__(self, name, nodes, model, sizes):
        self.name, self.model, self.sizes = name, model, sizes
        self.drain, self.gate, self.source, self.bulk = nodes
        values = {}
        for field in sizes.split():
            key, _, value = field.partition("=")
            values[key.lower()] = value
        try:
            self.width, self.length = number(values["w"]), number(values["l"])
        except KeyError as error:
            raise ModelBenchError(f"{name} has no {error.args[0]}") from error

    @property
    def sides(self):
        return {self.drain, self.source}

    def other(self, node):
        if node not in self.sides:
            raise ModelBenchError(f"{self.name} does not touch {node}")
        return self.source if self.drain == node else self.drain


def subcircuits(text):
    """{name: [Device]} for every subcircuit, with continuation lines joined and comments dropped."""
    text = re.sub(r"\n\+", " ", text)
    found = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends\b", text):
        devices = []
        for line in match[2].splitlines():
            fields = re.split(r"\s[$;]", line)[0].split()
            if len(fields) >= 6 and fields[0][0] in "xX" and fields[5].lower() in ("sg13_lv_nmos", "sg13_lv_pmos"):
                devices.append(Device(fields[0], [node.upper() for node in fields[1:5]], fields[5].lower(),
                                      " ".join(field for field in fields[6:] if "=" in field)))
        found[match[1].lower()] = devices
    return found


def select(devices, what, count=None, **rules):
    """Devices whose model, gate and sides follow the rules: model, gate (one name or a set), side (a node that
    one side must touch) and other (a node that the other side must touch)."""
    chosen = []
    for device in devices:
        gates = rules.get("gate")
        if "model" in rules and device.model != rules["model"]:
            continue
        if gates is not None and device.gate not in ({gates} if isinstance(gates, str) else gates):
            continue
        if "side" in rules and rules["side"] not in device.sides:
            continue
        if "other" in rules and ("side" not in rules or device.other(rules["side"]) != rules["other"]):
            continue
        chosen.append(device)
    if not chosen or (count is not None and len(chosen) != count):
        raise ModelBenchError(f"found {len(chosen)} {what}, expected {count or 'some'}")
    return chosen


def outer(pair):
    """The drains of a differential pair: the sides that its two devices do not share."""
    first, second = (device.sides for device in pair)
    return (first | second) - (first & second)


def mismatch_devices(netlist_text, reference_text=None):
    """The devices whose mismatch moves the code, by class, found by their connections in the simulated netlist
    (pb_core extracted or schematic) and, with reference_text, the bench's IREF mirror."""
    cells = subcircuits(netlist_text)
    if missing := [cell for cell in ("pb_core", "pb_dac", "pb_bias", "pb_cmp") if cell not in cells]:
        if "pb_core" in missing or reference_text is not None:
            raise ModelBenchError(f"the netlist holds no {', '.join(missing)}")
    core = cells["pb_core"]
    nmos, pmos = "sg13_lv_nmos", "sg13_lv_pmos"
    sense = [device for device in select(core, "sense devices", model=nmos, gate="VREF_G", side="VSS")
             if device.other("VSS") != "VSS"]
    found = {"sense": [max(sense, key=lambda device: device.width)]}
    if reference_text is None:
        return found

    # detector mirror, told apart by the cascode above each side
    copy_node = select(core, "copy cascodes", 1, model=pmos, side="ICOPY")[0]
    diode_cascode = [device for device in select(core, "mirror cascodes", model=pmos, gate=copy_node.gate, side="D")]
    diode_nodes = {device.other("D") for device in diode_cascode}
    mirror = select(core, "mirror devices", model=pmos, gate="D", side="VDD")
    found["mirror_diode"] = [device for device in mirror if device.other("VDD") in diode_nodes]
    found["mirror_copy"] = [device for device in mirror if device.other("VDD") == copy_node.other("ICOPY")]
    if not found["mirror_diode"] or len(found["mirror_copy"]) != 1:
        raise ModelBenchError("the detector mirror has no diode side or not exactly one copy device")

    # DAC units by bit, from the size of each group that shares a drain
    groups = {}
    for device in select(cells["pb_dac"], "DAC units", model=nmos, gate="NDAC", side="VSS"):
        groups.setdefault(device.other("VSS"), []).append(device)
    sizes = sorted(len(group) for group in groups.values())
    if sizes != [1 << bit for bit in range(BITS)]:
        raise ModelBenchError(f"the DAC unit groups hold {sizes} units, not 1 to 16")
    for group in groups.values():
        found[f"dac_bit{len(group).bit_length() - 1}"] = group

    # DAC reference diode under its cascode
    bias = cells["pb_bias"]
    cascodes = select(bias, "reference cascodes", model=nmos, side="NBIAS")
    found["dac_reference"] = [device for device in select(bias, "reference devices", model=nmos, gate="NBIAS", side="VSS")
                              if any(device.other("VSS") == cascode.other("NBIAS") for cascode in cascodes)]
    if len(found["dac_reference"]) != 1:
        raise ModelBenchError(f"found {len(found['dac_reference'])} reference diodes in pb_bias")

    # bench IREF mirror
    reference = subcircuits(reference_text)
    if "iref_mirror" not in reference:
        raise ModelBenchError("the IREF source holds no iref_mirror")
    mirror = select(reference["iref_mirror"], "IREF mirror devices", 2, model=pmos, gate="SET", side="VDDR")
    found["iref_diode"] = [device for device in mirror if device.other("VDDR") == "SET"]
    found["iref_output"] = [device for device in mirror if device.other("VDDR") != "SET"]

    # comparator input pair and the StrongARM pair on the preamplifier's outputs
    comparator = cells["pb_cmp"]
    found["cmp_input"] = select(comparator, "comparator input devices", 2, model=nmos, gate={"INP", "INN"})
    found["cmp_latch"] = select(comparator, "latch input devices", 2, model=nmos, gate=outer(found["cmp_input"]))

    # op-amp input pair and its mirror load
    if "pb_opamp" in cells:
        amplifier, gates = cells["pb_opamp"], {"INP", "INN"}
    else:
        amplifier, gates = core, {"VREF_D", "X"}
    found["opamp_input"] = select(amplifier, "op-amp input devices", 2, model=pmos, gate=gates)
    diodes = {device.gate for device in amplifier if device.model == nmos and device.gate in device.sides}
    found["opamp_load"] = select(amplifier, "op-amp load devices", 2, model=nmos, gate=diodes & outer(found["opamp_input"]), side="VSS")
    return found


def sense_device(netlist):
    """The sense device MS of pb_core as a subcircuit of its own, with the sizes and junctions that the simulated
    netlist gives it."""
    device = mismatch_devices(Path(netlist).read_text())["sense"][0]
    return f".subckt model_sense_device d g s b\nxdevice d g s b {device.model} {device.sizes}\n.ends model_sense_device\n"


def has_pdet(netlist_text):
    return "pb_pdet" in subcircuits(netlist_text)


def p_sense_device(netlist_text, bench_text):
    """MSP as a subcircuit of its own: the widest PMOS of pb_pdet with its gate at VSS and its n-well on a side,
    or, where the netlist holds no pb_pdet, the device of the psense bench."""
    cells = subcircuits(netlist_text)
    if "pb_pdet" in cells:
        found = [device for device in select(cells["pb_pdet"], "P sense devices", model="sg13_lv_pmos", gate="VSS")
                 if device.bulk in device.sides]
        if not found:
            raise ModelBenchError("pb_pdet holds no PMOS with its gate at VSS and its n-well on a side")
        device = max(found, key=lambda device: device.width)
    else:
        text = bench_text.split("\n", 1)[1]
        found = subcircuits(f".subckt bench\n{text}\n.ends\n")["bench"]
        if len(found) != 1 or found[0].model != "sg13_lv_pmos":
            raise ModelBenchError("the psense bench holds no single PMOS")
        device = found[0]
    return f".subckt model_psense_device d g s b\nxdevice d g s b {device.model} {device.sizes}\n.ends model_psense_device\n"


# Load, copy and DAC

def load_parameters(rows, vdd):
    """R_L, VMID's source resistance and VMID at zero current as a share of VDD, from rows of (injected current,
    V(CMP_P), V(VMID))."""
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 3 or len(rows) < 2:
        raise ModelBenchError("the load needs at least two points of current, CMP_P and VMID")
    current, compare, middle = rows.T
    if np.ptp(current) < 1e-7:
        raise ModelBenchError("the injected current does not change")
    r_load = np.polyfit(current, compare - middle, 1)[0]
    r_mid, vmid = np.polyfit(current, middle, 1)
    if r_load <= 0:
        raise ModelBenchError("CMP_P falls against VMID as current flows in, so the load's sign is swapped")
    if r_mid <= 0 or not 0 < vmid < vdd:
        raise ModelBenchError(f"VMID of {vmid:.3f} V with a source resistance of {r_mid:.0f} ohm is not a self-biased node")
    return {"r_load": float(r_load), "r_mid": float(r_mid), "vmid_ratio": float(vmid / vdd)}


def copy_ratio(copy, vds, parameters, temperature_c):
    """The mirror ratio k: the copy of pb_core over the law's sense current at the bench gate and the drain that
    the op-amp holds. The op-amp's offset goes to the model as its own parameter."""
    sense = float(sense_law(VREF_G, vds, temperature_c, parameters))
    if copy <= 0:
        raise ModelBenchError("the copy current is not positive, so its sign is swapped")
    return copy / sense


def dac_parameters(rows, iref):
    """The unit error against IREF/64 and the error of each bit against 2^bit units, from rows of (word, current).
    The unit is the full-scale current over 31, above word 0."""
    found = {}
    for word, current in np.asarray(rows, dtype=float).reshape(-1, 2):
        if word in found:
            raise ModelBenchError(f"word {word:g} appears twice")
        found[int(word)] = current
    if missing := sorted(set(DAC_WORDS) - set(found)):
        raise ModelBenchError(f"no DAC current at words {missing}")
    if iref <= 0:
        raise ModelBenchError("the delivered reference current is not positive")
    zero = found[0]
    unit = (found[WORDS - 1] - zero) / (WORDS - 1)
    if unit <= 0:
        raise ModelBenchError("the DAC current falls from word 0 to full scale, so its sign is swapped")
    values = {"iref": float(iref), "unit_error": float(unit / (iref / 64) - 1)}
    for bit in range(BITS):
        values[f"bit_error{bit}"] = float((found[1 << bit] - zero) / ((1 << bit) * unit) - 1)
    return values


# Comparator

def comparator_offset(w, vdd):
    """Input-referred threshold of the comparator from the ramp run: the mean of CMP_P - VMID at the last low and
    the first high decision, which must go from low to high exactly once. Also the step between those two
    decisions, the preamplifier's gain over the ramp and its nodes at the first high decision."""
    time = w["time"]
    edges = waves.crossings(time, w["clkc"], vdd / 2)
    edges = edges[edges + DECISION_READ_S < time[-1]]
    if len(edges) < 3:
        raise ModelBenchError(f"only {len(edges)} comparator clock edges in the ramp run")
    before = edges - LEVEL_READ_S
    difference = np.interp(before, time, w["cmp_p"] - w["vmid"])
    decisions = np.interp(edges + DECISION_READ_S, time, w["q"]) > vdd / 2
    if np.any(np.diff(difference) <= 0):
        raise ModelBenchError("the compare node does not rise through the ramp")
    changes = np.nonzero(np.diff(decisions.astype(int)))[0]
    if len(changes) != 1 or decisions[0]:
        raise ModelBenchError(f"the decisions do not rise once through the ramp: {''.join('1' if d else '0' for d in decisions)}")
    first = changes[0] + 1
    output = np.interp(before, time, w["preamp_p"] - w["preamp_n"])
    at = before[first]
    return {
        "offset": float((difference[first - 1] + difference[first]) / 2),
        "resolution": float(difference[first] - difference[first - 1]),
        "gain": float(np.polyfit(difference, output, 1)[0]),
        "inp": float(np.interp(at, time, w["cmp_p"])),
        "inn": float(np.interp(at, time, w["vmid"])),
        "tail": float(np.interp(at, time, w["tail"])),
        "on": float(np.interp(at, time, w["preamp_n"])),
        "op": float(np.interp(at, time, w["preamp_p"])),
    }


# Mismatch sensitivities

# Steps of the kit's instance parameters: threshold shift, mobility factor, and 1% of width and length
STEPS = {"delvto": 1e-3, "factuo": 1e-2, "w": 1e-2, "l": 1e-2}


def probe_deck(header, probes):
    """One kit instance a probe at its operating point, each mismatch parameter stepped in turn."""
    lines = ["* mismatch sensitivities of the model's devices", header.rstrip()]
    for index, (device, drain, gate, source, bulk) in enumerate(probes.values()):
        lines += [f"vd{index} d{index} 0 {drain:.6g}", f"vg{index} gs{index} 0 {gate:.6g}", f"rg{index} gs{index} g{index} 1k",
                  f"vs{index} s{index} 0 {source:.6g}", f"vb{index} b{index} 0 {bulk:.6g}",
                  f"xprobe{index} d{index} g{index} s{index} b{index} {device.model} {device.sizes}"]
    lines += ["", ".control", "set num_threads=1", "set numdgt=10", "op"]
    for index in range(len(probes)):
        lines += [f"let probe_{index}_nominal = i(vd{index})", f"print probe_{index}_nominal"]
    for index, (device, *_) in enumerate(probes.values()):
        instance = f"@n.xprobe{index}.n{device.model}"
        for name, step in STEPS.items():
            nominal = {"delvto": 0.0, "factuo": 1.0, "w": device.width, "l": device.length}[name]
            value = nominal + step * (nominal if name in ("w", "l") else 1.0)
            lines += [f"alter {instance}[{name}] = {value:.10g}", "op", f"let probe_{index}_{name} = i(vd{index})",
                      f"print probe_{index}_{name}", f"alter {instance}[{name}] = {nominal:.10g}"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def sensitivities(text, probes):
    """dln(I)/d(parameter) of each probe from the printed currents: per volt of delvto, per unit of factuo and per
    metre of width and length. A parameter that the kit's instance does not take leaves the current unchanged,
    which fails here, since ngspice only warns of it."""
    printed = {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(probe_\w+) = (\S+)\s*$", text)}
    found = {}
    for index, (name, (device, *_)) in enumerate(probes.items()):
        try:
            nominal = printed[f"probe_{index}_nominal"]
            values = {parameter: printed[f"probe_{index}_{parameter}"] for parameter in STEPS}
        except KeyError as error:
            raise ModelBenchError(f"no printed current {error.args[0]}") from error
        if nominal == 0:
            raise ModelBenchError(f"probe {name} carries no current")
        found[name] = {}
        for parameter, value in values.items():
            step = STEPS[parameter] * ({"w": device.width, "l": device.length}.get(parameter, 1.0))
            ratio = value / nominal
            if ratio <= 0 or ratio == 1:
                raise ModelBenchError(f"probe {name} does not respond to {parameter}")
            found[name][parameter] = math.log(ratio) / step
    return found


# Model search

def search(rows, vdd):
    """Codes of the model's searches from rows of (sample, bit, b4..b0, CMP_P - VMID, CMP). Each sample must hold
    five trials, MSB first, that follow pb_sar's rule: the trial bit is set, and kept while CMP is high.
    Returns {sample: (code, [(word, difference), ...])}."""
    results = {}
    for row in np.asarray(rows, dtype=float).reshape(-1, 2 + BITS + 2):
        sample, bit = int(row[0]), int(row[1])
        word = sum(int(level > vdd / 2) << (BITS - 1 - n) for n, level in enumerate(row[2:2 + BITS]))
        code, trials = results.setdefault(sample, (0, []))
        expected = BITS - 1 - len(trials)
        if bit != expected or word != code | (1 << bit):
            raise ModelBenchError(f"sample {sample}: trial of bit {bit} at word {word} does not follow the search from code {code}")
        kept = row[-1] > vdd / 2
        trials.append((word, float(row[-2])))
        results[sample] = (word if kept else code, trials)
    if not results:
        raise ModelBenchError("no trials of the model's search")
    if short := [sample for sample, (_, trials) in results.items() if len(trials) != BITS]:
        raise ModelBenchError(f"samples {short[:5]} hold fewer than {BITS} trials")
    return results


def unquantised(trials, code):
    """The word where the model's compare-node difference crosses zero, from a line through the trials within
    calmeas.NEAR_LSB of the code, as the calibration measurement takes it from the transistors."""
    near = [(word, value) for word, value in trials if abs(word - code) <= calmeas.NEAR_LSB]
    if len({word for word, _ in near}) < 2:
        raise ModelBenchError(f"fewer than two distinct trials near code {code}")
    slope, intercept = np.polyfit(*zip(*near), 1)
    if slope >= 0:
        raise ModelBenchError("the model's compare node rises with the DAC word")
    return float(-intercept / slope)


def model_card(parameters):
    return ".model detector pb_detector " + " ".join(f"{name}={value:.10g}" for name, value in parameters.items())


def search_deck(parameters, vdd, temperature_c, samples=None, p_search=False):
    """A deck that runs pb_sar's search on the model, once or once for each sample's changed parameters. With
    p_search the P detector feeds the compare node."""
    half = vdd / 2
    lines = [
        "* pb_sar search on the detector model",
        f".temp {temperature_c:g}",
        model_card(parameters),
        f"vdd vdd 0 {vdd:g}",
        f"vg g_source 0 {VREF_G:g}",
        "rg g_source vref_g 1k",
        f"vd d_source 0 {VREF_D:g}",
        "rd d_source vref_d 1k",
        f"vpdet pdet_source 0 {vdd if p_search else 0:g}",
        "rpdet pdet_source en_pdet 1k",
    ]
    for bit in range(BITS):
        lines += [f"vb{bit} b{bit}_source 0 0", f"rb{bit} b{bit}_source b{bit} 1k"]
    lines += ["ndetector vdd 0 vref_g vref_d b4 b3 b2 b1 b0 cmp_p vmid cmp en_pdet detector", "",
              ".control", f"pre_osdi {MODEL.name}", "set num_threads=1"]

    # One altermod a parameter, since ngspice applies only the first assignment of an altermod line to an OSDI
    # model. Plots are destroyed after each trial, since thousands of kept plots slow every op down.
    for sample, changes in enumerate(samples or [{}]):
        lines += [f"altermod detector {name} = {value:.10g}" for name, value in changes.items()]
        lines += [f"alter vb{bit} = 0" for bit in range(BITS)]
        lines += [
            "foreach bit 4 3 2 1 0",
            f"  alter vb$bit = {vdd:g}",
            "  op",
            "  let difference = v(cmp_p) - v(vmid)",
            f'  echo "model_trial {sample} $bit $&v(b4) $&v(b3) $&v(b2) $&v(b1) $&v(b0) $&difference $&v(cmp)"',
            f"  if v(cmp) lt {half:g}",
            "    alter vb$bit = 0",
            "  end",
            "  destroy all",
            "end",
        ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def run_search(folder, name, parameters, vdd, temperature_c, samples=None, p_search=False):
    if not MODEL.exists():
        raise ModelBenchError(f"{MODEL.relative_to(ROOT)} is not built (make model)")
    link = folder / MODEL.name
    link.unlink(missing_ok=True)
    link.symlink_to(MODEL)
    deck = folder / f"{name}.sp"
    deck.write_text(search_deck(parameters, vdd, temperature_c, samples, p_search))
    comp.run(deck)
    return search(points((folder / f"{name}.log").read_text(), "model_trial", 1 + 1 + BITS + 2), vdd)


# Block runs on transistors

def render(deck, folder, values=None):
    """A bench deck less its title, with project includes made whole and .param values replaced."""
    text = "\n".join(Path(deck).read_text().splitlines()[1:])

    def whole(match):
        path = Path(deck).parent / match[1]
        return f".include {path.resolve()}" if path.exists() else match[0]

    text = re.sub(r"(?im)^\.include\s+(\S+)", whole, text)
    for name, value in (values or {}).items():
        text, count = re.subn(rf"(?m)^(\.param .*\b{name}=)\S+", rf"\g<1>{value:.10g}", text)
        if not count:
            raise ModelBenchError(f"{deck} has no parameter {name}")
    return text


def simulate(name, header, netlist, folder, values=None, includes=()):
    deck = folder / f"{name}.sp"
    extra = "".join(f".include {path}\n" for path in includes)
    deck.write_text(f"* {name}\n{header}\n.include {netlist}\n{extra}{render(DECKS / (name + '.sp'), folder, values)}\n.end\n")
    comp.run(deck)
    return (folder / f"{name}.log").read_text()


def p_blocks(header, netlist, folder, temperature_c, vmid):
    """The P detector's parameters at the header's corner and temperature: the sense law from MSP alone, and k_P
    and the loops' offsets from pb_pdet's copy into the compare node at VMID where the netlist holds pb_pdet."""
    text, includes = Path(netlist).read_text(), ()
    if not has_pdet(text):
        text, includes = (P_SCHEMATIC.read_text(), (P_SCHEMATIC,)) if P_SCHEMATIC.exists() else ("", ())
    (folder / "psense_device.spice").write_text(p_sense_device(text, P_SENSE_BENCH.read_text()))
    rows = points(simulate("model_psense", header, netlist, folder), "psense_point", 3)
    if len(rows) != SENSE_POINTS:
        raise ModelBenchError(f"expected {SENSE_POINTS} P sense points, got {len(rows)}")
    sense, fit_error = fit_sense(rows, temperature_c)
    parameters = p_names(sense)
    operating = {"p_sense_fit_error": fit_error, "copy_p": None, "p_nodes": None}
    if not has_pdet(text):
        return parameters | P_DEFAULTS, operating

    log = simulate("model_pcore", header, netlist, folder, {"vhold": vmid}, includes)
    copy = float(points(log, "pcore_copy", 1)[0, 0])
    nodes = dict(zip(["vref_g", "vref_d", "s_p", "d_p", "vdd", "icopy"], map(float, points(log, "pcore_nodes", 6)[0])))
    if copy <= 0:
        raise ModelBenchError("the P copy current is not positive, so its sign is swapped")
    offsets = {"source_offset": nodes["s_p"] - nodes["vref_g"], "drain_offset": nodes["d_p"] - nodes["vref_d"]}
    law = p_law({"tnom": temperature_c} | parameters)
    sense_at = float(sense_law(*p_bias(offsets, nodes["vref_g"], nodes["vref_d"]), temperature_c, law))
    return parameters | offsets | {"ratio_p": copy / sense_at}, operating | {"copy_p": copy, "p_nodes": nodes}


def blocks(header, netlist, folder, vdd, temperature_c, skew=False):
    """The model's parameters at the header's corner, supply and temperature, and the operating points that the
    mismatch record needs. With skew, the P detector's too."""
    load = load_parameters(points(simulate("model_load", header, netlist, folder), "load_point", 3), vdd)
    vmid = load["vmid_ratio"] * vdd

    (folder / "sense_device.spice").write_text(sense_device(netlist))
    rows = points(simulate("model_sense", header, netlist, folder), "sense_point", 3)
    if len(rows) != SENSE_POINTS:
        raise ModelBenchError(f"expected {SENSE_POINTS} sense points, got {len(rows)}")
    sense, fit_error = fit_sense(rows, temperature_c)

    log = simulate("model_core", header, netlist, folder, {"vhold": vmid})
    copy = float(points(log, "core_copy", 1)[0, 0])
    core = points(log, "core_nodes", 8)[0]
    drain = core[2]
    law = {"tnom": temperature_c} | sense
    ratio = copy_ratio(copy, drain, law, temperature_c)

    log = simulate("model_dac", header, netlist, folder, {"vhold": vmid})
    dac_rows = points(log, "dac_point", 3)
    dac = dac_parameters(dac_rows[:, :2], float(np.median(dac_rows[:, 2])))
    dac_nodes = points(log, "dac_nodes", 8)
    lsb = load["r_load"] * dac["iref"] / 64 * (1 + dac["unit_error"])

    span = RAMP_LSB * lsb * (INJECTION_OHM + load["r_mid"] + load["r_load"]) / load["r_load"]
    simulate("model_cmp", header, netlist, folder, {"vstart": vmid - span, "vstop": vmid + span, "rinject": INJECTION_OHM})
    comparator = comparator_offset(waves.read(folder / "model_cmp.dat", ["clkc", "cmp_p", "vmid", "q", "preamp_p", "preamp_n", "tail"]), vdd)

    parameters = {"tnom": temperature_c} | sense | {"opamp_offset": drain - core[1], "ratio": ratio} | dac | load | {"offset": comparator["offset"]}
    operating = {
        "sense_fit_error": fit_error,
        "copy": copy,
        "lsb_v": lsb,
        "core_nodes": dict(zip(["vref_g", "vref_d", "x", "vdd", "d", "s1", "s0", "icopy"], map(float, core))),
        "dac_nodes": dict(zip(["vdd", "nbias", "iref", "iset", "mid", "n0", "out"], map(float, dac_nodes[0, 1:]))),
        "comparator": comparator,
    }
    names = FITTED
    if skew:
        p_parameters, p_operating = p_blocks(header, netlist, folder, temperature_c, vmid)
        parameters |= p_parameters
        operating |= p_operating
        names = FITTED + FITTED_P
    missing = [name for name in names if name not in parameters]
    if missing:
        raise ModelBenchError(f"no value for {', '.join(missing)}")
    return {name: float(parameters[name]) for name in names}, operating


def mismatch(header, netlist, folder, operating):
    """The devices of each class with their sizes, and the sensitivities of one device of each class at its
    operating point in the block runs."""
    devices = mismatch_devices(Path(netlist).read_text(), (BENCHES / "iref_source.spice").read_text())
    core, dac, comparator = operating["core_nodes"], operating["dac_nodes"], operating["comparator"]
    vdd = core["vdd"]
    probes = {
        "sense": (devices["sense"][0], core["x"], core["vref_g"], 0.0, 0.0),
        "mirror_diode": (devices["mirror_diode"][0], core["s1"], core["d"], vdd, vdd),
        "mirror_copy": (devices["mirror_copy"][0], core["s0"], core["d"], vdd, vdd),
        "dac_unit": (devices["dac_bit0"][0], dac["n0"], dac["nbias"], 0.0, 0.0),
        "dac_reference": (devices["dac_reference"][0], dac["mid"], dac["nbias"], 0.0, 0.0),
        "iref_diode": (devices["iref_diode"][0], dac["iset"], dac["iset"], dac["vdd"], dac["vdd"]),
        "iref_output": (devices["iref_output"][0], dac["iref"], dac["iset"], dac["vdd"], dac["vdd"]),
        "cmp_input": (devices["cmp_input"][0], comparator["on"], comparator["inp"], comparator["tail"], 0.0),
    }
    deck = folder / "model_probes.sp"
    deck.write_text(f"* model_probes\n{probe_deck(header, probes)}")
    comp.run(deck)
    found = sensitivities((folder / "model_probes.log").read_text(), probes)
    sizes = {name: [{"model": device.model, "w": device.width, "l": device.length} for device in group]
             for name, group in devices.items()}
    return {"devices": sizes, "sensitivities": found}


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--blocks", action="store_true", help="only the block runs and the model's parameters")
    parser.add_argument("--mismatch", action="store_true", help="with --blocks, also the devices and sensitivities for the mismatch record")
    parser.add_argument("--skew", action="store_true", help="the P detector too, against a skew-mode calibration")
    arguments = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])

    parameters, operating = blocks(header, netlist, folder, vdd, temperature, arguments.skew)
    record = {"process": os.environ["SIGNOFF_PROCESS"], "vdd": vdd, "temp_c": temperature, "parameters": parameters, "operating": operating}
    if arguments.mismatch:
        record |= mismatch(header, netlist, folder, operating)
    (folder / "model_parameters.json").write_text(json.dumps(record, indent=1))
    print(f"sense_ua = {float(sense_law(VREF_G, VREF_D, temperature, parameters)) * 1e6:.3f}")
    print(f"sense_fit_error_pct = {operating['sense_fit_error'] * 100:.3f}")
    print(f"copy_ratio = {parameters['ratio']:.5f}")
    print(f"opamp_offset_mv = {parameters['opamp_offset'] * 1e3:.3f}")
    print(f"unit_ua = {parameters['iref'] / 64 * (1 + parameters['unit_error']) * 1e6:.4f}")
    print(f"unit_error_pct = {parameters['unit_error'] * 100:.2f}")
    print(f"r_load_kohm = {parameters['r_load'] / 1e3:.3f}")
    print(f"vmid_v = {parameters['vmid_ratio'] * vdd:.4f}")
    print(f"cmp_offset_mv = {parameters['offset'] * 1e3:.3f}")
    if arguments.skew:
        print(f"sense_p_ua = {float(sense_law(*p_bias(parameters), temperature, p_law(parameters))) * 1e6:.3f}")
        print(f"sense_p_fit_error_pct = {operating['p_sense_fit_error'] * 100:.3f}")
        print(f"copy_ratio_p = {parameters['ratio_p']:.5f}")
        print(f"source_offset_mv = {parameters['source_offset'] * 1e3:.3f}")
        print(f"drain_offset_mv = {parameters['drain_offset'] * 1e3:.3f}")
    if arguments.blocks:
        return 0

    code, trials = run_search(folder, "model_search", parameters, vdd, temperature)[0]
    model_unquantised = unquantised(trials, code)
    options = {"skew": True} if arguments.skew else {}
    transistor = comp.calibrate("transistor", header, netlist, folder, vdd, **options)
    print(f"model_code = {code}")
    print(f"transistor_code = {transistor['code']}")
    print(f"model_code_unquantised = {model_unquantised:.3f}")
    print(f"transistor_code_unquantised = {transistor['code_unquantised']:.3f}")
    print(f"unquantised_error_lsb = {model_unquantised - transistor['code_unquantised']:.3f}")
    print(f"code_error_lsb = {abs(code - transistor['code'])}")
    if arguments.skew:
        code_p, trials_p = run_search(folder, "model_search_p", parameters, vdd, temperature, p_search=True)[0]
        model_p_unquantised = unquantised(trials_p, code_p)
        print(f"model_code_p = {code_p}")
        print(f"transistor_code_p = {transistor['code_p']}")
        print(f"model_code_p_unquantised = {model_p_unquantised:.3f}")
        print(f"transistor_code_p_unquantised = {transistor['code_p_unquantised']:.3f}")
        print(f"unquantised_p_error_lsb = {model_p_unquantised - transistor['code_p_unquantised']:.3f}")
        print(f"code_p_error_lsb = {abs(code_p - transistor['code_p'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
