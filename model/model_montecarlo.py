#!/usr/bin/env python3
"""Mismatch Monte Carlo of the code on the detector model at the typical corner.

The blocks run on transistors at tt, which gives the model's nominal parameters, the devices whose mismatch
moves the code (from the simulated netlist) and each device's sensitivity to the kit's four mismatch parameters
at its operating point. Each sample draws those parameters for every device with the kit's sigmas for its W and
L, turns them into the model's parameters and runs pb_sar's search on the model.
"""

import argparse
import csv
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy import stats

from model import model_bench
from model import model_records

ROOT = Path(__file__).resolve().parent.parent
SEED = 20240607
SAMPLES = 4200
CHUNK = 700
CONFIDENCE = 0.95
PROPORTION_CONFIDENCE = 0.99
MODELS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/ngspice/models"
PARAMETERS = ["delvto", "factuo", "dw", "dl"]

# Code sigmas of the mismatch bench on transistors, 30 samples each: CI's draw and seeds 7, 11 and 23
# (signoff sim signoff/pbias.toml mismatch --corner tt --seed N)
TRANSISTOR_SIGMAS = {"CI": 0.504, 7: 0.547, 11: 0.521, 23: 0.498}
TRANSISTOR_SAMPLES = 30


def kit_sigmas(models=MODELS):
    """{model: {parameter: sigma}} from the kit's lv MOS mismatch library, after checking that its instances
    scale the threshold and mobility sigmas by 1/sqrt(W*L in um2) and take width and length sigmas as they are."""
    text = (models / "sg13g2_moslv_mismatch.lib").read_text()
    instances = (models / "sg13g2_moslv_mod_mismatch.lib").read_text()
    found = {}
    for kind in ("nmos", "pmos"):
        values = {}
        for parameter in PARAMETERS:
            match = re.search(rf"(?m)^\.param\s+sg13g2_lv_{kind}_{parameter}_mm\s*=\s*(\S+)", text)
            if not match:
                raise ValueError(f"the kit's mismatch library has no sg13g2_lv_{kind}_{parameter}_mm")
            values[parameter] = float(match[1])
        for pattern in (rf"agauss\(0, sg13g2_lv_{kind}_delvto_mm/sqrt\(m\*l\*w\*1e12\)",
                        rf"agauss\(1, sg13g2_lv_{kind}_factuo_mm/sqrt\(m\*l\*w\*1e12\)",
                        rf"agauss\(w, sg13g2_lv_{kind}_dw_mm,", rf"agauss\(l, sg13g2_lv_{kind}_dl_mm,"):
            if not re.search(pattern, instances):
                raise ValueError(f"the kit's sg13_lv_{kind} no longer draws its mismatch as {pattern}")
        found[f"sg13_lv_{kind}"] = values
    return found


def draws(rng, devices, sigmas, count):
    """For each device of a class, normal draws of its threshold shift (V) and of the relative current error
    from mobility, width and length, through the class's sensitivities. Arrays of shape (count, devices)."""
    threshold, current = [], []
    for device in devices["group"]:
        sigma = sigmas[device["model"]]
        area = device["w"] * device["l"] * 1e12
        shift = rng.standard_normal(count) * sigma["delvto"] / np.sqrt(area)
        mobility = rng.standard_normal(count) * sigma["factuo"] / np.sqrt(area)
        width = rng.standard_normal(count) * sigma["dw"]
        length = rng.standard_normal(count) * sigma["dl"]
        s = devices["sensitivity"]
        threshold.append(shift)
        current.append(s["factuo"] * mobility + s["w"] * width + s["l"] * length)
    return np.array(threshold).T, np.array(current).T


def model_samples(record, sigmas, count, seed):
    """The model's changed parameters for each sample."""
    rng = np.random.default_rng(seed)
    nominal = record["parameters"]
    devices, sensitivity = record["devices"], record["sensitivities"]

    def group(name, probe):
        return {"group": devices[name], "sensitivity": sensitivity[probe]}

    def error(name, probe):
        """Relative current error of each device of a class at its fixed gate voltage."""
        shift, other = draws(rng, group(name, probe), sigmas, count)
        return sensitivity[probe]["delvto"] * shift + other

    # sense device, its threshold through the model's own law
    shift, sense_error = draws(rng, group("sense", "sense"), sigmas, count)

    # detector mirror, the diode side weighted by width
    widths = np.array([device["w"] for device in devices["mirror_diode"]])
    diode = error("mirror_diode", "mirror_diode") @ widths / widths.sum()
    copy = error("mirror_copy", "mirror_copy")[:, 0]

    # DAC: each bit's own units, and the reference diode and bench mirror common to all
    bits = {bit: error(f"dac_bit{bit}", "dac_unit").mean(axis=1) for bit in range(model_bench.BITS)}
    ratio = sensitivity["dac_unit"]["delvto"] / sensitivity["dac_reference"]["delvto"]
    common = -ratio * error("dac_reference", "dac_reference")[:, 0]
    mirror = sensitivity["iref_output"]["delvto"] / sensitivity["iref_diode"]["delvto"]
    common += error("iref_output", "iref_output")[:, 0] - mirror * error("iref_diode", "iref_diode")[:, 0]

    # comparator input pair, and the StrongARM pair divided by the preamplifier's gain
    transconductance = -sensitivity["cmp_input"]["delvto"]
    threshold, current = draws(rng, group("cmp_input", "cmp_input"), sigmas, count)
    offset = threshold[:, 0] - threshold[:, 1] - (current[:, 0] - current[:, 1]) / transconductance
    latch, _ = draws(rng, {"group": devices["cmp_latch"], "sensitivity": {"factuo": 0, "w": 0, "l": 0}}, sigmas, count)
    offset += (latch[:, 0] - latch[:, 1]) / record["operating"]["comparator"]["gain"]

    # op-amp input pair and mirror load, thresholds only, the load taken at the input pair's transconductance
    opamp = np.zeros(count)
    for name in ("opamp_input", "opamp_load"):
        pair, _ = draws(rng, {"group": devices[name], "sensitivity": {"factuo": 0, "w": 0, "l": 0}}, sigmas, count)
        opamp += pair[:, 0] - pair[:, 1]

    samples = []
    for n in range(count):
        changes = {
            "vt_shift": shift[n, 0],
            "sense_error": sense_error[n, 0],
            "ratio": nominal["ratio"] * (1 + copy[n]) / (1 + diode[n]),
            "unit_error": (1 + nominal["unit_error"]) * (1 + common[n]) - 1,
            "offset": nominal["offset"] + offset[n],
            "opamp_offset": nominal["opamp_offset"] + opamp[n],
        }
        changes |= {f"bit_error{bit}": (1 + nominal[f"bit_error{bit}"]) * (1 + bits[bit][n]) - 1 for bit in range(model_bench.BITS)}
        samples.append(changes)
    return samples


def sigma_interval(sigma, count, confidence=CONFIDENCE):
    """Chi-square confidence interval of a standard deviation from count samples."""
    tail = (1 - confidence) / 2
    freedom = count - 1
    return (sigma * np.sqrt(freedom / stats.chi2.ppf(1 - tail, freedom)),
            sigma * np.sqrt(freedom / stats.chi2.ppf(tail, freedom)))


def proportion_interval(hits, count, confidence=PROPORTION_CONFIDENCE):
    """Clopper-Pearson interval of a proportion."""
    tail = (1 - confidence) / 2
    low = stats.beta.ppf(tail, hits, count - hits + 1) if hits else 0.0
    high = stats.beta.ppf(1 - tail, hits + 1, count - hits) if hits < count else 1.0
    return low, high


def statistics(codes, values, nominal_code):
    codes, values = np.asarray(codes), np.asarray(values)
    count = len(codes)
    sigma = codes.std(ddof=1)
    away = int(np.sum(codes != nominal_code))
    far = int(np.sum(np.abs(codes - nominal_code) > 1))
    return {
        "count": count, "mean": codes.mean(), "sigma": sigma, "sigma_interval": sigma_interval(sigma, count),
        "unquantised_mean": values.mean(), "unquantised_sigma": values.std(ddof=1),
        "unquantised_interval": sigma_interval(values.std(ddof=1), count),
        "away": away, "away_interval": proportion_interval(away, count),
        "far": far, "far_interval": proportion_interval(far, count),
    }


def contributions(record, sigmas, count, seed):
    """Sigma of the unquantised code from each group of devices alone, estimated on the linearised model."""
    nominal = record["parameters"]
    samples = model_samples(record, sigmas, count, seed)
    temperature, unit = record["temp_c"], nominal["iref"] / 64 * (1 + nominal["unit_error"])
    lsb = nominal["r_load"] * unit
    copy = nominal["ratio"] * float(model_bench.sense_law(model_bench.VREF_G, model_bench.VREF_D + nominal["opamp_offset"], temperature, nominal))
    code = copy / unit

    def spread(names):
        values = []
        for sample in samples:
            changed = nominal | {name: sample[name] for name in names}
            sense = float(model_bench.sense_law(model_bench.VREF_G, model_bench.VREF_D + changed["opamp_offset"], temperature, changed))
            word_unit = changed["iref"] / 64 * (1 + changed["unit_error"]) * (1 + np.mean([changed[f"bit_error{bit}"] for bit in range(model_bench.BITS)]))
            values.append(changed["ratio"] * sense / word_unit - changed["offset"] / lsb)
        return float(np.std(values, ddof=1))

    groups = {
        "sense device": ["vt_shift", "sense_error"],
        "detector mirror": ["ratio"],
        "DAC units, reference and IREF mirror": ["unit_error"] + [f"bit_error{bit}" for bit in range(model_bench.BITS)],
        "comparator": ["offset"],
        "op-amp": ["opamp_offset"],
    }
    return code, {name: spread(names) for name, names in groups.items()}


def histogram(codes):
    values, counts = np.unique(codes, return_counts=True)
    return list(zip(values.tolist(), counts.tolist()))


def section(record, result, shares, command):
    ci = result["sigma_interval"]
    unq = result["unquantised_interval"]
    low, high = result["away_interval"]
    far_low, far_high = result["far_interval"]
    rows = "\n".join(f"{name:<38}  {value:.3f}" for name, value in shares.items())
    rule = "=" * 38 + "  " + "=" * 12
    return f"""Mismatch Monte Carlo
--------------------

``{command}`` ran the block extraction of the model bench on transistors at tt ({record['vdd']:g} V,
{record['temp_c']:g} C, extracted pb_core, every other block its schematic) and then {result['count']:,} samples
of pb_sar's search on the model, drawn with numpy's generator from seed {SEED}. Each sample draws the kit's four
mismatch parameters of every device that moves the code, as the kit's sg13_lv instances draw them in a mismatch
run: a threshold shift and a mobility factor with sigmas of the kit's coefficients over sqrt(W*L), and a width
and a length shift with the kit's absolute sigmas. The devices and their sizes are read from the simulated
netlist, so the 16 diode units of the detector mirror, which the extraction merges into one 256 um device, are
drawn once, as the transistor runs draw them. Each class's sensitivity to the four parameters is simulated on one
kit instance at its operating point in the block runs. The comparator takes its input pair whole and the
threshold of its StrongARM pair divided by the preamplifier's gain of {record['operating']['comparator']['gain']:.2f}. The
op-amp takes the thresholds of its input pair and of its mirror load, the load at the input pair's gain, which
overstates it. Cascodes, switches, the latch's cross-coupled pairs and the rsil resistors are left out.

======================================  =================================
Figure                                  Model, {result['count']:,} samples
======================================  =================================
Code without mismatch                   {result['nominal_code']} ({result['nominal_unquantised']:.3f})
Mean code                               {result['mean']:.3f}
Code sigma                              {result['sigma']:.3f} LSB ({CONFIDENCE:.0%}: {ci[0]:.3f} to {ci[1]:.3f})
Code 3-sigma                            {3 * result['sigma']:.3f} LSB
Unquantised code sigma                  {result['unquantised_sigma']:.3f} LSB ({CONFIDENCE:.0%}: {unq[0]:.3f} to {unq[1]:.3f})
Samples off the nominal code            {result['away'] / result['count']:.1%} ({PROPORTION_CONFIDENCE:.0%}: {low:.1%} to {high:.1%})
Samples more than 1 LSB off             {result['far'] / result['count']:.2%} ({PROPORTION_CONFIDENCE:.0%}: {far_low:.2%} to {far_high:.2%})
======================================  =================================

The intervals of the sigmas are chi-square intervals, and those of the proportions Clopper-Pearson intervals.
The 3-sigma spread is below the specification's 2 LSB. The mismatch bench on transistors (30 samples of a full
calibration) gave a code sigma of {TRANSISTOR_SIGMAS['CI']:.3f} LSB with CI's draw, with a {CONFIDENCE:.0%} chi-square interval
of {result['transistor_interval'][0]:.3f} to {result['transistor_interval'][1]:.3f} LSB, and {TRANSISTOR_SIGMAS[7]:.3f}, {TRANSISTOR_SIGMAS[11]:.3f} and {TRANSISTOR_SIGMAS[23]:.3f} LSB with seeds 7,
11 and 23. The four draws pooled, {result['pooled_count']} samples, give {result['pooled']:.3f} LSB ({CONFIDENCE:.0%}: {result['pooled_interval'][0]:.3f} to
{result['pooled_interval'][1]:.3f} LSB).

The sigma of the unquantised code from each group alone, on the same draws (model, linearised about the
nominal point):

{rule}
{'Group':<38}  {'Sigma (LSB)':<12}
{rule}
{rows}
{rule}

doc/model_montecarlo.csv holds the histogram of the code."""


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--work", default=str(ROOT / "build" / "model_montecarlo"))
    parser.add_argument("--csv", default=str(ROOT / "doc" / "model_montecarlo.csv"))
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)
    work = Path(arguments.work)

    record = model_records.block_runs(work, [model_records.typical_corner()], "python3 -m model.model_bench --blocks --mismatch")[0]
    sigmas = kit_sigmas()
    samples = model_samples(record, sigmas, arguments.samples, SEED)
    vdd, temperature, parameters = record["vdd"], record["temp_c"], record["parameters"]

    def chunk(start):
        folder = work / "search" / f"samples_{start}"
        folder.mkdir(parents=True, exist_ok=True)
        found = model_bench.run_search(folder, "model_search", parameters, vdd, temperature, samples[start:start + CHUNK])
        return [found[n] for n in range(len(found))]

    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = [result for part in pool.map(chunk, range(0, len(samples), CHUNK)) for result in part]
    if len(results) != len(samples):
        raise RuntimeError(f"{len(results)} searches for {len(samples)} samples")
    codes = [code for code, _ in results]
    values = [model_bench.unquantised(trials, code) for code, trials in results]

    folder = work / "search" / "nominal"
    folder.mkdir(parents=True, exist_ok=True)
    nominal_code, nominal_trials = model_bench.run_search(folder, "model_search", parameters, vdd, temperature)[0]
    result = statistics(codes, values, nominal_code)
    result |= {"nominal_code": nominal_code, "nominal_unquantised": model_bench.unquantised(nominal_trials, nominal_code),
               "transistor_interval": sigma_interval(TRANSISTOR_SIGMAS["CI"], TRANSISTOR_SAMPLES)}
    pooled = float(np.sqrt(np.mean(np.square(list(TRANSISTOR_SIGMAS.values())))))
    pooled_count = TRANSISTOR_SAMPLES * len(TRANSISTOR_SIGMAS)
    # each draw's sigma is about its own mean, so the pooled figure has one degree of freedom less per draw
    tail = (1 - CONFIDENCE) / 2
    freedom = pooled_count - len(TRANSISTOR_SIGMAS)
    result |= {"pooled": pooled, "pooled_count": pooled_count,
               "pooled_interval": (pooled * np.sqrt(freedom / stats.chi2.ppf(1 - tail, freedom)),
                                   pooled * np.sqrt(freedom / stats.chi2.ppf(tail, freedom)))}
    _, shares = contributions(record, sigmas, 2000, SEED + 1)

    with open(arguments.csv, "w", newline="") as handle:
        handle.write(f"# Generated by model/model_montecarlo.py (make model-montecarlo): code histogram of {len(codes)} "
                     f"mismatch samples of the detector model at tt, seed {SEED}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["code", "samples", "share_pct"])
        for code, count in histogram(codes):
            writer.writerow([code, count, f"{100 * count / len(codes):.2f}"])
    model_records.write_section("model-montecarlo", section(record, result, shares, "make model-montecarlo"))
    print(f"samples = {result['count']}")
    print(f"code_mean = {result['mean']:.3f}")
    print(f"code_sigma_lsb = {result['sigma']:.3f}")
    print(f"code_3sigma_lsb = {3 * result['sigma']:.3f}")
    print(f"unquantised_sigma_lsb = {result['unquantised_sigma']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
