"""Tests of the operating point that the sizing gives the bandpass bench's check."""

import math
import os
import subprocess
import sys
import tempfile
from fractions import Fraction

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from harness import CASES, ROOT, Harness, equal, near, raises, within_band

from sizing import annotate, offset, preamp, tables

test = Harness()
SIZING = os.path.join(CASES, "sizing")
SAMPLES = os.path.join(SIZING, "residual_samples_tt.tsv")
SAMPLE_COUNT = 40
# Catch an estimate that is off by a factor of 2 either way
SIGMA_BAND = (0.7, 1.4)
print("  reading the locked corners")
points = preamp.corner_points(*preamp.read_limits())


def case_lines(name):
    with open(os.path.join(SIZING, name)) as channel:
        return channel.read().splitlines()


def tcl_value(path, *keys, keys_only=False):
    """Read one entry of the stage's parameters, or its keys, as Tcl reads it."""
    words = " ".join(str(key) for key in keys)
    value = f"[dict get $preamp::params {words}]"
    if keys_only:
        value = f"[dict keys {value}]"
    script = f"source {{{path}}}\nputs {value}\n"
    result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, timeout=60)
    if result.returncode != 0:
        raise AssertionError(f"tclsh could not read {words}: {result.stderr.strip()}")
    return result.stdout.strip()


def read_samples(path):
    """Read the residuals of the mismatch samples, or fail on a garbled or short file."""
    residuals = []
    with open(path) as channel:
        lines = channel.read().splitlines()
    if not lines or "signoff sim" not in "".join(lines[:3]):
        raise ValueError(f"{path}: the header does not name the run")
    for number, line in enumerate(lines, 1):
        if line.startswith("#"):
            continue
        fields = line.split("\t")
        if len(fields) != 3:
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected 3")
        value = float(fields[1])
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: residual {fields[1]}")
        residuals.append(value)
    if len(residuals) != SAMPLE_COUNT:
        raise ValueError(f"{path}: {len(residuals)} samples, expected {SAMPLE_COUNT}")
    return residuals


# Sum the supply current of round bias currents by hand
# With unit 100 nA, PTAT 20 nA, CTAT 40 nA and start-up 1 nA, the bias takes
# 2 x 20 + 40 + 100 / 18 x (1 + 8 / 32) + 20 / 18 + 1 = 89.0556 nA, with one
# PTAT unit for the cascode bias. vref takes 2 x 10. Each tail takes two
# units of its diode, so Gm1 takes 2.5 x 10, Gm2 2.5 x 2.5 + 2 x 2.5 / 26 =
# 6.4423 and Gm3 2.5 x 5 + 2 x 5 / 504 = 12.5198, which makes 153.0177 nA.
def current_by_hand():
    design = {"gm1": {"ratio": Fraction(1, 10)}, "gm2": {"ratio": Fraction(1, 40), "division": 26},
              "gm3": {"ratio": Fraction(1, 20), "division": 504}, "vref": {"ratio": Fraction(1, 10)},
              "bias_startup": 1e-9}
    branches = preamp.supply_branches(design, {"unit": 100e-9, "ptat": 20e-9, "ctat": 40e-9})
    print(f"  total {branches['total'] * 1e9:.4f} nA")
    near("bias", branches["bias"], 89.05556e-9, 1e-6)
    near("vref", branches["vref"], 20e-9, 1e-6)
    near("Gm1", branches["gm1"], 25e-9, 1e-6)
    near("Gm2", branches["gm2"], 6.442308e-9, 1e-6)
    near("total", branches["total"], 153.0177e-9, 1e-6)


test.case("operating_current_by_hand", current_by_hand)


# Part the model's current from the schematic's just past 10 % on either side, and not just inside
def current_agreement():
    for model_na, measured_na, apart in ((109.9, 100.0, False), (110.1, 100.0, True),
                                         (90.1, 100.0, False), (89.9, 100.0, True)):
        equal(f"{model_na} nA against {measured_na} nA", preamp.current_apart(model_na * 1e-9, measured_na), apart)


test.case("operating_current_agreement", current_agreement)


# Read the kit's matching constants, and refuse a missing file and one without the pfet's
def matching_constants():
    found = offset.coefficients()
    equal("constants", found, {"nfet": 3.356e-3, "pfet": 5.856e-3})
    raises(lambda: offset.coefficients(os.path.join(SIZING, "no_such_models.spice")), offset.OffsetError, "missing")
    raises(lambda: offset.coefficients(os.path.join(SIZING, "models_global_no_pfet.spice")), offset.OffsetError,
           "no matching constant for sky130_fd_pr__pfet_01v8")


test.case("offset_matching_constants", matching_constants)


# Scale the nfet's spread by the kit's factor of W and L, and leave the pfet's alone
# At W 0.42 um and L 10 um the factor is 0.9984 x 1.5483 x 1.0123 = 1.5649.
def threshold_sigma():
    near("nfet", offset.threshold_sigma(4e-3, "nfet", 0.42, 10), 4e-3 / math.sqrt(4.2) * 1.564922, 1e-6)
    near("pfet", offset.threshold_sigma(6e-3, "pfet", 0.42, 10), 6e-3 / math.sqrt(4.2), 1e-12)
    near("pfet side of two units", offset.threshold_sigma(6e-3, "pfet", 10, 5, 2), 0.6e-3, 1e-12)


test.case("offset_threshold_sigma", threshold_sigma)


# Sum Gm3's offset by hand
# With 6 and 4 mV um, a 5 nA tail, 100 nS, 100 MOhm and a source factor of
# 1.2, one side's current needs 5 nA x (10 + 60) MOhm = 0.35 V. The pair gives
# sqrt 2 x 0.6 = 0.849 mV, the tails sqrt 2 x 0.949 mV x 20 /V x 5 nA x 60 MOhm
# = 8.050 mV, the diodes of 100 units sqrt 2 x 3.054 mV / 10 / 35 mV x 0.35 V
# = 4.320 mV, the chains of 4 units 21.598 mV and the load at 50 mV 22.913 mV,
# 32.797 mV in all.
def offset_by_hand():
    shapes = {"pair": (10.0, 5.0, 2), "tail": (2.0, 20.0), "diode": (0.42, 10.0, 100), "chain": (0.42, 10.0, 4),
              "load": (0.42, 16.0, 1)}
    operating = {"tail": 5e-9, "gm_pair": 100e-9, "resistor": 100e6, "source": 1.2, "tail_gm_over_id": 20.0,
                 "nfet_slope_voltage": 0.035, "pfet_slope_voltage": 0.05}
    items, total = offset.gm3_offset({"nfet": 4e-3, "pfet": 6e-3}, shapes, operating)
    found = dict(items)
    print("  " + ", ".join(f"{name} {value * 1e3:.3f} mV" for name, value in items))
    for name, expected in (("pair thresholds", 0.8485e-3), ("tails", 8.0498e-3), ("divider diodes", 4.3196e-3),
                           ("output chains", 21.598e-3), ("pfet load mirror", 22.913e-3)):
        near(name, found[name], expected, 1e-4)
    near("sum", total, 32.797e-3, 1e-4)


test.case("offset_by_hand", offset_by_hand)


# Hold the committed tt spread against the sample sigma of 40 mismatch runs
def sigma_against_samples():
    residuals = read_samples(SAMPLES)
    mean = sum(residuals) / len(residuals)
    sample = math.sqrt(sum((value - mean) ** 2 for value in residuals) / (len(residuals) - 1))
    estimate = float(tcl_value(preamp.PARAMS, "residual_sigma_mv", "tt"))
    print(f"  samples: mean {mean:.2f} mV, sigma {sample:.2f} mV; sizing {estimate:.3g} mV, ratio {estimate / sample:.3f}")
    within_band("the sizing's spread in mV", estimate, sample, SIGMA_BAND)


test.case("residual_sigma_against_samples", sigma_against_samples)


# Refuse a sample file with a garbled residual and one that is a sample short
def samples_refused():
    raises(lambda: read_samples(os.path.join(SIZING, "residual_samples_garbled.tsv")), ValueError, "could not convert")
    raises(lambda: read_samples(os.path.join(SIZING, "residual_samples_short.tsv")), ValueError, "39 samples")


test.case("residual_samples_refused", samples_refused)


# Read the committed figures as Tcl nested dicts at every corner
def committed_params():
    for corner in ("tt", "ss_hh", "ff_ll"):
        for temperature in (0, 27, 70):
            current = float(tcl_value(preamp.PARAMS, "operating_current_na", corner, temperature))
            if not 50 < current < 250:
                raise AssertionError(f"{current} nA at {corner}, {temperature} C is implausible")
        for temperature in (0, 70):
            for supply in ("1.5", "1.8"):
                residual = float(tcl_value(preamp.PARAMS, "residual_mv", corner, temperature, supply))
                if not -100 < residual < 100:
                    raise AssertionError(f"{residual} mV at {corner}, {temperature} C, {supply} V is implausible")
        float(tcl_value(preamp.PARAMS, "residual_sigma_mv", corner))
    equal("tt temperatures of the residual", tcl_value(preamp.PARAMS, "residual_mv", "tt", keys_only=True), "0 27 70")


test.case("operating_params_committed", committed_params)


# Write the figures as nested dicts that Tcl reads back
def entries_written():
    figures = {"current": {"tt": {0: 150.123e-9, 27: 147e-9}},
               "residual": {"tt": {0.0: {1.8: 29.334, 1.5: 16.97}, 27.0: {1.5: -3.25}}},
               "sigma": {"tt": 31.04e-3}}
    entries = dict(preamp.operating_entries(figures))
    equal("current", entries["operating_current_na"], "{tt {0 150.1 27 147}}")
    equal("residual", entries["residual_mv"], "{tt {0 {1.5 16.97 1.8 29.33} 27 {1.5 -3.25}}}")
    equal("sigma", entries["residual_sigma_mv"], "{tt 31.04}")
    with tempfile.TemporaryDirectory(prefix="operating-") as folder:
        path = os.path.join(folder, "params.tcl")
        lines = [f"        {name} {value} \\" for name, value in entries.items()]
        with open(path, "w") as channel:
            channel.write("namespace eval preamp {\n    variable params [dict create \\\n" + "\n".join(lines) + "\n    ]\n}\n")
        equal("read back", tcl_value(path, "residual_mv", "tt", "0", "1.8"), "29.33")


test.case("operating_entries_written", entries_written)


# Take the current and the residual from the bench's log, and refuse a missing, garbled or negative one
def bench_operating():
    equal("figures", annotate.operating(case_lines("bandpass_log_operating.txt")),
          {"idd_na": 150.61, "residual_mv": -16.97})
    raises(lambda: annotate.operating(case_lines("bandpass_log_good.txt")), annotate.AnnotationError, "no residual_mv")
    raises(lambda: annotate.operating(case_lines("bandpass_log_residual_garbled.txt")), annotate.AnnotationError,
           "residual_mv reads 'nan'")
    raises(lambda: annotate.operating(case_lines("bandpass_log_residual_twice.txt")), annotate.AnnotationError,
           "residual_mv twice")
    raises(lambda: annotate.operating(case_lines("bandpass_log_current_negative.txt")), annotate.AnnotationError,
           "not a positive current")


test.case("annotate_operating", bench_operating)


# Read the committed residuals, and refuse a table without a point's row or with a garbled or missing residual
def annotation_residual():
    figures = preamp.read_operating(preamp.ANNOTATION, points)
    equal("points", len(figures), len(points))
    raises(lambda: preamp.read_operating(os.path.join(SIZING, "annotation_residual_row_missing.tsv"), points),
           preamp.SizingError, r"no residual at ss_hh, 70 C, 1.8 V")
    raises(lambda: preamp.read_operating(os.path.join(SIZING, "annotation_residual_garbled.tsv"), points),
           tables.TableError, "residual_mv 'high' is not a number")
    raises(lambda: preamp.read_operating(os.path.join(SIZING, "annotation_residual_field_missing.tsv"), points),
           tables.TableError, "point has 12 fields, expected 13")


test.case("annotation_residual_refused", annotation_residual)


# Make make sizing fail on a garbled residual
def sizing_fails():
    with tempfile.TemporaryDirectory(prefix="operating-") as folder:
        result = subprocess.run([sys.executable, os.path.join(ROOT, "sizing", "preamp.py"),
                                 "--annotation", os.path.join(SIZING, "annotation_residual_garbled.tsv"),
                                 "--params", os.path.join(folder, "params.tcl"), "--report", os.path.join(folder, "sizing.rst"),
                                 "--run", folder], capture_output=True, text=True, timeout=600)
        if result.returncode == 0:
            raise AssertionError("the sizing passed with a garbled residual")
        if "residual_mv 'high' is not a number" not in result.stderr:
            raise AssertionError(f"the sizing failed otherwise: {result.stderr.strip()[-300:]}")
        if os.path.exists(os.path.join(folder, "params.tcl")):
            raise AssertionError("the sizing wrote parameters")


test.case("sizing_garbled_residual_fails", sizing_fails)


# Compare the parameters but for the operating point, which follows the annotation
def sizes_only():
    text = "a 1 \\\n        residual_mv {tt {0 {1.5 3}}} \\\n        gm3_sink 27 \\\n        residual_sigma_mv {tt 3} \\\n"
    equal("kept", annotate.sizes_only(text), ["a 1 \\", "        gm3_sink 27 \\"])


test.case("annotate_sizes_only", sizes_only)

sys.exit(test.finish())
