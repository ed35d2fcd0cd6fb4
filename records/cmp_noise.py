#!/usr/bin/env python3
"""Input-referred noise of the comparator and the compare node's sources against one LSB, an estimate from
.noise at the decision point, written to doc/cmp_noise.rst.

The bench runs from a scratch configuration under build/cmp_noise that includes signoff/pbias.toml, so pb_core is
its extracted layout and every other block its schematic. Given --run, the script reads a saved run folder
instead of simulating.
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from records import scratch_sim
from records.scratch_sim import FAILURE
from records.rst_text import paragraph, table as rst_table

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "cmp_noise"
CONFIG = """include = "signoff/pbias.toml"

[[bench]]
name = "cmp_noise"
deck = "records/decks/cmp_noise.sp"
"""
BOLTZMANN = 1.380649e-23
FIGURES = ("decision_code", "offset_mv", "lsb_mv", "transimpedance_ohm", "preamp_gain_ohm", "clock_s", "inner_s")
LATCH_COLUMNS = ("time", "v(xcmp.clki)", "inner", "gm_p", "gm_n", "sid_p", "sid_n")

# Contributors by the top-level instance of the noise bench, in table order
GROUPS = [
    ("comparator", "Comparator preamplifier and bias (pb_cmp)"),
    ("latch", "StrongARM input pair, from the transient (pb_cmp)"),
    ("load", "R_L (pb_load)"),
    ("vmid", "VMID generator (pb_load)"),
    ("dac", "DAC unit sinks and cascodes (pb_dac)"),
    ("bias", "Reference diode and cascode bias (pb_bias)"),
    ("core", "Sense device, op-amp and copy mirror (pb_core)"),
    ("logic", "Kit buffers and the disabled feed"),
    ("bench", "Bench references (IREF mirror, VREF_G and VREF_D resistors)"),
]
INSTANCE_GROUPS = {"xcmp": "comparator", "xdac": "dac", "xbias": "bias", "xcore": "core", "xiref": "bench",
                   "rrg": "bench", "rrd": "bench", "xfeed": "logic"}


class NoiseError(ValueError):
    pass


def read_raw(path):
    """{vector name: values} from an ngspice raw file of real vectors, binary or ASCII."""
    data = Path(path).read_bytes()
    binary = data.find(b"Binary:\n")
    ascii_start = data.find(b"Values:\n")
    start = binary if binary >= 0 else ascii_start
    if start < 0:
        raise NoiseError(f"{path}: no Binary: or Values: section")
    header = data[:start].decode(errors="replace")
    try:
        variables = int(re.search(r"(?m)^No\. Variables:\s*(\d+)", header)[1])
        points = int(re.search(r"(?m)^No\. Points:\s*(\d+)", header)[1])
    except TypeError as error:
        raise NoiseError(f"{path}: no variable or point count") from error
    flags = re.search(r"(?m)^Flags:(.*)$", header)
    if not flags or "real" not in flags[1]:
        raise NoiseError(f"{path}: expected real vectors")
    names = [line.split("\t")[2] for line in header.split("Variables:\n", 1)[1].splitlines() if line.startswith("\t")]
    if len(names) != variables:
        raise NoiseError(f"{path}: {len(names)} variable names for {variables} variables")

    if binary >= 0:
        body = data[binary + len(b"Binary:\n"):]
        if len(body) != 8 * variables * points:
            raise NoiseError(f"{path}: {len(body)} bytes of values, expected {8 * variables * points}")
        values = np.frombuffer(body, dtype="<f8").reshape(points, variables)
    else:
        fields = data[ascii_start + len(b"Values:\n"):].decode(errors="replace").split()
        if len(fields) != points * (variables + 1):
            raise NoiseError(f"{path}: {len(fields)} fields of values, expected {points * (variables + 1)}")
        try:
            values = np.array(fields, dtype=float).reshape(points, variables + 1)[:, 1:]
        except ValueError as error:
            raise NoiseError(f"{path}: a value is not a number") from error
    if not np.all(np.isfinite(values)):
        raise NoiseError(f"{path}: a value is not finite")
    vectors = {name: values[:, index] for index, name in enumerate(names)}
    for name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if name not in vectors:
            raise NoiseError(f"{path}: no vector {name}")
    return vectors


def device_totals(names):
    """The vectors of each device's whole output noise, leaving out its parts (NAME_flicker, NAME_thermal and so on)."""
    devices = [name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"]
    found = set(devices)
    return [name for name in devices if not any(name.startswith(other + "_") for other in found if other != name)]


def group_of(name):
    """Contributor group of a device total such as onoise_n.xload.xrl.nr1 or onoise_rrg."""
    path = name[len("onoise_"):].split(".")
    top = path[1] if len(path) >= 3 else path[0]
    if top == "xload":
        return "load" if path[2] == "xrl" else "vmid"
    return INSTANCE_GROUPS.get(top, "bench" if top.startswith("r") else "logic")


def band_variance(frequency, density, low, high):
    """Integral of density squared from low to high, with the density a power law between points.

    A white or 1/f stretch is integrated exactly, and the band edges may fall between points.
    """
    frequency, power = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float) ** 2
    if frequency.ndim != 1 or frequency.shape != power.shape or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise NoiseError("the frequencies must rise, one density each")
    if not frequency[0] <= low < high <= frequency[-1]:
        raise NoiseError(f"band {low:g} to {high:g} Hz outside the run's {frequency[0]:g} to {frequency[-1]:g} Hz")
    total = 0.0
    for index in range(frequency.size - 1):
        f1, f2 = frequency[index], frequency[index + 1]
        start, stop = max(f1, low), min(f2, high)
        if start >= stop:
            continue
        p1, p2 = power[index], power[index + 1]
        if p1 <= 0 or p2 <= 0:
            slope = (p2 - p1) / (f2 - f1)
            at = lambda f: p1 + slope * (f - f1)
            total += 0.5 * (at(start) + at(stop)) * (stop - start)
            continue
        exponent = np.log(p2 / p1) / np.log(f2 / f1)
        scale = p1 / f1 ** exponent
        if abs(exponent + 1) < 1e-9:
            total += scale * np.log(stop / start)
        else:
            total += scale * (stop ** (exponent + 1) - start ** (exponent + 1)) / (exponent + 1)
    return total


def integration_bandwidth(integration_s):
    """Noise bandwidth of an integration over a window of the given length, 1/(2 T)."""
    if not integration_s > 0:
        raise NoiseError(f"integration time {integration_s} s is not positive")
    return 0.5 / integration_s


def latch_variance(time, gm_p, gm_n, sid_p, sid_n, start, stop):
    """Differential input-referred variance in V2 of a pair integrating its current from start to stop.

    Each device's white drain noise of one-sided density sid adds sid/2 a second to the variance of the
    integrated charge, against the signal charge of the mean gm times the input.
    """
    time = np.asarray(time, dtype=float)
    inside = (time >= start) & (time <= stop)
    if stop <= start or np.count_nonzero(inside) < 3:
        raise NoiseError(f"too few points in the integration window {start:g} to {stop:g} s")
    charge = np.trapezoid((np.asarray(gm_p) + np.asarray(gm_n))[inside] / 2, time[inside])
    noise = np.trapezoid((np.asarray(sid_p) + np.asarray(sid_n))[inside] / 2, time[inside])
    if not charge > 0:
        raise NoiseError("the pair has no transconductance in the integration window")
    return noise / charge ** 2


def read_log(text, source="run.log"):
    """The bench's figures and the simulation temperature from its run log."""
    if match := FAILURE.search(text):
        raise NoiseError(f"{source}: {match[0].strip()}")
    figures = {}
    for line in text.splitlines():
        name, separator, value = line.partition(" = ")
        if separator and name.strip() in FIGURES:
            try:
                figures[name.strip()] = float(value)
            except ValueError as error:
                raise NoiseError(f"{source}: cannot read '{line.strip()}'") from error
    if missing := [name for name in FIGURES if name not in figures]:
        raise NoiseError(f"{source}: no {', '.join(missing)}")
    temperatures = set(re.findall(r"Doing analysis at TEMP = (\S+)", text))
    if len(temperatures) != 1:
        raise NoiseError(f"{source}: expected one simulation temperature, found {sorted(temperatures)}")
    figures["temp_c"] = float(temperatures.pop())
    for name in ("lsb_mv", "transimpedance_ohm", "preamp_gain_ohm"):
        if not figures[name] > 0:
            raise NoiseError(f"{source}: {name} = {figures[name]} is not positive")
    figures["integration_ps"] = 1e12 * (figures["inner_s"] - figures["clock_s"])
    if not figures["integration_ps"] > 0:
        raise NoiseError(f"{source}: the inner nodes fall before the clock rises")
    return figures


def read_latch(path):
    lines = Path(path).read_text().splitlines()
    if not lines or tuple(lines[0].split()) != LATCH_COLUMNS:
        raise NoiseError(f"{path}: expected the columns {' '.join(LATCH_COLUMNS)}")
    try:
        values = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise NoiseError(f"{path}: a value is not a number") from error
    if values.ndim != 2 or values.shape[1] != len(LATCH_COLUMNS) or not np.all(np.isfinite(values)):
        raise NoiseError(f"{path}: garbled table")
    return dict(zip(LATCH_COLUMNS, values.T))


def estimate(vectors, figures, latch):
    """Each group's input-referred variance at the compare node in V2, and the checks made on the way."""
    frequency = vectors["frequency"]
    gain_ohm = vectors["onoise_spectrum"][0] / vectors["inoise_spectrum"][0]
    if abs(gain_ohm / figures["preamp_gain_ohm"] - 1) > 0.01:
        raise NoiseError(f".noise transfer {gain_ohm:.5g} ohm disagrees with the AC one, {figures['preamp_gain_ohm']:.5g} ohm")
    gain = figures["preamp_gain_ohm"] / figures["transimpedance_ohm"]
    bandwidth = integration_bandwidth(figures["integration_ps"] * 1e-12)
    low = frequency[0]

    totals = device_totals(vectors)
    power = {key: np.zeros_like(frequency) for key, _ in GROUPS}
    for name in totals:
        power[group_of(name)] += vectors[name] ** 2
    if not np.allclose(sum(power.values()), vectors["onoise_spectrum"] ** 2, rtol=1e-3):
        raise NoiseError("the devices' shares do not add up to the output noise")
    variance = {key: band_variance(frequency, np.sqrt(power[key]), low, bandwidth) / gain ** 2
                for key in power if key != "latch"}

    # latch pair over the deck's window, from CLKI's rise to the inner nodes' fall through half the supply
    variance["latch"] = latch_variance(latch["time"], latch["gm_p"], latch["gm_n"], latch["sid_p"], latch["sid_n"],
                                       figures["clock_s"], figures["inner_s"]) / gain ** 2

    # R_L's share against 4kT/R, with R the compare node's transimpedance, where its 1/f noise is gone
    white = int(np.argmin(np.abs(np.log(frequency / 1e6))))
    resistor = [name for name in totals if group_of(name) == "load"]
    if len(resistor) != 1:
        raise NoiseError(f"expected one R_L device, found {resistor}")
    current = vectors[resistor[0]][white] / (vectors["onoise_spectrum"][white] / vectors["inoise_spectrum"][white])
    expected = np.sqrt(4 * BOLTZMANN * (figures["temp_c"] + 273.15) / figures["transimpedance_ohm"])
    checks = {"gain": gain, "bandwidth_hz": bandwidth, "low_hz": low, "rl_ratio": current / expected,
              "rl_frequency_hz": frequency[white],
              "bandwidth_change": [np.sqrt(sum(band_variance(frequency, np.sqrt(power[key]), low, factor * bandwidth)
                                               for key in power if key != "latch") / gain ** 2
                                           / sum(value for key, value in variance.items() if key != "latch")) - 1
                                   for factor in (0.5, 2)],
              "flicker_share": band_variance(frequency, vectors["onoise_spectrum"], low, min(1e6, bandwidth))
              / band_variance(frequency, vectors["onoise_spectrum"], low, bandwidth)}
    if not 0.8 < checks["rl_ratio"] < 1.25:
        raise NoiseError(f"R_L makes {checks['rl_ratio']:.3f} times the thermal noise of its resistance")
    return variance, checks


def summary(variance, figures):
    lsb_v = figures["lsb_mv"] * 1e-3
    ip = sum(value for key, value in variance.items() if key != "bench")
    return {"ip_mv": 1e3 * np.sqrt(ip), "ip_lsb": np.sqrt(ip) / lsb_v,
            "all_mv": 1e3 * np.sqrt(sum(variance.values())), "all_lsb": np.sqrt(sum(variance.values())) / lsb_v}


def record(variance, checks, figures, totals, cpu, origin):
    lsb_v = figures["lsb_mv"] * 1e-3
    rows = [[label, f"{1e3 * np.sqrt(variance[key]):.4f}", f"{np.sqrt(variance[key]) / lsb_v:.5f}"] for key, label in GROUPS]
    rows += [["Total of the IP (root sum of squares)", f"{totals['ip_mv']:.4f}", f"{totals['ip_lsb']:.5f}"],
             ["Total with the bench references", f"{totals['all_mv']:.4f}", f"{totals['all_lsb']:.5f}"]]
    conditions = rst_table(["Quantity", "Value"], [
        ["Decision code of the typical die", f"{figures['decision_code']:.0f}"],
        ["Compare node above VMID at that code", f"{figures['offset_mv']:.2f} mV"],
        ["One LSB at the compare node", f"{figures['lsb_mv']:.2f} mV"],
        ["Transimpedance of the compare node (CMP_P less VMID)", f"{figures['transimpedance_ohm'] / 1e3:.2f} kohm"],
        ["Preamplifier gain, DC", f"{checks['gain']:.2f}"],
        ["StrongARM integration time", f"{figures['integration_ps']:.1f} ps"],
        ["Noise bandwidth, 1/(2 T)", f"{checks['bandwidth_hz'] / 1e9:.2f} GHz"],
        ["Lowest frequency", f"{checks['low_hz']:g} Hz"],
    ])
    cpu_text = f"It took {cpu:.0f} s of CPU (user and system time of ``signoff sim`` and ngspice)." if cpu is not None \
        else "Its CPU time was not measured."
    datasheet = rst_table(["Parameter", "Value", "Unit"], [
        ["Input-referred noise at the compare node, rms", f"{totals['ip_mv']:.3f}", "mV"],
        ["The same in LSB of the code", f"{totals['ip_lsb']:.4f}", "LSB"],
        ["One LSB at the compare node", f"{figures['lsb_mv']:.2f}", "mV"],
        ["StrongARM integration time", f"{figures['integration_ps']:.0f}", "ps"],
        ["Noise bandwidth, 1/(2 T)", f"{checks['bandwidth_hz'] / 1e9:.2f}", "GHz"],
    ])
    blocks = [
        ".. Generated by records/cmp_noise.py (make cmp-noise); edit the script, not this file",
        "Comparator noise\n================",
        paragraph("""pb_cmp decides the sign of the compare node against VMID. Its static preamplifier drives the
            StrongARM latch, which integrates the preamplifier's differential output on its inner nodes XS and XR
            from the clock's rise until its cross-coupled pair takes over. Noise at the compare node comes from
            R_L, the DAC's unit sinks, the copy mirror with the sense device and op-amp behind it, the VMID
            generator and the comparator itself. Each source below is referred to the compare node and set against
            one LSB of the code, which is IREF/64 times R_L."""),
        paragraph("""ngspice has no periodic noise analysis and its devices are silent in transient, so this is an
            estimate, not a simulation of the clocked comparator's noise. It was made by"""),
        "::\n\n    make cmp-noise",
        paragraph(f"""which writes the scratch configuration build/cmp_noise/cmp_noise.toml and runs ``signoff sim`` on
            records/decks/cmp_noise.sp at tt (1.2 V, {figures['temp_c']:.0f} C), nominal die. pb_core is its extracted
            layout (capacitance only) and every other block its schematic, wired as in pb_top with the kit's
            standard cells as buffers and the real 100 uA reference. This copy was written from {origin}.
            {cpu_text}"""),
        "Method\n------",
        paragraph("""The deck first runs pb_sar's search at DC, five operating points with the comparator held in
            reset, and keeps the typical die's code. At that code the compare node sits within one LSB above VMID,
            which is the decision point of the last trial. The preamplifier is biased the same in both clock
            phases, so a .noise analysis at that operating point gives each device's share of the noise at the
            preamplifier's differential output (OP less ON) from 1 Hz to 10 GHz. A zero-current probe at the compare
            node names the input of .noise and of an AC run at 1 Hz, which give the transimpedance of the node
            and the preamplifier's gain."""),
        paragraph("""A transient run of the first evaluation gives the integration time, from CLKI's rise through half
            the supply to the mean of XS and XR falling through half the supply. Integrating a signal over a window
            of length T passes noise in a bandwidth of 1/(2 T), so the output noise is integrated from 1 Hz to
            1/(2 T). The lower limit of 1 Hz is deliberate. The code is taken once at power-up, so
            slow noise moves it like an offset, and the flicker noise below 1 MHz is included."""),
        paragraph("""Each share is divided by the preamplifier's DC gain, which refers it to the compare node, and by
            the LSB at the compare node, which the deck measures as the step between the code and the word above.
            The StrongARM's own input pair carries no current in reset, so its share comes from the same transient.
            The kit's drain noise density and transconductance of XMLP and XMLN are integrated over the window, and
            the pair's input-referred variance is the integrated noise over the square of the integrated
            transconductance. It is then divided by the preamplifier's gain."""),
        conditions,
        "Results\n-------",
        rst_table(["Source", "mV rms", "LSB rms"], rows),
        paragraph(f"""Noise below 1 MHz makes {100 * checks['flicker_share']:.0f}% of the variance at the
            preamplifier's output. Halving the noise bandwidth changes the .noise part of the total by
            {100 * checks['bandwidth_change'][0]:+.1f}% and doubling it by {100 * checks['bandwidth_change'][1]:+.1f}%,
            so the choice of the end of the integration window hardly matters. The sources are uncorrelated, so
            the totals are root sums of squares."""),
        "Checks\n------",
        paragraph(f"""The rsil resistors make noise in .noise. At {checks['rl_frequency_hz'] / 1e6:.0f} MHz the share of
            R_L, referred to a current into the compare node, is {checks['rl_ratio']:.3f} times the thermal noise
            current of a resistor equal to the node's transimpedance at {figures['temp_c']:.0f} C. The .noise
            transfer at 1 Hz agrees with the AC run within 1%, and the devices' shares add up to the total output
            noise. The script stops if any of these fails."""),
        "Datasheet\n---------",
        ".. datasheet summary begins",
        paragraph(f"""The comparator and the compare node's sources add {totals['ip_mv']:.3f} mV rms at the compare
            node, {totals['ip_lsb']:.4f} LSB of the code, estimated from .noise on transistors at tt with the
            extracted detector core. Noise can therefore move the code only of a die whose unquantised code lies
            within a few hundredths of an LSB of a threshold."""),
        datasheet,
    ]
    return "\n\n".join(blocks) + "\n"


def run_bench():
    """Run the bench and return its run folder and the CPU seconds."""
    try:
        return scratch_sim.run(FOLDER / "cmp_noise.toml", CONFIG, "cmp_noise", FOLDER / "run")
    except RuntimeError as error:
        raise NoiseError(str(error)) from error


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--run", help="run folder of the cmp_noise bench to read instead of simulating")
    parser.add_argument("--record", default=str(ROOT / "doc" / "cmp_noise.rst"))
    arguments = parser.parse_args(argv)
    try:
        if arguments.run:
            folder, cpu = Path(arguments.run), None
            origin = f"the saved run {arguments.run}"
        else:
            folder, cpu = run_bench()
            origin = "one run of the bench"
        figures = read_log((folder / "run.log").read_text(), str(folder / "run.log"))
        vectors = read_raw(folder / "cmp_noise.raw")
        latch = read_latch(folder / "cmp_noise_latch.dat")
        variance, checks = estimate(vectors, figures, latch)
    except (OSError, NoiseError) as error:
        print(f"cmp_noise: {error}", file=sys.stderr)
        return 1

    totals = summary(variance, figures)
    Path(arguments.record).write_text(record(variance, checks, figures, totals, cpu, origin))
    lsb_v = figures["lsb_mv"] * 1e-3
    for key, _ in GROUPS:
        print(f"{key}_lsb = {np.sqrt(variance[key]) / lsb_v:.4g}")
    print(f"noise_mv = {totals['ip_mv']:.4g}")
    print(f"noise_lsb = {totals['ip_lsb']:.4g}")
    print(f"rl_thermal_ratio = {checks['rl_ratio']:.4g}")
    if cpu is not None:
        print(f"cpu_seconds = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
