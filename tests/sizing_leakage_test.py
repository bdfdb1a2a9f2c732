"""Tests of the leakage sum, equation (2) and the mode shift."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from harness import CASES, Harness, equal, near, raises

from sizing import leakage, rules, tables

test = Harness()
records = tables.read(os.path.join(CASES, "..", "..", "sizing", "leakage.tsv"), tables.LEAKAGE)
model = leakage.Leakage(records)
geometry = leakage.Geometry(rules.load()["rules"])

# Split area and edge by hand at nfet, tt, 70 C, 0.4 V
# The table holds 22.7529 pA for 100 um2 with 40 um of edge and 39.1898 pA
# with 400 um, so the edge takes (39.1898 - 22.7529) / 360 = 0.0456581 pA/um
# and the area (22.7529 - 40 * 0.0456581) / 100 = 0.209266 pA/um2.
def area_and_edge():
    area, edge = model.coefficient("nfet", "tt", 70, 0.4)
    print(f"  area {area * 1e12:.6f} pA/um2, edge {edge * 1e12:.6f} pA/um")
    near("area coefficient", area, 0.209266e-12, 1e-4)
    near("edge coefficient", edge, 0.0456581e-12, 1e-4)


test.case("leakage_area_edge_by_hand", area_and_edge)

# Count one internal node of a W 0.42 um chain by hand
# The node is 0.42 by 0.25 um with 2 * 0.25 + 0.42 um of sidewall:
# 0.105 * 0.209266 + 0.92 * 0.0456581 = 0.0639786 pA.
def internal_node():
    shape = geometry.internal_node(0.42)
    near("node area", shape[0], 0.105, 1e-9)
    near("node sidewall", shape[1], 0.92, 1e-9)
    near("node leakage", model.junction("nfet", "tt", 70, shape, 0.4), 0.0639786e-12, 1e-4)


test.case("leakage_internal_node_by_hand", internal_node)

# Refuse currents swapped between the shapes, a voltage past the table and an unswept switch
test.case("leakage_swapped_shapes_refused", lambda: raises(
    lambda: leakage.Leakage(tables.read(os.path.join(CASES, "sizing", "leakage_shapes_swapped.tsv"), tables.LEAKAGE)),
    leakage.LeakageError, "negative area or edge term"))
test.case("leakage_voltage_past_table_refused", lambda: raises(
    lambda: model.coefficient("nfet", "tt", 70, 1.81), leakage.LeakageError, "outside 0 to 1.8 V"))
test.case("leakage_negative_voltage_refused", lambda: raises(
    lambda: model.coefficient("nfet", "tt", 70, -0.01), leakage.LeakageError, "outside"))
test.case("leakage_unswept_switch_refused", lambda: raises(
    lambda: model.switch("nfet", "tt", 70, 3.0, 0.0, 0.0, 0.1), leakage.LeakageError, "no switch records"))

# Place the nodes of a saturated chain by hand
# For S = 4 at UT = 25 mV, exp(-V_k/UT) = 1 - k/4 gives 7.192, 17.329 and 34.657 mV.
def chain_nodes():
    voltages = leakage.chain_voltages(4, 0.025)
    for got, expected in zip(voltages, (7.192e-3, 17.329e-3, 34.657e-3)):
        near("node voltage", got, expected, 1e-3)
    equal("node count", len(voltages), 3)


test.case("leakage_chain_voltages_by_hand", chain_nodes)

# Weight each node's leak by k/S in the chain's drain current
def chain_weights():
    result = leakage.chain_leakage(model, geometry, "tt", 70, 0.42, 3, 0.0296)
    currents = [item[2] for item in result["items"]]
    near("plain sum", result["plain"], sum(currents), 1e-12)
    near("effect", result["effect"], currents[0] / 3 + 2 * currents[1] / 3, 1e-12)


test.case("leakage_chain_weights", chain_weights)

# Hold equation (2) just inside and refuse it just past, in both senses
test.case("leakage_criterion_just_met", lambda: equal("met", leakage.meets_criterion(10e-12 * (1 + 1e-9), 1e-12), True))
test.case("leakage_criterion_just_past_refused", lambda: equal("met", leakage.meets_criterion(10e-12 * (1 - 1e-9), 1e-12), False))
test.case("leakage_criterion_bad_input_refused", lambda: raises(
    lambda: leakage.meets_criterion(0.0, 1e-12), leakage.LeakageError, "positive output"))

# Hold the shift just inside and refuse it just past, in both signs
test.case("leakage_shift_just_within", lambda: equal("within", leakage.within_shift(-3e-3 * (1 - 1e-9), 3e-3), True))
test.case("leakage_shift_just_past_refused", lambda: equal(
    "within", [leakage.within_shift(3e-3 * (1 + 1e-9), 3e-3), leakage.within_shift(-3e-3 * (1 + 1e-9), 3e-3)], [False, False]))

# Work out the mode shift by hand
# (0.1 pA - 0.04 pA / 4) / 30 pS = 3 mV.
def shift_by_hand():
    near("shift", leakage.mode_shift({"normal": 0.1e-12, "fast": 0.04e-12}, 30e-12, 4), 3e-3, 1e-9)
    raises(lambda: leakage.mode_shift({"normal": 0.1e-12, "fast": 0.0}, 0.0, 4), leakage.LeakageError, "positive Gm3")


test.case("leakage_shift_by_hand", shift_by_hand)

# Pick the worst of unequal values in both orders
def worst_both_orders():
    equal("first larger", leakage.worst({"ff": 2.0, "ss": 1.0}), ("ff", 2.0))
    equal("second larger", leakage.worst({"ss": 1.0, "ff": 2.0}), ("ff", 2.0))
    raises(lambda: leakage.worst({}), leakage.LeakageError, "no values")


test.case("leakage_worst_both_orders", worst_both_orders)

# Interpolate the off current between swept drives by hand
# At ff, 70 C and 0.1 V the L 16 um nfet passes 196.267 fA at a drive of 0 V
# and 4.77049e-3 fA at 0.35 V, so at 0.175 V the log mean is 0.967620 fA.
def off_current_by_hand():
    near("at a swept drive", model.off_current("nfet", "ff", 70, 16.0, 0.35, 0.1), 4.77049e-18, 1e-5)
    near("between drives", model.off_current("nfet", "ff", 70, 16.0, 0.175, 0.1), 0.967620e-15, 1e-4)
    raises(lambda: model.off_current("nfet", "ff", 70, 16.0, 0.51, 0.1), leakage.LeakageError, "outside the swept drives")
    raises(lambda: model.off_current("nfet", "ff", 70, 16.0, -0.01, 0.1), leakage.LeakageError, "outside the swept drives")


test.case("leakage_off_current_by_hand", off_current_by_hand)

# Split the terminal leaks into matched and unmatched parts
# With the twin's node 5 mV above vref each junction pair is nearly equal.
# With it at 1.2 V the plain sum is both chains and every leak on either
# side, and the unequal parts count whole in both modes.
def terminal_pairs():
    ut = 0.0296
    common = dict(unit_width=0.42, series=4, ut=ut, pfet_width=0.42, switch=(3, 16.0), hold=16.0)
    level = leakage.output_leakage(model, geometry, "ff", 70, 1.8, 0.4, 0.4 + 0.005, **common)
    junctions = [pair for pair in level["pairs"] if "channels" not in pair[0]]
    for name, output, twin in junctions:
        near(f"{name} at equal voltages", output, twin, 0.05)
    raised = leakage.output_leakage(model, geometry, "ff", 70, 1.8, 0.4, 1.2, **common)
    near("plain sum", raised["plain"],
         2 * raised["chain"]["plain"] + sum(output + twin for _, output, twin in raised["pairs"]), 1e-12)
    near("unmatched part", raised["unmatched"], sum(abs(output - twin) for _, output, twin in raised["pairs"]), 1e-12)
    near("fast mode", raised["fast"], leakage.MISMATCH * raised["terminals"] + raised["unmatched"], 1e-12)
    if not raised["normal"] > raised["fast"]:
        raise AssertionError("the normal mode leaks no more than the fast mode")


test.case("leakage_terminal_pairs", terminal_pairs)

# Keep every leak in the fast mode when the chains carry no switch
# With the fast switch on the diodes, both modes see the chain's nodes and the
# terminals, so the shift is (1 - 1/K) of the normal mode's net leak over Gm3.
# A pfet mirror of two series units adds one internal node on each side.
def chains_without_switch():
    ut = 0.0296
    common = dict(unit_width=0.42, series=4, ut=ut, pfet_width=0.42, hold=16.0)
    single = leakage.output_leakage(model, geometry, "ff", 70, 1.8, 0.4, 1.2, **common)
    near("fast equals normal", single["fast"], single["normal"], 1e-12)
    near("shift", leakage.mode_shift(single, 30e-12, 5), single["normal"] * 0.8 / 30e-12, 1e-12)
    double = leakage.output_leakage(model, geometry, "ff", 70, 1.8, 0.4, 1.2, pfet_series=2, **common)
    nodes = [pair for pair in double["pairs"] if pair[0].startswith("pfet mirror node")]
    if len(nodes) != 1 or not nodes[0][1] > 0:
        raise AssertionError(f"a two-unit pfet mirror lists {nodes} as its internal nodes")
    near("plain sum grows by the node on both sides", double["plain"] - single["plain"], 2 * nodes[0][1], 1e-9)


test.case("leakage_chains_without_switch", chains_without_switch)

# Show the switch off current at ff, 70 C against minimum length
def switch_lengths():
    short = model.switch("nfet", "ff", 70, 0.15, 0.0, 0.0, 0.1)
    long = model.switch("nfet", "ff", 70, 16.0, 0.0, 0.0, 0.1)
    print(f"  nfet off current at 0.1 V: L 0.15 um {short * 1e12:.3f} pA, L 16 um {long * 1e12:.3f} pA")
    if not long < short:
        raise AssertionError("the long switch leaks no less than the short one")


test.case("leakage_long_switch_leaks_less", switch_lengths)

sys.exit(test.finish())
