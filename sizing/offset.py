"""Offset of the slow loop from device mismatch."""

import math
import os
import re

import numpy as np

from sizing import spice

GLOBAL_MODELS = os.path.join(spice.PDK_ROOT, "sky130A", "libs.tech", "combined", "continuous", "models_global.spice")
HERMITE_POINTS = 40
DEVICES = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}


class OffsetError(RuntimeError):
    pass


def coefficients(path=GLOBAL_MODELS):
    """Read the kit's threshold matching constants, in V um, from its global model parameters."""
    if not os.path.isfile(path):
        raise OffsetError(f"{path}: the kit's global model parameters are missing")
    with open(path) as channel:
        text = channel.read()
    found = {}
    for kind, model in DEVICES.items():
        match = re.search(rf"^\+\s*sw_mm_vth0_{model}\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
        if not match:
            raise OffsetError(f"{path}: no matching constant for {model}")
        value = float(match.group(1))
        if not 0 < value < 0.1:
            raise OffsetError(f"{path}: matching constant {value} V um for {model} is not plausible")
        found[kind] = value
    return found


def threshold_sigma(constant, kind, width, length, units=1):
    """Give the threshold spread of a side made of whole units, in V.

    The kit's nfet scales its whole threshold shift, the mismatch term
    included, by a factor of W and L that reaches 1.55 at W 0.42 um. The
    pfet adds its mismatch term after that factor.
    """
    sigma = constant / math.sqrt(width * length * units)
    if kind == "nfet":
        sigma *= (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)
    return sigma


def ratio_sigma(constants, kind, diode, chain, slope_voltage):
    """Give the relative spread of a divider cell's output current over its input current.

    The diode is (width, length, parallel units) and the chain (width,
    length, series units). Both run in weak inversion, where a threshold
    shift dV moves the current by dV / (n UT).
    """
    if not slope_voltage > 0:
        raise OffsetError("the slope voltage n UT must be positive")
    diode_sigma = threshold_sigma(constants[kind], kind, *diode)
    chain_sigma = threshold_sigma(constants[kind], kind, *chain)
    return math.hypot(diode_sigma, chain_sigma) / slope_voltage


def gm3_offset(constants, shapes, operating):
    """Sum the input-referred offset of Gm3, the spread of out minus vref, by Pelgrom's law.

    Gm3 drives in, which carries only capacitors, so the loop sets out to
    vref plus Gm3's offset. A relative error e between the two sides' drain
    currents needs e I m / gm at the input. A tail mismatch dI passes dI / 2
    through the degeneration string and needs k R dI / 2, with k the pair's
    source factor. Each entry is the spread of one group of devices.
    """
    tail, gm_pair, resistor, source = (operating[name] for name in ("tail", "gm_pair", "resistor", "source"))
    per_current = input_voltage(tail, gm_pair, resistor, source)
    nfet_slope, pfet_slope = operating["nfet_slope_voltage"], operating["pfet_slope_voltage"]
    pfet, nfet = constants["pfet"], constants["nfet"]
    pair_w, pair_l, pair_units = shapes["pair"]
    tail_w, tail_l = shapes["tail"]
    pair = math.sqrt(2) * threshold_sigma(pfet, "pfet", pair_w, pair_l, pair_units)
    tails = math.sqrt(2) * threshold_sigma(pfet, "pfet", tail_w, tail_l) * operating["tail_gm_over_id"] * tail * source * resistor / 2

    # Take the chains, diodes and load at 1 / (n UT), the most gm/ID that weak inversion gives
    diodes = math.sqrt(2) * threshold_sigma(nfet, "nfet", *shapes["diode"]) / nfet_slope * per_current
    chains = math.sqrt(2) * threshold_sigma(nfet, "nfet", *shapes["chain"]) / nfet_slope * per_current
    load = math.sqrt(2) * threshold_sigma(pfet, "pfet", *shapes["load"]) / pfet_slope * per_current
    items = [("pair thresholds", pair), ("tails", tails), ("divider diodes", diodes),
             ("output chains", chains), ("pfet load mirror", load)]
    return items, math.sqrt(sum(value ** 2 for _, value in items))


def input_voltage(tail, gm_pair, resistor, source):
    """Give the input difference that a relative error between the sides' currents needs, per unit of error."""
    return tail * (1 / gm_pair + source * resistor / 2)


def mode_shift_sigma(constants, diode, ratio, slope_voltage, per_current):
    """Give the spread of the shift of out between the normal and the fast mode.

    The fast switch takes (K - 1) / K of each side's diode units out, so the
    shift is the difference between the mean threshold of the units kept and
    that of the whole diode, whose spread is the whole diode's over the root
    of K - 1, on each of the two sides.
    """
    width, length, units = diode
    if ratio <= 1 or units % ratio:
        raise OffsetError(f"a diode of {units} units cannot keep a whole 1/{ratio:g} of itself")
    if not (slope_voltage > 0 and per_current > 0):
        raise OffsetError("the shift needs a positive slope voltage and a positive input voltage per error")
    whole = threshold_sigma(constants["nfet"], "nfet", width, length, units)
    return math.sqrt(2 * (ratio - 1)) * whole / slope_voltage * per_current


def transconductance_fraction(difference, m, side_voltage):
    """Give the transconductance of a degenerated weak-inversion pair at an input difference, over its value at balance.

    With each side's tail I, a string R between the sources and
    m = 1 + I R / (2 UT), a difference d = 2 V [(m - 1) x + atanh x] moves the
    share x of the tail through the string, where V = I / gm of a side, and
    the transconductance falls to m / (m - 1 + 1 / (1 - x^2)).
    """
    if not (m >= 1 and side_voltage > 0 and math.isfinite(difference)):
        raise OffsetError("the pair needs m of at least 1, a positive I / gm and a finite difference")
    target = abs(difference) / (2 * side_voltage)
    if target == 0:
        return 1.0
    low, high = 0.0, 1.0 - 1e-15
    for _ in range(200):
        middle = (low + high) / 2
        if (m - 1) * middle + math.atanh(middle) < target:
            low = middle
        else:
            high = middle
    share = (low + high) / 2
    return m / (m - 1 + 1 / (1 - share ** 2))


def f_lp_spread(mean, sigma, m, side_voltage, magnitude):
    """Give the relative mean shift and spread of f_lp from Gm2's input difference and its own mismatch.

    The difference at Gm2's input is normal with the given mean and sigma,
    and Gm2 follows transconductance_fraction of it. The magnitude spread of
    Gm2's dividers and load adds as an independent term.
    """
    if not (sigma >= 0 and magnitude >= 0 and math.isfinite(mean)):
        raise OffsetError("a spread cannot be negative or garbled, nor the mean garbled")
    nodes, weights = np.polynomial.hermite.hermgauss(HERMITE_POINTS)
    values = [transconductance_fraction(mean + math.sqrt(2) * sigma * node, m, side_voltage) for node in nodes]
    average = sum(weight * value for weight, value in zip(weights, values)) / math.sqrt(math.pi)
    square = sum(weight * value ** 2 for weight, value in zip(weights, values)) / math.sqrt(math.pi)
    curve = math.sqrt(max(0.0, square - average ** 2)) / average
    return float(average - 1), float(math.hypot(curve, magnitude))

