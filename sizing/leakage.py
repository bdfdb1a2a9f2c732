"""Junction and switch leakage of the series-parallel transconductors."""

import math

import numpy as np

from sizing import tables

# Leakage mismatch between two drawn-alike nodes
# The reference takes 25 % for hand calculations, in its section on
# transconductors with very low transconductance.
MISMATCH = 0.25
SWITCH_WIDTH = 0.42
# The closed loop leaves in within Gm1's offset of vref, a few millivolts.
HOLD_DRAIN = 0.005


class LeakageError(ValueError):
    pass


class Geometry:
    """Diffusion shapes of the unit rows, from the library's layout rules."""

    def __init__(self, rules):
        self.series_gap = rules["series_gate_space"]
        self.column = rules["diff_over_contact"] + rules["contact"] + rules["contact_to_gate"]

    def internal_node(self, width):
        """Give area and sidewall of the diffusion between two series gates."""
        # The model's permod 1 subtracts one gate width from the perimeter that
        # Magic reports, so a node between two gates keeps one width of sidewall.
        return width * self.series_gap, 2 * self.series_gap + width

    def drain(self, width):
        """Give area and sidewall of one contacted drain column at a row's end."""
        return width * self.column, 2 * self.column + width


class Leakage:
    """Junction coefficients and switch currents from the leakage table."""

    def __init__(self, records):
        self.junctions = {}
        for row in records["junction"]:
            key = (row["device"], row["process"], row["temp_c"], row["reverse_v"])
            self.junctions.setdefault(key, {})[row["shape"]] = row
        self.coefficients = {}
        for key, shapes in self.junctions.items():
            if set(shapes) != {"short", "long"}:
                raise LeakageError(f"junction {' '.join(map(str, key))} lacks one of its two shapes")
            short, long = shapes["short"], shapes["long"]
            if abs(short["area_um2"] - long["area_um2"]) > 1e-9 or long["edge_um"] <= short["edge_um"]:
                raise LeakageError(f"junction {' '.join(map(str, key))}: the shapes must share area and differ in edge")
            edge = (long["current_a"] - short["current_a"]) / (long["edge_um"] - short["edge_um"])
            area = (short["current_a"] - edge * short["edge_um"]) / short["area_um2"]
            if area < 0 or edge < 0:
                raise LeakageError(f"junction {' '.join(map(str, key))} splits into a negative area or edge term")
            self.coefficients[key] = (area, edge)
        self.switches = {}
        for row in records["switch"]:
            key = (row["device"], row["process"], row["temp_c"], row["l_um"], row["vgs_v"], row["vsb_v"])
            self.switches.setdefault(key, []).append((row["vds_v"], row["current_a"]))

    def coefficient(self, device, process, temperature, reverse):
        """Give the area (A/um2) and sidewall (A/um) coefficients at a reverse voltage."""
        voltages = sorted(key[3] for key in self.coefficients
                          if key[:3] == (device, process, temperature))
        if not voltages:
            raise LeakageError(f"no junction records for {device} at {process}, {temperature} C")
        if reverse < 0 or reverse > voltages[-1]:
            raise LeakageError(f"reverse voltage {reverse:.4g} V lies outside 0 to {voltages[-1]} V")
        points = [0.0] + voltages
        areas = [0.0] + [self.coefficients[(device, process, temperature, voltage)][0] for voltage in voltages]
        edges = [0.0] + [self.coefficients[(device, process, temperature, voltage)][1] for voltage in voltages]
        return float(np.interp(reverse, points, areas)), float(np.interp(reverse, points, edges))

    def junction(self, device, process, temperature, shape, reverse):
        """Give the reverse current of one diffusion of (area, sidewall)."""
        area, edge = self.coefficient(device, process, temperature, reverse)
        return area * shape[0] + edge * shape[1]

    def switch(self, device, process, temperature, length, gate_source, source_body, drain_source, width=SWITCH_WIDTH):
        """Give the channel current of an open switch, scaled from W 0.42 um."""
        key = (device, process, temperature, length, gate_source, source_body)
        if key not in self.switches:
            raise LeakageError(f"no switch records for {device} L {length} um at Vgs {gate_source} V, "
                               f"Vsb {source_body} V, {process}, {temperature} C")
        points = sorted(self.switches[key])
        if drain_source < 0 or drain_source > points[-1][0]:
            raise LeakageError(f"switch Vds {drain_source:.4g} V lies outside 0 to {points[-1][0]} V")
        current = np.interp(drain_source, [0.0] + [point[0] for point in points],
                            [0.0] + [point[1] for point in points])
        return float(current) * width / SWITCH_WIDTH

    def off_current(self, device, process, temperature, length, drive, drain_source):
        """Give the channel current of a switch whose gate sits drive volts below its source.

        The source sits drive volts above the body, as for a switch with its
        gate at vss and its source at vref. The current is interpolated in its
        logarithm between the swept drives.
        """
        drives = sorted({-key[4] for key in self.switches
                         if key[:4] == (device, process, temperature, length) and key[4] == -key[5]})
        if not drives or not drives[0] <= drive <= drives[-1]:
            raise LeakageError(f"drive {drive:.4g} V lies outside the swept drives {drives} of {device} L {length} um")
        currents = [self.switch(device, process, temperature, length, -level, level, drain_source) for level in drives]
        if min(currents) <= 0:
            return float(np.interp(drive, drives, currents))
        return float(np.exp(np.interp(drive, drives, np.log(currents))))


def chain_voltages(series, ut):
    """Give the voltage of each internal node of a saturated weak-inversion chain."""
    # Equal currents in every unit set exp(-V_k/UT) = 1 - k/S, counted from the source.
    return [-ut * math.log(1.0 - k / series) for k in range(1, series)]


def chain_leakage(leakage, geometry, process, temperature, unit_width, series, ut, switch=None):
    """Sum the leakage of one nfet output chain, open switch included.

    Returns the plain sum of every leak for equation (2) and its effect on the
    chain's drain current, where a leak at node k adds k/S of itself.
    """
    plain, effect, items = 0.0, 0.0, []
    for index, voltage in enumerate(chain_voltages(series, ut), 1):
        current = leakage.junction("nfet", process, temperature, geometry.internal_node(unit_width), voltage)
        plain += current
        effect += current * index / series
        items.append((f"node {index}", voltage, current))
    if switch is not None:
        node, length = switch
        voltage = chain_voltages(series, ut)[node - 1]
        channel = leakage.switch("nfet", process, temperature, length, 0.0, 0.0, voltage)
        junction = leakage.junction("nfet", process, temperature, geometry.drain(SWITCH_WIDTH), voltage)
        plain += channel + junction
        effect += (channel + junction) * node / series
        items.append(("fast switch channel", voltage, channel))
        items.append(("fast switch drain", voltage, junction))
    return {"plain": plain, "effect": effect, "items": items}


def output_leakage(leakage, geometry, process, temperature, vdd, vref, mirror_node, unit_width, series, ut,
                   pfet_width, switch=None, hold=None, pfet_series=1):
    """Sum the leakage of a series-parallel transconductor's output branch.

    Chain A feeds the pfet mirror's diode at mirror_node and chain B sinks
    from the output at vref. Each terminal leak on the output has a drawn
    twin on chain A's top node, so 25 % of it reaches the output as mismatch,
    and the part by which the twin's voltage makes it differ reaches it whole.
    A pfet mirror of series units adds its internal nodes on both sides. When
    the fast mode leaves the chains whole, with no switch on them, the fast
    mode sees the same leaks as the normal mode.
    """
    chain = chain_leakage(leakage, geometry, process, temperature, unit_width, series, ut, switch)
    # List each terminal leak as (on the output, its twin on chain A's top)
    pairs = [
        ("nfet chain tops", leakage.junction("nfet", process, temperature, geometry.drain(unit_width), vref),
         leakage.junction("nfet", process, temperature, geometry.drain(unit_width), mirror_node)),
        ("pfet mirror drains", leakage.junction("pfet", process, temperature, geometry.drain(pfet_width), vdd - vref),
         leakage.junction("pfet", process, temperature, geometry.drain(pfet_width), vdd - mirror_node)),
    ]
    for index, voltage in enumerate(chain_voltages(pfet_series, ut), 1):
        node = leakage.junction("pfet", process, temperature, geometry.internal_node(pfet_width), voltage)
        pairs.append((f"pfet mirror node {index}", node, node))
    if hold is not None:
        # The hold switch runs from the output to vref, and its twin from chain A's top to vref, both with the gate low.
        drain = geometry.drain(SWITCH_WIDTH)
        pairs.append(("hold switch drains", leakage.junction("nfet", process, temperature, drain, vref),
                      leakage.junction("nfet", process, temperature, drain, mirror_node)))
        pairs.append(("hold switch channels", leakage.off_current("nfet", process, temperature, hold, vref, HOLD_DRAIN),
                      leakage.off_current("nfet", process, temperature, hold, vref, mirror_node - vref)))
    terminals = sum(max(output, twin) for _, output, twin in pairs)
    unmatched = sum(abs(output - twin) for _, output, twin in pairs)
    plain = 2 * chain["plain"] + sum(output + twin for _, output, twin in pairs)
    normal = MISMATCH * (chain["effect"] + terminals) + unmatched
    fast = MISMATCH * terminals + unmatched if switch is not None else normal
    return {"plain": plain, "normal": normal, "fast": fast, "chain": chain, "terminals": terminals,
            "unmatched": unmatched, "pairs": pairs}


def mode_shift(result, transconductance, ratio):
    """Give the shift of out between the normal and the fast mode, in volts.

    The leaks that stay in the fast mode see a K times larger Gm3. A switch
    on the chain shorts its nodes, and their leaks vanish with it.
    """
    if transconductance <= 0 or ratio < 1:
        raise LeakageError("the shift needs a positive Gm3 and a ratio K of at least 1")
    return (result["normal"] - result["fast"] / ratio) / transconductance


def meets_criterion(output, total, ratio=10.0):
    """Hold equation (2): the output branch carries at least ratio times the leakage sum."""
    if output <= 0 or total < 0:
        raise LeakageError("the criterion needs a positive output current and a non-negative sum")
    return output >= ratio * total


def within_shift(shift, limit):
    """Hold the mode shift to its limit in either sense."""
    return abs(shift) <= limit


def worst(values):
    """Return the key and value of the largest entry of a dictionary."""
    if not values:
        raise LeakageError("no values to take the worst of")
    key = max(values, key=lambda name: values[name])
    return key, values[key]
