"""Stage noise against the sizing model."""

import argparse
import concurrent.futures
import fnmatch
import math
import os
import re
import shutil
import sys
import time

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from sizing import preamp, spice, stage

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "benches", "preamp", "bandpass.sp")
SCHEMATIC = os.path.join(ROOT, "blocks", "preamp", "preamp.spice")
SIZING_REPORT = os.path.join(ROOT, "doc", "sizing.rst")
REPORT = os.path.join(ROOT, "doc", "noise.rst")
RUN = os.path.join(ROOT, "build", "noise_check")
COMMAND = "make noise-check"

# Points, both with the flat resistor that ngspice sees
POINTS = (("tt", 27, 1.5), ("ff_ll", 70, 1.8))
GMIN = "1e-15"
SUM_TOLERANCE = 0.01
WORKERS = 2
CONTRIBUTORS = 12
TIMEOUT = 900

# Groups by stage instance, first match wins
# Gm1's tail and what feeds it count as bias, because the model's Gm1 is
# the pair, its mirrors and its load alone.
GROUPS = (
    ("vref", ("xvref_diode", "xvref_feed", "xvref_sink", "xvref_cascode")),
    ("filter", ("xvref_filter", "xvref_bypass", "xvref_capacitor")),
    ("bias", ("xcore_*", "xptat_*", "xpnp", "xctat_*", "xsum_*", "xgm1_tail", "xgm1_tail_*", "xgm1_sink",
              "xgm1_cascode", "xcascode_*", "xstart_*", "xoff_*", "xinverter_*", "xfast_inverter_*",
              "xhold_inverter_*")),
    ("gm1", ("xgm1_*",)),
    ("gm2", ("xgm2_*",)),
    ("gm3", ("xgm3_*",)),
)
OTHER = "other"
ORDER = ("gm1", "gm2", "gm3", "vref", "bias", "filter", OTHER)
LABELS = {"gm1": "Gm1", "gm2": "Gm2", "gm3": "Gm3", "vref": "vref", "bias": "bias", "filter": "filter", OTHER: "other"}

# Instances that the model's density of each source counts
MODELLED = {
    "gm1": ("xgm1_pair", "xgm1_mirror_*", "xgm1_load"),
    "gm2": ("xgm2_pair_*", "xgm2_string", "xgm2_divider_*", "xgm2_load"),
    "gm3": ("xgm3_pair_*", "xgm3_string", "xgm3_chain_*", "xgm3_load"),
    "vref": ("xvref_diode", "xvref_feed", "xvref_sink"),
    "bias": ("xpnp", "xptat_pair", "xptat_load", "xctat_pair", "xctat_load", "xcore_*", "xctat_source", "xsum_*"),
    "filter": ("xvref_filter",),
}

# Supply branches by stage instance, first match wins, as the sizing report's Current table groups them
BRANCHES = (
    ("gm1", ("xgm1_tail_diode", "xgm1_tail", "xgm1_load")),
    ("gm2", ("xgm2_*",)),
    ("gm3", ("xgm3_*",)),
    ("vref", ("xvref_*",)),
    ("bias", ("*",)),
)
BRANCH_ORDER = ("bias", "vref", "gm1", "gm2", "gm3")
BRANCH_LABELS = {"bias": "Bias", "vref": "vref", "gm1": "Gm1", "gm2": "Gm2", "gm3": "Gm3"}
CURRENT_COLUMNS = {"bias": "Bias (nA)", "vref": "vref (nA)", "gm1": "Gm1 (nA)", "gm2": "Gm2 (nA)", "gm3": "Gm3 (nA)",
                   "total": "Total (nA)"}
CURRENT_TOLERANCE = 0.01
TOP_CELL = "preamp"
TRANSISTOR = r"sky130_fd_pr__[np]fet_"

# Columns of the sizing report's Noise table
MODEL_COLUMNS = {"gm1": "Gm1 (uV)", "gm2": "Gm2 (uV)", "gm3": "Gm3 (uV)", "vref": "vref (uV)", "bias": "Bias (uV)",
                 "filter": "Filter (uV)", "total": "Total (uV)"}


class NoiseCheckError(RuntimeError):
    pass


def group_of(instance):
    """Name the group of a stage instance, or OTHER when no rule takes it."""
    for group, patterns in GROUPS:
        if any(fnmatch.fnmatchcase(instance, pattern) for pattern in patterns):
            return group
    return OTHER


def modelled(instance):
    """Tell whether the model's noise sum counts an instance."""
    patterns = MODELLED.get(group_of(instance), ())
    return any(fnmatch.fnmatchcase(instance, pattern) for pattern in patterns)


def instance_of(device, top):
    """Give the stage instance that holds a device, or the whole name outside the stage."""
    parts = device.split(".")
    if top in parts[:-1]:
        return parts[parts.index(top) + 1]
    return device


def model_lines(library, section):
    """List a library section's cards with whole paths, sections it calls written out."""
    if not os.path.isfile(library):
        raise NoiseCheckError(f"the kit's model library is missing at {library}")
    with open(library) as channel:
        text = channel.read()
    match = re.search(rf"^\.lib\s+{re.escape(section)}[ \t]*$(.*?)^\.endl", text, re.M | re.S | re.I)
    if not match:
        raise NoiseCheckError(f"{library}: no section {section}")
    folder = os.path.dirname(library)
    lines = []
    for line in match.group(1).splitlines():
        words = [word.strip("\"'") for word in line.split()]
        if not words or not words[0].startswith("."):
            continue
        keyword = words[0].lower()
        if keyword == ".include":
            lines.append(f".include {os.path.join(folder, words[1])}")
        elif keyword == ".lib":
            lines += model_lines(os.path.join(folder, words[1]), words[2])
        else:
            lines.append(line.strip())
    return lines


def models(process, res="typ", cap="typ"):
    """Give the kit's cards at a process corner with the passive corner swapped in.

    The kit pairs its res and cap corners only with typical transistors, so
    the passive corner replaces the nominal parameter and rescap files in the
    process section, as signoff does.
    """
    lines = model_lines(spice.LIBRARY, process)
    if (res == "typ") != (cap == "typ"):
        raise NoiseCheckError(f"corner {process} mixes a typical and a {res if res != 'typ' else cap} passive corner")
    if res != "typ":
        text = "\n".join(lines)
        if "res_nom" not in text or "cap_nom" not in text:
            raise NoiseCheckError(f"section {process} of the kit's library names no passive corner to replace")
        text = text.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
        text = text.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
        lines = text.split("\n")
    for line in lines:
        if line.lower().startswith(".include") and not os.path.isfile(line.split(None, 1)[1]):
            raise NoiseCheckError(f"the kit has no {line.split(None, 1)[1]}")
    return lines


def bench_circuit(path=BENCH):
    """Take the bench's circuit, its stage instance and its noise command."""
    if not os.path.isfile(path):
        raise NoiseCheckError(f"{path}: the bandpass bench is missing")
    with open(path) as channel:
        lines = channel.read().splitlines()
    circuit, top = [], None
    for line in lines[1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".control":
            break
        # Drop the models, the stage, the options and vdd, which each point sets
        if keyword in (".lib", ".include", ".option", ".options", ".temp", ".end"):
            continue
        if keyword == ".param" and re.match(r"\.param\s+vdd\s*=", line, re.I):
            continue
        if keyword.startswith("x") and words[-1].lower() == "preamp":
            top = keyword
        circuit.append(line)
    else:
        raise NoiseCheckError(f"{path}: no .control section")
    if top is None:
        raise NoiseCheckError(f"{path}: no instance of the preamp subcircuit")
    command = re.search(r"^\s*noise\s+(\S+)\s+(\S+)\s+dec\s+(\d+)\s", "\n".join(lines), re.M | re.I)
    if not command:
        raise NoiseCheckError(f"{path}: no decade noise command")
    return {"circuit": circuit, "top": top, "output": command.group(1), "source": command.group(2),
            "points": int(command.group(3))}


def sweep_stop(start, stop, points):
    """Give a decade sweep's stop that takes one point at or past the band's top."""
    # A decade sweep ends at its last point at or below the stop, so the stop
    # is set a hair above the first grid point at or past the band's top.
    steps = math.ceil(points * math.log10(stop / start) - 1e-9)
    return start * 10 ** (steps / points) * (1 + 1e-6)


def point_file(point):
    return f"{point['corner']}_{point['temp']}c_{point['vdd']:g}v".replace(".", "p")


def deck(point, bench, outputs, schematic, devices=(), band=stage.BAND):
    """Write the noise deck of one point, with the drain current of each device on the supply."""
    stop = sweep_stop(band[0], band[1], bench["points"])
    sweep = f"dec {bench['points']} {band[0]:g} {stop:.7g} 1"
    vref = f"v({bench['top']}.vref)"
    lines = [f"* Noise check of the first stage at {preamp.point_name({'point': point, 'real': False})}",
             "", "* Models, stage and point"]
    lines += models(point["process"], point["res"], point["cap"])
    lines += [f".include {schematic}", f".option gmin={GMIN}", f".temp {point['temp']}", f".param vdd={point['vdd']:g}",
              "", "* Circuit of the bandpass bench"]
    lines += bench["circuit"]
    lines += ["", ".control", "set num_threads=1", "set filetype=ascii", "op",
              "let supply_current = -i(vdd)", "echo SUPPLY $&supply_current"]
    for index, (instance, device) in enumerate(devices):
        lines += [f"let branch{index} = @m.{bench['top']}.{instance}.{device}[id]", f"echo BRANCH $&branch{index}"]
    lines += [f"noise {bench['output']} {bench['source']} {sweep}",
              "echo NOISE_TOTAL $&inoise_total",
              "setplot previous",
              f"write {outputs['spectrum']} all",
              f"noise {vref} {bench['source']} {sweep}",
              "setplot previous",
              f"write {outputs['vref']} all",
              ".endc", ".end", ""]
    return "\n".join(lines)


def read_raw(path):
    """Read an ASCII raw file of real vectors into names and one row per vector."""
    if not os.path.isfile(path):
        raise NoiseCheckError(f"{path}: no ngspice output")
    with open(path) as channel:
        text = channel.read()
    head, marker, values = text.partition("\nValues:\n")
    if not marker:
        raise NoiseCheckError(f"{path}: no Values section")
    header, _, listing = head.partition("\nVariables:\n")
    fields = {}
    for line in header.splitlines():
        key, colon, value = line.partition(":")
        if colon:
            fields[key.strip()] = value.strip()
    if fields.get("Flags") != "real":
        raise NoiseCheckError(f"{path}: flags '{fields.get('Flags')}', expected real vectors")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise NoiseCheckError(f"{path}: no readable variable and point counts")
    names = []
    for index, line in enumerate(listing.splitlines()):
        words = line.split()
        if len(words) < 2 or words[0] != str(index):
            raise NoiseCheckError(f"{path}: variable line {index} reads '{line.strip()}'")
        names.append(words[1])
    if len(names) != count or count < 2:
        raise NoiseCheckError(f"{path}: {len(names)} variables listed, {count} declared")
    if len(set(names)) != count:
        raise NoiseCheckError(f"{path}: a variable is listed twice")
    tokens = values.split()
    if len(tokens) != points * (count + 1):
        raise NoiseCheckError(f"{path}: {len(tokens)} values, expected {points * (count + 1)} for {points} points")
    table = np.array(tokens, dtype=object).reshape(points, count + 1)
    if list(table[:, 0]) != [str(index) for index in range(points)]:
        raise NoiseCheckError(f"{path}: the points are not numbered 0 to {points - 1}")
    try:
        data = table[:, 1:].astype(float).T
    except ValueError as problem:
        raise NoiseCheckError(f"{path}: a value is not a number ({problem})")
    if not np.all(np.isfinite(data)):
        raise NoiseCheckError(f"{path}: a value is not finite")
    return names, data


def device_spectra(names, data, path):
    """Split a noise plot into frequency, the stage's spectra and each device's total."""
    index = {name: number for number, name in enumerate(names)}
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if name not in index:
            raise NoiseCheckError(f"{path}: no {name} vector")
    frequency = data[index["frequency"]]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise NoiseCheckError(f"{path}: the frequencies are not positive and rising")

    # Keep each device's total and drop the parts of it, which extend its name
    # by one generator (.id, .1overf, _thermal and so on)
    present = set(names)
    devices = {}
    for name in names:
        if not re.match(r"onoise[._]", name) or name == "onoise_spectrum":
            continue
        if any(name.rfind(mark) > 0 and name[:name.rfind(mark)] in present for mark in "._"):
            continue
        spectrum = data[index[name]]
        if np.any(spectrum < 0):
            raise NoiseCheckError(f"{path}: {name} is negative")
        devices[name[len("onoise") + 1:]] = spectrum
    if not devices:
        raise NoiseCheckError(f"{path}: no device's noise; the noise command needs one point per summary")
    return frequency, data[index["inoise_spectrum"]], data[index["onoise_spectrum"]], devices


def power_at(frequency, density, point):
    """Interpolate a density as a power law between its neighbouring points."""
    upper = int(np.clip(np.searchsorted(frequency, point), 1, len(frequency) - 1))
    f1, f2 = frequency[upper - 1], frequency[upper]
    p1, p2 = density[upper - 1], density[upper]
    if p1 > 0 and p2 > 0:
        return p1 * (point / f1) ** (math.log(p2 / p1) / math.log(f2 / f1))
    return p1 + (p2 - p1) * (point - f1) / (f2 - f1)


def band_power(frequency, density, band):
    """Integrate a power density over a band, as a power law between points as ngspice does."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    low, high = band
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise NoiseCheckError("a spectrum needs at least two points and one density a point")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise NoiseCheckError("the frequencies are not positive and rising")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise NoiseCheckError("a density is negative or not finite")
    if not 0 < low < high:
        raise NoiseCheckError(f"band {low:g} to {high:g} Hz is not a positive interval")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise NoiseCheckError(f"the spectrum covers {frequency[0]:g} to {frequency[-1]:g} Hz, "
                              f"not the band {low:g} to {high:g} Hz")

    # Cut the grid at the band's edges
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    power = np.concatenate(([power_at(frequency, density, low)], density[inside],
                            [power_at(frequency, density, high)]))

    # Integrate each segment as a power law, 1/f as a logarithm and a segment that touches zero as a line
    f1, f2, p1, p2 = grid[:-1], grid[1:], power[:-1], power[1:]
    positive = (p1 > 0) & (p2 > 0)
    ratio = f2 / f1
    exponent = np.zeros_like(p1)
    exponent[positive] = np.log(p2[positive] / p1[positive]) / np.log(ratio[positive])
    rise = exponent + 1
    inverse = np.abs(rise) < 1e-9
    law = np.where(inverse, p1 * f1 * np.log(ratio), p1 * f1 * (ratio ** rise - 1) / np.where(inverse, 1.0, rise))
    line = (p1 + p2) / 2 * (f2 - f1)
    return float(np.sum(np.where(positive, law, line)))


def check_sum(power, total, tolerance=SUM_TOLERANCE):
    """Fail unless the groups' power adds up to ngspice's inoise_total within the tolerance."""
    if not (math.isfinite(power) and power > 0 and math.isfinite(total) and total > 0):
        raise NoiseCheckError(f"no noise to compare: the groups add up to {power:g} V2 and inoise_total is {total:g} V")
    ratio = math.sqrt(power) / total
    if abs(ratio - 1) > tolerance:
        raise NoiseCheckError(f"the groups add up to {math.sqrt(power) * 1e6:.4g} uV against ngspice's inoise_total "
                              f"of {total * 1e6:.4g} uV, {(ratio - 1) * 100:+.2f} %, outside {tolerance * 100:g} %")
    return ratio


def analyse(spectrum_path, vref_path, total, top, band=stage.BAND):
    """Refer each device to the source, integrate it and sum it by instance and group."""
    names, data = read_raw(spectrum_path)
    frequency, inoise, onoise, devices = device_spectra(names, data, spectrum_path)
    if np.any(onoise <= 0) or np.any(inoise <= 0):
        raise NoiseCheckError(f"{spectrum_path}: the stage's spectra vanish, so no gain to refer by")

    # Refer each device by the gain |onoise_spectrum / inoise_spectrum| at each frequency
    referral = (inoise / onoise) ** 2
    sweep = (frequency[0], frequency[-1])
    instances, swept = {}, 0.0
    for device, spectrum in devices.items():
        density = spectrum ** 2 * referral
        instance = instance_of(device, top)
        instances[instance] = instances.get(instance, 0.0) + band_power(frequency, density, band)
        swept += band_power(frequency, density, sweep)

    # Check the parts against ngspice's total over the same sweep
    ratio = check_sum(swept, total)

    # Integrate each device's noise on vref itself, not referred
    names, data = read_raw(vref_path)
    frequency, _, _, devices = device_spectra(names, data, vref_path)
    on_vref = {}
    for device, spectrum in devices.items():
        instance = instance_of(device, top)
        on_vref[instance] = on_vref.get(instance, 0.0) + band_power(frequency, spectrum ** 2, band)

    # Sum the instances by group
    groups = {group: 0.0 for group in ORDER}
    members = {group: [] for group in ORDER}
    for instance, power in instances.items():
        group = group_of(instance)
        groups[group] += power
        members[group].append(instance)
    return {"instances": instances, "groups": groups, "members": {group: sorted(names) for group, names in members.items()},
            "on_vref": on_vref, "total": total, "sum_ratio": ratio, "sweep": sweep}


def section_figures(path, section, columns, point_names, scale):
    """Read figures by column at each named point from the first table of a section of the sizing report."""
    if not os.path.isfile(path):
        raise NoiseCheckError(f"{path}: the sizing report is missing; run make sizing")
    with open(path) as channel:
        lines = channel.read().splitlines()
    starts = [number for number in range(len(lines) - 1)
              if lines[number].strip() == section and re.fullmatch(r"-{5,}", lines[number + 1].strip())]
    if not starts:
        raise NoiseCheckError(f"{path}: no {section} section")

    # Collect the section's first list table, row by row
    rows, inside = [], False
    for line in lines[starts[0] + 2:]:
        if line.startswith(".. list-table::"):
            if inside:
                break
            inside = True
            continue
        if not inside:
            if re.fullmatch(r"[-=]{5,}", line.strip()):
                break
            continue
        if line.startswith("   * - "):
            rows.append([line[len("   * - "):].strip()])
        elif line.startswith("     - ") and rows:
            rows[-1].append(line[len("     - "):].strip())
        elif line.strip() and not line.startswith(" "):
            break
    if len(rows) < 2:
        raise NoiseCheckError(f"{path}: the {section} section has no table")
    header = rows[0]
    missing = [column for column in ["Point", *columns.values()] if column not in header]
    if missing:
        raise NoiseCheckError(f"{path}: the {section} table has no column {', '.join(missing)}")
    table = {row[0]: row for row in rows[1:] if len(row) == len(header)}
    figures = {}
    for name in point_names:
        if name not in table:
            raise NoiseCheckError(f"{path}: the {section} table has no row for {name}")
        figures[name] = {}
        for source, column in columns.items():
            cell = table[name][header.index(column)]
            try:
                value = float(cell)
            except ValueError:
                raise NoiseCheckError(f"{path}: {column} at {name} reads '{cell}'")
            if not (math.isfinite(value) and value > 0):
                raise NoiseCheckError(f"{path}: {column} at {name} is {cell}")
            figures[name][source] = value * scale
    return figures


def model_noise(path, point_names):
    """Read the model's band noise by source at each named point from the sizing report's Noise table."""
    return section_figures(path, "Noise", MODEL_COLUMNS, point_names, 1e-6)


def model_current(path, point_names):
    """Read the model's supply current by branch at each named point from the sizing report's Current table."""
    return section_figures(path, "Current", CURRENT_COLUMNS, point_names, 1e-9)


def supply_devices(text, top=TOP_CELL, supply="vdd"):
    """List the stage's devices whose source is the supply, as (instance, device name) pairs.

    Each instance of the stage is a cell whose kit transistors are lines of
    the form X d g s b model. A transistor counts when its source is the
    cell's port that the instance ties to the supply.
    """
    cells, current = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NoiseCheckError(f"line {number}: a .subckt line without a name")
            current = cells.setdefault(words[1], {"ports": words[2:], "lines": []})
        elif keyword == ".ends":
            current = None
        elif current is not None:
            current["lines"].append((number, words))
    if top not in cells:
        raise NoiseCheckError(f"the netlist has no subcircuit {top}")
    found = []
    for number, words in cells[top]["lines"]:
        if not words[0].lower().startswith("x"):
            raise NoiseCheckError(f"line {number}: the stage holds '{words[0]}', not a cell instance")
        cell = words[-1]
        if cell not in cells:
            raise NoiseCheckError(f"line {number}: {words[0]} names {cell}, which the netlist does not define")
        ports = cells[cell]["ports"]
        if len(words) - 2 != len(ports):
            raise NoiseCheckError(f"line {number}: {words[0]} ties {len(words) - 2} nets to {cell}'s {len(ports)} ports")
        nets = dict(zip(ports, words[1:-1]))
        for inner, device in cells[cell]["lines"]:
            model = next((word for word in device[1:] if re.match(TRANSISTOR, word)), None)
            if model is None:
                continue
            if len(device) < 6 or device[5] != model:
                raise NoiseCheckError(f"line {inner}: {device[0]} of {cell} is not of the form X d g s b model")
            if nets.get(device[3]) == supply:
                found.append((words[0].lower(), f"{device[0].lower()}.m{model}"))
    if not found:
        raise NoiseCheckError(f"no device of {top} has its source on {supply}")
    return found


def branch_of(instance):
    """Name the supply branch of a stage instance."""
    for branch, patterns in BRANCHES:
        if any(fnmatch.fnmatchcase(instance, pattern) for pattern in patterns):
            return branch
    raise NoiseCheckError(f"no supply branch takes {instance}")


def branch_currents(lines, devices, supply_current):
    """Sum the tagged drain currents by branch and hold them to the supply's current within the tolerance."""
    try:
        rows = spice.values(lines, "BRANCH")
    except spice.SpiceError as problem:
        raise NoiseCheckError(str(problem))
    if len(rows) != len(devices):
        raise NoiseCheckError(f"ngspice printed {len(rows)} BRANCH lines for {len(devices)} supply devices")
    branches = {branch: 0.0 for branch in BRANCH_ORDER}
    for (instance, _), row in zip(devices, rows):
        if len(row) != 1 or not math.isfinite(row[0]):
            raise NoiseCheckError(f"the current of a device of {instance} reads {row}")
        branches[branch_of(instance)] += abs(row[0])
    total = sum(branches.values())
    if not supply_current > 0:
        raise NoiseCheckError(f"the supply current reads {supply_current:g} A")
    if abs(total / supply_current - 1) > CURRENT_TOLERANCE:
        raise NoiseCheckError(f"the branches add up to {total * 1e9:.4g} nA against the supply's {supply_current * 1e9:.4g} nA")
    branches["total"] = supply_current
    return branches


def inoise_total(lines):
    """Take ngspice's inoise_total from the tagged line of its output."""
    try:
        totals = spice.values(lines, "NOISE_TOTAL")
    except spice.SpiceError as problem:
        raise NoiseCheckError(str(problem))
    if len(totals) != 1 or len(totals[0]) != 1:
        raise NoiseCheckError(f"ngspice printed {len(totals)} NOISE_TOTAL lines, expected one")
    return totals[0][0]


def chosen_points(corners):
    """Find the checked points among the locked corners."""
    by_name = {corner["name"]: corner for corner in corners}
    points = []
    for name, temperature, supply in POINTS:
        if name not in by_name:
            raise NoiseCheckError(f"the locked limits have no corner {name}")
        corner = by_name[name]
        points.append({"corner": name, "process": corner["process"], "res": corner.get("res", "typ"),
                       "cap": corner.get("cap", "typ"), "temp": temperature, "vdd": supply})
    return points


def run_point(point, bench, folder, schematic):
    """Write and run one point's deck, then analyse what ngspice wrote and sum its supply branches."""
    name = preamp.point_name({"point": point, "real": False})
    stem = os.path.join(folder, point_file(point))
    outputs = {"spectrum": stem + ".raw", "vref": stem + "_vref.raw"}
    for path in outputs.values():
        if os.path.exists(path):
            os.remove(path)
    with open(schematic) as channel:
        devices = supply_devices(channel.read())
    text = deck(point, bench, outputs, schematic, devices)
    with open(stem + ".sp", "w") as channel:
        channel.write(text)
    print(f"noise check: running ngspice at {name}", flush=True)
    started = time.monotonic()
    try:
        lines = spice.run(text, timeout=TIMEOUT)
    except spice.SpiceError as problem:
        raise NoiseCheckError(f"at {name}: {problem}")
    with open(stem + ".log", "w") as channel:
        channel.write("\n".join(lines) + "\n")
    print(f"noise check: ngspice at {name} took {time.monotonic() - started:.0f} s", flush=True)
    try:
        total = inoise_total(lines)
    except NoiseCheckError as problem:
        raise NoiseCheckError(f"at {name}: {problem}")
    result = analyse(outputs["spectrum"], outputs["vref"], total, bench["top"])
    try:
        supply = spice.values(lines, "SUPPLY")
        if len(supply) != 1 or len(supply[0]) != 1:
            raise NoiseCheckError(f"ngspice printed {len(supply)} SUPPLY lines, expected one")
        currents = branch_currents(lines, devices, supply[0][0])
    except (NoiseCheckError, spice.SpiceError) as problem:
        raise NoiseCheckError(f"at {name}: {problem}")
    return dict(result, point=point, name=name, currents=currents)


def fmt(value, digits=3):
    return f"{value:.{digits}g}"


def rms(power):
    return math.sqrt(power) * 1e6


def comparison_rows(case):
    """Give the comparison table of one point, in uV."""
    model = case["model"]
    total = sum(case["groups"].values())
    rows = []
    for group in ORDER:
        power = case["groups"][group]
        if group == OTHER and not case["members"][OTHER]:
            continue
        label = LABELS[group]
        if group == OTHER:
            label += " (" + ", ".join(case["members"][OTHER]) + ")"
        reference = model.get(group)
        rows.append([label, fmt(rms(power)), fmt(reference * 1e6) if reference else "-",
                     fmt(math.sqrt(power) / reference) if reference else "-", f"{fmt(power / total * 100, 2)} %"])
    rows.append(["Total", fmt(rms(total)), fmt(model["total"] * 1e6), fmt(math.sqrt(total) / model["total"]), "100 %"])
    return rows


def check_total(case, agreement=preamp.NOISE_AGREEMENT):
    """Fail when the groups' total parts from the model's total by more than the agreement."""
    ratio = math.sqrt(sum(case["groups"].values())) / case["model"]["total"]
    if abs(ratio - 1) > agreement:
        raise NoiseCheckError(f"at {case['name']} ngspice's total reads {ratio:.3f} times the model's, "
                              f"outside {agreement * 100:g} %")
    return ratio


def current_rows(case):
    """Give the supply current of each branch at one point against the sizing model's, in nA."""
    rows = []
    for branch in (*BRANCH_ORDER, "total"):
        measured, model = case["currents"][branch], case["model_current"][branch]
        label = "Total" if branch == "total" else BRANCH_LABELS[branch]
        rows.append([label, fmt(measured * 1e9, 4), fmt(model * 1e9, 4), fmt(measured / model)])
    return rows


def contributor_rows(case):
    """List the instances that give the most noise at one point."""
    total = sum(case["instances"].values())
    ranked = sorted(case["instances"].items(), key=lambda item: -item[1])[:CONTRIBUTORS]
    return [[instance, LABELS[group_of(instance)], "yes" if modelled(instance) else "no", fmt(rms(power)),
             fmt(rms(case["on_vref"].get(instance, 0.0))), f"{fmt(power / total * 100, 2)} %"]
            for instance, power in ranked]


def left_out(case, group):
    """Give the power and names of a group's instances that the model does not count."""
    names = [instance for instance in case["members"][group] if not modelled(instance)]
    return sum(case["instances"][instance] for instance in names), names


def spoken_list(words):
    if len(words) < 3:
        return " and ".join(words)
    return ", ".join(words[:-1]) + " and " + words[-1]


def short_name(case):
    point = case["point"]
    return f"{point['corner']} ({point['temp']} C, {point['vdd']:g} V)"


def findings(cases, limit):
    """Explain the largest differences from the numbers of both points, one paragraph each."""
    first = cases[0]

    def each(values):
        return spoken_list(list(values))

    def total(case):
        return sum(case["groups"].values())

    def excess(case, group):
        return case["groups"][group] - case["model"].get(group, 0.0) ** 2

    worst = max(cases, key=total)
    paragraphs = [f"At {each(short_name(case) for case in cases)}, ngspice finds "
                  f"{each(fmt(rms(total(case))) for case in cases)} uV against the model's "
                  f"{each(fmt(case['model']['total'] * 1e6) for case in cases)} uV. The {'larger' if len(cases) == 2 else 'largest'}, "
                  f"{fmt(rms(total(worst)))} uV, is {fmt(preamp.below(rms(total(worst)), limit) * 100, 3)} % "
                  f"below the noise row's {limit:g} uV."]

    # Explain each group off the model by more than a tenth, or without a figure and above 1 % of the power
    ranked = sorted(ORDER, key=lambda group: -sum(abs(excess(case, group)) for case in cases))
    for group in ranked:
        label = LABELS[group]
        top = sorted(first["members"][group], key=lambda instance: -first["instances"][instance])[:3]
        largest = spoken_list([f"{instance} ({fmt(rms(first['instances'][instance]))} uV)" for instance in top])
        if group not in first["model"]:
            if all(case["groups"][group] <= 0.01 * total(case) for case in cases):
                continue
            text = (f"The {label} group has no figure in the model's sum. It gives "
                    f"{each(fmt(rms(case['groups'][group])) for case in cases)} uV, "
                    f"{fmt(first['groups'][group] / total(first) * 100, 2)} % of the power at {short_name(first)}, "
                    f"and its largest parts there are {largest}.")
            through = sum(first["on_vref"].get(instance, 0.0) for instance in first["members"][group])
            share = math.sqrt(through / first["groups"][group])
            if 0.8 <= share <= 1.25:
                text += (f" The {label} parts together put {fmt(rms(through))} uV on vref itself, {fmt(share, 2)} times what they "
                         f"give referred to the source, so their noise reaches the input through vref, which enters "
                         f"Gm1's inverting input through the reference filter.")
            paragraphs.append(text)
            continue
        ratios = [math.sqrt(case["groups"][group]) / case["model"][group] for case in cases]
        if all(abs(ratio - 1) <= 0.1 for ratio in ratios):
            continue
        text = (f"The {label} group reads {each(fmt(rms(case['groups'][group])) for case in cases)} uV against the model's "
                f"{each(fmt(case['model'][group] * 1e6) for case in cases)} uV, "
                f"{each(fmt(ratio) for ratio in ratios)} times its figure.")
        power, names = left_out(first, group)
        if names and excess(first, group) > 0 and power > 0.1 * excess(first, group):
            named = [instance for instance in names if first["instances"][instance] >= 0.01 * first["groups"][group]]
            rest = each(fmt(math.sqrt(case["groups"][group] - left_out(case, group)[0]) / case["model"][group])
                        for case in cases)
            named = named or names
            many = len(names) > 1
            text += (f" The {'parts' if many else 'part'} that the model does not count, {spoken_list(named)}"
                     f"{' among them' if len(named) < len(names) else ''}, {'give' if many else 'gives'} "
                     f"{each(fmt(rms(left_out(case, group)[0])) for case in cases)} uV, and without "
                     f"{'them' if many else 'it'} the {label} group reads {rest} times the model's figure.")
        else:
            text += (f" The model counts every part of {label} that matters here, so the difference lies in its "
                     f"densities for those parts. The largest are {largest}.")
        paragraphs.append(text)
    return paragraphs


def write_report(path, cases, bench, limit):
    """Write doc/noise.rst from both points."""
    table = preamp.table
    stop = sweep_stop(stage.BAND[0], stage.BAND[1], bench["points"])
    out = [f".. Generated by sizing/noise_check.py from ngspice .noise on the stage's schematic; do not edit, run {COMMAND}",
           "",
           "Noise and supply current of the first stage against the sizing model",
           "====================================================================",
           "",
           "This page compares the noise that ngspice finds on the stage's schematic with the sizing model's",
           "noise sum, source by source, at two points with the flat resistor that ngspice sees. You regenerate",
           f"it with ``{COMMAND}`` whenever the schematic or the sizing changes. The check fails when the parts",
           "do not add up to ngspice's own total, so a table on this page always accounts for all of the noise.",
           "",
           "How the check runs",
           "------------------",
           "",
           "The check takes the circuit of the bandpass testbench, with the sensor in series with the source,",
           "and loads the kit's models at each point's process corner with its passive corner swapped in as",
           "signoff does. It includes the stage's schematic netlist and runs ngspice once per",
           f"point, two at a time, with one thread and gmin of {GMIN}. Each run takes the operating point, then",
           "",
           f"* ``noise {bench['output']} {bench['source']} dec {bench['points']} {stage.BAND[0]:g} {stop:.5g} 1``, "
           "which lists every device's output noise at each frequency, and",
           f"* the same run on ``v({bench['top']}.vref)``, which gives each device's noise on vref itself.",
           "",
           "Each device's output spectrum is referred to the source by the gain |onoise_spectrum / inoise_spectrum|",
           f"at each frequency, integrated from {stage.BAND[0]:g} to {stage.BAND[1]:g} Hz as power, and added into the group of its",
           "instance in the stage. A decade sweep stops at its last point below the stop frequency, so the",
           f"sweep runs one point past {stage.BAND[1]:g} Hz and the integral is cut at {stage.BAND[1]:g} Hz. Over the whole sweep the groups",
           f"must add up to ngspice's inoise_total within {SUM_TOLERANCE * 100:g} %, and their total must lie within "
           f"{preamp.NOISE_AGREEMENT * 100:g} % of the model's, or the check fails.",
           "",
           ".. list-table::",
           "   :header-rows: 1",
           "",
           "   * - Group",
           "     - Instances",
           "     - Counted by the model"]
    for group, patterns in GROUPS:
        counted = ", ".join(MODELLED.get(group, ())) or "none"
        out += [f"   * - {LABELS[group]}", f"     - {', '.join(patterns)}", f"     - {counted}"]
    out += [f"   * - {LABELS[OTHER]}", "     - any other instance, named in the results", "     - none", ""]
    out += ["Groups are matched in the order of the table, so Gm1's tail, with the diode and sink that feed it,",
            "counts as bias. The model's figures come from the Noise section of \"Sizing of the first stage\",",
            "which the same sizing run writes as the parameters that the schematic is drawn from. Each ratio is",
            "ngspice's figure over the model's.", ""]

    out += ["Results", "-------", ""]
    for case in cases:
        difference = (case["sum_ratio"] - 1) * 100
        low, high = case["sweep"]
        out += [f"At {case['name']}, ngspice's inoise_total over the whole sweep, {low:g} to {high:.3g} Hz, is",
                f"{fmt(case['total'] * 1e6, 4)} uV, and the groups add up to {fmt(abs(difference), 2)} % "
                f"{'more' if difference >= 0 else 'less'} over the same sweep.", ""]
        out += table(["Group", "ngspice (uV)", "Model (uV)", "Ratio", "Share of the power"], comparison_rows(case))

    out += ["Largest contributors", "--------------------", "",
            "The instances that give the most noise at each point, referred to the source, with the noise that",
            "each puts on vref itself.", ""]
    for case in cases:
        out += [f"At {case['name']}:", ""]
        out += table(["Instance", "Group", "Counted by the model", "Referred (uV)", "On vref (uV)", "Share of the power"],
                     contributor_rows(case))

    out += ["Supply current by branch", "------------------------", "",
            "The operating point of each run gives the drain current of every device whose source is ``vdd``,",
            "summed by the branch of its instance as the Current table of \"Sizing of the first stage\" groups",
            "them: Gm1 is its tail, the tail's diode and its pfet load, Gm2 and Gm3 are every device of theirs,",
            "vref is its feed, and the bias is every other device, its start-up branch among them. The",
            f"branches must add up to the supply's current within {CURRENT_TOLERANCE * 100:g} %, or the check fails.",
            "The sizing column is the model's budget of each branch, and the ratio is the operating point's",
            "figure over it.", ""]
    for case in cases:
        out += [f"At {case['name']}:", ""]
        out += table(["Branch", "Operating point (nA)", "Sizing (nA)", "Ratio"], current_rows(case))

    out += ["What the differences show", "-------------------------", ""]
    for paragraph in findings(cases, limit):
        out += [paragraph, ""]
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as channel:
        channel.write("\n".join(out))


def print_case(case):
    """Print one point's comparison as a plain table."""
    rows = [["Group", "ngspice (uV)", "Model (uV)", "Ratio", "Share"]] + comparison_rows(case)
    widths = [max(len(row[index]) for row in rows) for index in range(len(rows[0]))]
    print(f"noise check: {case['name']}")
    for row in rows:
        print("  " + "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Compare the stage's .noise with the sizing model's noise sum.")
    parser.add_argument("--report", default=REPORT)
    parser.add_argument("--run", default=RUN)
    options = parser.parse_args(arguments)
    started = time.monotonic()

    # Read the points, the bench and the model's figures
    rows, corners = preamp.read_limits()
    points = chosen_points(corners)
    bench = bench_circuit()
    names = [preamp.point_name({"point": point, "real": False}) for point in points]
    model = model_noise(SIZING_REPORT, names)
    currents = model_current(SIZING_REPORT, names)
    print(f"noise check: model figures from the sizing report at {'; '.join(names)}", flush=True)

    # Copy the schematic once
    # The schematic may be regenerated while the runs last, so both points
    # include one copy taken together with the model's figures.
    if not os.path.isfile(SCHEMATIC):
        raise NoiseCheckError(f"{SCHEMATIC}: the schematic is missing; run make schematic")
    os.makedirs(options.run, exist_ok=True)
    schematic = os.path.join(options.run, "preamp.spice")
    shutil.copyfile(SCHEMATIC, schematic)

    # Run both points, two ngspice processes at most
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        cases = list(pool.map(lambda point: run_point(point, bench, options.run, schematic), points))
    for case in cases:
        case["model"] = model[case["name"]]
        case["model_current"] = currents[case["name"]]
        print(f"noise check: {case['name']}: the groups differ from ngspice's inoise_total of "
              f"{case['total'] * 1e6:.4g} uV by {(case['sum_ratio'] - 1) * 100:+.3f} %")
        print_case(case)
        if case["members"][OTHER]:
            print(f"noise check: in no group at {case['name']}: {', '.join(case['members'][OTHER])}")

    # Write the report, then hold each total to the model's
    write_report(options.report, cases, bench, rows["noise"]["max"])
    print(f"noise check: wrote {os.path.relpath(options.report, ROOT)} in {time.monotonic() - started:.0f} s")
    for case in cases:
        print(f"noise check: {case['name']}: ngspice's total is {check_total(case):.3f} times the model's, "
              f"within {preamp.NOISE_AGREEMENT * 100:g} %")


if __name__ == "__main__":
    try:
        main()
    except (NoiseCheckError, preamp.SizingError, spice.SpiceError) as problem:
        print(f"noise check: FAIL {problem}", file=sys.stderr)
        sys.exit(1)
