"""Offset of the slow loop from device mismatch."""

import math
import os
import re

from sizing import spice

GLOBAL_MODELS = os.path.join(spice.PDK_ROOT, "sky130A", "libs.tech", "combined", "continuous", "models_global.spice")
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


def gm3_offset(constants, shapes, operating):
    """Sum the input-referred offset of Gm3, the spread of out minus vref, by Pelgrom's law.

    Gm3 drives in, which carries only capacitors, so the loop sets out to
    vref plus Gm3's offset. A relative error e between the two sides' drain
    currents needs e I m / gm at the input. A tail mismatch dI passes dI / 2
    through the degeneration string and needs k R dI / 2, with k the pair's
    source factor. Each entry is the spread of one group of devices.
    """
    tail, gm_pair, resistor, source = (operating[name] for name in ("tail", "gm_pair", "resistor", "source"))
    per_current = tail * (1 / gm_pair + source * resistor / 2)
    nfet_slope, pfet_slope = operating["nfet_slope_voltage"], operating["pfet_slope_voltage"]
    pfet, nfet = constants["pfet"], constants["nfet"]
    pair_w, pair_l, pair_units = shapes["pair"]
    tail_w, tail_l = shapes["tail"]
    unit_w, unit_l = shapes["divider"]
    load_w, load_l = shapes["load"]
    pair = math.sqrt(2) * threshold_sigma(pfet, "pfet", pair_w, pair_l, pair_units)
    tails = math.sqrt(2) * threshold_sigma(pfet, "pfet", tail_w, tail_l) * operating["tail_gm_over_id"] * tail * source * resistor / 2

    # Take the chains, diodes and load at 1 / (n UT), the most gm/ID that weak inversion gives
    unit = threshold_sigma(nfet, "nfet", unit_w, unit_l)
    diodes = math.sqrt(2) * unit / math.sqrt(shapes["parallel"]) / nfet_slope * per_current
    chains = math.sqrt(2) * unit / math.sqrt(shapes["series"]) / nfet_slope * per_current
    load = math.sqrt(2) * threshold_sigma(pfet, "pfet", load_w, load_l) / pfet_slope * per_current
    items = [("pair thresholds", pair), ("tails", tails), ("divider diodes", diodes),
             ("output chains", chains), ("pfet load mirror", load)]
    return items, math.sqrt(sum(value ** 2 for _, value in items))
