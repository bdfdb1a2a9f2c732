"""Tests of the mode shift, Gm2's reach and the spread of f_lp from mismatch."""

import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from harness import CASES, ROOT, Harness, near, raises, within_band

from sizing import offset, preamp

test = Harness()
CONSTANTS = {"nfet": 3.356e-3, "pfet": 5.856e-3}
SHIFT_SAMPLES = os.path.join(CASES, "sizing", "shift_samples_tt.tsv")
REPORT = os.path.join(ROOT, "doc", "sizing.rst")
# Catch an estimate that is off by a factor of 2 either way
SIGMA_BAND = (0.7, 1.4)


# Work out the mode shift's spread by hand
# A diode of 96 units of W 2 L 20 um spreads by the unit's 0.5745 mV over
# root 96, 58.64 uV. With K = 4 each side moves by root 3 of that, and the two
# sides by root 6, 143.6 uV, which at n UT = 35 mV and 0.3 V a unit of error
# is 1.231 mV.
def shift_by_hand():
    unit = offset.threshold_sigma(CONSTANTS["nfet"], "nfet", 2.0, 20.0)
    near("unit", unit, 0.5745e-3, 1e-3)
    value = offset.mode_shift_sigma(CONSTANTS, (2.0, 20.0, 96), 4, 0.035, 0.3)
    print(f"  shift spread {value * 1e3:.4f} mV")
    near("shift", value, math.sqrt(6) * unit / math.sqrt(96) / 0.035 * 0.3, 1e-9)
    near("shift in mV", value, 1.231e-3, 2e-3)
    near("four times the units", offset.mode_shift_sigma(CONSTANTS, (2.0, 20.0, 384), 4, 0.035, 0.3), value / 2, 1e-9)


test.case("mismatch_shift_by_hand", shift_by_hand)


# Refuse a diode that cannot keep a whole K-th and a slope that is not positive
def shift_refused():
    raises(lambda: offset.mode_shift_sigma(CONSTANTS, (2.0, 20.0, 98), 4, 0.035, 0.3), offset.OffsetError, "whole 1/4")
    raises(lambda: offset.mode_shift_sigma(CONSTANTS, (2.0, 20.0, 96), 1, 0.035, 0.3), offset.OffsetError, "whole 1/1")
    raises(lambda: offset.mode_shift_sigma(CONSTANTS, (2.0, 20.0, 96), 4, 0.0, 0.3), offset.OffsetError, "positive")
    raises(lambda: offset.mode_shift_sigma(CONSTANTS, (2.0, 20.0, 96), 4, float("nan"), 0.3), offset.OffsetError, "positive")
    raises(lambda: offset.ratio_sigma(CONSTANTS, "nfet", (2.0, 20.0, 16), (0.42, 10.0, 2), float("nan")),
           offset.OffsetError, "positive")


test.case("mismatch_shift_refused", shift_refused)


# Hold the undegenerated pair to sech squared
# With m = 1 the string carries nothing and a difference d leaves the pair
# its tanh, whose slope falls to sech^2(d / 2V). At d = 2V that is 0.42.
def plain_pair():
    for difference in (0.01, 0.039, 0.078, 0.15):
        expected = 1 / math.cosh(difference / (2 * 0.039)) ** 2
        near(f"{difference * 1e3:g} mV", offset.transconductance_fraction(difference, 1.0, 0.039), expected, 1e-6)
    near("sign", offset.transconductance_fraction(-0.05, 3.0, 0.039), offset.transconductance_fraction(0.05, 3.0, 0.039), 1e-12)
    near("balance", offset.transconductance_fraction(0.0, 3.0, 0.039), 1.0, 1e-12)


test.case("mismatch_plain_pair", plain_pair)


# Check that a larger m holds the transconductance further out
# Against the schematic of m = 1.48, a forced +30 mV had lowered f_lp by 5 %
# and +60 mV by 15 %. The curve gives 4.5 % and 17.5 % at I / gm of 39 mV.
def reach_grows():
    near("30 mV at m 1.48", 1 - offset.transconductance_fraction(0.03, 1.48, 0.039), 0.045, 0.1)
    near("60 mV at m 1.48", 1 - offset.transconductance_fraction(0.06, 1.48, 0.039), 0.175, 0.1)
    values = [offset.transconductance_fraction(0.1, m, 0.039) for m in (1.0, 2.0, 4.0, 8.0)]
    if values != sorted(values):
        raise AssertionError(f"the fraction at 100 mV does not rise with m: {values}")
    raises(lambda: offset.transconductance_fraction(0.1, 0.5, 0.039), offset.OffsetError, "m of at least 1")
    raises(lambda: offset.transconductance_fraction(0.1, 2.0, 0.0), offset.OffsetError, "positive")


test.case("mismatch_reach_grows", reach_grows)


# Take the f_lp spread at its two ends
# With no spread at the input only the magnitude remains, and with no
# magnitude a centred input gives a spread of second order, far under the
# first-order spread of an input centred away from balance.
def f_lp_ends():
    mean, sigma = offset.f_lp_spread(0.0, 0.0, 4.0, 0.039, 0.012)
    if abs(mean) > 1e-12:
        raise AssertionError(f"mean shift {mean} with no spread at the input")
    near("magnitude only", sigma, 0.012, 1e-12)
    _, centred = offset.f_lp_spread(0.0, 0.03, 4.0, 0.039, 0.0)
    _, away = offset.f_lp_spread(0.06, 0.03, 4.0, 0.039, 0.0)
    print(f"  spread {centred:.5f} centred, {away:.5f} 60 mV away")
    if not 0 < centred < away:
        raise AssertionError(f"the spread centred {centred} is not under the spread 60 mV away {away}")
    mean, _ = offset.f_lp_spread(0.02, 0.03, 1.48, 0.039, 0.0)
    if not mean < 0:
        raise AssertionError("an offset input does not lower f_lp's mean")
    raises(lambda: offset.f_lp_spread(0.0, -0.01, 4.0, 0.039, 0.0), offset.OffsetError, "negative")


test.case("mismatch_f_lp_ends", f_lp_ends)


# Judge the budgets just inside and just past each limit
# The settle row allows 10 mV, so a 3-sigma shift of 6.99 mV with 3 mV of
# leakage passes and 7.01 mV fails. Gm2 must keep 98 % at the reach and f_lp
# spread by at most 2.7 %. The worst point is picked whichever order the
# points come in.
class Rows:
    rows = {"settle": {"min": -10.0, "max": 10.0}}


def entry(shift, fraction, sigma):
    return {"shift": shift / 3, "gm2_fraction": fraction, "reach": 0.1, "f_lp_sigma": sigma}


def budgets():
    context = Rows()
    good = entry(6.99e-3, 0.981, 0.0269)
    equal_misses = preamp.mismatch_misses(context, [good], 3e-3)
    if equal_misses:
        raise AssertionError(f"just inside every budget, yet missed: {equal_misses}")
    for bad, words in ((entry(7.01e-3, 0.981, 0.0269), "mode shift"), (entry(6.99e-3, 0.979, 0.0269), "Gm2 keeps"),
                       (entry(6.99e-3, 0.981, 0.0271), "f_lp spreads")):
        for order in ([good, bad], [bad, good]):
            found = preamp.mismatch_misses(context, order, 3e-3)
            if len(found) != 1 or words not in found[0]:
                raise AssertionError(f"expected one miss naming '{words}', got {found}")


test.case("mismatch_budgets", budgets)


# Refuse a garbled estimate or curve input rather than judge it
def garbled_refused():
    nan = float("nan")
    context = Rows()
    good = entry(6.99e-3, 0.981, 0.0269)
    for key in ("shift", "gm2_fraction", "f_lp_sigma"):
        raises(lambda: preamp.mismatch_misses(context, [good, dict(good, **{key: nan})], 3e-3), preamp.SizingError, key)
    raises(lambda: preamp.mismatch_misses(context, [good], nan), preamp.SizingError, "leakage shift")
    raises(lambda: preamp.mismatch_misses(context, [], 3e-3), preamp.SizingError, "no mismatch estimate")
    raises(lambda: offset.transconductance_fraction(nan, 3.0, 0.039), offset.OffsetError, "finite difference")
    raises(lambda: offset.transconductance_fraction(0.05, nan, 0.039), offset.OffsetError, "m of at least 1")
    raises(lambda: offset.transconductance_fraction(0.05, 3.0, nan), offset.OffsetError, "positive")
    raises(lambda: offset.f_lp_spread(0.0, nan, 4.0, 0.039, 0.0), offset.OffsetError, "garbled")
    raises(lambda: offset.f_lp_spread(nan, 0.03, 4.0, 0.039, 0.0), offset.OffsetError, "garbled")


test.case("mismatch_garbled_refused", garbled_refused)


# Take the schematic's residual at the point, or the largest anywhere
# The fallback picks the greatest magnitude, so the two entries come in both
# orders, with the larger one negative.
class Annotated:
    def __init__(self, entries):
        self.schematic = entries


def nominal_residual():
    point = {"corner": "tt", "temp": 0, "vdd": 1.5}
    small = (("tt", 0, 1.5), {"residual_mv": 12.0})
    large = (("ss_hh", 70, 1.8), {"residual_mv": -21.0})
    near("at the point", preamp.nominal_residual(Annotated(dict([small, large])), point), 12e-3, 1e-12)
    other = {"corner": "ff_ll", "temp": 27, "vdd": 1.5}
    for order in ([small, large], [large, small]):
        near("largest anywhere", preamp.nominal_residual(Annotated(dict(order)), other), 21e-3, 1e-12)
    if preamp.nominal_residual(Annotated(None), point) != 0.0:
        raise AssertionError("a sizing without the annotation takes a residual other than 0")


test.case("mismatch_nominal_residual", nominal_residual)


# Hold the sizing's spread of the mode shift against the stage's samples
# The estimate is the report's three-sigma shift over 3 at the point, with
# the flat resistor, and the samples come from make mc-corners at tt, 1.5 V.
def report_shift(point):
    with open(REPORT) as channel:
        text = channel.read()
    start = text.index("\nMismatch\n")
    match = re.search(rf"\* - {re.escape(point)}, flat\n((?:     - [^\n]+\n)+)", text[start:])
    if not match:
        raise AssertionError(f"the report's Mismatch table has no row for {point}")
    cells = [cell.strip()[2:] for cell in match.group(1).splitlines()]
    return float(cells[2]) / 3


def sample_shifts(temperature):
    shifts = []
    with open(SHIFT_SAMPLES) as channel:
        for line in channel:
            if line.startswith("#") or not line.strip():
                continue
            fields = line.split("\t")
            if len(fields) != 3:
                raise ValueError(f"unparsed line: {line.strip()}")
            if int(fields[0]) == temperature:
                shifts.append(float(fields[2]))
    if len(shifts) != 40:
        raise ValueError(f"{len(shifts)} samples at {temperature} C, not 40")
    return shifts


def shift_against_samples(temperature):
    shifts = sample_shifts(temperature)
    mean = sum(shifts) / len(shifts)
    sample = math.sqrt(sum((value - mean) ** 2 for value in shifts) / (len(shifts) - 1))
    estimate = report_shift(f"tt, {temperature} C, 1.5 V")
    print(f"  {temperature} C: samples sigma {sample:.3f} mV, sizing {estimate:.3f} mV, ratio {estimate / sample:.3f}")
    within_band("the sizing's shift spread in mV", estimate, sample, SIGMA_BAND)


test.case("mismatch_shift_against_samples_0c", lambda: shift_against_samples(0))
test.case("mismatch_shift_against_samples_70c", lambda: shift_against_samples(70))

test.finish()
