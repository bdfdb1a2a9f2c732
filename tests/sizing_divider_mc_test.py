"""Tests of the divider cell's mismatch spread."""

import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from harness import Harness, near, raises, within_band

from sizing import annotate, devices, offset, preamp, spice, tables

test = Harness()
KIT = os.path.join(spice.PDK_ROOT, "sky130A", "libs.tech", "combined")
MODELS = ("continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
          "continuous/parameters_cap_nom.spice", "continuous/models_global.spice", "continuous/models_fet.spice",
          "continuous/models_bjt.spice", "continuous/models_diodes.spice", "continuous/models_resistors.spice",
          "continuous/models_capacitors.spice", "corners/tt.spice", "corners/tt/specialized_cells.spice",
          "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice")
DIODE = (2.0, 20.0, 16)
CHAIN = (0.42, 10.0, 2)
INPUT_CURRENT = 2e-9
SUPPLY = 1.8
CHAIN_DRAIN = 0.4
TEMPERATURE = 27
SEEDS = range(1, 41)
WORKERS = 4
RUN_TIMEOUT = 60
SPREAD_FLOOR = 1e-4
# Catch an estimate that is off by a factor of 2 either way
SIGMA_BAND = (0.7, 1.4)

# Fit the nfet at tt, 27 C
# Fit this one device only, because preamp.Context fits every device at
# every corner and takes about 13 s to start.
print("  fitting the nfet at tt, 27 C")
nfet = devices.Device(tables.read(os.path.join(preamp.HERE, "devices.tsv"), tables.DEVICES), "nfet", "tt", TEMPERATURE)
slope_voltage = nfet.slope * nfet.ut
constants = offset.coefficients()
predicted = offset.ratio_sigma(constants, "nfet", DIODE, CHAIN, slope_voltage)
print(f"  n UT {slope_voltage * 1e3:.3f} mV, predicted spread {predicted * 100:.3f} %")
measured = {}


def deck(seed, mismatch=1):
    """Write the divider cell alone at one seed, with the kit's mismatch on or off."""
    lines = [f"* divider cell at tt, {TEMPERATURE} C, seed {seed}", f".param MC_MM_SWITCH={mismatch}",
             ".param MC_PR_SWITCH=0", ".param corner_factor=1", ".param process_mc_factor=1",
             ".param mismatch_factor=1"]
    for name in MODELS:
        path = os.path.join(KIT, name)
        if not os.path.isfile(path):
            raise AssertionError(f"the kit's {name} is missing")
        lines.append(f".include {path}")
    lines += [f".option seed={seed} gmin=1e-15 rshunt=1e15 gminsteps=0", f".temp {TEMPERATURE}",
              f"vdd vdd 0 {SUPPLY}", f"iin vdd input {INPUT_CURRENT}", "vinput input diode 0",
              f"vchain top 0 {CHAIN_DRAIN}"]

    # Place the diode's parallel units
    width, length, parallel = DIODE
    lines += [f"xdiode{index} diode diode 0 0 {offset.DEVICES['nfet']} w={width} l={length}"
              for index in range(parallel)]

    # Stack the chain's units from the held drain down to ground
    width, length, series = CHAIN
    nodes = ["top"] + [f"chain{index}" for index in range(1, series)] + ["0"]
    lines += [f"xchain{index} {nodes[index]} diode {nodes[index + 1]} 0 {offset.DEVICES['nfet']} w={width} l={length}"
              for index in range(series)]

    lines += [".control", "set num_threads=1", "op", "print i(vchain) i(vinput)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def printed(lines, name):
    """Read one value that the deck printed, or fail on a missing, repeated or garbled one."""
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$")
    found = [match.group(1) for match in map(pattern.match, lines) if match]
    if len(found) != 1:
        raise AssertionError(f"{name} printed {len(found)} times, expected once")
    try:
        value = float(found[0])
    except ValueError:
        raise AssertionError(f"{name} reads '{found[0]}'")
    if not math.isfinite(value):
        raise AssertionError(f"{name} reads '{found[0]}'")
    return value


def chain_ratio(seed, mismatch=1):
    """Run one seed and give the chain current over the input current."""
    lines = spice.run(deck(seed, mismatch), timeout=RUN_TIMEOUT, init=annotate.INIT)
    chain = -printed(lines, "i(vchain)")
    given = printed(lines, "i(vinput)")
    if chain <= 0 or given <= 0:
        raise AssertionError(f"seed {seed}: chain {chain:.4g} A and input {given:.4g} A are not both positive")
    return chain / given


def run_samples():
    """Run every seed, a few at a time, and give the ratios in seed order."""
    ratios = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {pool.submit(chain_ratio, seed): seed for seed in SEEDS}
        for done, future in enumerate(as_completed(futures), 1):
            ratios[futures[future]] = future.result()
            if done % 10 == 0:
                print(f"  {done} of {len(SEEDS)} samples done")
    return [ratios[seed] for seed in SEEDS]


def spread(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


# Give a positive, finite spread for the cell
def prediction_finite():
    if not (math.isfinite(predicted) and predicted > 0):
        raise AssertionError(f"the predicted spread is {predicted!r}")


test.case("divider_prediction_finite", prediction_finite)


# Refuse a slope voltage of 0
def slope_refused():
    raises(lambda: offset.ratio_sigma(constants, "nfet", DIODE, CHAIN, 0.0), offset.OffsetError, "slope voltage")


test.case("divider_slope_refused", slope_refused)


# Halve the spread with four times every unit count
def units_halve():
    larger = offset.ratio_sigma(constants, "nfet", (*DIODE[:2], 4 * DIODE[2]), (*CHAIN[:2], 4 * CHAIN[2]), slope_voltage)
    near("four times the units", larger, predicted / 2, 1e-12)


test.case("divider_units_halve", units_halve)


# Work out one W 2 um L 20 um unit's threshold spread by hand
def unit_threshold_by_hand():
    expected = (3.356e-3 / math.sqrt(2.0 * 20.0) * (0.008 * 8 / 20.0 + 0.992) * (0.035 * 7 / 2.0 + 0.965)
                * (0.001 * 56 / (2.0 * 20.0) + 0.999))
    near("one unit", offset.threshold_sigma(constants["nfet"], "nfet", 2.0, 20.0), expected, 1e-9)


test.case("divider_unit_threshold_by_hand", unit_threshold_by_hand)


# Refuse a missing, repeated, garbled or infinite printed value
def print_refused():
    raises(lambda: printed(["i(vinput) = 2.000000e-09"], "i(vchain)"), AssertionError, "0 times")
    raises(lambda: printed(["i(vchain) = -3.7e-11", "i(vchain) = -3.7e-11"], "i(vchain)"), AssertionError, "2 times")
    raises(lambda: printed(["i(vchain) = -3.7e-11A"], "i(vchain)"), AssertionError, "reads '-3.7e-11A'")
    raises(lambda: printed(["i(vchain) = nan"], "i(vchain)"), AssertionError, "reads 'nan'")


test.case("divider_print_refused", print_refused)


# Run the samples, and check that the seeds spread them and that they alone do not
def mismatch_applied():
    print(f"  running {len(SEEDS)} mismatch samples, {WORKERS} at a time")
    started = time.monotonic()
    ratios = measured["ratios"] = run_samples()
    measured["seconds"] = time.monotonic() - started
    logs = [math.log(ratio) for ratio in ratios]
    width = max(logs) - min(logs)
    print(f"  ln(I_chain / I_in) from {min(logs):.4f} to {max(logs):.4f} in {measured['seconds']:.1f} s")
    if width <= SPREAD_FLOOR:
        raise AssertionError(f"the samples spread by {width:.3g}, not above {SPREAD_FLOOR:g}")

    # Run two seeds with the mismatch switched off
    print("  running seeds 1 and 2 without mismatch")
    first, second = chain_ratio(1, mismatch=0), chain_ratio(2, mismatch=0)
    if first != second:
        raise AssertionError(f"without mismatch seed 1 gives {first:.6g} and seed 2 {second:.6g}")


test.case("divider_mismatch_applied", mismatch_applied)


# Hold the predicted spread against the sample sigma of ln(I_chain / I_in)
def sigma_against_samples():
    if "ratios" not in measured:
        raise AssertionError("the mismatch samples did not run")
    ratios = measured["ratios"]
    if len(ratios) != len(SEEDS):
        raise AssertionError(f"{len(ratios)} samples, expected {len(SEEDS)}")
    sample = spread([math.log(ratio) for ratio in ratios])
    print(f"  samples: sigma {sample * 100:.3f} %; predicted {predicted * 100:.3f} %, ratio {sample / predicted:.3f}")
    within_band("the samples' spread", sample, predicted, SIGMA_BAND)


test.case("divider_sigma_against_samples", sigma_against_samples)

sys.exit(test.finish())
