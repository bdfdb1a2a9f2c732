# matchstack

matchstack is a Magic Tcl library of matched layout primitives for the SkyWater SKY130 process (the sky130A kit under `PDK_ROOT`). It draws unit transistor arrays, ratioed mirrors, common-centroid pairs, common-centroid MIM capacitor arrays, res_xhigh_po resistor strings, the 1:8 pnp array of a PTAT core, and the guard rings around them. Two blocks of an implantable activity sensor are to be built from these primitives alone: the first stage of a 0.5 to 7 Hz gm-C bandpass preamplifier and a low-current 32.768 kHz Pierce crystal oscillator.

Every layout is generated from Tcl source. Each procedure also writes the cell's reference netlist, and every cell is judged after parasitic extraction by the machine's sign-off command.

## Getting started

You need a machine with Magic, Netgen, KLayout, ngspice, the sky130A kit under `PDK_ROOT`, Tcl 8.6 and the `signoff` command. The project cannot build `signoff`; it is a tool that the machine must provide.

| Command | What it does |
|---|---|
| `make` | Builds every layout and netlist from source and runs `signoff run` on each configuration in `signoff/` |
| `make test` | Runs the project's own tests and ends with a line `N passed, N failed`. A case listed in `tests/misses.txt` with its reason is reported as a miss and does not fail the run |
| `make check-rings` | Checks that every built mirror, pair and ringed array has a closed guard ring and a dummy at both ends of each row |
| `make sizing` | Sizes the first stage from the committed device tables, checks Gm1 against ngspice, and writes `blocks/preamp/params.tcl` and `doc/sizing.rst` |
| `make sizing-sweep` | Re-runs the ngspice sweeps of the kit's junctions, switches, single devices and passives into the tables under `sizing/` |
| `make schematic` | Writes the first stage's schematic, `blocks/preamp/preamp.spice`, from the primitives at the sizes of `blocks/preamp/params.tcl` |
| `make sizing-annotate` | Runs the bandpass bench on the schematic at every locked point and writes the sizing model's Gm factors into `sizing/schematic.tsv` |
| `make noise-check` | Compares the stage's `.noise` with the sizing model's noise sum, source by source, and its supply current by branch with the sizing's budget, and writes `doc/noise.rst` |
| `make modes` | Runs the DC test of Gm3's two modes and the transient runs from `en` through `hold` and `fast` on the schematic, and writes `doc/modes.rst` |
| `make crossings` | Runs the crossing and temperature corners and the stage with no sensor on the schematic, reports the least f_lp margin, records the bias decision and writes `doc/crossings.rst` |
| `make mc-corners` | Runs 40 fixed-seed mismatch samples of the bandpass bench at every locked corner, temperature and supply through `signoff sim`, and writes `doc/mc_corners.rst`. `MC_CORES` sets the number of parallel runs, 4 by default |

`make cells` builds the layouts alone, into `build/mag/` and `build/netlist/`. `.ci/run` is the continuous-integration script. It installs what it uses, builds everything, runs the ring and dummy check and each sign-off with its time, re-runs `make sizing` and fails if its output differs from the committed files, runs `make test` and prints `signoff/pending`.

The sizing code reads three generated tables, `sizing/leakage.tsv`, `sizing/devices.tsv` and `sizing/passives.tsv`. Each is committed with its generator, `sizing/sweep.py`, so that `make sizing` and the tests do not repeat the sweeps. Run `make sizing-sweep` after a change of the kit's models, then `make sizing`, and commit the tables, `blocks/preamp/params.tcl` and `doc/sizing.rst` together.

The sizing model scales each Gm by a factor that `make sizing-annotate` measures on the schematic, because the kit's long nfet chains do not divide as their unit counts say. After a change of the sizing code or the schematic writer, repeat `make sizing`, `make schematic` and `make sizing-annotate` until the parameters stop moving, then run `make sizing` and `make schematic` once more and commit the table, the parameters, the report and the schematic together. CI re-runs `make schematic` and fails if the schematic differs from the committed one. `make noise-check`, `make modes`, `make crossings` and `make mc-corners` run outside CI. Run them after each new schematic and commit the pages they write.

## Sign-off

A configuration is signed off only when the last line of `signoff run` reads `SIGNOFF PASS`. A last line of `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, the project's list of open items. No release is cut while that list holds a row.

| Configuration | Design |
|---|---|
| `signoff/primitives.toml` | The primitive library, with the sizes listed in `cells/primitives.tcl` |
| `signoff/preamp.toml` | The first stage, judged on its schematic until its layout exists |

The bandpass bench of the first stage checks each run's operating point before its figures count. Its post script, `benches/preamp/rows_met.tcl`, compares the supply current of the normal and the fast-mode point with the sizing's figure for the corner and temperature, holds `out` minus `vref` within four times the sizing's offset sigma about its nominal value, holds the inputs of each amplifier of the bias core within 50 mV of each other, and holds every node within 0.1 V of the rails. A run that fails any of these exits with an error that names the check, and signoff voids it, so a false point counts as a failed sample. The bands are set once in the script, and the sizing's figures come from `blocks/preamp/params.tcl`.

The files `signoff/*.limits.toml` are the locked specification and are never edited here.

## Packages

The project uses the machine's image, Debian's `tcl` and `make`, and the Python packages in `sizing/requirements.txt`, NumPy and SciPy 1.17.1. `.ci/run` installs the Debian packages when they are missing and the Python packages from PyPI when `python3` cannot import them. The sizing code needs Python 3.11 or later for its TOML reader. No package that the project names has had to be replaced.

## Documents

| Document | Contents |
|---|---|
| `doc/primitives.rst` | User guide to the primitive procedures |
| `doc/sizing.rst` | The sizes of the first stage with the equation and margin of each, and its leakage, noise, corner and current budgets, generated by `make sizing` |
| `doc/noise.rst` | The stage's noise and its supply current by branch on the schematic against the sizing model, generated by `make noise-check` and included in `doc/sizing.rst` |
| `doc/margins.rst` | The least margin of each binding row before and after the reference filter, the cascodes and the current cuts, and the attempts on the stretch rows, written by hand from named runs and included in `doc/sizing.rst` |
| `doc/crossings.rst` | The crossing and temperature runs, the loop stability with no sensor and the choice of bias, generated by `make crossings` and included in `doc/sizing.rst` |
| `doc/modes.rst` | Gm3's two modes and the settling from `en` on the schematic, generated by `make modes` |
| `doc/mc_corners.rst` | The mismatch samples inside each window, the mode shift and the spread of every figure at each locked point, generated by `make mc-corners` |
| `doc/design_review.rst` | The project's table of design-review findings and the tests that cover them |
