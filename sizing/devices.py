"""Slope factor, specific current and noise fits of single kit devices."""

import math

import numpy as np
from scipy import optimize

from sizing import tables

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
VACUUM_PERMITTIVITY = 8.8541878128e-12
OXIDE_PERMITTIVITY = 3.9 * VACUUM_PERMITTIVITY

# Fit ranges
# The ACM fit takes the points from 0.3 nA to 100 nA per square, where the
# sizing places every device. The kit's pfet reaches gm/ID of 31 /V only
# below 10 pA per square and about 17 /V from 1 to 25 nA, a change of slope
# that one slope factor cannot follow, so the sizing reads gm/ID from the
# swept curve itself and reports the fit beside it.
CURVE_CURRENT_RANGE = (3e-10, 1e-7)
NOISE_FREQUENCY_RANGE = (0.1, 1000.0)


class FitError(ValueError):
    pass


def thermal_voltage(temperature_c):
    return BOLTZMANN * (temperature_c + 273.15) / CHARGE


def acm_gm_over_id(current, slope, specific):
    """Give gm/ID of the ACM model at one drain current."""
    level = current / specific
    return 2.0 / (slope * (1.0 + np.sqrt(1.0 + level)))


def fit_curve(records, device, process, temperature):
    """Fit the slope factor and the sheet specific current to the gm/ID curves."""
    rows = [row for row in records["curve"]
            if row["device"] == device and row["process"] == process and row["temp_c"] == temperature
            and CURVE_CURRENT_RANGE[0] <= row["id_a"] * row["l_um"] / row["w_um"] <= CURVE_CURRENT_RANGE[1]]
    if len(rows) < 8:
        raise FitError(f"only {len(rows)} curve points for {device} at {process}, {temperature} C")
    ut = thermal_voltage(temperature)
    current = np.array([row["id_a"] for row in rows])
    ratio = np.array([row["w_um"] / row["l_um"] for row in rows])
    measured = np.array([row["gm_s"] / row["id_a"] for row in rows]) * ut

    def residual(parameters):
        slope, log_sheet = parameters
        return np.log(acm_gm_over_id(current, slope, math.exp(log_sheet) * ratio) / measured)

    result = optimize.least_squares(residual, [1.3, math.log(1e-7)], bounds=([1.0, math.log(1e-10)], [2.5, math.log(1e-4)]))
    if not result.success:
        raise FitError(f"the gm/ID fit of {device} at {process}, {temperature} C did not converge")
    slope, log_sheet = result.x
    worst = float(np.max(np.abs(result.fun)))
    return {"slope": float(slope), "sheet_current": math.exp(log_sheet), "worst_error": worst,
            "points": len(rows), "range": (float(current.min()), float(current.max()))}


def fit_spectrum(frequency, density):
    """Fit density squared to a flicker term over f^exponent plus a white floor."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if len(frequency) < 6 or np.any(power <= 0):
        raise FitError("a noise spectrum needs six positive points")

    def residual(parameters):
        log_flicker, exponent, log_floor = parameters
        model = np.exp(log_flicker) / frequency ** exponent + np.exp(log_floor)
        return np.log(model / power)

    start = [math.log(power[0] * frequency[0]), 1.0, math.log(power[-1] / 2)]
    result = optimize.least_squares(residual, start, bounds=([-120, 0.5, -120], [0, 1.5, 0]))
    if not result.success:
        raise FitError("the noise fit did not converge")
    log_flicker, exponent, log_floor = result.x
    return {"flicker": math.exp(log_flicker), "exponent": float(exponent), "floor": math.exp(log_floor),
            "worst_error": float(np.max(np.abs(result.fun)))}


def fit_noise(records, device, process, temperature):
    """Fit each noise spectrum of one device type and corner."""
    groups = {}
    for row in records["noise"]:
        if row["device"] != device or row["process"] != process or row["temp_c"] != temperature:
            continue
        if not NOISE_FREQUENCY_RANGE[0] <= row["frequency_hz"] <= NOISE_FREQUENCY_RANGE[1]:
            continue
        key = (row["w_um"], row["l_um"], row["id_a"])
        groups.setdefault(key, []).append((row["frequency_hz"], row["density_v_per_rthz"]))
    if not groups:
        raise FitError(f"no noise records for {device} at {process}, {temperature} C")
    fits = []
    for (width, length, current), points in sorted(groups.items()):
        points.sort()
        fit = fit_spectrum([point[0] for point in points], [point[1] for point in points])
        fit.update(w_um=width, l_um=length, id_a=current)
        # Give the flicker term per unit gate area, in V2 um2 at 1 Hz.
        fit["area_flicker"] = fit["flicker"] * width * length
        fits.append(fit)
    return fits


class Device:
    """One device type at one process corner and temperature, from the fits."""

    def __init__(self, records, device, process, temperature):
        self.device, self.process, self.temperature = device, process, temperature
        self.curve = fit_curve(records, device, process, temperature)
        self.spectra = fit_noise(records, device, process, temperature)
        self.ut = thermal_voltage(temperature)
        self.curves, self.voltages = {}, {}
        for row in records["curve"]:
            if row["device"] == device and row["process"] == process and row["temp_c"] == temperature and row["id_a"] > 0:
                self.curves.setdefault((row["w_um"], row["l_um"]), []).append(
                    (math.log(row["id_a"] * row["l_um"] / row["w_um"]), row["gm_s"] / row["id_a"], row["vgs_v"]))
        for shape, points in self.curves.items():
            points.sort()
            self.voltages[shape] = ([point[0] for point in points], [point[2] for point in points])
            self.curves[shape] = ([point[0] for point in points], [point[1] for point in points])
        if not self.curves:
            raise FitError(f"no curve records for {device} at {process}, {temperature} C")
        thermal = [fit["floor"] * self.gm(fit["w_um"], fit["l_um"], fit["id_a"]) ** 2 / (2 * CHARGE * fit["id_a"])
                   for fit in self.spectra]
        # Scale the white floor to 2qI, the weak-inversion shot noise, by one factor per device type.
        self.thermal_factor = float(np.mean(thermal))
        oxide = tables.select(records["oxide"], device=device)[0]["toxe_m"]
        self.oxide_capacitance = OXIDE_PERMITTIVITY / oxide

    @property
    def slope(self):
        return self.curve["slope"]

    def gm(self, width, length, current):
        """Give the gate transconductance from the swept curve of the nearest W/L."""
        shape = min(self.curves, key=lambda key: abs(math.log(key[0] / key[1] * length / width)))
        density, ratio = self.curves[shape]
        point = math.log(current * length / width)
        if not density[0] <= point <= density[-1]:
            raise FitError(f"{current:.3g} A in W {width} L {length} um lies outside the swept curve")
        return current * float(np.interp(point, density, ratio))

    def gate_voltage(self, width, length, current):
        """Give |VGS| at a drain current from the swept curve of the nearest W/L."""
        shape = min(self.curves, key=lambda key: abs(math.log(key[0] / key[1] * length / width)))
        point = math.log(current * length / width)
        density, voltage = self.voltages[shape]
        if not density[0] <= point <= density[-1]:
            raise FitError(f"{current:.3g} A in W {width} L {length} um lies outside the swept curve")
        return float(np.interp(point, density, voltage))

    def shape_fits(self, width, length):
        """Return the fitted spectra of the nearest fitted shape, by W/L, then area."""
        shapes = sorted({(fit["w_um"], fit["l_um"]) for fit in self.spectra},
                        key=lambda shape: (abs(math.log(shape[0] / shape[1] * length / width)),
                                           abs(math.log(shape[0] * shape[1] / (width * length)))))
        chosen = shapes[0]
        return [fit for fit in self.spectra if (fit["w_um"], fit["l_um"]) == chosen]

    def flicker(self, width, length, current):
        """Give the area flicker coefficient and exponent, interpolated in log current.

        Outside the fitted currents the nearest fit holds, so a divider's
        output branch at picoamperes takes the coefficient fitted at 1 nA.
        """
        fits = sorted(self.shape_fits(width, length), key=lambda fit: fit["id_a"])
        currents = np.log([fit["id_a"] for fit in fits])
        coefficient = np.interp(math.log(current), currents, np.log([fit["area_flicker"] for fit in fits]))
        exponent = np.interp(math.log(current), currents, [fit["exponent"] for fit in fits])
        return math.exp(coefficient), float(exponent)

    def gate_flicker(self, width, length, current, frequency):
        """Give the flicker part of the gate-referred density squared, V2/Hz."""
        coefficient, exponent = self.flicker(width, length, current)
        return coefficient / (width * length) / np.asarray(frequency, dtype=float) ** exponent

    def gate_noise(self, width, length, current, frequency):
        """Give the gate-referred noise density squared, V2/Hz, flicker and thermal."""
        flicker = self.gate_flicker(width, length, current, frequency)
        gm = self.gm(width, length, current)
        thermal = self.thermal_factor * 2.0 * CHARGE * current / gm ** 2
        return flicker + thermal

    def trap_density(self, width, length, current):
        """Give the effective trap density of equation (4), per m2, from the flicker fit."""
        coefficient, _ = self.flicker(width, length, current)
        return coefficient * 1e-12 * self.oxide_capacitance ** 2 / CHARGE ** 2


def load(records, devices=("nfet", "pfet"), processes=("tt", "ss", "ff"), temperatures=(0, 27, 70)):
    """Fit every device at every corner and temperature."""
    return {(device, process, temperature): Device(records, device, process, temperature)
            for device in devices for process in processes for temperature in temperatures}
