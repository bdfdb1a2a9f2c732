# matchstack

matchstack is a Magic Tcl library of matched layout primitives for the SkyWater SKY130 process (the sky130A kit under `PDK_ROOT`). It draws unit transistor arrays, ratioed mirrors, common-centroid pairs, common-centroid MIM capacitor arrays, res_xhigh_po resistor strings, the 1:8 pnp array of a PTAT core, and the guard rings around them. Two blocks of an implantable activity sensor are to be built from these primitives alone: the first stage of a 0.5 to 7 Hz gm-C bandpass preamplifier and a low-current 32.768 kHz Pierce crystal oscillator.

Every layout is generated from Tcl source. Each procedure also writes the cell's reference netlist, and every cell is judged after parasitic extraction by the machine's sign-off command.

## Getting started

You need a machine with Magic, Netgen, KLayout, ngspice, the sky130A kit under `PDK_ROOT`, Tcl 8.6 and the `signoff` command. The project cannot build `signoff`; it is a tool that the machine must provide.

| Command | What it does |
|---|---|
| `make` | Builds every layout and netlist from source and runs `signoff run` on each configuration in `signoff/` |
| `make test` | Runs the project's own tests and ends with a line `N passed, N failed` |
| `make check-rings` | Checks that every built mirror, pair and ringed array has a closed guard ring and a dummy at both ends of each row |

`make cells` builds the layouts alone, into `build/mag/` and `build/netlist/`. `.ci/run` is the continuous-integration script. It installs what it uses, builds everything, runs the ring and dummy check and each sign-off with its time, runs `make test` and prints `signoff/pending`.

## Sign-off

A configuration is signed off only when the last line of `signoff run` reads `SIGNOFF PASS`. A last line of `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, the project's list of open items. No release is cut while that list holds a row.

| Configuration | Design |
|---|---|
| `signoff/primitives.toml` | The primitive library, with the sizes listed in `cells/primitives.tcl` |

The files `signoff/*.limits.toml` are the locked specification and are never edited here.

## Packages

The project uses no package beyond the machine's image and Debian's `tcl` and `make`, which `.ci/run` installs when they are missing. The sizing code of a later release will use NumPy, which the machine has, and SciPy, which PyPI serves. No package that the project names has had to be replaced.

## Documents

| Document | Contents |
|---|---|
| `doc/primitives.rst` | User guide to the primitive procedures |
| `doc/design_review.rst` | The project's table of design-review findings and the tests that cover them |
