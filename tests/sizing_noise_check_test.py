"""Tests of the stage's noise check against the sizing model."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from harness import CASES, Harness, equal, near, raises

from sizing import noise_check

test = Harness()
folder = os.path.join(CASES, "sizing")
FLAT = os.path.join(folder, "noise_flat.txt")
GARBLED = os.path.join(folder, "noise_garbled.txt")
MISSING = os.path.join(folder, "noise_no_such_output.txt")

# Hand figures of the flat case
# Every spectrum is flat and the gain is 10, so each device's referred
# density is its output density squared over 100, in V2/Hz:
#   gm1   xgm1_pair (2e-5)^2 / 100                                  = 4e-12
#   bias  xgm1_tail 1e-14 + xpnp 9e-12                               = 9.01e-12
#   vref  xvref_sink                                                 = 1e-12
#   gm2   xgm2_string                                                = 2.5e-13
#   gm3   xgm3_tail_a                                                = 1.6e-13
#   other xhold 1e-18 + rload, a bench device outside the stage 4e-14 = 4.0001e-14
# The parts of a device (.1overf, .id, _thermal, _ic) are not added again.
# From 0.5 to 7 Hz each power is 6.5 times its density; the sweep runs
# from 0.5 to 0.5 10^1.2 = 7.92447 Hz.
DENSITY = {"gm1": 4e-12, "bias": 9.01e-12, "vref": 1e-12, "gm2": 2.5e-13, "gm3": 1.6e-13, "other": 4.0001e-14}
SWEEP_TOP = 0.5 * 10 ** 1.2
SWEEP_TOTAL = math.sqrt(sum(DENSITY.values()) * (SWEEP_TOP - 0.5))


def flat(total=SWEEP_TOTAL):
    return noise_check.analyse(FLAT, FLAT, total, "xdut")


# Sort instance names into groups, first rule first
def grouping():
    expected = {
        "xgm1_pair": "gm1", "xgm1_mirror_a": "gm1", "xgm1_load": "gm1",
        "xgm1_tail": "bias", "xgm1_tail_ptat": "bias", "xgm1_tail_diode": "bias", "xgm1_sink": "bias",
        "xgm2_tail_a": "gm2", "xgm2_sink": "gm2", "xgm2_string": "gm2",
        "xgm3_fast_b": "gm3", "xgm3_lower_a": "gm3",
        "xvref_diode": "vref", "xvref_feed": "vref", "xvref_sink": "vref",
        "xpnp": "bias", "xptat_string": "bias", "xsum_ctat": "bias", "xstart_pull": "bias", "xinverter_n": "bias",
        "xhold": "other", "xhold_twin": "other", "xcapacitors": "other", "xvref_filter": "filter",
        "xvref_bypass": "filter", "xvref_capacitor": "filter", "xcascode_diode": "bias", "xgm1_cascode": "bias",
        "xgm2_cascode": "gm2", "xvref_cascode": "vref", "xhold_inverter_p": "bias",
    }
    for instance, group in expected.items():
        equal(instance, noise_check.group_of(instance), group)
    print(f"  {len(expected)} instance names sorted")


test.case("noise_check_grouping", grouping)


# Find the stage instance in a device's hierarchical name
def instances():
    equal("mosfet", noise_check.instance_of("m.xdut.xgm1_pair.x3.msky130_fd_pr__pfet_01v8", "xdut"), "xgm1_pair")
    equal("resistor", noise_check.instance_of("r.xdut.xgm3_string.x12.x0.rend1", "xdut"), "xgm3_string")
    equal("bench device", noise_check.instance_of("rload", "xdut"), "rload")


test.case("noise_check_instance_names", instances)


# Report a name of no group in the other row, with its power
def unknown_names_reported():
    result = flat()
    equal("other members", result["members"]["other"], ["rload", "xhold"])
    near("other power", result["groups"]["other"], 6.5 * DENSITY["other"], 1e-6)
    print(f"  other: {', '.join(result['members']['other'])}")


test.case("noise_check_unknown_names_reported", unknown_names_reported)


# Integrate the flat case by hand, group by group
def flat_by_hand():
    result = flat()
    for group, density in DENSITY.items():
        near(f"{group} power", result["groups"][group], 6.5 * density, 1e-6)
    total = math.sqrt(sum(result["groups"].values()))
    print(f"  groups add up to {total * 1e6:.5f} uV from 0.5 to 7 Hz, by hand {math.sqrt(6.5 * sum(DENSITY.values())) * 1e6:.5f} uV")
    near("sum ratio", result["sum_ratio"], 1.0, 1e-6)


test.case("noise_check_flat_by_hand", flat_by_hand)


# Integrate a flat and a 1/f density directly
# A flat 1e-12 V2/Hz gives 6.5e-12 V2 from 0.5 to 7 Hz, and 1e-12 / f gives
# 1e-12 ln(14) = 2.63906e-12 V2, with the band's top inside a segment.
def band_by_hand():
    grid = 0.5 * 10 ** (np.arange(13) / 10)
    near("flat", noise_check.band_power(grid, np.full(13, 1e-12), (0.5, 7.0)), 6.5e-12, 1e-9)
    near("1/f", noise_check.band_power(grid, 1e-12 / grid, (0.5, 7.0)), 2.63906e-12, 1e-5)


test.case("noise_check_band_by_hand", band_by_hand)

# Refuse a spectrum that stops short of the band
test.case("noise_check_short_spectrum_refused", lambda: raises(
    lambda: noise_check.band_power([0.5, 1.0, 6.9], [1e-12] * 3, (0.5, 7.0)), noise_check.NoiseCheckError,
    "not the band 0.5 to 7 Hz"))

# Hold the sum just inside 1 % and refuse it just past, each way
test.case("noise_check_sum_just_inside_above", lambda: near(
    "ratio", noise_check.check_sum(1.0099 ** 2, 1.0), 1.0099, 1e-12))
test.case("noise_check_sum_just_inside_below", lambda: near(
    "ratio", noise_check.check_sum(0.9901 ** 2, 1.0), 0.9901, 1e-12))
test.case("noise_check_sum_just_past_above_refused", lambda: raises(
    lambda: flat(SWEEP_TOTAL / 1.0101), noise_check.NoiseCheckError, r"\+1\.01 %, outside 1 %"))
test.case("noise_check_sum_just_past_below_refused", lambda: raises(
    lambda: flat(SWEEP_TOTAL / 0.9899), noise_check.NoiseCheckError, r"-1\.01 %, outside 1 %"))
test.case("noise_check_no_total_refused", lambda: raises(
    lambda: noise_check.check_sum(1e-12, 0.0), noise_check.NoiseCheckError, "no noise to compare"))

# Refuse a garbled and a missing ngspice output
test.case("noise_check_garbled_output_refused", lambda: raises(
    lambda: noise_check.analyse(GARBLED, FLAT, SWEEP_TOTAL, "xdut"), noise_check.NoiseCheckError, "not a number"))
test.case("noise_check_missing_output_refused", lambda: raises(
    lambda: noise_check.analyse(MISSING, FLAT, SWEEP_TOTAL, "xdut"), noise_check.NoiseCheckError, "no ngspice output"))
test.case("noise_check_missing_vref_output_refused", lambda: raises(
    lambda: noise_check.analyse(FLAT, MISSING, SWEEP_TOTAL, "xdut"), noise_check.NoiseCheckError, "no ngspice output"))
test.case("noise_check_missing_total_refused", lambda: raises(
    lambda: noise_check.inoise_total(["Note: Simulation executed from .control section"]), noise_check.NoiseCheckError,
    "0 NOISE_TOTAL lines"))


# Read the model's figures from the sizing report
def model_figures():
    figures = noise_check.model_noise(os.path.join(folder, "noise_sizing_report.rst"), ["tt, 27 C, 1.5 V, flat"])
    near("Gm1", figures["tt, 27 C, 1.5 V, flat"]["gm1"], 6.02e-6, 1e-12)
    near("vref", figures["tt, 27 C, 1.5 V, flat"]["vref"], 2.66e-6, 1e-12)
    near("bias", figures["tt, 27 C, 1.5 V, flat"]["bias"], 0.21e-6, 1e-12)
    near("filter", figures["tt, 27 C, 1.5 V, flat"]["filter"], 0.95e-6, 1e-12)
    near("total", figures["tt, 27 C, 1.5 V, flat"]["total"], 6.9e-6, 1e-12)


test.case("noise_check_model_figures", model_figures)

# Refuse a point that the report's Noise table lacks, though another table has it
test.case("noise_check_model_point_missing_refused", lambda: raises(
    lambda: noise_check.model_noise(os.path.join(folder, "noise_sizing_report.rst"), ["ff_ll, 70 C, 1.8 V, flat"]),
    noise_check.NoiseCheckError, "no row for ff_ll, 70 C, 1.8 V, flat"))


# Hold the groups' total to the model's total
# Groups of 9 and 16 in power give 5 against a model total of 4: a ratio of
# 1.25 lies on the limit, and a total a little above or below passes or fails.
def total_case(groups, model):
    return {"name": "case", "groups": groups, "model": {"total": model}}


test.case("noise_check_total_on_the_limit", lambda: near(
    "ratio", noise_check.check_total(total_case({"gm1": 9.0, "gm2": 16.0}, 4.0)), 1.25, 1e-12))
test.case("noise_check_total_just_inside_below", lambda: near(
    "ratio", noise_check.check_total(total_case({"gm1": 9.0, "gm2": 16.0}, 5.0 / 0.76)), 0.76, 1e-12))
test.case("noise_check_total_just_past_above_refused", lambda: raises(
    lambda: noise_check.check_total(total_case({"gm1": 9.0, "gm2": 16.0}, 5.0 / 1.26)), noise_check.NoiseCheckError,
    "1.260 times the model's"))
test.case("noise_check_total_just_past_below_refused", lambda: raises(
    lambda: noise_check.check_total(total_case({"gm1": 16.0, "gm2": 9.0}, 5.0 / 0.74)), noise_check.NoiseCheckError,
    "0.740 times the model's"))


# Swap the passive corner into the kit's process section
def passive_corner():
    text = "\n".join(noise_check.models("ff", "low", "low"))
    for name in ("parameters_fet_ff.spice", "parameters_res_low.spice", "parameters_cap_low.spice", "res_low__cap_low.spice"):
        if name not in text:
            raise AssertionError(f"the ff_ll models do not load {name}")
    if "res_nom" in text or "res_typical" in text:
        raise AssertionError("the ff_ll models still load a nominal passive file")
    if "parameters_res_nom.spice" not in "\n".join(noise_check.models("tt")):
        raise AssertionError("the tt models do not load the nominal resistor")


test.case("noise_check_passive_corner", passive_corner)
test.case("noise_check_mixed_passives_refused", lambda: raises(
    lambda: noise_check.models("ff", "low", "typ"), noise_check.NoiseCheckError, "mixes"))


# Take the bench's circuit and noise command, and sweep one point past 7 Hz
def bench():
    circuit = noise_check.bench_circuit()
    equal("stage instance", circuit["top"], "xdut")
    equal("noise output", (circuit["output"], circuit["source"], circuit["points"]), ("v(out)", "vs", 100))
    stop = noise_check.sweep_stop(0.5, 7.0, 100)
    if not 7.0 < stop < 0.5 * 10 ** 1.16:
        raise AssertionError(f"the sweep stops at {stop:g} Hz")
    print(f"  sweep from 0.5 to {stop:.6g} Hz")


test.case("noise_check_bench_circuit", bench)

sys.exit(test.finish())
