"""Small-signal model of the first stage and its noise sum."""

import math

import numpy as np
from scipy import optimize

BAND = (0.5, 7.0)
SOURCES = ("gm1", "gm2", "gm3", "vref", "bias", "filter")


class StageError(ValueError):
    pass


def responses(frequency, values):
    """Solve the two nodes of the stage for each source at the given frequencies.

    Node in: s Ct v_in = s Cs vs + Gm3 (vref + v3 - out).
    Node out: s C2 out = Gm1 (v_in + v1 - vref_f) + Gm2 (vref + v2 - out).
    Each noise source is an input-referred voltage of its transconductor.
    vref and bias are noise on the reference node itself, from its own
    devices and from the bias core behind them. Gm1's inverting input takes
    vref_f = H vref + filter, where H = g / (g + s Cf) is the reference
    filter of conductance filter_g onto filter_c, and filter is the chain's
    own noise on vref_f. Without filter_c in the values, H is 1.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    gm1, gm2, gm3 = values["gm1"], values["gm2"], values["gm3"]
    ct, cs, c2 = values["ct"], values["cs"], values["c2"]
    determinant = s * ct * (s * c2 + gm2) + gm3 * gm1
    filtered = values["filter_g"] / (values["filter_g"] + s * values["filter_c"]) if "filter_c" in values else 1.0
    right = {
        "vs": (s * cs, 0.0),
        "gm1": (0.0, gm1),
        "gm2": (0.0, gm2),
        "gm3": (gm3, 0.0),
        "vref": (gm3, gm2 - gm1 * filtered),
        "bias": (gm3, gm2 - gm1 * filtered),
        "filter": (0.0, -gm1),
    }
    # Solve for out by Cramer's rule on [[s Ct, Gm3], [-Gm1, s C2 + Gm2]].
    return {name: (s * ct * second + gm1 * first) / determinant for name, (first, second) in right.items()}


def band_figures(values):
    """Give the midband gain in dB and both -3 dB frequencies of the stage."""
    grid = np.logspace(-3, 3, 1201)
    gain = np.abs(responses(grid, values)["vs"])
    peak_index = int(np.argmax(gain))
    peak = gain[peak_index]
    target = peak / math.sqrt(2)
    if gain[0] >= target or gain[-1] >= target:
        raise StageError("the response does not fall 3 dB on both sides within 1 mHz to 1 kHz")

    def crossing(low, high):
        return optimize.brentq(lambda f: abs(responses([f], values)["vs"][0]) - target, low, high, xtol=1e-9, rtol=1e-10)

    below = np.nonzero(gain[:peak_index] < target)[0][-1]
    above = peak_index + np.nonzero(gain[peak_index:] < target)[0][0]
    f_hp = crossing(grid[below], grid[below + 1])
    f_lp = crossing(grid[above - 1], grid[above])
    return {"gain_db": 20 * math.log10(peak), "f_hp": f_hp, "f_lp": f_lp}


def noise_sum(values, densities, band=BAND, points=600):
    """Integrate each source's noise at out, referred to vs, over the band.

    densities maps each source to a function of frequency that returns V2/Hz.
    Returns the rms value of each source and of the total, in volts.
    """
    if band[0] <= 0 or band[1] <= band[0]:
        raise StageError(f"band {band} is not a positive interval")
    frequency = np.logspace(math.log10(band[0]), math.log10(band[1]), points)
    gains = responses(frequency, values)
    through = np.abs(gains["vs"]) ** 2
    result = {}
    for name in SOURCES:
        spectrum = np.asarray(densities[name](frequency), dtype=float)
        if spectrum.shape != frequency.shape or np.any(spectrum < 0) or not np.all(np.isfinite(spectrum)):
            raise StageError(f"the {name} noise density is not a finite non-negative spectrum")
        referred = np.abs(gains[name]) ** 2 * spectrum / through
        result[name] = math.sqrt(np.trapezoid(referred, frequency))
    result["total"] = math.sqrt(sum(result[name] ** 2 for name in SOURCES))
    return result
