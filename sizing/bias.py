"""PTAT and CTAT bias from the pnp array and the resistor strings."""

import math
import os
import re

import numpy as np

from sizing import spice

CARD = os.path.join(spice.PDK_ROOT, "sky130A", "libs.tech", "combined", "continuous", "models_resistors.spice")
BIPOLAR_CARD = os.path.join(spice.PDK_ROOT, "sky130A", "libs.tech", "combined", "continuous", "models_bjt.spice")
BIPOLAR = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
BIPOLAR_TERMS = ("af", "kf", "bf", "is", "ise", "ne", "nf")
SHEETS = os.path.join(spice.PDK_ROOT, "sky130A", "libs.tech", "combined", "continuous", "parameters_res_{}.spice")


NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


class BiasError(ValueError):
    pass


def card_coefficients(card=CARD, sheets=SHEETS, levels=("nom", "high", "low")):
    """Read the res_xhigh_po body's tc1 and tc2 and each level's sheet value from the kit."""
    if not os.path.isfile(card):
        raise BiasError(f"{card}: the resistor card is missing")
    with open(card) as channel:
        text = channel.read()
    match = re.search(rf"\.model\s+resbody\s+r\s+tc1\s*=\s*\{{\s*({NUMBER})\s*-\s*({NUMBER})\s*\*\s*"
                      rf"sw_sky130_fd_pr__res_xhigh_po_rs\s*\}}\s+tc2\s*=\s*({NUMBER})\s+tnom\s*=\s*({NUMBER})", text)
    if not match:
        raise BiasError(f"{card}: no resbody model with tc1, tc2 and tnom in the expected form")
    offset, slope, tc2, tnom = (float(value) for value in match.groups())
    coefficients = {}
    for level in levels:
        path = sheets.format(level)
        if not os.path.isfile(path):
            raise BiasError(f"{path}: the parameter file is missing")
        with open(path) as channel:
            found = re.search(rf"sw_sky130_fd_pr__res_xhigh_po_rs\s*=\s*\{{\s*({NUMBER})\s*\+\s*"
                              rf"corner_factor\s*\*\s*({NUMBER})\s*\}}", channel.read())
        if not found:
            raise BiasError(f"{path}: no sheet value of res_xhigh_po")
        # Take the corner at its full step, corner_factor = 1, as the kit's corners do.
        sheet = float(found.group(1)) + float(found.group(2))
        coefficients[level] = {"tc1": offset - slope * sheet, "tc2": tc2, "tnom": tnom, "sheet": sheet}
    return coefficients


def pnp_card(card=BIPOLAR_CARD, name=BIPOLAR):
    """Read the pnp's flicker terms and its forward and recombination currents from the kit.

    Each term is the card's leading number times the subcircuit's own
    parameters that it names; the process switches and mismatch terms are
    taken at their typical value of 1 and 0.
    """
    if not os.path.isfile(card):
        raise BiasError(f"{card}: the bipolar card is missing")
    with open(card) as channel:
        text = channel.read()
    start = spice.subcircuit_start(text, name)
    if start < 0:
        raise BiasError(f"{card}: no subcircuit {name}")
    end = text.find(".ends", start)
    body = text[start:end]
    scales = {key: float(value) for key, value in re.findall(rf"(dk\w+)\s*=\s*({NUMBER})", body)}
    terms = {}
    for term in BIPOLAR_TERMS:
        found = re.search(rf"[\s+]{term}\s*=\s*'?\s*({NUMBER})([^'\n]*)'?", body)
        if not found:
            raise BiasError(f"{card}: {name} has no {term}")
        value = float(found.group(1))
        for factor in re.findall(r"\*\s*(dk\w+)", found.group(2)):
            if factor not in scales:
                raise BiasError(f"{card}: {name}'s {term} names {factor}, which it does not set")
            value *= scales[factor]
        terms[term] = value
    return terms


def base_current(card, collector):
    """Give the pnp's base current at a collector current, with its recombination part."""
    return collector / card["bf"] + card["ise"] * (collector / card["is"]) ** (card["nf"] / card["ne"])


def emitter_noise(card, emitter, temperature_c, frequency):
    """Give the emitter voltage noise of a pnp with base and collector grounded, in V2/Hz.

    The card's flicker current KF Ib^AF / f flows between base and emitter,
    and the emitter, fed by a current, turns it into a voltage over the
    device's gm.
    """
    thermal = 1.380649e-23 * (temperature_c + 273.15) / 1.602176634e-19
    collector = emitter * card["bf"] / (1 + card["bf"])
    base = base_current(card, collector)
    gm = collector / (card["nf"] * thermal)
    return card["kf"] * base ** card["af"] / np.asarray(frequency, dtype=float) / gm ** 2


class Passives:
    """Resistor, capacitor and pnp values at the locked corners, from the passive table."""

    def __init__(self, records, coefficients):
        self.resistors = {(row["process"], row["passives"], row["temp_c"]): row["ohms"] for row in records["resistor"]}
        self.capacitors = {(row["process"], row["passives"], row["temp_c"]): row["farads"] for row in records["capacitor"]}
        self.bipolars = {}
        for row in records["vbe"]:
            key = (row["process"], row["passives"], row["temp_c"], int(row["count"]))
            self.bipolars.setdefault(key, []).append((row["current_a"], row["vbe_v"]))
        self.coefficients = coefficients
        self.nominal_resistor = self.resistor("tt", "nom", 27)
        if ("tt", "nom", 27) not in self.capacitors:
            raise BiasError("no capacitor record at tt, nom passives, 27 C")
        self.nominal_capacitor = self.capacitors[("tt", "nom", 27)]

    def resistor(self, process, level, temperature, real=False):
        """Give the probe string's value, flat as ngspice sees it or with the card's coefficients."""
        key = (process, level, temperature)
        if key not in self.resistors:
            raise BiasError(f"no resistor record at {process}, {level} passives, {temperature} C")
        value = self.resistors[key]
        if real:
            card = self.coefficients[level]
            rise = temperature - card["tnom"]
            value *= 1 + card["tc1"] * rise + card["tc2"] * rise ** 2
        return value

    def resistor_factor(self, process, level, temperature, real=False):
        return self.resistor(process, level, temperature, real) / self.nominal_resistor

    def capacitor_factor(self, process, level, temperature):
        key = (process, level, temperature)
        if key not in self.capacitors:
            raise BiasError(f"no capacitor record at {process}, {level} passives, {temperature} C")
        return self.capacitors[key] / self.nominal_capacitor

    def vbe(self, process, level, temperature, count, current):
        """Give VBE of 1 or 8 pnp devices, interpolated in log current."""
        points = sorted(self.bipolars.get((process, level, temperature, count), []))
        if not points:
            raise BiasError(f"no VBE records of {count} pnp at {process}, {level} passives, {temperature} C")
        if not points[0][0] <= current <= points[-1][0]:
            raise BiasError(f"pnp current {current:.3g} A lies outside {points[0][0]:.3g} to {points[-1][0]:.3g} A")
        return float(np.interp(math.log(current), [math.log(point[0]) for point in points],
                               [point[1] for point in points]))


class Bias:
    """A PTAT core of two branches and a CTAT generator, mirrored into one reference current.

    The CTAT generator carries a fraction of the PTAT branch current at tt,
    27 C, with VBE across its own string. Each tail mirrors both currents, the CTAT part
    scaled up so that it makes the given share of the reference.
    """

    def __init__(self, passives, ptat, ctat_share, ctat_fraction=1.0):
        if not 0 <= ctat_share < 1:
            raise BiasError(f"CTAT share {ctat_share} lies outside 0 to 1")
        if not 0 < ctat_fraction <= 1:
            raise BiasError(f"CTAT fraction {ctat_fraction} lies outside 0 to 1")
        self.passives = passives
        self.ptat = ptat
        self.ctat_share = ctat_share
        self.ctat_fraction = ctat_fraction
        # Size both strings at tt, 27 C.
        delta = passives.vbe("tt", "nom", 27, 1, ptat) - passives.vbe("tt", "nom", 27, 8, ptat)
        self.ptat_resistor = delta / ptat
        self.ctat_resistor = passives.vbe("tt", "nom", 27, 1, ptat) / (ptat * ctat_fraction)
        self.ctat_gain = ctat_share / ((1 - ctat_share) * ctat_fraction)
        self.unit_nominal = ptat / (1 - ctat_share)

    def currents(self, process, level, temperature, real=False):
        """Solve the core for its branch current and return the PTAT, CTAT and reference currents."""
        factor = self.passives.resistor_factor(process, level, temperature, real)
        resistor = self.ptat_resistor * factor
        current = self.ptat
        for _ in range(60):
            delta = (self.passives.vbe(process, level, temperature, 1, current)
                     - self.passives.vbe(process, level, temperature, 8, current))
            updated = delta / resistor
            if abs(updated - current) < 1e-6 * current:
                current = updated
                break
            current = updated
        else:
            raise BiasError(f"the PTAT core did not converge at {process}, {temperature} C")
        ctat = self.passives.vbe(process, level, temperature, 1, current) / (self.ctat_resistor * factor)
        return {"ptat": current, "ctat": ctat, "unit": current + self.ctat_gain * ctat}
