"""Tests of the reference filter, the CTAT fraction, the pnp card and the supply branches."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from harness import CASES, Harness, equal, near, raises

from sizing import bias, noise_check, preamp, stage

test = Harness()
folder = os.path.join(CASES, "sizing")
values = {"gm1": 110e-9, "gm2": 2.2e-9, "gm3": 35e-12, "ct": 600e-12, "cs": 550e-12, "c2": 50e-12}

# Interpolate the filter's conductance by hand in log conductance
# Probes of 1 pS at 0.3 V and 100 pS at 0.4 V give 10 pS a unit at 0.35 V,
# and the chain of FILTER_SERIES units takes its share of that.
def filter_by_hand():
    table = {("tt", 27): [(0.4, math.log(1e-10)), (0.3, math.log(1e-12))]}
    near("chain at 0.35 V", preamp.filter_conductance(table, "tt", 27, 0.35), 1e-11 / preamp.FILTER_SERIES, 1e-9)
    near("chain at 0.3 V", preamp.filter_conductance(table, "tt", 27, 0.3), 1e-12 / preamp.FILTER_SERIES, 1e-9)
    raises(lambda: preamp.filter_conductance(table, "tt", 27, 0.401), preamp.SizingError, "outside the filter's probes")
    raises(lambda: preamp.filter_conductance(table, "tt", 27, 0.299), preamp.SizingError, "outside the filter's probes")


test.case("filter_conductance_by_hand", filter_by_hand)


# Read one unit from ngspice at tt: weak inversion, so the conductance rises
# by e^(50 mV / (n UT)) for each 50 mV of gate drive, 2.5 to 6 times for n
# of 1.1 to 2 at 27 C, and rises with temperature.
def filter_units():
    table = preamp.filter_units(("tt",))
    for temperature in (0, 27, 70):
        points = sorted(table[("tt", temperature)])
        steps = [math.exp(points[index + 1][1] - points[index][1]) for index in range(len(points) - 1)]
        print(f"  tt, {temperature} C: {math.exp(points[3][1]):.3g} S at {points[3][0]:g} V, steps {min(steps):.2f} to {max(steps):.2f}")
        if temperature == 27:
            for step in steps[1:]:
                if not 2.5 <= step <= 6:
                    raise AssertionError(f"a 50 mV step multiplies the conductance by {step:.2f}")
    for index in range(len(preamp.FILTER_GATES)):
        if not table[("tt", 0)][index][1] < table[("tt", 27)][index][1] < table[("tt", 70)][index][1]:
            raise AssertionError(f"the conductance at {preamp.FILTER_GATES[index]} V does not rise with temperature")


test.case("filter_units_from_ngspice", filter_units)


# Refuse a filter deck's output that is short, garbled or out of the plausible band
# The band is open at 1 uS, so 0.99 uS passes and 1 uS and a negative
# conductance fail.
def filter_output(conductance="1e-12", drop=0, extra=None):
    lines = [f"FILTER {temperature} {gate} {conductance}" for temperature in preamp.OPERATING_TEMPERATURES
             for gate in preamp.FILTER_GATES]
    lines = lines[:len(lines) - drop]
    if extra:
        lines[0] = extra
    return lambda deck: lines


def filter_refusals():
    real = preamp.spice.run
    try:
        for what, output, message in (
                ("short", filter_output(drop=1), "printed 20 of 21 lines"),
                ("at 1 uS", filter_output("1e-6"), "is not plausible"),
                ("negative", filter_output("-1e-12"), "is not plausible"),
                ("garbled", filter_output(extra="FILTER 0 0.25 1e-12x"), "unparsed line")):
            preamp.spice.run = output
            raises(lambda: preamp.filter_units(("tt",)), (preamp.SizingError, preamp.spice.SpiceError), message)
            print(f"  {what} refused")
        preamp.spice.run = filter_output("0.99e-6")
        near("just inside the band", math.exp(preamp.filter_units(("tt",))[("tt", 27)][0][1]), 0.99e-6, 1e-9)
    finally:
        preamp.spice.run = real


test.case("filter_units_refusals", filter_refusals)


# Compare ngspice's channel noise of one filter unit with Nyquist's 4kT g
# A unit at tt, 27 C with its gate 0.4 V below its source and well charges
# 1 pF, so from 10 to 30 mHz the capacitor sees 4kT / g of it. BSIM4 gives
# the channel's thermal noise from its inversion charge, which in weak
# inversion at zero drain voltage falls far below 4kT g, so the stage's
# .noise leaves out most of the filter's own noise and the sizing model
# counts it in full.
def filter_nyquist():
    deck = "\n".join([
        preamp.spice.header("tt", 27),
        "vsource source 0 0.4 ac 1", "vgate gate 0 0",
        "xunit node gate source source sky130_fd_pr__pfet_01v8 w=0.42 l=16", "cnode node 0 1p",
        ".control", "op", "let conductance = @m.xunit.msky130_fd_pr__pfet_01v8[gds]",
        "echo UNIT $&conductance", "noise v(node) vsource lin 3 0.01 0.03 1", "echo NOISE $&onoise_total",
        ".endc", ".end", ""])
    lines = preamp.spice.run(deck)
    conductance = preamp.spice.values(lines, "UNIT")[0][0]
    measured = preamp.spice.values(lines, "NOISE")[0][0]
    thermal = 4 * 1.380649e-23 * 300.15
    frequency = np.linspace(0.01, 0.03, 201)
    density = thermal * conductance / (conductance ** 2 + (2 * math.pi * frequency * 1e-12) ** 2)
    nyquist = math.sqrt(np.trapezoid(density, frequency))
    ratio = measured / nyquist
    print(f"  g {conductance:.4g} S, ngspice {measured:.4g} V against Nyquist {nyquist:.4g} V, {ratio:.3g} times")
    if not ratio < 0.1:
        raise AssertionError(f"ngspice's channel noise reads {ratio:.3g} times Nyquist's; the noise pages assume it reads far less")


test.case("filter_unit_noise_against_nyquist", filter_nyquist)

# Check the filter's transfer in the stage model
# The filter's own source reaches out as the part of vref that the filter
# takes away from Gm1, so at any frequency vref with H = 1 less vref with
# H = 0 equals the filter's response, and without filter_c H is 1.
def filter_transfer():
    frequency = np.array([0.5, 2.0, 7.0])
    plain = stage.responses(frequency, values)
    shorted = stage.responses(frequency, dict(values, filter_g=1.0, filter_c=1e-30))
    opened = stage.responses(frequency, dict(values, filter_g=0.0, filter_c=40e-12))
    for index in range(len(frequency)):
        near(f"vref at {frequency[index]} Hz with H = 1", abs(shorted["vref"][index]), abs(plain["vref"][index]), 1e-9)
        near(f"filter at {frequency[index]} Hz", abs(plain["vref"][index] - opened["vref"][index]),
             abs(plain["filter"][index]), 1e-9)
    equal("bias and vref share a path", bool(np.allclose(opened["bias"], opened["vref"])), True)


test.case("filter_transfer_by_hand", filter_transfer)

# Read the pnp card from the kit and refuse a card without its flicker term
def pnp_card():
    card = bias.pnp_card()
    near("af", card["af"], 1.3018, 1e-9)
    near("kf", card["kf"], 4.9435066e-11, 1e-9)
    near("bf", card["bf"], 16.603 * 1.1288, 1e-9)
    near("is", card["is"], 7.119e-18 * 1.0046, 1e-9)
    raises(lambda: bias.pnp_card(card=os.path.join(folder, "bipolar_card_no_kf.spice")), bias.BiasError, "has no kf")
    raises(lambda: bias.pnp_card(card=os.path.join(folder, "bipolar_card_unset_scale.spice")), bias.BiasError,
           "bf names dkbfpp5x, which it does not set")
    raises(lambda: bias.pnp_card(card=os.path.join(folder, "no_such_card.spice")), bias.BiasError, "missing")
    raises(lambda: bias.pnp_card(name="nokit_pnp"), bias.BiasError, "no subcircuit nokit_pnp")


test.case("bias_pnp_card", pnp_card)

# Work out the emitter noise by hand with a plain card
# With bf = 9 and no recombination, 10 nA in the emitter gives Ic = 9 nA and
# Ib = 1 nA; at 27 C UT = 25.865 mV and gm = 347.96 nS, so with kf = 1e-20
# and af = 1 the density at 1 Hz is 1e-29 / gm^2 = 8.2590e-17 V2/Hz.
def emitter_by_hand():
    card = {"af": 1.0, "kf": 1e-20, "bf": 9.0, "is": 1e-17, "ise": 0.0, "ne": 2.0, "nf": 1.0}
    near("base current", bias.base_current(card, 9e-9), 1e-9, 1e-12)
    near("density at 1 Hz", float(bias.emitter_noise(card, 10e-9, 27, 1.0)), 8.2590e-17, 1e-4)
    near("density at 4 Hz", float(bias.emitter_noise(card, 10e-9, 27, 4.0)), 8.2590e-17 / 4, 1e-4)


test.case("bias_emitter_noise_by_hand", emitter_by_hand)

# Size the CTAT string for a quarter of the PTAT branch and keep the reference
def ctat_fraction():
    passives = preamp.Context().passives
    whole = bias.Bias(passives, 20e-9, 0.8)
    quarter = bias.Bias(passives, 20e-9, 0.8, 0.25)
    near("CTAT string", quarter.ctat_resistor, 4 * whole.ctat_resistor, 1e-12)
    near("reference", quarter.currents("tt", "nom", 27)["unit"], whole.currents("tt", "nom", 27)["unit"], 1e-9)
    near("CTAT branch", quarter.currents("tt", "nom", 27)["ctat"], 5e-9, 1e-6)
    raises(lambda: bias.Bias(passives, 20e-9, 0.8, 0.0), bias.BiasError, "fraction 0.0 lies outside 0 to 1")
    raises(lambda: bias.Bias(passives, 20e-9, 0.8, 1.01), bias.BiasError, "fraction 1.01 lies outside 0 to 1")


test.case("bias_ctat_fraction", ctat_fraction)

# Round a tail of two diode units to whole sink units for each copy
# With a unit of 576 nA a sink unit is 1 nA: 13.9 nA takes 7 units a copy,
# 14 nA, and 14.1 nA also 7, while 12.9 nA takes 6, 12 nA.
def copies_rounding():
    unit = 576e-9
    for current, units in ((13.9e-9, 7), (14.1e-9, 7), (12.9e-9, 6), (15.1e-9, 8)):
        fraction = preamp.ratio_of(current, unit, 2)
        equal(f"sink units of {current * 1e9:g} nA", preamp.sink_units(fraction, 2), units)
        near(f"tail of {current * 1e9:g} nA", float(fraction) * unit, 2 * units * 1e-9, 1e-9)
    raises(lambda: preamp.ratio_of(0.9e-9, unit, 2), preamp.SizingError, "rounds to no sink unit")


test.case("sizing_tail_copies_rounding", copies_rounding)

# List the devices on the supply of a small stage by hand
# The tail, the feed and the core have two devices each on vdd, and the
# mirror the last unit of each chain; the pair's source is its tail.
def supply_devices():
    with open(os.path.join(folder, "supply_stage.spice")) as channel:
        text = channel.read()
    found = noise_check.supply_devices(text)
    expected = [("xgm1_tail", "x0.msky130_fd_pr__pfet_01v8"), ("xgm1_tail", "x1.msky130_fd_pr__pfet_01v8"),
                ("xgm2_load", "x1.msky130_fd_pr__pfet_01v8"), ("xgm2_load", "x3.msky130_fd_pr__pfet_01v8"),
                ("xvref_feed", "x0.msky130_fd_pr__pfet_01v8"), ("xvref_feed", "x1.msky130_fd_pr__pfet_01v8"),
                ("xcore_string", "x0.msky130_fd_pr__pfet_01v8"), ("xcore_string", "x1.msky130_fd_pr__pfet_01v8")]
    equal("devices", found, expected)
    equal("branches", [noise_check.branch_of(instance) for instance, _ in found],
          ["gm1", "gm1", "gm2", "gm2", "vref", "vref", "bias", "bias"])
    raises(lambda: noise_check.supply_devices(text.replace("xgm2_load gm2_top_a out vdd vdd", "xgm2_load gm2_top_a out vdd")),
           noise_check.NoiseCheckError, "ties 3 nets to mirror_pfet_1x2_1x2_w2_l20's 4 ports")
    raises(lambda: noise_check.supply_devices(text.replace("array_pfet_2x1_w2_l20\nxgm2_load", "nokit_cell\nxgm2_load")),
           noise_check.NoiseCheckError, "which the netlist does not define")
    raises(lambda: noise_check.supply_devices(text, top="nokit_stage"), noise_check.NoiseCheckError, "no subcircuit nokit_stage")


test.case("noise_check_supply_devices", supply_devices)

# Sum the branch currents and hold them to the supply's current
# Currents of 10, 20, 30 and 40 nA in gm1, gm2, vref and bias add up to
# 100 nA; a supply of 101 nA lies on the 1 % limit and 101.1 nA past it.
DEVICES = [("xgm1_tail", "x0"), ("xgm2_load", "x1"), ("xvref_feed", "x0"), ("xcore_string", "x0")]
LINES = ["BRANCH 1.0e-08", "BRANCH -2.0e-08", "BRANCH 3.0e-08", "BRANCH 4.0e-08"]


def branch_sums():
    branches = noise_check.branch_currents(LINES, DEVICES, 100e-9)
    near("gm2, its sign dropped", branches["gm2"], 20e-9, 1e-12)
    near("bias", branches["bias"], 40e-9, 1e-12)
    equal("gm3 without devices", branches["gm3"], 0.0)
    noise_check.branch_currents(LINES, DEVICES, 101e-9 * (1 - 1e-9))
    noise_check.branch_currents(LINES, DEVICES, 99.01e-9)
    raises(lambda: noise_check.branch_currents(LINES, DEVICES, 101.1e-9), noise_check.NoiseCheckError,
           "add up to 100 nA against the supply's 101.1 nA")
    raises(lambda: noise_check.branch_currents(LINES, DEVICES, 98.9e-9), noise_check.NoiseCheckError,
           "add up to 100 nA against the supply's 98.9 nA")
    raises(lambda: noise_check.branch_currents(LINES[:3], DEVICES, 100e-9), noise_check.NoiseCheckError,
           "3 BRANCH lines for 4 supply devices")
    raises(lambda: noise_check.branch_currents(LINES[:3] + ["BRANCH 4.0e-08x"], DEVICES, 100e-9),
           noise_check.NoiseCheckError, "unparsed line")
    raises(lambda: noise_check.branch_currents(LINES[:3] + ["BRANCH nan"], DEVICES, 100e-9),
           noise_check.NoiseCheckError, "reads")
    raises(lambda: noise_check.branch_currents(LINES, DEVICES, 0.0), noise_check.NoiseCheckError,
           "the supply current reads 0 A")


test.case("noise_check_branch_sums", branch_sums)

# Refuse a Current table without the branch columns, though its section is there
test.case("noise_check_model_current_columns_refused", lambda: raises(
    lambda: noise_check.model_current(os.path.join(folder, "noise_sizing_report.rst"), ["ff_ll, 70 C, 1.8 V, flat"]),
    noise_check.NoiseCheckError, r"the Current table has no column Bias \(nA\)"))

sys.exit(test.finish())
