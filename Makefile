# matchstack build and sign-off

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGIC_RC)
CONFIGURATIONS := primitives preamp
LIBRARY := $(wildcard lib/matchstack/*.tcl)
PYTHON ?= python3

.PHONY: all cells views signoff check-rings sizing sizing-sweep sizing-annotate schematic noise-check modes crossings mc-corners test clean $(addprefix signoff-,$(CONFIGURATIONS))

all: signoff

# Generate every primitive layout and its reference netlist
cells: build/cells.txt

build/cells.txt: cells/build.tcl cells/primitives.tcl $(LIBRARY)
	rm -rf build/mag build/netlist build/lef
	$(MAGIC) cells/build.tcl
	test -s $@

# Copy the built abstracts into the committed views
views: build/cells.txt
	rm -rf views/lef
	mkdir -p views/lef
	cp build/lef/*.lef views/lef/

# Run the sign-off of each configuration
signoff: $(addprefix signoff-,$(CONFIGURATIONS))

signoff-primitives: build/cells.txt
	signoff run signoff/primitives.toml

signoff-preamp: blocks/preamp/preamp.spice
	signoff run signoff/preamp.toml

# Check the tap ring and end dummies of each mirror, pair and ring cell
check-rings: build/cells.txt
	$(MAGIC) cells/check_rings.tcl

# Size the first stage from the committed device tables
sizing:
	$(PYTHON) sizing/preamp.py

# Sweep the kit's junctions, switches, devices and passives into the tables
sizing-sweep:
	$(PYTHON) sizing/sweep.py

# Write the first stage's schematic from the primitives at the sized values
schematic: blocks/preamp/preamp.spice

blocks/preamp/preamp.spice: blocks/preamp/schematic.tcl blocks/preamp/params.tcl $(LIBRARY)
	rm -f $@
	$(MAGIC) blocks/preamp/schematic.tcl
	test -s $@

# Back-annotate the sizing model's Gm from the schematic's bandpass runs
sizing-annotate: blocks/preamp/preamp.spice
	$(PYTHON) sizing/annotate.py

# Compare the stage's .noise with the sizing model's noise sum, source by source
noise-check: blocks/preamp/preamp.spice
	$(PYTHON) sizing/noise_check.py

# Check Gm3's normal and fast modes and the settling from en on the schematic
modes: blocks/preamp/preamp.spice
	tclsh benches/preamp/modes.tcl

# Run the crossing and temperature corners on the schematic and choose the bias
crossings: blocks/preamp/preamp.spice
	tclsh benches/preamp/crossings.tcl

# Run 40 mismatch samples at every locked point and write the yield page
mc-corners: blocks/preamp/preamp.spice
	tclsh benches/preamp/mc_corners.tcl

# Run the project's own tests
test:
	tclsh tests/run.tcl

clean:
	rm -rf build
