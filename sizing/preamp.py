"""Sizing of the first stage."""

import argparse
import itertools
import math
import os
import sys
import tomllib
from fractions import Fraction

import numpy as np
from scipy import optimize

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from sizing import bias, devices, leakage, offset, ota, rules, spice, stage, tables

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
HERE = os.path.join(ROOT, "sizing")
LIMITS = os.path.join(ROOT, "signoff", "preamp.limits.toml")
PARAMS = os.path.join(ROOT, "blocks", "preamp", "params.tcl")
ANNOTATION = os.path.join(HERE, "schematic.tsv")
REPORT = os.path.join(ROOT, "doc", "sizing.rst")

# Design choices
# The sensor and the capacitor targets come from the plan of the stage. The
# noise budget splits the noise row among the transconductors and vref.
SENSOR = 550e-12
C2_TARGET = 50e-12
C1_MAX = 50e-12
MIM_UNIT = (30.0, 30.0)
PTAT_BRANCH = 20e-9
VREF_CURRENT = 10e-9
VREF_DEVICE = (20.0, 20.0)
PAIR_UNIT = (10.0, 10.0)
MIRROR_UNIT = (2.0, 20.0)
DIVIDER_PAIR_UNIT = (10.0, 5.0)
DIVIDER_PAIR_UNITS = 2
DIVIDER_PAIR = (DIVIDER_PAIR_UNIT[0] * DIVIDER_PAIR_UNITS, DIVIDER_PAIR_UNIT[1])
DIVIDER_UNIT = (0.42, 10.0)
# Gm3's diode units are wider and longer than its chain units, so that the
# part that the fast switch takes out matches the whole diode closely.
GM3_DIODE_UNIT = (2.0, 20.0)
GM3_DIODE_MAX = 96
# K is at most f_lp / f_hp at the high-capacitance corner, about 13, where
# the fast loop's crossover would reach the low-pass pole. K of 6 keeps a
# sixth of each diode and widened the mode shift's sigma in make mc-corners
# from 1.9 to 3.1 mV at K of 5 to 2.6 to 4.0 mV, more than the estimate
# shows, so K stops at 5.
FAST_RATIOS = (4, 5)
GM2_UNIT = (2.0, 10.0)
GM2_SERIES = 2
GM2_LOAD = (2.0, 20.0)
# The output pfets are 16 um long, because the kit's ss card of the W 0.42 um
# L 20 um pfet has a negative pclm, which gives a negative output conductance
# and lets the solver find operating points above vdd.
OUTPUT_PFET = (0.42, 16.0)
OUTPUT_PFET_SERIES = 2
TAIL_UNIT = (2.0, 20.0)
# Each tail of Gm1, Gm2 and Gm3 takes this many units of its pfet diode, so
# the diode's branch carries a fraction of the tail.
TAIL_COPIES = 2
# The CTAT generator is one unit carrying a quarter of the PTAT branch.
CTAT_FRACTION = 0.25
# Reference filter on Gm1's inverting input
# The chain's units have their gate on vss and their well on vref, so each
# conducts as a pfet at a source-gate voltage of vref and no body bias.
FILTER_UNIT = (0.42, 16.0)
FILTER_SERIES = 2
FILTER_CAPACITOR_UNITS = 40
FILTER_GATES = (0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55)
FILTER_LEVEL = 0.6
FILTER_DRAIN = 0.005
BYPASS = (2.0, 1.0)
# Cascodes of the sinks, gated one PTAT unit above a long diode, and of
# Gm2's first chain, which would otherwise see vdd through the pfet diode
CASCODE_UNIT = (0.42, 16.0)
CASCODE_SERIES = 6
GM2_CASCODE = (10.0, 1.0)
# Each side of Gm2's and Gm3's pairs sits in its own well on its source, so
# the source moves the channel exactly as the gate does.
SOURCE_FACTOR = 1.0
OPERATING_TEMPERATURES = (0, 27, 70)
CURRENT_AGREEMENT = 0.1
OPERATING_KEYS = ("operating_current_na", "residual_mv", "residual_sigma_mv")
GM2_TAIL_TARGET = 3.5e-9
GM3_TAIL_TARGET = 6e-9
NOISE_BUDGET = {"gm1": 6.5e-6, "gm2": 1.5e-6, "gm3": 2.5e-6, "vref": 1.5e-6, "bias": 1.5e-6, "filter": 1.5e-6}
PLAN_CURRENT = {"bias": 40e-9, "vref": 10e-9, "gm1": 16e-9, "gm2": 8e-9, "gm3": 22e-9}
LEAKAGE_RATIO = 10.0
SHIFT_LIMIT = 3e-3
LEAKAGE_TEMPERATURE = 70
STEP_AT_SOURCE = 5e-3
OFFSET_COEFFICIENT = 5e-3
CLOCK = 32768.0
COUNT_QUANTUM = 1024
# Gm2 keeps its transconductance within GM2_DROP over GM2_REACH of input
# difference, the residual's nominal part and three sigma of it.
THD_TARGET = 0.005
PEAK_INPUT = 0.75e-3
GM2_REACH = 0.12
GM2_DROP = 0.02
F_LP_SIGMA = 0.027
SHIFT_SIGMAS = 3
PTAT_UNITS = 18
SUM_UNITS = 32
SUM_UNIT = (2.0, 10.0)
BIAS_PFET = (2.0, 20.0)
CORE_PAIR = (10.0, 10.0)
CORE_PAIR_UNITS = 2
AMPLIFIER_SINK = 4
CTAT_UNITS = range(1, 13)
CTAT_COPIES = range(1, 5)
SHARE_MAX = 0.95
# The share keeps the reference at or above the 114 nA of the first
# schematic. A share of 0.64 put it at 58 nA before the reference filter,
# and lower shares have not been run on the filtered stage.
REFERENCE_FLOOR = 110e-9
SETTLE_MARGIN = 0.2
HOLD_MARGIN = 2.0
FAST_MARGIN = 1.5
VREF_ERROR = 1e-4
HEADROOM_UT = 4.0
GM_AGREEMENT = 0.05
NOISE_AGREEMENT = 0.25
# Gate area on vref besides Ct, in um2: its diode, its feed and the inputs of Gm2 and Gm3
VREF_GATES = 400.0 + 400.0 + 100.0 + 100.0
SWITCH_LENGTHS = (4.0, 8.0, 16.0)
CHAIN_SERIES = tuple(range(1, 9))
MIRROR_SERIES = (4, 8, 16)
# Gm1's first nfet chain drives the pfet diode, which hangs from vdd, so its
# output resistance sets how much of the supply reaches out.
GM1_NFET_SERIES = 16
PAIR_UNITS = (2, 4, 6, 8)


class SizingError(RuntimeError):
    pass


def read_limits(path=LIMITS):
    """Read the locked rows and corners of the stage."""
    if not os.path.isfile(path):
        raise SizingError(f"{path}: the stage's limits are missing")
    with open(path, "rb") as channel:
        try:
            data = tomllib.load(channel)
        except tomllib.TOMLDecodeError as problem:
            raise SizingError(f"{path}: {problem}")
    rows = {row["name"]: row for row in data.get("spec", [])}
    for name in ("gain", "f_lp", "f_hp", "noise", "idd", "settle", "settle_time"):
        if name not in rows:
            raise SizingError(f"{path}: no {name} row")
    corners = data.get("corner", [])
    if not corners:
        raise SizingError(f"{path}: no corners")
    return rows, corners


def corner_points(rows, corners):
    """List every corner at its own and each row's temperature and supply."""
    reach = rows["gain"].get("at", {})
    points = []
    for corner in corners:
        level = corner.get("res", "nom")
        if corner.get("cap", level) != level:
            raise SizingError(f"corner {corner['name']} mixes resistor and capacitor levels")
        temperatures = sorted({corner["temp"], *reach.get("temp", [])})
        supplies = sorted({corner["vdd"], *reach.get("vdd", [])})
        for temperature in temperatures:
            for supply in supplies:
                points.append({"corner": corner["name"], "process": corner["process"], "level": level,
                               "temp": temperature, "vdd": supply})
    return points


def centre(row):
    """Give the geometric centre of a row's window."""
    return math.sqrt(row["min"] * row["max"])


def margin(value, row):
    """Give the smaller relative margin to a row's limits, negative when outside."""
    margins = []
    if "min" in row:
        margins.append(value / row["min"] - 1)
    if "max" in row:
        margins.append(row["max"] / value - 1)
    return min(margins)


def below(value, limit):
    """Give how far a value lies below an upper limit, as a share of the limit."""
    return 1 - value / limit


def ratio_of(current, unit, copies=1):
    """Round a branch current to whole sink units of the summing diode.

    The summing diode carries the reference over the PTAT diode's unit count,
    so a tail of n sink units takes n / (PTAT_UNITS SUM_UNITS) of it. A tail
    that takes copies units of its diode needs a whole number of sink units
    for each copy.
    """
    denominator = PTAT_UNITS * SUM_UNITS
    fraction = Fraction(copies * round(current / unit * denominator / copies), denominator)
    if fraction <= 0:
        raise SizingError(f"branch current {current:.3g} A rounds to no sink unit")
    return fraction


def sink_units(fraction, copies=1):
    """Give the sink's unit count of a tail ratio, for a tail that takes copies units of its diode."""
    return int(fraction * PTAT_UNITS * SUM_UNITS / copies)


def realizable_shares():
    """List the CTAT shares that whole copies of the two diodes reach.

    The summing branch takes one unit of the PTAT diode and some units of the
    CTAT diode, so the CTAT gain is copies times PTAT_UNITS over the CTAT
    diode's units, times the CTAT branch's fraction of the PTAT branch.
    """
    shares = {}
    for units in CTAT_UNITS:
        for copies in CTAT_COPIES:
            gain = copies * PTAT_UNITS * CTAT_FRACTION / units
            share = gain / (1 + gain)
            if share <= SHARE_MAX:
                shares.setdefault(round(share, 6), (copies, units))
    return sorted((share, shape) for share, shape in shares.items())


def read_annotation(path, points):
    """Read the schematic's Gm factors at every point, or fail on a missing one."""
    records = tables.read(path, tables.ANNOTATION)["point"]
    factors = {}
    for record in records:
        key = (record["corner"], record["temp_c"], record["vdd_v"])
        factors[key] = {name: record[name + "_factor"] for name in ("gm1", "gm2", "gm3")}
    for point in points:
        if (point["corner"], point["temp"], point["vdd"]) not in factors:
            raise SizingError(f"{path}: no factors at {point['corner']}, {point['temp']} C, {point['vdd']} V; run make sizing-annotate")
    return factors


def read_operating(path, points):
    """Read the schematic's supply current and residual at every point, or fail on a missing one."""
    records = tables.read(path, tables.ANNOTATION)["point"]
    figures = {}
    for record in records:
        if record["idd_na"] <= 0:
            raise SizingError(f"{path}: idd_na {record['idd_na']:g} at {record['corner']}, {record['temp_c']:g} C is not positive")
        key = (record["corner"], record["temp_c"], record["vdd_v"])
        figures[key] = {"idd_na": record["idd_na"], "residual_mv": record["residual_mv"]}
    for point in points:
        if (point["corner"], point["temp"], point["vdd"]) not in figures:
            raise SizingError(f"{path}: no residual at {point['corner']}, {point['temp']} C, {point['vdd']} V; run make sizing-annotate")
    return figures


class Context:
    """Tables, fits and rules that every step reads."""

    def __init__(self, folder=HERE, limits=LIMITS, annotation=ANNOTATION):
        self.leakage_records = tables.read(os.path.join(folder, "leakage.tsv"), tables.LEAKAGE)
        self.device_records = tables.read(os.path.join(folder, "devices.tsv"), tables.DEVICES)
        self.passive_records = tables.read(os.path.join(folder, "passives.tsv"), tables.PASSIVES)
        self.rules = rules.load()
        self.geometry = leakage.Geometry(self.rules["rules"])
        self.leakage = leakage.Leakage(self.leakage_records)
        self.devices = devices.load(self.device_records)
        self.passives = bias.Passives(self.passive_records, bias.card_coefficients())
        self.rows, self.corners = read_limits(limits)
        self.points = corner_points(self.rows, self.corners)
        self.annotation = annotation
        self.factors = read_annotation(annotation, self.points) if annotation else None
        self.schematic = read_operating(annotation, self.points) if annotation else None
        self.mismatch = offset.coefficients()
        self.pnp = bias.pnp_card()
        self.filter = filter_units()

    def factor(self, point, name):
        """Give the schematic's factor on a Gm at a point, 1 when not annotated."""
        if self.factors is None:
            return 1.0
        return self.factors[(point["corner"], point["temp"], point["vdd"])][name]

    def device(self, kind, process, temperature):
        return self.devices[(kind, process, temperature)]


def solve_current(device, shape, target, units=1):
    """Find the drain current of a pair side whose gm meets a target."""
    width, length = shape
    return optimize.brentq(lambda current: units * device.gm(width, length, current / units) - target,
                           1e-11, 2e-7, xtol=1e-15, rtol=1e-10)


def mim_unit(context):
    rule = context.rules["rules"]
    width, length = MIM_UNIT
    return rule["mim_model_area_ff"] * 1e-15 * (width + rule["mim_model_growth"]) * (length + rule["mim_model_growth"])


def degeneration(device, shape, current, resistor, source=1.0):
    """Give the linearization factor m = 1 + gms R/2 of a pair with R between its sources.

    gms is the side's source transconductance, gm times the source factor.
    """
    gm = device.gm(*shape, current)
    return 1 + source * gm * resistor / 2


def gm1_density(pfet, nfet, part, tail):
    """Give Gm1's input-referred density as a function of frequency.

    The symmetric OTA has the pair, four nfet mirror devices and two pfet
    mirror devices at half the tail each: equation (4) with N = 1 and beta
    the ratio of each mirror's gm to the pair's, and the same sum for the
    thermal part.
    """
    units = part["units"]
    half = tail / 2
    gm1 = units * pfet.gm(*PAIR_UNIT, half / units)
    # A chain of S units is one device S times as long.
    nfet_shape = (MIRROR_UNIT[0], MIRROR_UNIT[1] * part["nfet_series"])
    pfet_shape = (MIRROR_UNIT[0], MIRROR_UNIT[1] * part["pfet_series"])
    beta_n = nfet.gm(*nfet_shape, half) / gm1
    beta_p = pfet.gm(*pfet_shape, half) / gm1

    def density(frequency):
        pair = pfet.gate_noise(PAIR_UNIT[0] * units, PAIR_UNIT[1], half, frequency)
        return 2 * (pair + 2 * beta_n ** 2 * nfet.gate_noise(*nfet_shape, half, frequency)
                    + beta_p ** 2 * pfet.gate_noise(*pfet_shape, half, frequency))
    return density


def evaluate(context, design, point, real=False, with_noise=True):
    """Work out the stage's small-signal figures, noise and current at one point."""
    process, level, temperature = point["process"], point["level"], point["temp"]
    pfet = context.device("pfet", process, temperature)
    nfet = context.device("nfet", process, temperature)
    resistor = context.passives.resistor_factor(process, level, temperature, real)
    capacitor = context.passives.capacitor_factor(process, level, temperature)
    currents = design["bias"].currents(process, level, temperature, real)
    unit = currents["unit"]

    # Branch currents from the mirror ratios
    tail1 = unit * float(design["gm1"]["ratio"])
    tail2 = unit * float(design["gm2"]["ratio"])
    tail3 = unit * float(design["gm3"]["ratio"])
    reference = unit * float(design["vref"]["ratio"])

    # Transconductances
    units1 = design["gm1"]["units"]
    gm1 = units1 * pfet.gm(*PAIR_UNIT, tail1 / 2 / units1)
    values = {"gm1_model": gm1, "gm1": gm1 * context.factor(point, "gm1")}
    for name, tail in (("gm2", tail2), ("gm3", tail3)):
        part = design[name]
        m = degeneration(pfet, DIVIDER_PAIR, tail, part["resistor"] * resistor,
                         SOURCE_FACTOR)
        values[name + "_model"] = pfet.gm(*DIVIDER_PAIR, tail) / (m * part["division"])
        values[name] = values[name + "_model"] * context.factor(point, name)
        values[name + "_m"] = m
        values[name + "_output"] = tail / part["division"]
    cin = design["gm1"]["input_capacitance"]
    values.update(cs=SENSOR, c2=design["c2"]["units"] * design["mim_unit"] * capacitor,
                  ct=SENSOR + design["c1"]["units"] * design["mim_unit"] * capacitor + cin,
                  filter_g=filter_conductance(context.filter, process, temperature,
                                              nfet.gate_voltage(*VREF_DEVICE, reference)),
                  filter_c=FILTER_CAPACITOR_UNITS * design["mim_unit"] * capacitor)
    figures = stage.band_figures(values)

    # Noise sources as input-referred densities
    gm1_noise = gm1_density(pfet, nfet, design["gm1"], tail1)

    def divider_noise(name, tail):
        part = design[name]
        output = tail / part["division"]
        transconductance = values[name]

        # Take the output branch's two chains and two pfets in deep weak
        # inversion, with shot noise and the flicker of their gate area.
        chain_shape = (part["chain_unit"][0], part["chain_unit"][1] * part["series"])
        load_shape = (part["load_unit"][0], part["load_unit"][1] * part["load_series"])
        gm_chain = output / (nfet.slope * nfet.ut)
        gm_load = output / (pfet.slope * pfet.ut)

        def density(frequency):
            branch = (4 * 2 * devices.CHARGE * output
                      + 2 * gm_chain ** 2 * nfet.gate_flicker(*chain_shape, output, frequency)
                      + 2 * gm_load ** 2 * pfet.gate_flicker(*load_shape, output, frequency))
            pair = 2 * pfet.gate_noise(*DIVIDER_PAIR, tail, frequency)
            string = 4 * devices.BOLTZMANN * (temperature + 273.15) * part["resistor"] * resistor
            return branch / transconductance ** 2 + pair + string
        return density

    # Take vref's diode, its feed and its sink, each at the reference current
    gm_reference = nfet.gm(*VREF_DEVICE, reference)
    gm_feed = pfet.gm(*VREF_DEVICE, reference)
    sink_shape = (SUM_UNIT[0] * sink_units(design["vref"]["ratio"]), SUM_UNIT[1])
    gm_sink = nfet.gm(*sink_shape, reference)

    def vref_noise(frequency):
        diode = nfet.gate_noise(*VREF_DEVICE, reference, frequency)
        feed = pfet.gate_noise(*VREF_DEVICE, reference, frequency)
        sink = nfet.gate_noise(*sink_shape, reference, frequency)
        return diode + 2 * (gm_feed / gm_reference) ** 2 * feed + (gm_sink / gm_reference) ** 2 * sink

    thermal = 4 * devices.BOLTZMANN * (temperature + 273.15)

    def filter_noise(frequency):
        admittance = values["filter_g"] ** 2 + (2 * math.pi * np.asarray(frequency) * values["filter_c"]) ** 2
        return thermal * values["filter_g"] / admittance

    noise = None
    if with_noise:
        bias_noise = core_density(context, design, point, currents, reference / gm_reference)
        noise = stage.noise_sum(values, {"gm1": gm1_noise, "gm2": divider_noise("gm2", tail2),
                                         "gm3": divider_noise("gm3", tail3), "vref": vref_noise,
                                         "bias": bias_noise, "filter": filter_noise})

    branches = supply_branches(design, currents)
    # Leave the tails room to stay saturated under the pairs, with the inputs at vref
    vref = nfet.gate_voltage(*VREF_DEVICE, reference)
    gates = [pfet.gate_voltage(*PAIR_UNIT, tail1 / 2 / units1),
             pfet.gate_voltage(*DIVIDER_PAIR, tail2), pfet.gate_voltage(*DIVIDER_PAIR, tail3)]
    headroom = point["vdd"] - vref - max(gates)
    return {"headroom": headroom, "headroom_needed": HEADROOM_UT * pfet.ut,"point": point, "real": real, "values": values, "figures": figures, "noise": noise,
            "branches": branches, "vref": vref, "unit": unit, "currents": currents, "gm1_noise": gm1_noise,
            "reference": reference, "tails": {"gm1": tail1, "gm2": tail2, "gm3": tail3},
            "vref_capacitance": values["ct"] + values["filter_c"] + VREF_GATES * pfet.oxide_capacitance * 1e-12}


def core_density(context, design, point, currents, slope_voltage):
    """Give the bias core's noise on vref as a function of frequency, in V2/Hz.

    vref moves by its diode's n UT times the relative noise of the summing
    current, which the sinks copy. That current is one PTAT unit and the
    CTAT copies. The PTAT current is dVBE over its string, so it carries the
    emitter noise of both sides of the pnp array and the input noise of its
    amplifier over dVBE. The CTAT current is VBE of the single emitter over
    its string, with its amplifier's noise, over VBE. The loops hold their
    own branches, so the noise of the core's pfets and of the CTAT source
    reaches the copies through the shared gates, and the copies and the
    summing diode add their own. The single emitter is common to both parts.
    """
    process, level, temperature = point["process"], point["level"], point["temp"]
    pfet = context.device("pfet", process, temperature)
    nfet = context.device("nfet", process, temperature)
    ptat, ctat = currents["ptat"], currents["ctat"]
    copies, units = design["ctat_copies"], design["ctat_units"]
    ptat_unit = ptat / PTAT_UNITS
    ctat_copy = copies * ctat / units
    summing = ptat_unit + ctat_copy
    single = context.passives.vbe(process, level, temperature, 1, ptat)
    delta = single - context.passives.vbe(process, level, temperature, 8, ptat)
    amplifier_tail = AMPLIFIER_SINK * summing / SUM_UNITS
    pair_shape = (CORE_PAIR[0] * CORE_PAIR_UNITS, CORE_PAIR[1])
    gm_pair = nfet.gm(*pair_shape, amplifier_tail / 2)
    gm_load = pfet.gm(*BIAS_PFET, amplifier_tail / 2)

    def relative(device, shape, current, frequency):
        """Give a device's gate noise as relative noise of its current."""
        gm = device.gm(*shape, current)
        return (gm / current) ** 2 * device.gate_noise(*shape, current, frequency)

    def density(frequency):
        frequency = np.asarray(frequency, dtype=float)
        first = bias.emitter_noise(context.pnp, ptat, temperature, frequency)
        eighth = bias.emitter_noise(context.pnp, ptat / 8, temperature, frequency) / 8
        amplifier = 2 * (pfet.gate_noise(*BIAS_PFET, amplifier_tail / 2, frequency) * (gm_load / gm_pair) ** 2
                         + nfet.gate_noise(*pair_shape, amplifier_tail / 2, frequency))
        ptat_share, ctat_share = ptat_unit / summing, ctat_copy / summing
        common = (ptat_share / delta + ctat_share / single) ** 2 * first
        separate = ptat_share ** 2 * (eighth + amplifier) / delta ** 2 + ctat_share ** 2 * amplifier / single ** 2
        core_shape = (BIAS_PFET[0] * PTAT_UNITS, BIAS_PFET[1])
        ctat_shape = (BIAS_PFET[0] * units, BIAS_PFET[1])
        mirrors = (ptat_share ** 2 * (2 * relative(pfet, core_shape, ptat, frequency)
                                      + relative(pfet, BIAS_PFET, ptat_unit, frequency))
                   + ctat_share ** 2 * (relative(pfet, ctat_shape, ctat, frequency)
                                        + relative(pfet, (BIAS_PFET[0] * copies, BIAS_PFET[1]), ctat_copy, frequency)))
        diode = relative(nfet, (SUM_UNIT[0] * SUM_UNITS, SUM_UNIT[1]), summing, frequency)
        return slope_voltage ** 2 * (common + separate + mirrors + diode)
    return density


def supply_branches(design, currents):
    """Give the supply current of each branch from the bias currents and the ratios.

    Each tail and the vref feed has its own pfet diode on a sink of the
    summing diode, which carries the reference over the PTAT diode's units.
    A tail takes TAIL_COPIES units of its diode, so the diode's branch
    carries that fraction of it. The cascode bias takes one PTAT unit.
    """
    unit = currents["unit"]
    tails = {name: unit * float(design[name]["ratio"]) for name in ("gm1", "gm2", "gm3")}
    diode = 1 / TAIL_COPIES
    branches = {
        "bias": (2 * currents["ptat"] + currents["ctat"] + unit / PTAT_UNITS * (1 + 2 * AMPLIFIER_SINK / SUM_UNITS)
                 + currents["ptat"] / PTAT_UNITS + design["bias_startup"]),
        "vref": 2 * unit * float(design["vref"]["ratio"]),
        "gm1": (diode + 2) * tails["gm1"],
        "gm2": (diode + 2) * tails["gm2"] + 2 * (tails["gm2"] / design["gm2"]["division"]),
        "gm3": (diode + 2) * tails["gm3"] + 2 * (tails["gm3"] / design["gm3"]["division"]),
    }
    branches["total"] = sum(branches.values())
    return branches


def filter_deck(process):
    """Write the deck that reads one filter unit's channel conductance near zero drain voltage.

    The source and the well sit at the same level on separate sources, so
    the current read at the source is the channel's alone.
    """
    width, length = FILTER_UNIT
    lines = [spice.header(process, 27, gmin="1e-18"),
             f"vsource source 0 {FILTER_LEVEL}", f"vwell well 0 {FILTER_LEVEL}",
             f"vdrain drain 0 {FILTER_LEVEL - FILTER_DRAIN}", f"vgate gate 0 {FILTER_LEVEL}",
             f"xunit drain gate source well sky130_fd_pr__pfet_01v8 w={width} l={length}", ".control"]
    for temperature in OPERATING_TEMPERATURES:
        lines.append(f"option temp={temperature}")
        for gate in FILTER_GATES:
            lines += [f"alter vgate dc = {FILTER_LEVEL - gate}", "op",
                      f"let conductance = -i(vsource)/{FILTER_DRAIN}",
                      f"echo FILTER {temperature} {gate} $&conductance"]
    return "\n".join(lines + [".endc", ".end", ""])


def filter_units(processes=spice.PROCESSES):
    """Give one filter unit's conductance against its source-gate voltage at each process and temperature."""
    table = {}
    for process in processes:
        rows = spice.values(spice.run(filter_deck(process)), "FILTER")
        if len(rows) != len(OPERATING_TEMPERATURES) * len(FILTER_GATES):
            raise SizingError(f"the filter deck at {process} printed {len(rows)} of "
                              f"{len(OPERATING_TEMPERATURES) * len(FILTER_GATES)} lines")
        for temperature, gate, conductance in rows:
            if not 0 < conductance < 1e-6:
                raise SizingError(f"filter unit conductance {conductance:.3g} S at {process}, {temperature:g} C, "
                                  f"{gate:g} V is not plausible")
            table.setdefault((process, int(temperature)), []).append((gate, math.log(conductance)))
    return table


def filter_conductance(table, process, temperature, vref):
    """Give the filter chain's conductance at a point, its units in series at a source-gate voltage of vref."""
    points = sorted(table[(process, temperature)])
    if not points[0][0] <= vref <= points[-1][0]:
        raise SizingError(f"vref of {vref:.3f} V lies outside the filter's probes of {points[0][0]:g} to {points[-1][0]:g} V")
    return math.exp(float(np.interp(vref, [point[0] for point in points], [point[1] for point in points]))) / FILTER_SERIES


def gm3_operating(context, design, result):
    """Give Gm3's pair and slope figures at one evaluated point, as the offset sums read them."""
    point = result["point"]
    pfet = context.device("pfet", point["process"], point["temp"])
    nfet = context.device("nfet", point["process"], point["temp"])
    tail = result["tails"]["gm3"]
    resistor = design["gm3"]["resistor"] * context.passives.resistor_factor(point["process"], point["level"], point["temp"], result["real"])
    return {"tail": tail, "gm_pair": pfet.gm(*DIVIDER_PAIR, tail), "resistor": resistor,
            "source": SOURCE_FACTOR,
            "tail_gm_over_id": pfet.gm(*TAIL_UNIT, tail) / tail,
            "nfet_slope_voltage": nfet.slope * nfet.ut, "pfet_slope_voltage": pfet.slope * pfet.ut}


def division_shapes(part):
    """Give the diode, chain and load of a divider OTA as (width, length, units) for the offset sums."""
    return {"diode": (*part["diode_unit"], part["parallel"]), "chain": (*part["chain_unit"], part["series"]),
            "load": (*part["load_unit"], part["load_series"])}


def residual_sigma(context, design, result):
    """Estimate the spread of out minus vref at one evaluated point."""
    shapes = {"pair": (*DIVIDER_PAIR_UNIT, DIVIDER_PAIR_UNITS), "tail": TAIL_UNIT, **division_shapes(design["gm3"])}
    return offset.gm3_offset(context.mismatch, shapes, gm3_operating(context, design, result))


def nominal_residual(context, point):
    """Give the schematic's residual at a point in volts, or the largest it gives anywhere when the point has none."""
    if not context.schematic:
        return 0.0
    entry = context.schematic.get((point["corner"], point["temp"], point["vdd"]))
    if entry is not None:
        return entry["residual_mv"] * 1e-3
    return max(abs(value["residual_mv"]) for value in context.schematic.values()) * 1e-3


def mismatch_check(context, design, results):
    """Estimate the mode shift's spread, Gm2's reach and the spread of f_lp from mismatch at every point.

    Gm2 sees out minus vref less its own offset. Its dividers and load move
    its magnitude by half the root sum of their ratio errors.
    """
    report = []
    constants = context.mismatch
    for result in results:
        point = result["point"]
        pfet = context.device("pfet", point["process"], point["temp"])
        nfet = context.device("nfet", point["process"], point["temp"])
        nfet_slope, pfet_slope = nfet.slope * nfet.ut, pfet.slope * pfet.ut
        operating = gm3_operating(context, design, result)
        per_current = offset.input_voltage(operating["tail"], operating["gm_pair"], operating["resistor"], operating["source"])
        gm3 = design["gm3"]
        shapes = {"pair": (*DIVIDER_PAIR_UNIT, DIVIDER_PAIR_UNITS), "tail": TAIL_UNIT, **division_shapes(gm3)}
        _, residual = offset.gm3_offset(constants, shapes, operating)
        shift = offset.mode_shift_sigma(constants, (*gm3["diode_unit"], gm3["parallel"]), gm3["fast_ratio"], nfet_slope, per_current)

        # Gm2's own spread
        gm2 = design["gm2"]
        shapes = division_shapes(gm2)
        side = offset.ratio_sigma(constants, "nfet", shapes["diode"], shapes["chain"], nfet_slope)
        load = math.sqrt(2) * offset.threshold_sigma(constants["pfet"], "pfet", *shapes["load"]) / pfet_slope
        error = math.sqrt(2 * side ** 2 + load ** 2)
        tail = result["tails"]["gm2"]
        gm_pair = pfet.gm(*DIVIDER_PAIR, tail)
        resistor = gm2["resistor"] * context.passives.resistor_factor(point["process"], point["level"], point["temp"], result["real"])
        pair = math.sqrt(2) * offset.threshold_sigma(constants["pfet"], "pfet", *DIVIDER_PAIR_UNIT, DIVIDER_PAIR_UNITS)
        own = math.hypot(pair, error * offset.input_voltage(tail, gm_pair, resistor,
                                                            SOURCE_FACTOR))
        nominal = nominal_residual(context, point)
        spread = math.hypot(residual, own)
        reach = abs(nominal) + SHIFT_SIGMAS * spread
        mean, sigma = offset.f_lp_spread(nominal, spread, gm2["m"], tail / gm_pair, error / 2)
        report.append({"point": point, "real": result["real"], "residual": residual, "shift": shift,
                       "gm2_offset": own, "reach": reach,
                       "gm2_fraction": offset.transconductance_fraction(reach, gm2["m"], tail / gm_pair),
                       "magnitude": error / 2, "f_lp_mean": mean, "f_lp_sigma": sigma})
    return report


def mismatch_misses(context, mismatch, leak_shift):
    """List what the mismatch estimates leave outside the settle row, Gm2's reach or the f_lp spread."""
    rows = context.rows
    settle = min(abs(rows["settle"]["min"]), rows["settle"]["max"]) * 1e-3
    if not mismatch:
        raise SizingError("no mismatch estimate to judge")
    for entry in mismatch:
        for key in ("shift", "gm2_fraction", "f_lp_sigma"):
            if not math.isfinite(entry[key]):
                raise SizingError(f"the mismatch estimate's {key} is {entry[key]}, not a number")
    if not math.isfinite(leak_shift):
        raise SizingError(f"the leakage shift is {leak_shift}, not a number")
    misses = []
    shift = max(entry["shift"] for entry in mismatch)
    if SHIFT_SIGMAS * shift + leak_shift > settle:
        misses.append(f"the mode shift of {SHIFT_SIGMAS} sigma, {SHIFT_SIGMAS * shift * 1e3:.2f} mV, and "
                      f"{leak_shift * 1e3:.2f} mV of leakage pass the settle row's {settle * 1e3:g} mV")
    least = min(mismatch, key=lambda entry: entry["gm2_fraction"])
    if least["gm2_fraction"] < 1 - GM2_DROP:
        misses.append(f"Gm2 keeps {least['gm2_fraction']:.1%} of itself at the residual's {least['reach'] * 1e3:.1f} mV "
                      f"of three sigma, under {1 - GM2_DROP:.0%}")
    sigma = max(entry["f_lp_sigma"] for entry in mismatch)
    if sigma > F_LP_SIGMA:
        misses.append(f"f_lp spreads by {sigma:.2%}, past {F_LP_SIGMA:.1%}")
    return misses


def operating_point(context, design, results):
    """Give the model's supply current, the schematic's residual and the estimated spread at each corner.

    The current takes the flat resistor at 0, 27 and 70 C, where the model
    does not depend on vdd. The spread takes the largest over the corner's
    points with the flat and the card's resistor.
    """
    figures = {"current": {}, "residual": {}, "sigma": {}, "items": {}}
    for corner in context.corners:
        name, process, level = corner["name"], corner["process"], corner.get("res", "nom")
        figures["current"][name] = {}
        for temperature in OPERATING_TEMPERATURES:
            currents = design["bias"].currents(process, level, temperature)
            figures["current"][name][temperature] = supply_branches(design, currents)["total"]
        chosen = [result for result in results if result["point"]["corner"] == name]
        if not chosen:
            raise SizingError(f"no evaluated point at corner {name}")
        spreads = [(residual_sigma(context, design, result), result) for result in chosen]
        (items, sigma), worst = max(spreads, key=lambda entry: entry[0][1])
        figures["sigma"][name] = sigma
        figures["items"][name] = (items, worst)
        if context.schematic is not None:
            figures["residual"][name] = {}
            for (corner_name, temperature, supply), entry in sorted(context.schematic.items()):
                if corner_name == name:
                    figures["residual"][name].setdefault(temperature, {})[supply] = entry["residual_mv"]
    return figures


def divider_leakage(context, process, supply, vref, part, output, with_hold):
    """Sum a divider OTA's leakage at the leakage temperature.

    Chain A's top sits at the pfet mirror's diode, one VSG of the output
    pfet below vdd at the output branch current. The fast switch sits on
    the diodes, so the chains carry no switch.
    """
    nfet = context.device("nfet", process, LEAKAGE_TEMPERATURE)
    pfet = context.device("pfet", process, LEAKAGE_TEMPERATURE)
    load = part["load_unit"]
    mirror_node = supply - pfet.gate_voltage(load[0], load[1] * part["load_series"], output)
    hold = part["hold_length"] if with_hold else None
    return leakage.output_leakage(context.leakage, context.geometry, process, LEAKAGE_TEMPERATURE, supply, vref,
                                  mirror_node, part["chain_unit"][0], part["series"], nfet.ut, load[0],
                                  hold=hold, pfet_series=part["load_series"])


def leakage_check(context, design, results):
    """Check equation (2) and the mode shift at 70 C over every locked point."""
    report = {"gm2": [], "gm3": []}
    for result in results:
        point = result["point"]
        if point["temp"] != LEAKAGE_TEMPERATURE:
            continue
        values = result["values"]
        for name in ("gm2", "gm3"):
            part = design[name]
            output = values[name + "_output"]
            sums = divider_leakage(context, point["process"], point["vdd"], result["vref"], part, output, name == "gm3")
            shift = leakage.mode_shift(sums, values["gm3"], part["fast_ratio"]) if name == "gm3" else 0.0
            report[name].append({"point": point, "real": result["real"], "sum": sums["plain"], "output": output,
                                 "ratio": output / sums["plain"], "shift": shift, "sums": sums})
    return report


def settling(context, design, results, shift):
    """Size the hold part and the whole count of the fast-settling counter.

    The hold part lets vref charge Ct through the closed hold switch, by
    slewing at its branch current and then settling with the diode's time
    constant, at the slowest point. The fast part takes the error at out
    from the sensor's step and Gm1's 3-sigma offset down to what the settle
    row leaves after the mode shift, at the slowest f_hp.
    """
    rows = context.rows
    hold_time, fast_time, worst = 0.0, 0.0, {}
    area = PAIR_UNIT[0] * PAIR_UNIT[1] * design["gm1"]["units"]
    offset = 3 * OFFSET_COEFFICIENT / math.sqrt(area)
    allowed = min(abs(rows["settle"]["min"]), rows["settle"]["max"]) * 1e-3 - shift
    if allowed <= 0:
        raise SizingError(f"the mode shift of {shift * 1e3:.2f} mV leaves nothing of the settle row")
    for result in results:
        point = result["point"]
        nfet = context.device("nfet", point["process"], point["temp"])
        capacitance = result["vref_capacitance"]
        current = result["reference"]
        gm = nfet.gm(*VREF_DEVICE, current)
        slew = capacitance * result["vref"] / current
        settle = capacitance / gm * math.log(nfet.slope * nfet.ut / VREF_ERROR)
        if slew + settle > hold_time:
            hold_time = slew + settle
            worst["hold"] = (point, result["real"])
        values = result["values"]
        gain = 10 ** (result["figures"]["gain_db"] / 20)
        error = STEP_AT_SOURCE * gain + offset * values["gm1"] / values["gm2"]
        tau = 1 / (2 * math.pi * result["figures"]["f_hp"] * design["gm3"]["fast_ratio"])
        time = tau * math.log(error / allowed)
        if time > fast_time:
            fast_time = time
            worst["fast"] = (point, result["real"], error)
    hold_cycles = math.ceil(HOLD_MARGIN * hold_time * CLOCK / COUNT_QUANTUM) * COUNT_QUANTUM
    fast_cycles = math.ceil(FAST_MARGIN * fast_time * CLOCK / COUNT_QUANTUM) * COUNT_QUANTUM
    count = hold_cycles + fast_cycles
    end = count / CLOCK * 1e3
    return {"hold_time": hold_time, "fast_time": fast_time, "hold_cycles": hold_cycles, "count": count,
            "end_ms": end, "margin": margin(end, rows["settle_time"]), "offset": offset, "allowed": allowed,
            "worst": worst}


def unit_ratio(diode, chain):
    """Give the current ratio of one diode unit to one chain unit, from their W / L."""
    return (diode[0] / diode[1]) / (chain[0] / chain[1])


def settle_count(context, trial, results, check):
    """Size the counter for the leakage shift and three sigma of the mismatch shift, and give both."""
    shift = max(abs(entry["shift"]) for entry in check["gm3"])
    mismatch = mismatch_check(context, trial, results)
    spread = SHIFT_SIGMAS * max(entry["shift"] for entry in mismatch)
    return settling(context, trial, results, shift + spread), shift, spread, mismatch


def gm3_candidates(context, gm3_target):
    """Try each chain length, switch length and linearization factor of Gm3.

    Each diode takes a whole multiple of K units, so that the fast switch
    can take all but a K-th of them out.
    """
    pfet = context.device("pfet", "tt", 27)
    per_unit = unit_ratio(GM3_DIODE_UNIT, DIVIDER_UNIT)
    candidates = []
    for series, length, ratio in itertools.product(CHAIN_SERIES, SWITCH_LENGTHS, FAST_RATIOS):
        for m in np.arange(1.0, 12.01, 0.25):
            # Size at tt, 27 C: the output branch current is Gm3 times the pair's gm/ID inverse times m.
            tail = GM3_TAIL_TARGET
            gm_pair = pfet.gm(*DIVIDER_PAIR, tail)
            division = gm_pair / (m * gm3_target)
            parallel = ratio * round(division / (series * per_unit * ratio))
            if parallel < ratio or parallel > min(GM3_DIODE_MAX, context.rules["rules"]["count_max"]):
                continue
            division = parallel * series * per_unit
            tail = optimize.brentq(lambda current: pfet.gm(*DIVIDER_PAIR, current) / (m * division) - gm3_target,
                                   1e-10, 1e-7, xtol=1e-15)
            gm_pair = pfet.gm(*DIVIDER_PAIR, tail)
            resistor = 2 * (m - 1) / (SOURCE_FACTOR * gm_pair) if m > 1 else 0.0
            part = {"series": series, "parallel": parallel, "division": division, "m": m, "tail": tail,
                    "resistor": resistor, "switch_length": length, "hold_length": length, "fast_ratio": ratio,
                    "diode_unit": GM3_DIODE_UNIT, "chain_unit": DIVIDER_UNIT,
                    "load_unit": OUTPUT_PFET, "load_series": OUTPUT_PFET_SERIES}
            candidates.append(part)
    return candidates


def reach_factor(side_voltage):
    """Find the least m that keeps Gm2 within GM2_DROP of its balance over GM2_REACH."""
    def loss(m):
        return offset.transconductance_fraction(GM2_REACH, m, side_voltage) - (1 - GM2_DROP)
    if loss(1.0) >= 0:
        return 1.0
    if loss(100.0) < 0:
        raise SizingError(f"no m up to 100 keeps Gm2 within {GM2_DROP:.0%} over {GM2_REACH * 1e3:g} mV")
    return optimize.brentq(loss, 1.0, 100.0, xtol=1e-6)


def size(context):
    """Size the stage at tt, 27 C, 1.5 V, then check it at every point."""
    rows = context.rows
    unit_capacitor = mim_unit(context)
    design = {"mim_unit": unit_capacitor}
    design["c2"] = {"units": max(1, round(C2_TARGET / unit_capacitor))}
    design["c1"] = {"units": int(C1_MAX // unit_capacitor)}
    c2 = design["c2"]["units"] * unit_capacitor
    c1 = design["c1"]["units"] * unit_capacitor
    pfet = context.device("pfet", "tt", 27)
    nfet = context.device("nfet", "tt", 27)
    nominal = next(point for point in context.points
                   if point["process"] == "tt" and point["temp"] == 27 and point["vdd"] == min(p["vdd"] for p in context.points))
    factors = {name: context.factor(nominal, name) for name in ("gm1", "gm2", "gm3")}

    # Targets from the windows' centres
    # The gain window is in dB, so its centre is the mean of the limits.
    gain = 10 ** ((rows["gain"]["min"] + rows["gain"]["max"]) / 40)
    f_lp, f_hp = centre(rows["f_lp"]), centre(rows["f_hp"])
    design["targets"] = {"gain": gain, "f_lp": f_lp, "f_hp": f_hp}

    # Size Gm1's pair and mirror chains for the noise budget, and its current from the gain
    # Take the pair and chains of least gate area that keep a quarter of
    # Gm1's budget spare; the pair's input capacitance joins Ct.
    gm2 = 2 * math.pi * f_lp * c2
    chosen, noise = None, math.inf
    for units1 in PAIR_UNITS:
        cin = 0.0
        for _ in range(3):
            ct = SENSOR + c1 + cin
            gm1 = gain * ct / SENSOR * gm2 / factors["gm1"]
            tail1 = 2 * solve_current(pfet, PAIR_UNIT, gm1, units1)
            area = PAIR_UNIT[0] * PAIR_UNIT[1] * units1
            # Take the weak-inversion gate capacitance, (n-1)/n of the oxide's, of the device on in.
            cin = pfet.oxide_capacitance * area * 1e-12 * (pfet.slope - 1) / pfet.slope
        for series in MIRROR_SERIES:
            part = {"units": units1, "tail": tail1, "target": gm1, "input_capacitance": cin,
                    "nfet_series": max(series, GM1_NFET_SERIES), "pfet_series": series}
            trial_noise = band_noise(gm1_density(pfet, nfet, part, tail1))
            gate_area = 2 * area + (4 * part["nfet_series"] + 2 * series) * MIRROR_UNIT[0] * MIRROR_UNIT[1]
            if trial_noise <= 0.75 * NOISE_BUDGET["gm1"] and (chosen is None or gate_area < chosen[2]):
                chosen = (part, ct, gate_area)
            noise = min(noise, trial_noise)
    if chosen is None:
        raise SizingError(f"Gm1 leaves at least {noise * 1e6:.3g} uV with every pair and chain")
    design["gm1"], ct, _ = chosen
    gm1 = design["gm1"]["target"]
    tail1 = design["gm1"]["tail"]
    gm3 = 2 * math.pi * f_hp * ct / (gm1 * factors["gm1"] / gm2) / factors["gm3"]
    # Size the model's Gm2 so that the schematic's meets the target
    gm2 /= factors["gm2"]

    # Size Gm2 for its linear range, with the division from its tail target
    # Take the larger m of third-order distortion at the peak input and of
    # the reach that Gm3's residual needs.
    pair_gm = pfet.gm(*DIVIDER_PAIR, GM2_TAIL_TARGET)
    ut_n = pfet.slope * pfet.ut
    m2 = max(1.0, PEAK_INPUT * gain / (2 * ut_n * math.sqrt(12 * THD_TARGET)), reach_factor(GM2_TAIL_TARGET / pair_gm))
    division2 = pair_gm / (m2 * gm2)
    series2 = GM2_SERIES
    parallel2 = max(1, round(division2 / series2))
    division2 = parallel2 * series2
    tail2 = optimize.brentq(lambda current: pfet.gm(*DIVIDER_PAIR, current) / (m2 * division2) - gm2, 1e-10, 1e-7, xtol=1e-15)
    resistor2 = 2 * (m2 - 1) / (SOURCE_FACTOR * pfet.gm(*DIVIDER_PAIR, tail2))
    design["gm2"] = {"series": series2, "parallel": parallel2, "division": division2, "m": m2, "tail": tail2,
                     "resistor": resistor2, "target": gm2, "diode_unit": GM2_UNIT, "chain_unit": GM2_UNIT,
                     "load_unit": GM2_LOAD, "load_series": 1}
    design["vref"] = {"current": VREF_CURRENT}
    design["bias_startup"] = 1e-9
    design["gm3_target"] = gm3
    return design


def finish(context, design, share, part):
    """Attach the bias and Gm3, round the ratios, centre both corners and evaluate every point."""
    trial = dict(design)
    trial["gm3"] = dict(part, target=design["gm3_target"])
    reference = PTAT_BRANCH / (1 - share)
    for _ in range(6):
        trial, results = centred(context, trial, share, reference)
        # Keep the PTAT branch at its floor: when centring pulls it below, scale
        # the ratios down, with 3 % to spare for their rounding.
        if trial["bias"].ptat >= PTAT_BRANCH:
            return trial, results
        reference *= 1.03 * PTAT_BRANCH / trial["bias"].ptat
    raise SizingError(f"the PTAT branch stays below {PTAT_BRANCH * 1e9:.0f} nA after centring")


def centred(context, design, share, reference):
    """Round the tail ratios against a reference current and centre both corner frequencies."""
    trial = dict(design)
    trial["gm1"] = dict(design["gm1"], ratio=ratio_of(design["gm1"]["tail"], reference, TAIL_COPIES))
    trial["gm2"] = dict(design["gm2"], ratio=ratio_of(design["gm2"]["tail"], reference, TAIL_COPIES))
    trial["gm3"] = dict(design["gm3"], ratio=ratio_of(design["gm3"]["tail"], reference, TAIL_COPIES))
    trial["vref"] = dict(design["vref"], ratio=ratio_of(design["vref"]["current"], reference))

    # Centre the gain by the PTAT string, f_lp by Gm2's degeneration string and f_hp by Gm3's
    # Gm1 follows the bias, while Gm2 and Gm3 follow their strings more than
    # their tails at the m that their reach and leakage set. The geometric
    # mean of each spread lands on the window's centre, over every point
    # with the flat and the real resistor, but for f_lp over the flat
    # resistor that the locked corners see. Gm2 at its m follows its string,
    # whose card coefficient the bias cannot cancel, so f_lp's spread with
    # that coefficient is wider than the window.
    targets = design["targets"]
    ptat = PTAT_BRANCH
    for _ in range(4):
        trial["bias"] = bias.Bias(context.passives, ptat, share, CTAT_FRACTION)
        results = [evaluate(context, trial, point, real, with_noise=False)
                   for point in context.points for real in (False, True)]
        gains = [10 ** (result["figures"]["gain_db"] / 20) for result in results]
        lows = [result["figures"]["f_lp"] for result in results if not result["real"]]
        highs = [result["figures"]["f_hp"] for result in results]
        ptat *= targets["gain"] / math.sqrt(min(gains) * max(gains))
        restring(context, trial, "gm2", math.sqrt(min(lows) * max(lows)) / targets["f_lp"], "f_lp")
        restring(context, trial, "gm3", math.sqrt(min(highs) * max(highs)) / targets["f_hp"], "f_hp")
    trial["bias"] = bias.Bias(context.passives, ptat, share, CTAT_FRACTION)
    results = [evaluate(context, trial, point, real, with_noise=False)
               for point in context.points for real in (False, True)]
    return trial, results


def restring(context, trial, name, scale, figure):
    """Scale a divider OTA's m by its degeneration string, so that its corner moves by 1 / scale."""
    pfet = context.device("pfet", "tt", 27)
    part = trial[name]
    tail = trial["bias"].unit_nominal * float(part["ratio"])
    source = SOURCE_FACTOR
    m = degeneration(pfet, DIVIDER_PAIR, tail, part["resistor"], source) * scale
    if m < 1:
        raise SizingError(f"{name.capitalize()} would need a linearization factor below 1 to centre {figure}")
    part["resistor"] = 2 * (m - 1) / (source * pfet.gm(*DIVIDER_PAIR, tail))
    part["m"] = m


def window_margin(context, results, real=None):
    """Give the least margin of gain, f_lp and f_hp over the results."""
    least = math.inf
    for result in results:
        if real is not None and result["real"] != real:
            continue
        figures = result["figures"]
        for name, value in (("gain", figures["gain_db"]), ("f_lp", figures["f_lp"]), ("f_hp", figures["f_hp"])):
            least = min(least, margin(value, context.rows[name]))
    return least


def choose(context, design):
    """Choose the CTAT share for the windows at the locked corners, then Gm3 for the leakage and the shifts."""
    candidates = gm3_candidates(context, design["gm3_target"])
    if not candidates:
        raise SizingError("no Gm3 divider split gives a whole parallel count")
    # Take a middle candidate to place the bias first; Gm3's choice does not move f_lp.
    probe = min(candidates, key=lambda part: (abs(part["m"] - 4), part["series"]))
    # Scan every share that whole diode copies reach
    best = None
    for share, shape in realizable_shares():
        try:
            trial, results = finish(context, design, share, probe)
        except SizingError as problem:
            print(f"sizing: CTAT share {share:.3f} left out, {problem}", flush=True)
            continue
        if trial["bias"].unit_nominal < REFERENCE_FLOOR:
            continue
        score = window_margin(context, results, False)
        if best is None or score > best[0]:
            best = (score, share, shape)
    if best is None:
        raise SizingError("no CTAT share gives a centred bias")
    share, shape = best[1], best[2]

    # Pick Gm3: the smallest m that meets equation (2), both shifts and the
    # spread of f_lp, then the shortest switch, the longest chain and the least K
    feasible = []
    for part in sorted(candidates, key=lambda part: (part["m"], part["switch_length"], -part["series"], part["fast_ratio"])):
        try:
            trial, results = finish(context, design, share, part)
        except SizingError:
            continue
        check = leakage_check(context, trial, results)
        if not all(leakage.meets_criterion(entry["output"], entry["sum"], LEAKAGE_RATIO) and
                   leakage.within_shift(entry["shift"], SHIFT_LIMIT) for entry in check["gm3"]):
            continue
        if not all(leakage.meets_criterion(entry["output"], entry["sum"], LEAKAGE_RATIO) for entry in check["gm2"]):
            continue
        try:
            count, shift, _, mismatch = settle_count(context, trial, results, check)
        except SizingError:
            continue
        if not mismatch_misses(context, mismatch, shift) and count["margin"] >= SETTLE_MARGIN:
            feasible.append((part, trial, results, check))
            break
    if not feasible:
        raise SizingError("no Gm3 candidate meets equation (2), the 3 mV shift at 70 C, the mismatch budgets and the count's margin")
    part, trial, results, check = feasible[0]
    trial["ctat_share"] = share
    trial["ctat_copies"], trial["ctat_units"] = shape
    results = [evaluate(context, trial, point, real) for point in context.points for real in (False, True)]
    check_headroom(results)
    return trial, results, check


def check_headroom(results):
    """Fail when a tail keeps less than its needed voltage under the pairs at any point."""
    tight = min(results, key=lambda result: result["headroom"] - result["headroom_needed"])
    if tight["headroom"] < tight["headroom_needed"]:
        raise SizingError(f"the tails keep {tight['headroom'] * 1e3:.0f} mV under the pairs at {point_name(tight)}, "
                          f"below {tight['headroom_needed'] * 1e3:.0f} mV")
    return tight


def gm1_check(context, trial, results, folder):
    """Compare Gm1 and its band noise with ngspice at tt, 27 C and ff_ll, 70 C."""
    sizes = {"pair_units": trial["gm1"]["units"], "pair_w": PAIR_UNIT[0], "pair_l": PAIR_UNIT[1],
             "mirror_w": MIRROR_UNIT[0], "mirror_l": MIRROR_UNIT[1],
             "nfet_series": trial["gm1"]["nfet_series"], "pfet_series": trial["gm1"]["pfet_series"]}
    chosen = []
    for corner, temperature, supply in (("tt", 27, min(point["vdd"] for point in context.points)),
                                        ("ff_ll", 70, max(point["vdd"] for point in context.points))):
        for result in results:
            point = result["point"]
            if (point["corner"], point["temp"], point["vdd"], result["real"]) == (corner, temperature, supply, False):
                chosen.append(result)
    if len(chosen) != 2:
        raise SizingError("the Gm1 check needs the tt point at 27 C and the ff_ll point at 70 C")
    cases = [{"corner": result["point"]["corner"], "process": result["point"]["process"],
              "temp": result["point"]["temp"], "vdd": result["point"]["vdd"], "tail": result["tails"]["gm1"],
              "level": result["vref"], "gm_model": result["values"]["gm1_model"],
              "noise_model": band_noise(result["gm1_noise"])} for result in chosen]
    return ota.run(sizes, cases, folder)


def check_agreement(comparison):
    """Fail when ngspice and the model part by more than the agreed tolerances."""
    for case in comparison:
        where = f"{case['corner']}, {case['temp']} C"
        for name, tolerance in (("gm", GM_AGREEMENT), ("noise", NOISE_AGREEMENT)):
            ratio = case[f"{name}_spice"] / case[f"{name}_model"]
            if not 1 - tolerance <= ratio <= 1 + tolerance:
                raise SizingError(f"Gm1's {name} from ngspice is {ratio:.3f} times the model's at {where}, "
                                  f"outside {1 - tolerance:.2f} to {1 + tolerance:.2f}")


def band_noise(density, band=stage.BAND):
    grid = np.logspace(math.log10(band[0]), math.log10(band[1]), 400)
    return math.sqrt(np.trapezoid(density(grid), grid))


def fmt(value, digits=3):
    return f"{value:.{digits}g}"


def number(value):
    """Write a figure with four significant digits, as Tcl reads it."""
    return f"{float(f'{value:.4g}'):g}"


def operating_entries(figures):
    """Write the operating-point figures as Tcl dicts, by corner, temperature and supply."""
    current = " ".join(f"{corner} {{{' '.join(f'{temperature} {number(value * 1e9)}' for temperature, value in by_temperature.items())}}}"
                       for corner, by_temperature in figures["current"].items())
    residual = []
    for corner, by_temperature in figures["residual"].items():
        inner = " ".join(f"{temperature:g} {{{' '.join(f'{supply:g} {number(value)}' for supply, value in sorted(by_supply.items()))}}}"
                         for temperature, by_supply in sorted(by_temperature.items()))
        residual.append(f"{corner} {{{inner}}}")
    sigma = " ".join(f"{corner} {number(value * 1e3)}" for corner, value in figures["sigma"].items())
    return [("operating_current_na", f"{{{current}}}"), ("residual_mv", f"{{{' '.join(residual)}}}"),
            ("residual_sigma_mv", f"{{{sigma}}}")]


def write_params(path, trial, count, operating=None):
    """Write the sizes that the stage's netlist and layout read, then the operating point that the benches check."""
    gm1, gm2, gm3 = trial["gm1"], trial["gm2"], trial["gm3"]
    entries = [
        ("mim_unit_w", MIM_UNIT[0]), ("mim_unit_l", MIM_UNIT[1]),
        ("c1_units", trial["c1"]["units"]), ("c2_units", trial["c2"]["units"]),
        ("gm1_pair_units", gm1["units"]), ("gm1_pair_w", PAIR_UNIT[0]), ("gm1_pair_l", PAIR_UNIT[1]),
        ("gm1_mirror_w", MIRROR_UNIT[0]), ("gm1_mirror_l", MIRROR_UNIT[1]),
        ("gm1_nfet_series", gm1["nfet_series"]), ("gm1_pfet_series", gm1["pfet_series"]),
        ("gm1_sink", sink_units(gm1["ratio"], TAIL_COPIES)),
    ]
    for name, part in (("gm2", gm2), ("gm3", gm3)):
        entries += [
            (f"{name}_pair_units", DIVIDER_PAIR_UNITS),
            (f"{name}_pair_w", DIVIDER_PAIR_UNIT[0]), (f"{name}_pair_l", DIVIDER_PAIR_UNIT[1]),
            (f"{name}_diode_w", part["diode_unit"][0]), (f"{name}_diode_l", part["diode_unit"][1]),
            (f"{name}_divider_w", part["chain_unit"][0]), (f"{name}_divider_l", part["chain_unit"][1]),
            (f"{name}_parallel", part["parallel"]), (f"{name}_series", part["series"]),
            (f"{name}_load_w", part["load_unit"][0]), (f"{name}_load_l", part["load_unit"][1]),
            (f"{name}_load_series", part["load_series"]),
            (f"{name}_degeneration_ohm", round(part["resistor"])),
            (f"{name}_sink", sink_units(part["ratio"], TAIL_COPIES)),
        ]
    entries += [
        ("gm2_cascode_w", GM2_CASCODE[0]), ("gm2_cascode_l", GM2_CASCODE[1]),
        ("tail_copies", TAIL_COPIES),
        ("gm3_fast_ratio", gm3["fast_ratio"]),
        ("switch_w", leakage.SWITCH_WIDTH), ("fast_switch_l", gm3["switch_length"]), ("hold_switch_l", gm3["hold_length"]),
        ("vref_w", VREF_DEVICE[0]), ("vref_l", VREF_DEVICE[1]),
        ("vref_sink", sink_units(trial["vref"]["ratio"])),
        ("filter_w", FILTER_UNIT[0]), ("filter_l", FILTER_UNIT[1]), ("filter_series", FILTER_SERIES),
        ("filter_units", FILTER_CAPACITOR_UNITS), ("bypass_w", BYPASS[0]), ("bypass_l", BYPASS[1]),
        ("cascode_w", CASCODE_UNIT[0]), ("cascode_l", CASCODE_UNIT[1]), ("cascode_series", CASCODE_SERIES),
        ("ptat_branch_a", fmt(trial["bias"].ptat, 4)),
        ("ptat_resistor_ohm", round(trial["bias"].ptat_resistor)),
        ("ctat_resistor_ohm", round(trial["bias"].ctat_resistor)),
        ("ctat_share", round(trial["ctat_share"], 3)),
        ("ptat_units", PTAT_UNITS), ("ctat_units", trial["ctat_units"]), ("ctat_copies", trial["ctat_copies"]),
        ("sum_units", SUM_UNITS), ("amplifier_sink", AMPLIFIER_SINK),
        ("reference_a", fmt(trial["bias"].unit_nominal, 4)),
        ("counter_hold_cycles", count["hold_cycles"]), ("counter_count_cycles", count["count"]),
    ]
    if operating is not None:
        entries += operating_entries(operating)
    lines = ["# Generated by sizing/preamp.py from the kit's models and the locked limits; do not edit, run make sizing",
             "# The summing diode takes one unit of the PTAT diode and ctat_copies units of the CTAT diode;",
             "# each tail's sink is a count of the summing diode's units, and each tail takes tail_copies units of its diode.",
             "namespace eval preamp {",
             "    variable params [dict create \\"]
    width = max(len(name) for name, _ in entries)
    lines += [f"        {name.ljust(width)} {value} \\" for name, value in entries]
    lines += ["    ]", "}", ""]
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as channel:
        channel.write("\n".join(lines))


def table(header, rows):
    """Format an RST list table."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append("   * - " + str(row[0]))
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def point_name(result):
    point = result["point"]
    resistor = "card tc" if result["real"] else "flat"
    return f"{point['corner']}, {point['temp']} C, {point['vdd']} V, {resistor}"


def current_apart(model, measured_na):
    """Tell whether the model's current, in A, parts from the schematic's, in nA, by more than the agreement."""
    return abs(model * 1e9 / measured_na - 1) > CURRENT_AGREEMENT


def operating_section(context, operating):
    """Write the operating point that the bandpass bench's post script checks."""
    out = ["Operating point", "---------------", "",
           "``blocks/preamp/params.tcl`` gives the bandpass bench's post script three figures to refuse a",
           "false operating point with. The supply current is the model's, from the branches of the section",
           "Current at each corner's process and passives with the resistor flat, and does not depend on vdd.",
           "The residual is out minus vref from the schematic's nominal runs of the bandpass bench, at each",
           "point that ``sizing/schematic.tsv`` holds. ``make sizing-annotate`` measures it with the factors,",
           "and ``python3 sizing/annotate.py --operating-only`` measures it and the current alone, keeping the",
           "factors that sized the schematic. The spread is the sizing's estimate of the residual's standard",
           "deviation from device mismatch, below.", ""]
    if context.schematic is None:
        return out + ["This sizing ran without the annotation, so it writes no operating point.", ""]
    rows, apart = [], []
    for corner in context.corners:
        name = corner["name"]
        temperatures = sorted({*OPERATING_TEMPERATURES, *operating["residual"][name]})
        for temperature in temperatures:
            model = operating["current"][name].get(temperature)
            supplies = operating["residual"][name].get(temperature, {})
            for supply in sorted(supplies) or [None]:
                where = f"{name}, {temperature:g} C" + (f", {supply:g} V" if supply is not None else "")
                measured = context.schematic.get((name, temperature, supply), {}).get("idd_na")
                if measured is not None and model is not None and current_apart(model, measured):
                    apart.append(f"{where}, {fmt(model * 1e9, 4)} nA against {fmt(measured, 4)} nA")
                rows.append([where, fmt(model * 1e9, 4) if model is not None else "-",
                             fmt(measured, 4) if measured is not None else "-",
                             fmt(supplies[supply], 4) if supply is not None else "-",
                             fmt(operating["sigma"][name] * 1e3)])
    out += table(["Point", "Current, model (nA)", "Current, schematic (nA)", "Residual (mV)", "Spread (mV)"], rows)
    if apart:
        out += [f"The model parts from the schematic's current by more than {CURRENT_AGREEMENT * 100:g} % at "
                + "; ".join(apart) + ".", ""]
    else:
        out += [f"The model keeps within {CURRENT_AGREEMENT * 100:g} % of the schematic's current at every point that both give.", ""]
    out += ["Gm3 drives in, which carries only the capacitors, so the slow loop holds out at vref plus Gm3's",
            "input offset. The spread is the Pelgrom sum of Gm3's devices, each threshold spread being the",
            "kit's matching constant over the root of the gate area, as the kit's continuous models apply it",
            f"({fmt(context.mismatch['nfet'] * 1e3, 4)} mV um for the nfet, with its width factor, and "
            f"{fmt(context.mismatch['pfet'] * 1e3, 4)} mV um for the pfet).",
            "A relative error e between the sides' drain currents needs e I m / gm at the input, and a",
            "mismatch dI of the tails needs k R dI / 2, with k the pair's source factor. The chains, diodes",
            "and load take gm/ID = 1 / (n UT), and each corner takes its largest spread, so that the estimate",
            "errs wide.", ""]
    item_rows = []
    names = [item for item, _ in operating["items"][context.corners[0]["name"]][0]]
    for index, item in enumerate(names):
        item_rows.append([item] + [fmt(operating["items"][corner["name"]][0][index][1] * 1e3) for corner in context.corners])
    item_rows.append(["sum"] + [fmt(operating["sigma"][corner["name"]] * 1e3) for corner in context.corners])
    out += table(["Devices"] + [f"{corner['name']} (mV), at {point_name(operating['items'][corner['name']][1])}"
                                for corner in context.corners], item_rows)
    return out


def write_report(path, context, trial, results, check, count, comparison, operating, mismatch):
    """Write doc/sizing.rst from the sized stage."""
    rows = context.rows
    gm1, gm2, gm3 = trial["gm1"], trial["gm2"], trial["gm3"]
    nominal = next(result for result in results
                   if result["point"]["corner"] == "tt" and result["point"]["temp"] == 27 and not result["real"])
    values = nominal["values"]
    worst_gm3 = min(check["gm3"], key=lambda entry: entry["ratio"])
    worst_gm2 = min(check["gm2"], key=lambda entry: entry["ratio"])
    worst_shift = max(check["gm3"], key=lambda entry: abs(entry["shift"]))
    noise_worst = max(results, key=lambda result: result["noise"]["total"])
    source_worst = {name: max(result["noise"][name] for result in results) for name in stage.SOURCES}
    idd_worst = max(results, key=lambda result: result["branches"]["total"])
    worst_mismatch = max(mismatch, key=lambda entry: entry["shift"])
    worst_flp = max(mismatch, key=lambda entry: entry["f_lp_sigma"])
    settle_limit = min(abs(rows["settle"]["min"]), rows["settle"]["max"]) * 1e-3

    def spread(key, real):
        chosen = [result["figures"][key] for result in results if result["real"] == real]
        return min(chosen), max(chosen)

    out = [".. Generated by sizing/preamp.py from the kit's models and the locked limits; do not edit, run make sizing",
           "",
           "Sizing of the first stage",
           "=========================",
           "",
           "This page is written by ``make sizing``. It gives the sizes of the first stage that",
           "``blocks/preamp/params.tcl`` holds, with the equation that sets each one and its margin,",
           "then the leakage, noise, corner and current budgets. Every figure comes from the small-signal",
           "model of the stage in ``sizing/stage.py`` fed with fits to ngspice runs of single kit devices,",
           "with each Gm scaled by the schematic's factor at its point (section Schematic annotation),",
           "except the Gm1 table, which runs ngspice on Gm1 itself. Equation numbers refer to",
           "\"A Fully Integrated 0.5-7 Hz CMOS Bandpass Amplifier\", sections 2 and 3.",
           "",
           "The stage's netlist must keep the structure that these figures assume. Gm2 and Gm3 are symmetric",
           "OTAs whose pairs carry a degeneration string between their sources, with one tail for each side.",
           "Each side's drain feeds an nfet diode of P parallel units, which a chain of S series units mirrors",
           "down by the division N2, and a pfet mirror copies one chain onto the output. Gm3's chains are W",
           f"0.42 um units and its diodes W {GM3_DIODE_UNIT[0]:g} L {GM3_DIODE_UNIT[1]:g} um units. Gm3's fast switch sits in series with",
           f"all but a K-th of each diode's units and opens in the fast mode, which multiplies the output current by K = {gm3['fast_ratio']}",
           "and leaves the chains, and the leaks and mismatch on them, as they are. The hold switch runs from",
           "in to vref and has a twin, also to vref with its gate held low, on the top node of the other chain,",
           "so that their junctions cancel but for mismatch. Both switches are W 0.42 um nfets.",
           f"The bias sums one unit of the {PTAT_UNITS}-unit PTAT diode and whole units of the CTAT diode into an nfet",
           f"diode of {SUM_UNITS} units, and each tail and the vref feed is a count of those units that feeds its own",
           "pfet diode, so every ratio of the bias is a whole count. Two amplifiers hold the PTAT and the CTAT",
           "string's tops at the single emitter, with their tails on the summing diode. Each sink has a cascode",
           "whose gate sits one PTAT unit up a long nfet diode, so its drain does not follow vdd.",
           "",
           "Gm1's inverting input takes vref through a filter: a chain of pfet units onto a MIM capacitor,",
           "with its pole far below the band, so the noise of the bias core and of vref's own devices does not",
           "reach the input. The chain's gates sit on vss, so each unit conducts in weak inversion at a",
           "source-gate voltage of vref, and its conductance comes from a run of one unit at each process and",
           "temperature. A low-threshold pfet shorts the chain while hold is high. The filter's devices, Gm1's",
           "pair and each side of Gm2's and Gm3's pairs sit in wells on their own sources.",
           "",
           "Design values",
           "-------------",
           ""]
    lp_flat, lp_real = spread("f_lp", False), spread("f_lp", True)
    hp_flat, hp_real = spread("f_hp", False), spread("f_hp", True)
    gain_all = [result["figures"]["gain_db"] for result in results]
    design_rows = [
        ["C2", f"{trial['c2']['units']} units of {MIM_UNIT[0]:g} by {MIM_UNIT[1]:g} um, {fmt(trial['c2']['units'] * trial['mim_unit'] * 1e12)} pF",
         "f_lp, about Gm2 / (2 pi C2)", f"f_lp {fmt(margin(lp_flat[0], rows['f_lp']) * 100, 2)} % above the floor and "
         f"{fmt(margin(lp_flat[1], rows['f_lp']) * 100, 2)} % below the ceiling with the flat resistor"],
        ["C1", f"{trial['c1']['units']} units, {fmt(trial['c1']['units'] * trial['mim_unit'] * 1e12)} pF", "C1 at most 50 pF, the loop's capacitance with no sensor",
         f"{fmt((C1_MAX - trial['c1']['units'] * trial['mim_unit']) * 1e12, 2)} pF"],
        ["Midband gain", f"{fmt(nominal['figures']['gain_db'], 4)} dB at tt, 27 C", "A Cs / Ct with A = Gm1 / Gm2",
         f"{fmt(min(gain_all) - rows['gain']['min'], 3)} dB above the floor, {fmt(rows['gain']['max'] - max(gain_all), 3)} dB below the ceiling"],
        ["Gm1", f"{fmt(values['gm1'] * 1e9)} nS, {gm1['units']} units of W {PAIR_UNIT[0]:g} L {PAIR_UNIT[1]:g} um a side, a diode of {sink_units(gm1['ratio'], TAIL_COPIES)} summing units under a tail of {TAIL_COPIES} diode units",
         "gain, with the pair sized by equations (3) and (4)", f"Gm1 noise {fmt(source_worst['gm1'] * 1e6)} uV against {fmt(NOISE_BUDGET['gm1'] * 1e6)} uV"],
        ["Gm1 mirrors", f"nfet chains of {gm1['nfet_series']} and pfet chains of {gm1['pfet_series']} units of W {MIRROR_UNIT[0]:g} L {MIRROR_UNIT[1]:g} um", "equation (4), with beta the gm of each mirror over the pair's; the nfet chains' output resistance for supply rejection", "in the Gm1 noise"],
        ["Gm2", f"{fmt(values['gm2'] * 1e9)} nS, N2 = {fmt(gm2['division'])} ({gm2['parallel']} by {gm2['series']} of W {gm2['chain_unit'][0]:g} L {gm2['chain_unit'][1]:g} um), m = {fmt(gm2['m'])}, R = {fmt(gm2['resistor'] / 1e6)} MOhm",
         f"equation (1), Gm = gm / (m N2); m holds Gm within {fmt(GM2_DROP * 100)} % over {fmt(GM2_REACH * 1e3)} mV of input",
         f"Gm2 noise {fmt(source_worst['gm2'] * 1e6)} uV against {fmt(NOISE_BUDGET['gm2'] * 1e6)} uV; output current {fmt(worst_gm2['ratio'])} times its leakage sum"],
        ["Gm3", f"{fmt(values['gm3'] * 1e12)} pS, N2 = {fmt(gm3['division'])} ({gm3['parallel']} by {gm3['series']}), m = {fmt(gm3['m'])}, R = {fmt(gm3['resistor'] / 1e6)} MOhm",
         "equations (1) and (2), f_hp about Gm3 A / (2 pi Ct)", f"output current {fmt(worst_gm3['ratio'])} times the leakage sum against 10"],
        ["Fast and hold switches", f"nfet W {leakage.SWITCH_WIDTH:g} um, L {gm3['switch_length']:g} and {gm3['hold_length']:g} um, K = {gm3['fast_ratio']}",
         "mode shift = (normal leakage - fast leakage / K) / Gm3", f"shift {fmt(abs(worst_shift['shift']) * 1e3)} mV against {fmt(SHIFT_LIMIT * 1e3)} mV"],
        ["Mode shift from mismatch", f"{fmt(SHIFT_SIGMAS * worst_mismatch['shift'] * 1e3)} mV at three sigma, at {point_name(worst_mismatch)}",
         "the units that the fast switch takes out of Gm3's diodes", f"{fmt(settle_limit * 1e3 - SHIFT_LIMIT * 1e3 - SHIFT_SIGMAS * worst_mismatch['shift'] * 1e3)} mV under the settle row less {fmt(SHIFT_LIMIT * 1e3)} mV"],
        ["Spread of f_lp", f"{fmt(worst_flp['f_lp_sigma'] * 100, 2)} % at {point_name(worst_flp)}", "Gm2's reach over the residual and its own dividers",
         f"{fmt((F_LP_SIGMA - worst_flp['f_lp_sigma']) * 100, 2)} % under {fmt(F_LP_SIGMA * 100, 2)} %"],
        ["vref", f"nfet diode W {VREF_DEVICE[0]:g} L {VREF_DEVICE[1]:g} um fed by a pfet of the same size, {fmt(nominal['reference'] * 1e9)} nA, {fmt(nominal['vref'])} V",
         "gate area for in-band noise", f"vref noise {fmt(source_worst['vref'] * 1e6)} uV against {fmt(NOISE_BUDGET['vref'] * 1e6)} uV"],
        ["Reference filter", f"{FILTER_SERIES} series units of W {FILTER_UNIT[0]:g} L {FILTER_UNIT[1]:g} um, gates on vss, "
         f"{fmt(nominal['values']['filter_g'] * 1e12)} pS onto {FILTER_CAPACITOR_UNITS} units, {fmt(nominal['values']['filter_c'] * 1e12)} pF, "
         f"pole {fmt(nominal['values']['filter_g'] / (2 * math.pi * nominal['values']['filter_c']) * 1e3)} mHz at tt, 27 C",
         "the bias core's noise on vref against the chain's own noise", f"filter noise {fmt(source_worst['filter'] * 1e6)} uV against {fmt(NOISE_BUDGET['filter'] * 1e6)} uV"],
        ["Tail headroom", f"{fmt(min(result['headroom'] for result in results) * 1e3)} mV at the tightest point",
         "vdd - vref - VSG of the pairs", f"{fmt(min(result['headroom'] - result['headroom_needed'] for result in results) * 1e3)} mV above 4 kT/q"],
        ["PTAT bias", f"{fmt(trial['bias'].ptat * 1e9)} nA a branch, string {fmt(trial['bias'].ptat_resistor / 1e6)} MOhm", "I = dVBE / R from the 1:8 pnp array", f"{fmt((trial['bias'].ptat / PTAT_BRANCH - 1) * 100, 2)} % above {fmt(PTAT_BRANCH * 1e9)} nA"],
        ["CTAT share", f"{fmt(trial['ctat_share'] * 100)} % of the reference, string {fmt(trial['bias'].ctat_resistor / 1e6)} MOhm, the branch at {fmt(CTAT_FRACTION * 100)} % of the PTAT branch", f"the least window margin with the flat resistor, the reference at {fmt(REFERENCE_FLOOR * 1e9)} nA or more", "the least f_lp and f_hp margin, below"],
        ["Counter", f"{count['count']} cycles, of which {count['hold_cycles']} hold", "vref settling, then the fast-mode error", f"ends at {fmt(count['end_ms'], 4)} ms, {fmt(below(count['end_ms'], rows['settle_time']['max']) * 100, 2)} % below {rows['settle_time']['max']} ms"],
    ]
    for name in stage.SOURCES:
        design_rows.append([f"{name} noise budget", f"{fmt(source_worst[name] * 1e6)} uV at the worst point", "summed from 0.5 to 7 Hz as power",
                            f"{fmt(below(source_worst[name], NOISE_BUDGET[name]) * 100, 3)} % below {fmt(NOISE_BUDGET[name] * 1e6)} uV"])
    design_rows.append(["Total noise", f"{fmt(noise_worst['noise']['total'] * 1e6)} uV at {point_name(noise_worst)}", "noise row",
                        f"{fmt(below(noise_worst['noise']['total'] * 1e6, rows['noise']['max']) * 100, 3)} % below {rows['noise']['max']} uV"])
    design_rows.append(["Supply current", f"{fmt(idd_worst['branches']['total'] * 1e9)} nA at the worst point", "idd row",
                        f"{fmt(below(idd_worst['branches']['total'] * 1e9, rows['idd']['max']) * 100, 3)} % below {rows['idd']['max']} nA"])
    out += table(["Item", "Value", "Set by", "Margin"], design_rows)

    out += ["Corner frequencies and gain", "---------------------------", "",
            "Each figure spans the locked corners at 0, 27 and 70 C and at both supplies, once with the flat",
            "resistor that ngspice sees and once with the card's tc1 and tc2 applied to every string.", ""]
    corner_rows = []
    for name, key, unit in (("gain", "gain_db", "dB"), ("f_lp", "f_lp", "Hz"), ("f_hp", "f_hp", "Hz")):
        for real in (False, True):
            low, high = spread(key, real)
            row = rows[name]
            if name == "gain":
                low_margin = f"{fmt(low - row['min'], 3)} dB"
                high_margin = f"{fmt(row['max'] - high, 3)} dB"
                ratio = "-"
            else:
                low_margin = f"{fmt((low / row['min'] - 1) * 100, 2)} %"
                high_margin = f"{fmt((row['max'] / high - 1) * 100, 2)} %"
                ratio = fmt(high / low, 3)
            corner_rows.append([name, "card tc" if real else "flat", f"{fmt(low, 4)} to {fmt(high, 4)} {unit}", ratio,
                                low_margin, high_margin])
    out += table(["Figure", "Resistor", "Range", "Spread", "Margin to the floor", "Margin to the ceiling"], corner_rows)
    out += [f"f_lp is centred on the flat resistor that the locked corners see. With the card's coefficient it spans",
            f"{fmt(lp_real[0], 4)} to {fmt(lp_real[1], 4)} Hz, wider than the window, because Gm2 at m = {fmt(gm2['m'])} follows its",
            "string more than its tail, and the bias cannot cancel the string's coefficient there.", ""]

    out += ["Leakage at 70 C", "---------------", "",
            "The sum counts every internal node of Gm3's two output chains and of its pfet mirror, the",
            "drains on the output and the hold switch with their twins on the other chain's top, at each process",
            "corner. The fast switch sits on the diodes, at a node of low impedance, and adds nothing. Each node's junction takes the area and sidewall that the unit rows draw and the voltage of",
            "a saturated chain in weak inversion. Mismatch between drawn twins is taken as 25 %, and the part by",
            "which a twin's own voltage makes it differ counts whole.", ""]
    sums = worst_gm3["sums"]
    leak_rows = [[name, f"{fmt(voltage * 1e3)} mV", f"{fmt(current * 1e15)} fA"] for name, voltage, current in sums["chain"]["items"]]
    for name, output, twin in sums["pairs"]:
        leak_rows.append([f"{name}, on the output and on its twin", "-", f"{fmt(output * 1e15)} and {fmt(twin * 1e15)} fA"])
    leak_rows.append(["sum over both sides, equation (2)", "-", f"{fmt(sums['plain'] * 1e15)} fA"])
    leak_rows.append(["output branch current", "-", f"{fmt(worst_gm3['output'] * 1e12)} pA"])
    out += table(["Item", "Reverse voltage", "Current"], leak_rows)
    by_process = {}
    for entry in check["gm3"]:
        process = entry["point"]["process"]
        by_process[process] = max(by_process.get(process, 0.0), entry["sum"])
    sums_text = ", ".join(f"{fmt(value * 1e12)} pA at {process}" for process, value in sorted(by_process.items()))
    largest = leakage.worst(by_process)[0]
    out += ["Each point takes the leakage of its own process corner. The sum at 70 C is " + sums_text
            + f", the largest at {largest}.",
            f"The worst point is {point_name(worst_gm3)}, where the output branch carries {fmt(worst_gm3['ratio'])} times the sum.",
            f"The largest shift of out between the fast and the normal mode is {fmt(abs(worst_shift['shift']) * 1e3)} mV, at {point_name(worst_shift)}.",
            f"Every leak stays in the fast mode, so the shift is (1 - 1/K) of the normal mode's net leak over Gm3.", ""]
    out += mismatch_section(mismatch, trial)

    out += ["Noise", "-----", "",
            "Each source is integrated from 0.5 to 7 Hz as power and referred to the sensor source through the",
            "stage's transfer function. vref counts its diode, its feed and its sink, and bias counts the bias",
            "core behind them: the emitter noise of both sides of the pnp array and the amplifiers' input noise",
            "over dVBE and VBE, and the core's pfets, their copies and the summing diode as relative noise of the",
            "summing current. Both reach Gm2 and Gm3 directly and Gm1 through the reference filter. Filter is the",
            "chain's thermal noise on its capacitor.", ""]
    noise_rows = []
    for result in results:
        noise = result["noise"]
        noise_rows.append([point_name(result)] + [fmt(noise[name] * 1e6) for name in stage.SOURCES] +
                          [fmt(noise["total"] * 1e6), f"{fmt(below(noise['total'] * 1e6, rows['noise']['max']) * 100, 3)} %"])
    out += table(["Point", "Gm1 (uV)", "Gm2 (uV)", "Gm3 (uV)", "vref (uV)", "Bias (uV)", "Filter (uV)", "Total (uV)",
                  "Below the row"], noise_rows)

    out += ["Current", "-------", "",
            "Every branch is a mirrored current, so the model's supply current does not change with vdd. The",
            "table gives the typical point and the budget point of the plan, ff_ll at 70 C and 1.8 V.", ""]
    budget_rows = []
    for corner, temperature, supply in (("tt", 27, 1.5), ("ff_ll", 70, 1.8)):
        for result in results:
            point = result["point"]
            if (point["corner"], point["temp"], point["vdd"]) == (corner, temperature, supply):
                branches = result["branches"]
                budget_rows.append([point_name(result)] + [fmt(branches[name] * 1e9) for name in
                                   ("bias", "vref", "gm1", "gm2", "gm3", "total")] +
                                   [f"{fmt(below(branches['total'] * 1e9, rows['idd']['max']) * 100, 3)} %"])
    budget_rows.append(["plan, tt, 27 C, 1.5 V"] + [fmt(PLAN_CURRENT[name] * 1e9) for name in ("bias", "vref", "gm1", "gm2", "gm3")]
                       + [fmt(sum(PLAN_CURRENT.values()) * 1e9), "-"])
    out += table(["Point", "Bias (nA)", "vref (nA)", "Gm1 (nA)", "Gm2 (nA)", "Gm3 (nA)", "Total (nA)", "Below the row"], budget_rows)
    ratio = values["gm1"] / (nominal["tails"]["gm1"] / 2)
    out += ["The last row is the plan's budget. The bias takes more because the CTAT generator carries",
            f"{fmt(CTAT_FRACTION * 100)} % of the PTAT branch current beside the two core branches, and the summing diode, the cascode",
            "bias and the tails of the core's two amplifiers add their own branches.",
            f"Each tail takes {TAIL_COPIES} units of its own pfet diode, so its diode's branch carries 1/{TAIL_COPIES} of it, and the vref",
            "feed takes twice its current. Gm1 takes more because the kit's pfet gives the",
            f"pair a gm/ID of {fmt(ratio)} /V at its current, where the plan's 4 nA a device for 110 nS assumed 27.5 /V.", ""]
    out += [f"The largest supply current of any point is {fmt(idd_worst['branches']['total'] * 1e9)} nA, "
            f"at {idd_worst['point']['corner']}, {idd_worst['point']['temp']} C, "
            f"{'card tc' if idd_worst['real'] else 'flat'}.", ""]

    out += operating_section(context, operating)

    out += ["Fast-settling counter", "---------------------", "",
            f"The clock runs at {CLOCK:g} Hz. The hold part lets vref charge Ct through the closed hold switch,",
            f"which takes {fmt(count['hold_time'] * 1e3)} ms at the slowest point. It is doubled and rounded up to",
            f"{count['hold_cycles']} cycles. The fast part takes the error at out, {fmt(count['worst']['fast'][2] * 1e3)} mV from the",
            f"5 mV step and Gm1's 3-sigma offset of {fmt(count['offset'] * 1e3)} mV, down to {fmt(count['allowed'] * 1e3)} mV,",
            "which is the settle row less the leakage shift and three sigma of the mismatch shift. That takes",
            f"{fmt(count['fast_time'] * 1e3)} ms at the slowest f_hp with K = {gm3['fast_ratio']}, and is taken 1.5 times. The offset uses a Pelgrom coefficient of {OFFSET_COEFFICIENT * 1e3:g} mV um,",
            "an assumed figure until the Monte Carlo runs of the stage measure it.", "",
            "Limits of the model", "-------------------", "",
            "A junction's sidewall is its drawn perimeter less one gate width, which is what the models count",
            "when Magic reports the whole perimeter. It over-counts a node between two gates by one width. The",
            "output branches of Gm2 and Gm3 run at picoamperes, below the fitted currents, so their flicker",
            "coefficient is held at its fit at 1 nA. The ACM fit of the pfet misses the swept gm/ID by the",
            "error that the section Device fits gives, because the kit's pfet changes its slope across weak",
            "inversion, and the sizing therefore reads gm/ID from the curves. The model's mismatch is the 25 %",
            "of leakage, Gm1's offset and the threshold sums of the section Mismatch. It leaves out the",
            "mismatch of the degeneration strings, of C2 and of each tail's sink, and any junction or channel",
            "of the pair's tails.", ""]

    out += ["Device fits", "-----------", "",
            "gm/ID comes from the swept curves directly. The ACM fit of the slope factor n and the sheet",
            "specific current is reported beside it, over 0.3 to 100 nA per square. The flicker coefficient",
            "K is the fitted density times the gate area at 1 Hz, from single devices of W 2 L 20, W 10 L 10",
            "and W 20 L 20 um at 1 to 16 nA, from 0.1 Hz to 1 kHz. Each size takes the fit of the nearest",
            "W/L. The thermal factor scales 2qI.", ""]
    fit_rows = []
    for kind in ("pfet", "nfet"):
        for process, temperature in (("tt", 27), ("ss", 0), ("ff", 70)):
            device = context.device(kind, process, temperature)
            coefficient, exponent = device.flicker(10.0, 10.0, 4e-9)
            fit_rows.append([kind, f"{process}, {temperature} C", fmt(device.slope), fmt(device.curve["sheet_current"] * 1e9),
                             f"{fmt(device.curve['worst_error'] * 100, 2)} %", fmt(coefficient * 1e12), fmt(exponent),
                             fmt(device.trap_density(10.0, 10.0, 4e-9)), fmt(device.thermal_factor)])
    out += table(["Device", "Corner", "n", "I_S per square (nA)", "Worst fit error", "K at 4 nA (V2 um2 x 1e-12)",
                  "Exponent", "N_ot (per m2)", "Thermal factor"], fit_rows)

    out += ["Gm1 against ngspice", "-------------------", "",
            "``make sizing`` draws Gm1's pair and mirror chains with the library's procedures, connects their",
            "netlists as the symmetric OTA with its output held at vref through an ammeter, and runs",
            "``ngspice -b`` with ``.ac`` for Gm1 and ``.noise`` for its input-referred density. The band noise is",
            "integrated from 0.5 to 7 Hz. The ratio is ngspice's figure over the model's.", ""]
    check_rows = []
    for case in comparison:
        check_rows.append([f"{case['corner']}, {case['temp']} C, {case['vdd']} V",
                           fmt(case["gm_model"] * 1e9, 4), fmt(case["gm_spice"] * 1e9, 4), fmt(case["gm_spice"] / case["gm_model"], 3),
                           fmt(case["noise_model"] * 1e6, 4), fmt(case["noise_spice"] * 1e6, 4),
                           fmt(case["noise_spice"] / case["noise_model"], 3)])
    out += table(["Point", "Gm1 model (nS)", "Gm1 ngspice (nS)", "Ratio", "Noise model (uV)", "Noise ngspice (uV)", "Ratio"], check_rows)
    out += ["Schematic annotation", "--------------------", "",
            "The kit's models part from the fits in two ways that the stage model cannot see from single",
            "devices. A series chain of nfet units carries 9 to 17 % more than its share at long L, and the",
            "bias realization moves each tail with vdd. ``make sizing-annotate`` runs the bandpass bench on",
            "the schematic at every point, backs out the three Gm that make the stage model give the",
            "measured gain, f_lp and f_hp, and writes each over the model's own into ``sizing/schematic.tsv``.",
            "``make sizing`` multiplies each Gm by its factor. You repeat ``make sizing``, ``make schematic``",
            "and ``make sizing-annotate`` until the parameters stop moving, then run ``make sizing`` once more.", ""]
    if context.factors is None:
        out += ["This sizing ran without the annotation.", ""]
    else:
        annotation_rows = []
        for point in context.points:
            key = (point["corner"], point["temp"], point["vdd"])
            annotation_rows.append([f"{point['corner']}, {point['temp']} C, {point['vdd']} V",
                                    *(fmt(context.factors[key][name], 4) for name in ("gm1", "gm2", "gm3"))])
        out += table(["Point", "Gm1 factor", "Gm2 factor", "Gm3 factor"], annotation_rows)
    out += ["The crossing runs, the choice of bias and the noise on the schematic follow. Each is written",
            "by its own command, named in its section. The margins of the binding rows before and after the",
            "reference filter, the cascodes and the current cuts close the page, with the attempts on the",
            "stretch rows.", "",
            ".. include:: crossings.rst", "", ".. include:: noise.rst", "", ".. include:: margins.rst", ""]
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as channel:
        channel.write("\n".join(out))
    return design_rows


def mismatch_section(mismatch, trial):
    """Write the section on the mode shift and the spread of f_lp from device mismatch."""
    gm2 = trial["gm2"]
    out = ["Mismatch", "--------", "",
           "Each threshold spread is the kit's matching constant over the root of the gate area, as in the",
           "section Operating point. The fast mode keeps a K-th of each of Gm3's diode units, so the shift",
           "between the modes is the mean threshold of the kept units less that of the whole diode, on two",
           "sides. Gm2 sees out minus vref less its own offset, and holds its transconductance within",
           f"{fmt(GM2_DROP * 100)} % over {fmt(GM2_REACH * 1e3)} mV of input with m = {fmt(gm2['m'])}. f_lp follows Gm2's",
           "transconductance over that difference, taken as normal, and the magnitude spread of Gm2's",
           "dividers and load. The table gives each point with the flat resistor.", ""]
    rows = []
    for entry in mismatch:
        if entry["real"]:
            continue
        rows.append([point_name(entry), fmt(entry["residual"] * 1e3), fmt(entry["gm2_offset"] * 1e3),
                     fmt(SHIFT_SIGMAS * entry["shift"] * 1e3), fmt(entry["reach"] * 1e3),
                     fmt(entry["gm2_fraction"], 4), fmt(entry["magnitude"] * 100, 2),
                     fmt(entry["f_lp_mean"] * 100, 2), fmt(entry["f_lp_sigma"] * 100, 2)])
    out += table(["Point", "Residual sigma (mV)", "Gm2 offset sigma (mV)", "Shift, 3 sigma (mV)",
                  "Reach (mV)", "Gm2 at the reach", "Gm2 magnitude sigma (%)", "f_lp mean shift (%)",
                  "f_lp sigma (%)"], rows)
    return out


def budget_misses(results, check):
    """List every budget row that the sized stage misses."""
    misses = []
    for name in stage.SOURCES:
        worst = max(result["noise"][name] for result in results)
        if worst > NOISE_BUDGET[name]:
            misses.append(f"{name} noise {worst * 1e6:.3g} uV exceeds its budget of {NOISE_BUDGET[name] * 1e6:.3g} uV")
    for name in ("gm2", "gm3"):
        worst = min(entry["ratio"] for entry in check[name])
        if worst < LEAKAGE_RATIO:
            misses.append(f"{name}'s output branch carries only {worst:.3g} times its leakage sum")
    return misses


def print_rows(rows):
    """Print the design values as a plain table."""
    widths = [max(len(str(row[index])) for row in rows) for index in range(len(rows[0]))]
    for row in rows:
        print("  " + "  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Size the first stage and write its parameters and report.")
    parser.add_argument("--params", default=PARAMS)
    parser.add_argument("--report", default=REPORT)
    parser.add_argument("--run", default=os.path.join(ROOT, "build", "sizing"))
    parser.add_argument("--annotation", default=ANNOTATION,
                        help="the schematic's Gm factors, or 'none' to size from the device fits alone")
    options = parser.parse_args(arguments)

    # Read the tables and fit the devices
    print("sizing: reading the tables and fitting the devices", flush=True)
    context = Context(annotation=None if options.annotation == "none" else options.annotation)

    # Size at the nominal point, then choose the bias and Gm3
    design = size(context)
    print("sizing: choosing the CTAT share and Gm3", flush=True)
    trial, results, check = choose(context, design)
    count, shift, spread, mismatch = settle_count(context, trial, results, check)

    # Check Gm1 against ngspice
    comparison = gm1_check(context, trial, results, options.run)
    check_agreement(comparison)

    # Write the parameters and the report
    operating = operating_point(context, trial, results)
    write_params(options.params, trial, count, operating if context.schematic is not None else None)
    design_rows = write_report(options.report, context, trial, results, check, count, comparison, operating, mismatch)
    for case in comparison:
        print(f"sizing: Gm1 at {case['corner']}, {case['temp']} C: ngspice {case['gm_spice'] * 1e9:.4g} nS against "
              f"{case['gm_model'] * 1e9:.4g} nS, band noise {case['noise_spice'] * 1e6:.4g} uV against {case['noise_model'] * 1e6:.4g} uV")
    worst = max(result["noise"]["total"] for result in results)
    for corner, by_temperature in operating["current"].items():
        currents = ", ".join(f"{fmt(value * 1e9, 4)} nA at {temperature} C" for temperature, value in by_temperature.items())
        print(f"sizing: {corner} draws {currents}; residual spread {fmt(operating['sigma'][corner] * 1e3)} mV")
    print(f"sizing: noise at most {worst * 1e6:.3g} uV, shift at most {shift * 1e3:.3g} mV from leakage and "
          f"{spread * 1e3:.3g} mV at three sigma from mismatch, count {count['count']} cycles")
    print(f"sizing: wrote {os.path.relpath(options.params, ROOT)} and {os.path.relpath(options.report, ROOT)}")
    misses = budget_misses(results, check) + mismatch_misses(context, mismatch, shift)
    for miss in misses:
        print(f"sizing: MISS {miss}")
    print("sizing: design values")
    print_rows([["Item", "Value", "Set by", "Margin"]] + design_rows)
    if misses:
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (SizingError, ota.CheckError, spice.SpiceError, tables.TableError, devices.FitError,
            leakage.LeakageError, offset.OffsetError, bias.BiasError, stage.StageError, rules.RuleError) as problem:
        print(f"sizing: FAIL {problem}", file=sys.stderr)
        sys.exit(1)
