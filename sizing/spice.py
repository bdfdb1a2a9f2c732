"""ngspice runner for the sizing sweeps."""

import os
import re
import subprocess
import tempfile

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIBRARY = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
PROCESSES = ("tt", "ss", "ff")


class SpiceError(RuntimeError):
    pass


def header(process, temperature, gmin="1e-18"):
    """Return the first lines of a deck at one process corner and temperature."""
    if process not in PROCESSES:
        raise SpiceError(f"process corner '{process}' is not one of {', '.join(PROCESSES)}")
    if not os.path.isfile(LIBRARY):
        raise SpiceError(f"the kit's model library is missing at {LIBRARY}")
    return "\n".join([
        f"* sizing sweep at {process}, {temperature} C",
        f".lib {LIBRARY} {process}",
        f".option gmin={gmin} num_threads=1",
        f".temp {temperature}",
    ])


def run(deck, timeout=600, init=()):
    """Run one deck in batch mode and return the lines it printed.

    Lines in init go to the run folder's .spiceinit, which ngspice reads
    before it parses the deck.
    """
    # Keep ngspice to one thread, because the sweeps share the cores with other runs.
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with tempfile.TemporaryDirectory(prefix="sizing-") as folder:
        if init:
            with open(os.path.join(folder, ".spiceinit"), "w") as channel:
                channel.write("\n".join(init) + "\n")
        path = os.path.join(folder, "deck.sp")
        with open(path, "w") as channel:
            channel.write(deck)
        try:
            result = subprocess.run(["ngspice", "-b", path], cwd=folder, env=environment,
                                    capture_output=True, text=True, timeout=timeout)
        except FileNotFoundError:
            raise SpiceError("ngspice is not on PATH")
        except subprocess.TimeoutExpired:
            raise SpiceError(f"ngspice did not finish within {timeout} s")
    lines = (result.stdout + result.stderr).splitlines()
    problems = [line for line in lines
                if re.search(r"\berror\b|singular matrix|no convergence|not found|timestep too small", line, re.I)
                and "warning" not in line.lower()]
    if result.returncode != 0 or problems:
        shown = "\n".join(problems[:5] or lines[-10:])
        raise SpiceError(f"ngspice failed (exit status {result.returncode}):\n{shown}")
    return lines


def noise_lines(output, source, points, start, stop, tag):
    """Write the control lines of a .noise run that print each point after a tag."""
    return [f"noise {output} {source} dec {points} {start} {stop} 1",
            "setplot previous",
            "let spectrum = inoise_spectrum",
            "let count = length(frequency)",
            "let index = 0",
            "while index < count",
            "let point = frequency[index]",
            "let density = spectrum[index]",
            f"echo {tag} $&point $&density",
            "let index = index + 1",
            "end"]


def values(lines, tag):
    """Collect the numbers printed after a tag, one list per tagged line."""
    rows = []
    for line in lines:
        if line.startswith(tag + " "):
            fields = line[len(tag):].split()
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise SpiceError(f"unparsed line after tag {tag}: {line}")
    return rows


def subcircuit_start(text, name):
    """Give where the kit's text defines a subcircuit, with one or two spaces after .subckt, or -1."""
    start = text.find(f".subckt  {name} ")
    if start < 0:
        start = text.find(f".subckt {name} ")
    return start
