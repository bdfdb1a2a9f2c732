"""Tests of the stage model, the bias, the fits and the counter."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from harness import CASES, ROOT, Harness, equal, near, raises

from sizing import bias, devices, preamp, stage

test = Harness()
print("  reading the tables and fitting the devices")
context = preamp.Context()
values = {"gm1": 110e-9, "gm2": 2.2e-9, "gm3": 35e-12, "ct": 600e-12, "cs": 550e-12, "c2": 50e-12}

# Check the band figures against the hand formulas of a second-order bandpass
# The peak, at w0, is Gm1 Cs / (Gm2 Ct) = 45.833, 33.223 dB. The -3 dB points
# lie at (sqrt(B^2 + 4 w0^2) +- B) / 2 with B = Gm2 / C2 = 44 rad/s and
# w0^2 = Gm3 Gm1 / (Ct C2) = 128.33 rad2/s2, which gives 7.4398 Hz and
# 0.43694 Hz, 6 % outside the single-pole estimates of 7.003 and 0.4642 Hz.
def band_by_hand():
    figures = stage.band_figures(values)
    print(f"  gain {figures['gain_db']:.4f} dB, f_lp {figures['f_lp']:.4f} Hz, f_hp {figures['f_hp']:.4f} Hz")
    near("gain in dB", figures["gain_db"], 33.223, 1e-4)
    near("f_lp", figures["f_lp"], 7.4398, 1e-4)
    near("f_hp", figures["f_hp"], 0.43694, 1e-4)
    if not figures["f_hp"] < figures["f_lp"]:
        raise AssertionError("the corners are swapped")


test.case("stage_band_by_hand", band_by_hand)

# Refer a white Gm1 density to the source by hand: Ct / Cs times its band rms
# sqrt(1e-12 * 6.5) * 600 / 550 = 2.7813 uV.
def noise_by_hand():
    white = {name: (lambda frequency: np.zeros_like(frequency)) for name in stage.SOURCES}
    white["gm1"] = lambda frequency: np.full_like(frequency, 1e-12)
    result = stage.noise_sum(values, white)
    near("Gm1 noise at the source", result["gm1"], 2.7813e-6, 2e-3)
    equal("Gm2 noise", result["gm2"], 0.0)
    near("total", result["total"], result["gm1"], 1e-12)


test.case("stage_noise_by_hand", noise_by_hand)

# Refuse a negative density and a band upside down
def bad_noise():
    broken = {name: (lambda frequency: np.full_like(frequency, 1e-12)) for name in stage.SOURCES}
    broken["vref"] = lambda frequency: np.full_like(frequency, -1e-12)
    raises(lambda: stage.noise_sum(values, broken), stage.StageError, "vref noise density")
    raises(lambda: stage.noise_sum(values, broken, band=(7.0, 0.5)), stage.StageError, "not a positive interval")


test.case("stage_bad_noise_refused", bad_noise)

# Read the card's coefficient and refuse a card in another form
def card():
    coefficients = bias.card_coefficients()
    near("tc1 at the nominal sheet", coefficients["nom"]["tc1"], -2.47e-3, 1e-9)
    near("tc1 at the high sheet", coefficients["high"]["tc1"], -2.62e-3, 1e-9)
    raises(lambda: bias.card_coefficients(card=os.path.join(CASES, "sizing", "resistor_card_garbled.spice")),
           bias.BiasError, "no resbody model")
    raises(lambda: bias.card_coefficients(card=os.path.join(CASES, "sizing", "no_such_card.spice")),
           bias.BiasError, "missing")


test.case("bias_card_coefficients", card)

# Apply the card's coefficient by hand at 70 C: 1 - 2.47e-3 * 45 + 2.7e-6 * 2025 = 0.8943175
def real_resistor():
    passives = context.passives
    ratio = passives.resistor("tt", "nom", 70, real=True) / passives.resistor("tt", "nom", 70)
    near("card factor at 70 C", ratio, 0.8943175, 1e-9)


test.case("bias_real_resistor_by_hand", real_resistor)

# Solve the PTAT core by hand at tt, 27 C: I = dVBE / R at the sized current
def ptat_by_hand():
    core = bias.Bias(context.passives, 20e-9, 0.5)
    delta = context.passives.vbe("tt", "nom", 27, 1, 20e-9) - context.passives.vbe("tt", "nom", 27, 8, 20e-9)
    currents = core.currents("tt", "nom", 27)
    near("PTAT current", currents["ptat"], delta / core.ptat_resistor, 1e-6)
    near("reference", currents["unit"], 40e-9, 1e-6)
    print(f"  dVBE {delta * 1e3:.3f} mV, string {core.ptat_resistor / 1e6:.3f} MOhm, kT/q ln 8 {0.025693 * math.log(8) * 1e3:.3f} mV")
    near("dVBE against kT/q ln 8", delta, 0.025693 * math.log(8), 0.05)
    raises(lambda: bias.Bias(context.passives, 20e-9, 1.0), bias.BiasError, "outside 0 to 1")


test.case("bias_ptat_by_hand", ptat_by_hand)

# Read gm/ID from the curve at one swept point exactly
def curve_point():
    rows = [row for row in context.device_records["curve"] if row["device"] == "pfet" and row["process"] == "tt"
            and row["temp_c"] == 27 and row["w_um"] == 10.0 and abs(row["vgs_v"] - 0.9) < 1e-9]
    row = rows[0]
    device = context.device("pfet", "tt", 27)
    near("gm at the swept point", device.gm(10.0, 10.0, row["id_a"]), row["gm_s"], 1e-6)
    near("|VGS| at the swept point", device.gate_voltage(10.0, 10.0, row["id_a"]), 0.9, 1e-6)
    raises(lambda: device.gm(10.0, 10.0, 1e-3), devices.FitError, "outside the swept curve")


test.case("devices_curve_point", curve_point)

# Recover a flicker coefficient and floor from a made-up spectrum
def spectrum_fit():
    frequency = np.logspace(-1, 3, 21)
    density = np.sqrt(4e-12 / frequency ** 0.9 + 1e-14)
    fit = devices.fit_spectrum(frequency, density)
    near("flicker", fit["flicker"], 4e-12, 1e-4)
    near("exponent", fit["exponent"], 0.9, 1e-4)
    near("floor", fit["floor"], 1e-14, 1e-3)
    raises(lambda: devices.fit_spectrum(frequency[:4], density[:4]), devices.FitError, "six positive points")


test.case("devices_spectrum_fit", spectrum_fit)

# Take the smaller margin of unequal margins in both orders
def margins():
    row = {"min": 5.0, "max": 10.0}
    near("near the floor", preamp.margin(5.5, row), 0.1, 1e-12)
    near("near the ceiling", preamp.margin(9.0, row), 10 / 9 - 1, 1e-12)
    if not preamp.margin(4.9, row) < 0 or not preamp.margin(10.1, row) < 0:
        raise AssertionError("a value outside the window keeps a positive margin")


test.case("sizing_margin_both_sides", margins)

# Count the locked points from the limits
def points():
    equal("points", len(context.points), 14)
    equal("tt temperatures", sorted({point["temp"] for point in context.points if point["corner"] == "tt"}), [0, 27, 70])
    raises(lambda: preamp.read_limits(os.path.join(CASES, "sizing", "no_such_limits.toml")), preamp.SizingError, "missing")
    raises(lambda: preamp.read_limits(os.path.join(CASES, "sizing", "resistor_card_garbled.spice")), preamp.SizingError, "")


test.case("sizing_locked_points", points)

# Size the counter by hand for one made-up point
# The pair has 400 um2 a side. tau = 1 / (2 pi 0.5 Hz 4) = 79.577 ms. The error at out is 5 mV at 34 dB,
# 250.59 mV, plus 0.75 mV of offset times 50, 37.5 mV, which falls to 8 mV in
# tau ln(288.09 / 8) = 285.19 ms, taken 1.5 times and rounded up to 14336 cycles.
def counter_by_hand():
    point = {"corner": "tt", "process": "tt", "level": "nom", "temp": 27, "vdd": 1.5}
    result = {"point": point, "real": False, "vref_capacitance": 600e-12, "vref": 0.4, "reference": 10e-9,
              "figures": {"gain_db": 34.0, "f_hp": 0.5}, "values": {"gm1": 110e-9, "gm2": 2.2e-9}}
    design = {"gm1": {"units": 400 // int(preamp.PAIR_UNIT[0] * preamp.PAIR_UNIT[1])}, "gm3": {"fast_ratio": 4}}
    count = preamp.settling(context, design, [result], 2e-3)
    near("fast time", count["fast_time"], 0.28519, 1e-4)
    nfet = context.device("nfet", "tt", 27)
    gm = nfet.gm(20.0, 20.0, 10e-9)
    near("hold time", count["hold_time"], 600e-12 * 0.4 / 10e-9 + 600e-12 / gm * math.log(nfet.slope * nfet.ut / 1e-4), 1e-9)
    equal("count", count["count"] - count["hold_cycles"], 14336)
    raises(lambda: preamp.settling(context, design, [result], 10e-3), preamp.SizingError, "leaves nothing")


test.case("counter_by_hand", counter_by_hand)

# Hold the ngspice comparison just inside and refuse it just past each tolerance
def agreement():
    case = {"corner": "tt", "temp": 27, "gm_model": 100e-9, "noise_model": 5e-6}
    preamp.check_agreement([dict(case, gm_spice=100e-9 * (1 - 0.05 + 1e-6), noise_spice=5e-6 * (1 + 0.25 - 1e-6))])
    raises(lambda: preamp.check_agreement([dict(case, gm_spice=100e-9 * (1 + 0.05 + 1e-6), noise_spice=5e-6)]),
           preamp.SizingError, "gm from ngspice is 1.050")
    raises(lambda: preamp.check_agreement([dict(case, gm_spice=100e-9, noise_spice=5e-6 * (1 - 0.25 - 1e-6))]),
           preamp.SizingError, "noise from ngspice is 0.750")


test.case("sizing_ngspice_agreement", agreement)

# Refuse a tail just short of its headroom at the tighter of two points, in both orders
def headroom():
    point = {"corner": "ss_hh", "process": "ss", "level": "high", "temp": 0, "vdd": 1.5}
    roomy = {"point": point, "real": False, "headroom": 0.2, "headroom_needed": 0.094}
    short = {"point": dict(point, temp=70), "real": True, "headroom": 0.094 * (1 - 1e-6), "headroom_needed": 0.094}
    for results in ([roomy, short], [short, roomy]):
        raises(lambda: preamp.check_headroom(results), preamp.SizingError, "ss_hh, 70 C, 1.5 V, card tc")
    just = dict(short, headroom=0.094 * (1 + 1e-6))
    equal("tightest point", preamp.check_headroom([roomy, just])["point"]["temp"], 70)


test.case("sizing_headroom_just_short_refused", headroom)

# Round branch currents to whole unit counts and refuse one too small to round
def ratios():
    equal("ratio", preamp.ratio_of(10e-9, 30e-9), preamp.Fraction(1, 3))
    raises(lambda: preamp.ratio_of(1e-12, 30e-9), preamp.SizingError, "rounds to no sink unit")


test.case("sizing_mirror_ratios", ratios)

# Report a noise budget just past its limit, and none just inside, in both orders
def budgets():
    inside = {name: value * (1 - 1e-6) for name, value in preamp.NOISE_BUDGET.items()}
    past = dict(inside, gm2=preamp.NOISE_BUDGET["gm2"] * (1 + 1e-6))
    check = {"gm2": [{"ratio": 11.0}], "gm3": [{"ratio": 10.0}]}
    for noises in ([inside, past], [past, inside]):
        misses = preamp.budget_misses([{"noise": noise} for noise in noises], check)
        equal("misses", len(misses), 1)
        if "gm2 noise" not in misses[0]:
            raise AssertionError(f"the miss names another budget: {misses[0]}")
    equal("none inside", preamp.budget_misses([{"noise": inside}], check), [])
    short = {"gm2": [{"ratio": 11.0}], "gm3": [{"ratio": 10.0}, {"ratio": 10.0 * (1 - 1e-6)}]}
    equal("leakage misses", len(preamp.budget_misses([{"noise": inside}], short)), 1)


test.case("sizing_budget_misses", budgets)

sys.exit(test.finish())
