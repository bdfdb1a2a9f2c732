"""Leakage and device sweeps on the kit's models."""

import argparse
import os
import re
import sys

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from sizing import spice, tables

HERE = os.path.dirname(os.path.abspath(__file__))
LEAKAGE_TABLE = os.path.join(HERE, "leakage.tsv")
DEVICE_TABLE = os.path.join(HERE, "devices.tsv")
PASSIVE_TABLE = os.path.join(HERE, "passives.tsv")

TEMPERATURES = (0, 27, 70)
TYPES = ("nfet", "pfet")
MODEL = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}

# Junction probes
# Both shapes keep 100 um2 of drain and differ only in the edge away from the
# gate. The model counts pd with the gate edge (permod 1), so the edge is pd - W.
# A drain of zero area would take the model's floor of 10 fA instead.
JUNCTION_WIDTH = 1.0
JUNCTION_SHAPES = {"short": (100.0, 40.0), "long": (100.0, 400.0)}
REVERSE_VOLTAGES = (0.002, 0.005, 0.01, 0.02, 0.05, 0.1, 0.2, 0.4, 0.7, 1.0, 1.4, 1.8)

# Switch probes at W 0.42 um
SWITCH_WIDTH = 0.42
SWITCH_LENGTHS = (0.15, 0.5, 1.0, 2.0, 4.0, 8.0, 16.0)
SWITCH_BIASES = ((0.0, 0.0), (-0.35, 0.35), (-0.5, 0.5))
SWITCH_DRAIN_VOLTAGES = (0.005, 0.01, 0.03, 0.1, 0.3, 0.7, 1.2)

# Transfer curves and noise
CURVE_SIZES = ((10.0, 10.0), (2.0, 8.0), (2.0, 20.0))
CURVE_GATE_VOLTAGES = [round(0.05 + 0.01 * step, 3) for step in range(136)]
CURVE_DRAIN_VOLTAGE = 0.6
NOISE_SIZES = ((10.0, 10.0), (20.0, 20.0), (2.0, 20.0))
NOISE_CURRENTS = (1e-9, 4e-9, 16e-9)
NOISE_DECADE_POINTS = 5
NOISE_START, NOISE_STOP = 0.1, 1000.0
SUPPLY = 1.8

# Passive and bipolar probes at the locked corners
# Each process corner takes the passives that move the corner frequencies the
# same way, as the specification's corners do.
PASSIVE_CORNERS = (("tt", "nom", "typical"), ("ss", "high", "high"), ("ff", "low", "low"))
RESISTOR_SIZE = (0.35, 100.0)
CAPACITOR_SIZE = (10.0, 10.0)
BIPOLAR = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
BIPOLAR_COUNTS = (1, 8)
BIPOLAR_CURRENTS = (5e-9, 10e-9, 20e-9, 40e-9)


def oxide_thickness(device):
    """Read toxe of the device's first bin from the kit's continuous card."""
    path = os.path.join(spice.PDK_ROOT, "sky130A", "libs.tech", "combined", "continuous", "models_fet.spice")
    with open(path) as channel:
        text = channel.read()
    start = spice.subcircuit_start(text, MODEL[device])
    if start < 0:
        raise spice.SpiceError(f"no subcircuit {MODEL[device]} in {path}")
    match = re.search(r"toxe\s*=\s*([0-9.eE+-]+)", text[start:])
    if not match:
        raise spice.SpiceError(f"no toxe after {MODEL[device]} in {path}")
    return float(match.group(1))


def device_line(name, device, drain, gate, source, body, width, length, drain_area, drain_perimeter,
                source_area=1e-6, source_perimeter=None):
    """Write one kit device with its junction geometry."""
    if source_perimeter is None:
        source_perimeter = width
    return (f"x{name} {drain} {gate} {source} {body} {MODEL[device]} w={width} l={length} "
            f"ad={drain_area} pd={drain_perimeter} as={source_area} ps={source_perimeter}")


def junction_section():
    """Probe both shapes of each junction with gate, source and drain at one level."""
    lines, probes = [], []
    lines.append("vjn jn 0 0.1")
    lines.append(f"vjp jp 0 {SUPPLY - 0.1}")
    lines.append(f"vwell well 0 {SUPPLY}")
    for device in TYPES:
        rail, body = ("jn", "0") if device == "nfet" else ("jp", "well")
        for shape, (area, edge) in JUNCTION_SHAPES.items():
            name = f"j{device[0]}{shape}"
            lines.append(f"v{name} {rail} d{name} 0")
            lines.append(device_line(name, device, f"d{name}", rail, rail, body,
                                     JUNCTION_WIDTH, 1.0, area, JUNCTION_WIDTH + edge))
            probes.append((device, shape, name))
    control = ["foreach reverse " + " ".join(str(value) for value in REVERSE_VOLTAGES),
               "alter vjn dc = $reverse",
               f"let level = {SUPPLY} - $reverse",
               "alter vjp dc = $&level",
               "op"]
    for device, shape, name in probes:
        # The ammeter runs from the rail into the drain, so a reverse current reads positive.
        sign = "" if device == "nfet" else "-"
        control.append(f"let current = {sign}i(v{name})")
        control.append(f"echo JUNCTION {device} {shape} $reverse $&current")
    control.append("end")
    return lines, control


def switch_section():
    """Probe the off current of each candidate switch at its open bias."""
    lines, control = [], []
    lines.append("vsg sg 0 0")
    lines.append("vss ss 0 0")
    lines.append("vsd sd 0 0.1")
    lines.append("vpg pg 0 0")
    lines.append("vps ps 0 0")
    lines.append("vpd pd 0 0")
    for device in TYPES:
        for length in SWITCH_LENGTHS:
            name = f"s{device[0]}{str(length).replace('.', 'p')}"
            drain = f"d{name}"
            if device == "nfet":
                lines.append(f"v{name} sd {drain} 0")
                lines.append(device_line(name, device, drain, "sg", "ss", "0", SWITCH_WIDTH, length, 1e-6, SWITCH_WIDTH))
            else:
                lines.append(f"v{name} {drain} pd 0")
                lines.append(device_line(name, device, drain, "pg", "ps", "well", SWITCH_WIDTH, length, 1e-6, SWITCH_WIDTH))
    # Bias each type from its own body: the nfet body sits at 0 V and the pfet well at the supply.
    for gate_source, source_body in SWITCH_BIASES:
        for drain_source in SWITCH_DRAIN_VOLTAGES:
            source_n = source_body
            source_p = SUPPLY - source_body
            control += [f"alter vss dc = {source_n}",
                        f"alter vsg dc = {source_n + gate_source}",
                        f"alter vsd dc = {source_n + drain_source}",
                        f"alter vps dc = {source_p}",
                        f"alter vpg dc = {source_p - gate_source}",
                        f"alter vpd dc = {source_p - drain_source}",
                        "op"]
            for device in TYPES:
                for length in SWITCH_LENGTHS:
                    name = f"s{device[0]}{str(length).replace('.', 'p')}"
                    control.append(f"let current = i(v{name})")
                    control.append(f"echo SWITCH {device} {length} {gate_source} {source_body} {drain_source} $&current")
    return lines, control


def curve_section():
    """Sweep the gate of each curve device at a fixed drain and save its id and gm."""
    lines, control = [], []
    lines.append("vcg cg 0 0")
    lines.append(f"vcd cd 0 {CURVE_DRAIN_VOLTAGE}")
    lines.append(f"vcpg cpg 0 {SUPPLY}")
    lines.append(f"vcpd cpd 0 {SUPPLY - CURVE_DRAIN_VOLTAGE}")
    names = []
    for device in TYPES:
        for width, length in CURVE_SIZES:
            name = f"c{device[0]}{int(width)}x{int(length)}"
            if device == "nfet":
                lines.append(device_line(name, device, "cd", "cg", "0", "0", width, length, 1e-6, width))
            else:
                lines.append(device_line(name, device, "cpd", "cpg", "well", "well", width, length, 1e-6, width))
            names.append((device, width, length, name))
    control.append("save all " + " ".join(
        f"@m.x{name}.m{MODEL[device]}[id] @m.x{name}.m{MODEL[device]}[gm]" for device, _, _, name in names))
    for gate in CURVE_GATE_VOLTAGES:
        control += [f"alter vcg dc = {gate}", f"alter vcpg dc = {round(SUPPLY - gate, 4)}", "op"]
        for device, width, length, name in names:
            instance = f"@m.x{name}.m{MODEL[device]}"
            control.append(f"let drain = abs({instance}[id])")
            control.append(f"let slope = {instance}[gm]")
            control.append(f"echo CURVE {device} {width} {length} {gate} $&drain $&slope")
    return lines, control


def noise_section():
    """Run the input-referred noise of single devices at fixed currents."""
    lines, control, duts = [], [], []
    # A diode-connected copy finds the gate voltage, then the device under test
    # takes it on a separate source, so only its own noise reaches the output.
    # Each size has its own pair of devices, because altering w or l inside the
    # kit's subcircuit would leave its size-dependent threshold shift behind.
    lines.append("vnd nd 0 0.6")
    lines.append(f"vpd2 npd 0 {SUPPLY - 0.6}")
    for device in TYPES:
        for width, length in NOISE_SIZES:
            tag = f"{device[0]}{int(width)}"
            if device == "nfet":
                lines += [f"i{tag}ref 0 g{tag}ref 1e-9",
                          device_line(f"{tag}ref", device, f"g{tag}ref", f"g{tag}ref", "0", "0", width, length, 1e-6, width),
                          f"v{tag}gate g{tag} 0 0.3 ac 1",
                          f"v{tag}m nd d{tag} 0",
                          device_line(f"{tag}dut", device, f"d{tag}", f"g{tag}", "0", "0", width, length, 1e-6, width)]
            else:
                lines += [f"i{tag}ref g{tag}ref 0 1e-9",
                          device_line(f"{tag}ref", device, f"g{tag}ref", f"g{tag}ref", "well", "well", width, length, 1e-6, width),
                          f"v{tag}gate g{tag} 0 {SUPPLY - 0.3} ac 1",
                          f"v{tag}m d{tag} npd 0",
                          device_line(f"{tag}dut", device, f"d{tag}", f"g{tag}", "well", "well", width, length, 1e-6, width)]
            lines.append(f"h{tag} o{tag} 0 v{tag}m 1e6")
            duts.append((device, width, length, tag))
    for current in NOISE_CURRENTS:
        control += [f"alter i{tag}ref dc = {current}" for _, _, _, tag in duts]
        control.append("op")
        for device, width, length, tag in duts:
            control += [f"let gate = v(g{tag}ref)", f"alter v{tag}gate dc = $&gate"]
        control.append("op")
        for device, width, length, tag in duts:
            control += [f"let drain = i(v{tag}m)",
                        f"echo BIAS {device} {width} {length} {current} $&drain"]
        for device, width, length, tag in duts:
            control += spice.noise_lines(f"v(o{tag})", f"v{tag}gate", NOISE_DECADE_POINTS, NOISE_START, NOISE_STOP,
                                         f"NOISE {device} {width} {length} {current}")
    return lines, control


def deck(process, temperature):
    """Write the whole sweep deck of one process corner and temperature."""
    elements, control = [], []
    for section in (junction_section, switch_section, curve_section, noise_section):
        section_lines, section_control = section()
        elements += section_lines
        control += section_control
    return "\n".join([spice.header(process, temperature), *elements, ".control", *control, ".endc", ".end", ""])


def passive_deck(process, level, rescap, temperature):
    """Write the resistor, capacitor and pnp deck of one locked corner."""
    folder = os.path.join(spice.PDK_ROOT, "sky130A", "libs.tech", "combined")
    # Include the kit's parts by hand, because a second .lib section for the
    # passives clashes with the one that loads the transistors.
    includes = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{level}.spice",
                f"continuous/parameters_cap_{level}.spice", "continuous/models_global.spice",
                "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_resistors.spice",
                "continuous/models_capacitors.spice", f"corners/{process}.spice",
                f"rescap/res_{rescap}__cap_{rescap}.spice"]
    lines = [f"* passive sweep at {process}, {level} passives, {temperature} C",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {os.path.join(folder, name)}" for name in includes]
    lines += [".option gmin=1e-18 num_threads=1", f".temp {temperature}"]
    width, length = RESISTOR_SIZE
    lines += ["vres res 0 1", f"xres res 0 0 sky130_fd_pr__res_xhigh_po_0p35 l={length}"]
    width, length = CAPACITOR_SIZE
    lines += ["vcap cap 0 0 ac 1", f"xcap cap 0 sky130_fd_pr__cap_mim_m3_1 w={width} l={length}"]
    for count in BIPOLAR_COUNTS:
        lines += [f"ie{count} 0 e{count} 1e-9"]
        lines += [f"xq{count}u{unit} 0 0 e{count} {BIPOLAR}" for unit in range(count)]
    control = ["op", "let resistance = 1/abs(i(vres))", "echo RESISTOR $&resistance"]
    for current in BIPOLAR_CURRENTS:
        control += [f"alter ie{count} dc = {current}" for count in BIPOLAR_COUNTS]
        control.append("op")
        control += [f"echo VBE {count} {current} $&v(e{count})" for count in BIPOLAR_COUNTS]
    control += ["ac lin 1 1 1", "let capacitance = abs(imag(i(vcap)))/(2*pi)", "echo CAPACITOR $&capacitance"]
    return "\n".join([*lines, ".control", *control, ".endc", ".end", ""])


def passive_sweep(process, level, rescap, temperature):
    """Run one locked corner's passive deck and return its records."""
    lines = spice.run(passive_deck(process, level, rescap, temperature))
    records = []
    for values in spice.values(lines, "RESISTOR"):
        records.append(("resistor", process, level, temperature, *RESISTOR_SIZE, values[0]))
    for values in spice.values(lines, "CAPACITOR"):
        records.append(("capacitor", process, level, temperature, *CAPACITOR_SIZE, values[0]))
    for count, current, voltage in spice.values(lines, "VBE"):
        records.append(("vbe", process, level, temperature, int(count), current, voltage))
    kinds = {record[0] for record in records}
    if kinds != {"resistor", "capacitor", "vbe"}:
        raise spice.SpiceError(f"the passive sweep at {process}, {temperature} C printed only {sorted(kinds)}")
    return records


def sweep(process, temperature):
    """Run one corner and return its tagged rows."""
    lines = spice.run(deck(process, temperature))
    rows = {}
    for tag in ("JUNCTION", "SWITCH", "CURVE", "BIAS", "NOISE"):
        rows[tag] = [line.split()[1:] for line in lines if line.startswith(tag + " ")]
        if not rows[tag]:
            raise spice.SpiceError(f"the sweep at {process}, {temperature} C printed no {tag} line")
    return rows


def table_lines(title, layouts, rows):
    """Format one generated table with its header."""
    lines = [f"# {title}, generated by sizing/sweep.py from ngspice runs on the sky130A models; do not edit",
             "# Re-run with make sizing-sweep. One line per record, fields separated by tabs."]
    for record, fields in layouts.items():
        lines.append(f"# {record}: " + " ".join(fields))
    lines += ["\t".join(str(field) for field in row) for row in rows]
    return "\n".join(lines) + "\n"


LEAKAGE_LAYOUT = tables.LEAKAGE
DEVICE_LAYOUT = tables.DEVICES
PASSIVE_LAYOUT = tables.PASSIVES


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Sweep the kit's junctions, switches and single devices.")
    parser.add_argument("--leakage", default=LEAKAGE_TABLE)
    parser.add_argument("--devices", default=DEVICE_TABLE)
    parser.add_argument("--passives", default=PASSIVE_TABLE)
    options = parser.parse_args(arguments)

    # Run every process corner at every temperature
    leakage, devices = [], []
    for device in TYPES:
        devices.append(("oxide", device, oxide_thickness(device)))
    for process in spice.PROCESSES:
        for temperature in TEMPERATURES:
            print(f"sweep: {process} at {temperature} C", flush=True)
            rows = sweep(process, temperature)
            for device, shape, reverse, current in rows["JUNCTION"]:
                area, edge = JUNCTION_SHAPES[shape]
                leakage.append(("junction", device, process, temperature, shape, area, edge, reverse, current))
            for device, length, gate_source, source_body, drain_source, current in rows["SWITCH"]:
                leakage.append(("switch", device, process, temperature, SWITCH_WIDTH, length,
                                gate_source, source_body, drain_source, current))
            for device, width, length, gate, drain, slope in rows["CURVE"]:
                devices.append(("curve", device, process, temperature, width, length, gate, drain, slope))
            # Tag each spectrum with the current that the device really drew.
            drawn = {(device, width, length, target): current for device, width, length, target, current in rows["BIAS"]}
            for device, width, length, target, frequency, density in rows["NOISE"]:
                devices.append(("noise", device, process, temperature, width, length,
                                drawn[(device, width, length, target)], frequency, density))

    # Run the passives at the locked corners
    passives = []
    for process, level, rescap in PASSIVE_CORNERS:
        for temperature in TEMPERATURES:
            print(f"sweep: passives at {process}, {level}, {temperature} C", flush=True)
            passives += passive_sweep(process, level, rescap, temperature)

    # Write the tables
    with open(options.leakage, "w") as channel:
        channel.write(table_lines("Junction and switch leakage", LEAKAGE_LAYOUT, leakage))
    with open(options.devices, "w") as channel:
        channel.write(table_lines("Single-device curves and noise", DEVICE_LAYOUT, devices))
    with open(options.passives, "w") as channel:
        channel.write(table_lines("Resistor, capacitor and pnp values", PASSIVE_LAYOUT, passives))
    print(f"sweep: wrote {len(leakage)} leakage, {len(devices)} device and {len(passives)} passive records")


if __name__ == "__main__":
    try:
        main()
    except spice.SpiceError as problem:
        print(f"sweep: FAIL {problem}", file=sys.stderr)
        sys.exit(1)
