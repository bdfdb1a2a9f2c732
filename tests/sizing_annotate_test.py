"""Tests of the schematic annotation and the realizable bias."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from harness import CASES, Harness, equal, near, raises

from sizing import annotate, preamp, stage, tables

test = Harness()
print("  reading the tables, fitting the devices and measuring the source factors")
context = preamp.Context()
values = {"gm1": 110e-9, "gm2": 2.2e-9, "gm3": 35e-12, "ct": 600e-12, "cs": 550e-12, "c2": 50e-12}


def read_log(name):
    with open(os.path.join(CASES, "sizing", name)) as channel:
        return channel.read().splitlines()


# Read the committed annotation at every point, with factors near one
def committed():
    factors = preamp.read_annotation(preamp.ANNOTATION, context.points)
    equal("points", len(factors), len(context.points))
    for key, entry in factors.items():
        for name, factor in entry.items():
            if not 0.5 < factor < 2:
                raise AssertionError(f"{name} factor {factor} at {key} is implausible")


test.case("annotation_committed_read", committed)

# Refuse a table that lacks a point, and one with a garbled factor
test.case("annotation_missing_point_refused", lambda: raises(
    lambda: preamp.read_annotation(os.path.join(CASES, "sizing", "annotation_missing_point.tsv"), context.points),
    preamp.SizingError, "no factors at"))
test.case("annotation_garbled_refused", lambda: raises(
    lambda: preamp.read_annotation(os.path.join(CASES, "sizing", "annotation_garbled.tsv"), context.points),
    tables.TableError, "gm3_factor 'lots' is not a number"))


# Read the bench's three figures, and refuse a log without f_lp or with a nan
def figures():
    found = annotate.figures(read_log("bandpass_log_good.txt"))
    equal("figures", found, {"gain_db": 34.0, "f_lp_hz": 7.0, "f_hp_hz": 0.5})
    raises(lambda: annotate.figures(read_log("bandpass_log_no_flp.txt")), annotate.AnnotationError, "no f_lp_hz")
    raises(lambda: annotate.figures(read_log("bandpass_log_garbled.txt")), annotate.AnnotationError, "")
    raises(lambda: annotate.figures([]), annotate.AnnotationError, "no gain_db, f_lp_hz, f_hp_hz")


test.case("annotate_figures", figures)


# Back out the Gm of the hand-worked bandpass from its figures
# The model test works out 33.223 dB, 7.4398 Hz and 0.43694 Hz by hand for
# 110 nS, 2.2 nS and 35 pS. Starting 30 to 50 % away, the fit must land back
# on them, each within the rounding of those figures.
def back_out_by_hand():
    measured = {"gain_db": 33.223, "f_lp_hz": 7.4398, "f_hp_hz": 0.43694}
    start = dict(values, gm1=143e-9, gm2=1.5e-9, gm3=52e-12)
    found = annotate.back_out(measured, start)
    print(f"  Gm1 {found['gm1'] * 1e9:.4f} nS, Gm2 {found['gm2'] * 1e9:.4f} nS, Gm3 {found['gm3'] * 1e12:.4f} pS")
    near("Gm1", found["gm1"], 110e-9, 2e-4)
    near("Gm2", found["gm2"], 2.2e-9, 2e-4)
    near("Gm3", found["gm3"], 35e-12, 2e-4)


test.case("annotate_back_out_by_hand", back_out_by_hand)


# Refuse figures that no Gm set reaches: a gain above Cs/Ct allows
def back_out_unreachable():
    model = stage.band_figures(values)
    measured = {"gain_db": model["gain_db"], "f_lp_hz": model["f_lp"], "f_hp_hz": model["f_lp"] * 1.01}
    raises(lambda: annotate.back_out(measured, values), (annotate.AnnotationError, stage.StageError), "")


test.case("annotate_back_out_unreachable_refused", back_out_unreachable)


# Write a deck with its own models, temperature and supply, and refuse an unknown level
def deck():
    bench = ".title\n.lib /somewhere/sky130.lib.spice tt\n.include old.spice\n.param vdd=1.5\nxdut a b preamp\n.control\nop\n.endc\n.end\n"
    text = annotate.deck({"process": "ss", "level": "high", "temp": 0, "vdd": 1.8}, bench, schematic="stage.spice")
    for expected in ("parameters_fet_ss.spice", "parameters_res_high.spice", "res_high__cap_high.spice",
                     ".include stage.spice", ".temp 0", ".param vdd=1.8", "xdut a b preamp"):
        if expected not in text:
            raise AssertionError(f"the deck lacks '{expected}'")
    for unwanted in ("/somewhere", "old.spice", ".param vdd=1.5"):
        if unwanted in text:
            raise AssertionError(f"the deck keeps '{unwanted}'")
    raises(lambda: annotate.deck({"process": "tt", "level": "nokit", "temp": 27, "vdd": 1.5}, bench),
           annotate.AnnotationError, "passive level 'nokit'")
    raises(lambda: annotate.deck({"process": "tt", "level": "nom", "temp": 27, "vdd": 1.5}, ".title\nxdut a b preamp\n"),
           annotate.AnnotationError, "no control section")


test.case("annotate_deck", deck)


# List the shares that whole diode copies reach
# The CTAT branch carries a quarter of the PTAT branch, so 90 % takes two
# copies of a one-unit diode: 2 x 18 x 0.25 / 1 = 9, and 9 / 10 = 90 %.
def shares():
    listed = preamp.realizable_shares()
    found = dict(listed)
    equal("shape of 90 %", found[0.9], (2, 1))
    if [share for share, _ in listed] != sorted(share for share, _ in listed):
        raise AssertionError("the shares are not in order")
    if max(share for share, _ in listed) > preamp.SHARE_MAX:
        raise AssertionError("a share lies above the ceiling")
    for share, (copies, units) in listed:
        gain = copies * preamp.PTAT_UNITS * preamp.CTAT_FRACTION / units
        near(f"share of {copies} copies of {units} units", share, gain / (1 + gain), 1e-5)


test.case("bias_realizable_shares", shares)


# Round a tail to whole sink units of the summing diode
def sinks():
    unit = 240e-9
    fraction = preamp.ratio_of(unit / preamp.PTAT_UNITS * 7 / preamp.SUM_UNITS, unit)
    equal("sink units", preamp.sink_units(fraction), 7)
    equal("just below half a unit rounds down",
          preamp.sink_units(preamp.ratio_of(unit / preamp.PTAT_UNITS * 7.49 / preamp.SUM_UNITS, unit)), 7)
    equal("just above half a unit rounds up",
          preamp.sink_units(preamp.ratio_of(unit / preamp.PTAT_UNITS * 7.51 / preamp.SUM_UNITS, unit)), 8)


test.case("bias_sink_units", sinks)


# Take the degeneration factor by hand: 1 + 1.24 x 60 nS x 10 MOhm / 2 = 1.372
def degeneration_by_hand():
    class Fixed:
        def gm(self, width, length, current):
            return 60e-9

    near("m", preamp.degeneration(Fixed(), (20, 5), 3e-9, 10e6, 1.24), 1.372, 1e-9)
    near("m with no source factor", preamp.degeneration(Fixed(), (20, 5), 3e-9, 10e6), 1.3, 1e-9)


test.case("degeneration_by_hand", degeneration_by_hand)


sys.exit(test.finish())
