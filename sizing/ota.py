"""ngspice noise check of Gm1 built from the primitive netlists."""

import math
import os
import subprocess
import tempfile

import numpy as np

from sizing import spice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MAGIC_RC = os.path.join(spice.PDK_ROOT, "sky130A", "libs.tech", "magic", "sky130A.magicrc")
BAND = (0.5, 7.0)
POINTS_PER_DECADE = 20


class CheckError(RuntimeError):
    pass


def cell_names(sizes):
    """Name the three primitive cells of Gm1."""
    pair = f"pair_pfet_{sizes['pair_units']}_w{tag(sizes['pair_w'])}_l{tag(sizes['pair_l'])}"
    nfet = f"array_nfet_1x{sizes['nfet_series']}_w{tag(sizes['mirror_w'])}_l{tag(sizes['mirror_l'])}"
    pfet = f"array_pfet_1x{sizes['pfet_series']}_w{tag(sizes['mirror_w'])}_l{tag(sizes['mirror_l'])}"
    return pair, nfet, pfet


def tag(value):
    """Write a length as the library's cell names do."""
    text = f"{value:g}"
    return text.replace(".", "p")


def build_netlists(sizes, folder):
    """Draw the three cells in Magic and return the paths of their netlists."""
    library = os.path.join(ROOT, "lib")
    script = "\n".join([
        f"lappend auto_path {{{library}}}",
        "package require matchstack",
        f"matchstack::pair -device pfet_01v8 -units {sizes['pair_units']} -w {sizes['pair_w']} -l {sizes['pair_l']} -netlist {{{folder}}}",
        f"matchstack::array -device nfet_01v8 -parallel 1 -series {sizes['nfet_series']} -w {sizes['mirror_w']} -l {sizes['mirror_l']} -netlist {{{folder}}}",
        f"matchstack::array -device pfet_01v8 -parallel 1 -series {sizes['pfet_series']} -w {sizes['mirror_w']} -l {sizes['mirror_l']} -netlist {{{folder}}}",
        "quit -noprompt", ""])
    path = os.path.join(folder, "cells.tcl")
    with open(path, "w") as channel:
        channel.write(script)
    try:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGIC_RC, path], cwd=folder,
                                capture_output=True, text=True, timeout=300)
    except FileNotFoundError:
        raise CheckError("magic is not on PATH")
    except subprocess.TimeoutExpired:
        raise CheckError("magic did not finish drawing Gm1's cells within 300 s")
    paths = [os.path.join(folder, name + ".spice") for name in cell_names(sizes)]
    missing = [path for path in paths if not os.path.isfile(path)]
    if result.returncode != 0 or missing:
        raise CheckError(f"magic left out {', '.join(missing) or 'nothing'} (exit status {result.returncode}):\n"
                         + "\n".join((result.stdout + result.stderr).splitlines()[-5:]))
    return paths


def bench(sizes, netlists, process, temperature, supply, tail, level):
    """Write the Gm1 bench: output held at vref through an ammeter, + input driven."""
    pair, nfet, pfet = cell_names(sizes)
    lines = [spice.header(process, temperature, gmin="1e-15")]
    lines += [f".include {path}" for path in netlists]
    lines += [f"vdd vdd 0 {supply}",
              f"vplus plus 0 {level} ac 1",
              f"vminus minus 0 {level}",
              f"itail vdd tail {tail}",
              # Side 1 is the inverting input: its drain reaches out through the pfet mirror.
              # The pair's well sits on its tail, as in the stage.
              f"xpair da db minus plus tail tail {pair}",
              f"xdiode_a da da 0 0 {nfet}",
              f"xcopy_a oa da 0 0 {nfet}",
              f"xdiode_b db db 0 0 {nfet}",
              f"xcopy_b out db 0 0 {nfet}",
              f"xload_diode oa oa vdd vdd {pfet}",
              f"xload_copy out oa vdd vdd {pfet}",
              f"vmeter out held 0",
              f"vheld held 0 {level}",
              "hsense sense 0 vmeter 1e9",
              ".control",
              "op",
              "ac lin 1 1 1",
              "let transconductance = abs(real(i(vmeter)))",
              "echo GM $&transconductance",
              *spice.noise_lines("v(sense)", "vplus", POINTS_PER_DECADE, 0.1, 100, "NOISE"),
              ".endc", ".end", ""]
    return "\n".join(lines)


def band_rms(frequency, density, band=BAND):
    """Integrate a density over the band on a log grid, in V rms."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency[0] > band[0] or frequency[-1] < band[1]:
        raise CheckError(f"the spectrum covers {frequency[0]:g} to {frequency[-1]:g} Hz, not the band")
    grid = np.logspace(math.log10(band[0]), math.log10(band[1]), 400)
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density ** 2)))
    return math.sqrt(np.trapezoid(power, grid))


def run(sizes, cases, folder):
    """Run every case and return ngspice's Gm1 and band noise for each."""
    os.makedirs(folder, exist_ok=True)
    netlists = build_netlists(sizes, folder)
    results = []
    for case in cases:
        print(f"sizing: Gm1 noise check at {case['process']}, {case['temp']} C", flush=True)
        lines = spice.run(bench(sizes, netlists, case["process"], case["temp"], case["vdd"], case["tail"], case["level"]))
        gm = spice.values(lines, "GM")
        noise = spice.values(lines, "NOISE")
        if len(gm) != 1 or len(noise) < 10:
            raise CheckError(f"the Gm1 bench at {case['process']}, {case['temp']} C printed {len(gm)} GM and {len(noise)} NOISE lines")
        frequency = [row[0] for row in noise]
        density = [row[1] for row in noise]
        results.append(dict(case, gm_spice=gm[0][0], noise_spice=band_rms(frequency, density),
                            spectrum=(frequency, density)))
    return results
