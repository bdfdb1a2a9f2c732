"""Second simulations of the sizing model's device figures."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from harness import Harness, near, raises

from sizing import devices, leakage, rules, spice, tables

test = Harness()
folder = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "sizing")
print("  reading the tables and fitting the devices")
device_records = tables.read(os.path.join(folder, "devices.tsv"), tables.DEVICES)
leakage_model = leakage.Leakage(tables.read(os.path.join(folder, "leakage.tsv"), tables.LEAKAGE))
pfet = devices.Device(device_records, "pfet", "tt", 27)

# Run a pfet of a size outside the sweep, W 14 L 14 um at 6 nA
# A diode-connected copy sets the gate and the device under test takes it
# from a separate source, as in the sweep.
DECK = f"""{spice.header("tt", 27, gmin="1e-15")}
vwell well 0 1.8
iref gref 0 6e-9
xref gref gref well well sky130_fd_pr__pfet_01v8 w=14 l=14 ad=1e-6 pd=14 as=1e-6 ps=14
vgate g 0 1.0 ac 1
vmeter d drain 0
vdrain drain 0 1.2
xdut d g well well sky130_fd_pr__pfet_01v8 w=14 l=14 ad=1e-6 pd=14 as=1e-6 ps=14
hsense sense 0 vmeter 1e6
.control
save all @m.xdut.msky130_fd_pr__pfet_01v8[gm]
op
let gate = v(gref)
alter vgate dc = $&gate
op
let drain = i(vmeter)
let slope = @m.xdut.msky130_fd_pr__pfet_01v8[gm]
echo OP $&drain $&slope
noise v(sense) vgate dec 1 1 1000 1
setplot previous
let low = inoise_spectrum[0]
let high = inoise_spectrum[3]
echo NOISE $&low $&high
.endc
.end
"""


def run_pfet():
    print("  running ngspice on the pfet")
    lines = spice.run(DECK)
    operating = spice.values(lines, "OP")
    noise = spice.values(lines, "NOISE")
    if len(operating) != 1 or len(noise) != 1:
        raise AssertionError(f"the deck printed {len(operating)} OP and {len(noise)} NOISE lines")
    return operating[0][0], operating[0][1], noise[0][0], noise[0][1]


figures = {}


def pfet_run():
    figures["current"], figures["gm"], figures["noise_1hz"], figures["noise_1khz"] = run_pfet()
    print(f"  ngspice: {figures['current'] * 1e9:.4f} nA, gm {figures['gm'] * 1e9:.4f} nS, "
          f"{figures['noise_1hz'] * 1e6:.4f} uV/rtHz at 1 Hz, {figures['noise_1khz'] * 1e9:.2f} nV/rtHz at 1 kHz")


test.case("spice_pfet_run", pfet_run)

# Compare gm/ID with the operating point
def gm_against_op():
    model = pfet.gm(14.0, 14.0, figures["current"])
    print(f"  gm model {model * 1e9:.4f} nS, ngspice {figures['gm'] * 1e9:.4f} nS")
    near("gm", model, figures["gm"], 0.03)


test.case("spice_gm_against_op", gm_against_op)

# Compare the thermal part of equation (3) with .noise at 1 kHz
# For one device in weak inversion equation (3) reduces to t 2 q I / gm^2,
# with gm from the operating point and t the fitted thermal factor.
def thermal_against_noise():
    current, gm = figures["current"], figures["gm"]
    hand = math.sqrt(pfet.thermal_factor * 2 * devices.CHARGE * current / gm ** 2)
    print(f"  equation (3) {hand * 1e9:.2f} nV/rtHz, ngspice {figures['noise_1khz'] * 1e9:.2f} nV/rtHz")
    near("thermal density at 1 kHz", hand, figures["noise_1khz"], 0.10)


test.case("spice_equation_3_against_noise", thermal_against_noise)

# Compare the fitted flicker density with .noise at 1 Hz
def flicker_against_noise():
    model = math.sqrt(float(pfet.gate_noise(14.0, 14.0, figures["current"], 1.0)))
    print(f"  model {model * 1e6:.4f} uV/rtHz, ngspice {figures['noise_1hz'] * 1e6:.4f} uV/rtHz")
    near("density at 1 Hz", model, figures["noise_1hz"], 0.15)


test.case("spice_flicker_against_noise", flicker_against_noise)

# Run an n+ junction of a shape outside the sweep at 70 C
# 30 um2 with 120 um of sidewall at 0.3 V reverse.
JUNCTION = f"""{spice.header("tt", 70)}
vbias top 0 0.3
vmeter top d 0
xdiode d top top 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=30 pd=121 as=1e-6 ps=1
.control
op
let current = i(vmeter)
echo JUNCTION $&current
.endc
.end
"""


def junction_against_table():
    print("  running ngspice on the junction")
    rows = spice.values(spice.run(JUNCTION), "JUNCTION")
    if len(rows) != 1:
        raise AssertionError(f"the deck printed {len(rows)} JUNCTION lines")
    model = leakage_model.junction("nfet", "tt", 70, (30.0, 120.0), 0.3)
    print(f"  model {model * 1e12:.4f} pA, ngspice {rows[0][0] * 1e12:.4f} pA")
    near("junction current", model, rows[0][0], 0.03)


test.case("spice_junction_against_table", junction_against_table)

# Refuse a deck that ngspice cannot run
test.case("spice_broken_deck_refused", lambda: raises(
    lambda: spice.run(spice.header("tt", 27) + "\nxbad a b nokit_device\n.end\n"), spice.SpiceError, "ngspice failed"))

# Refuse an unknown process corner
test.case("spice_unknown_corner_refused", lambda: raises(
    lambda: spice.header("nokit", 27), spice.SpiceError, "not one of"))

sys.exit(test.finish())
