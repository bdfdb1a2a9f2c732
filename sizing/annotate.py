"""Gm factors of the sizing model from the stage's schematic."""

import argparse
import concurrent.futures
import math
import os
import sys
import tempfile

import numpy as np
from scipy import optimize

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from sizing import preamp, spice, stage, tables

ROOT = preamp.ROOT
SCHEMATIC = os.path.join(ROOT, "blocks", "preamp", "preamp.spice")
BENCH = os.path.join(ROOT, "benches", "preamp", "bandpass.sp")
KIT = os.path.join(spice.PDK_ROOT, "sky130A", "libs.tech", "combined")
RESCAP = {"nom": "typical", "high": "high", "low": "low"}
FIGURES = ("gain_db", "f_lp_hz", "f_hp_hz")
OPERATING = ("idd_na", "residual_mv")
WORKERS = 3
# Start ngspice as signoff's runs do. The kit's cards need the hsa behaviour,
# without which the operating point can land on a false solution with nodes
# kilovolts away, and the ss card of the W 0.42 um L 20 um pfet has a
# negative pclm, which the parameter checks treat as fatal.
INIT = ("set ng_nomodcheck", "set ngbehavior=hsa")
FIT_TOLERANCE = 1e-6


class AnnotationError(RuntimeError):
    pass


def model_lines(process, level):
    """Load the kit's transistors at a process corner with the passives at a level."""
    if level not in RESCAP:
        raise AnnotationError(f"passive level '{level}' is not one of {', '.join(RESCAP)}")
    names = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{level}.spice",
             f"continuous/parameters_cap_{level}.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_resistors.spice",
             "continuous/models_capacitors.spice", f"corners/{process}.spice",
             f"rescap/res_{RESCAP[level]}__cap_{RESCAP[level]}.spice"]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in names:
        path = os.path.join(KIT, name)
        if not os.path.isfile(path):
            raise AnnotationError(f"the kit's {name} is missing")
        lines.append(f".include {path}")
    return lines


def deck(point, bench_text, schematic=SCHEMATIC):
    """Write the bandpass bench at one point, with its own models, temperature and supply."""
    kept = []
    for line in bench_text.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith((".lib", ".include", ".param vdd", ".temp")):
            continue
        kept.append(line)
    if not kept or not any(line.strip().lower() == ".control" for line in kept):
        raise AnnotationError("the bandpass bench has no control section")
    header = [kept[0], *model_lines(point["process"], point["level"]), f".include {schematic}",
              f".temp {point['temp']}", f".param vdd={point['vdd']}"]
    return "\n".join(header + kept[1:]) + "\n"


def figures(lines):
    """Take gain, f_lp and f_hp from a bench's output, or fail."""
    found = {}
    for line in lines:
        parts = line.split("=")
        if len(parts) < 2:
            continue
        name = parts[0].strip()
        if name in FIGURES:
            value = parts[1].split()[0] if parts[1].split() else ""
            try:
                found[name] = float(value)
            except ValueError:
                raise AnnotationError(f"{name} reads '{value}', not a number")
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise AnnotationError(f"the bench printed no {', '.join(missing)}")
    if not all(math.isfinite(value) and value > 0 for value in found.values()):
        raise AnnotationError(f"the bench printed {found}")
    return found


def operating(lines):
    """Take the supply current and the residual of out over vref from a bench's output, or fail."""
    found = {}
    for line in lines:
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or name not in OPERATING:
            continue
        if name in found:
            raise AnnotationError(f"the bench printed {name} twice")
        fields = value.split()
        try:
            found[name] = float(fields[0]) if fields else math.nan
        except ValueError:
            raise AnnotationError(f"{name} reads '{fields[0]}', not a number")
        if not math.isfinite(found[name]):
            raise AnnotationError(f"{name} reads '{value.strip()}', not a number")
    missing = [name for name in OPERATING if name not in found]
    if missing:
        raise AnnotationError(f"the bench printed no {', '.join(missing)}")
    if found["idd_na"] <= 0:
        raise AnnotationError(f"the bench printed idd_na = {found['idd_na']:g}, not a positive current")
    return found


def back_out(measured, values):
    """Find the three Gm that make the stage model give the measured figures."""
    start = np.log([values["gm1"], values["gm2"], values["gm3"]])

    def residuals(logs):
        trial = dict(values, gm1=math.exp(logs[0]), gm2=math.exp(logs[1]), gm3=math.exp(logs[2]))
        model = stage.band_figures(trial)
        return [(model["gain_db"] - measured["gain_db"]) / 20 * math.log(10),
                math.log(model["f_lp"] / measured["f_lp_hz"]), math.log(model["f_hp"] / measured["f_hp_hz"])]

    solution = optimize.least_squares(residuals, start, xtol=1e-12, ftol=1e-12, gtol=1e-12)
    if max(abs(value) for value in solution.fun) > FIT_TOLERANCE:
        raise AnnotationError(f"no Gm set reproduces the figures {measured}")
    return dict(zip(("gm1", "gm2", "gm3"), np.exp(solution.x)))


def sized(context):
    """Repeat make sizing's choice and return its trial, results and count."""
    design = preamp.size(context)
    trial, results, check = preamp.choose(context, design)
    count = preamp.settle_count(context, trial, results, check)[0]
    return trial, results, count


def sizes_only(text):
    """Drop the operating-point lines, which follow this annotation and which the schematic does not read."""
    return [line for line in text.splitlines() if not (line.split() and line.split()[0] in preamp.OPERATING_KEYS)]


def check_params(trial, count, committed):
    """Fail unless the sizing writes the committed parameters, which the schematic is drawn from."""
    with tempfile.TemporaryDirectory(prefix="annotate-") as folder:
        path = os.path.join(folder, "params.tcl")
        preamp.write_params(path, trial, count)
        with open(path) as channel:
            written = channel.read()
    with open(committed) as channel:
        if sizes_only(channel.read()) != sizes_only(written):
            raise AnnotationError(f"{os.path.relpath(committed, ROOT)} is not what the sizing writes with the "
                                  "current annotation; run make sizing and make schematic first")


def table_text(rows, operating_only=False):
    """Write the annotation table."""
    lines = ["# Schematic annotation, generated by sizing/annotate.py from ngspice runs of blocks/preamp/preamp.spice; do not edit",
             "# Re-run with make sizing-annotate. Each factor is the schematic's Gm over the sizing model's, backed out",
             "# of the bandpass bench's gain, f_lp and f_hp through the stage model. The last two fields are the",
             "# bench's supply current in nA and out minus vref in mV at the nominal operating point. Fields are",
             "# separated by tabs."]
    if operating_only:
        lines.append("# Written with --operating-only: the gain, corners and factors are those of the annotation that sized")
        lines.append("# the committed schematic, and this run measured only the supply current and the residual.")
    for row in rows:
        fields = [row["corner"], row["process"], row["level"], f"{row['temp']:g}", f"{row['vdd']:g}",
                  f"{row['gain_db']:.6g}", f"{row['f_lp_hz']:.6g}", f"{row['f_hp_hz']:.6g}",
                  f"{row['gm1']:.6g}", f"{row['gm2']:.6g}", f"{row['gm3']:.6g}",
                  f"{row['idd_na']:.6g}", f"{row['residual_mv']:.6g}"]
        lines.append("\t".join(["point", *fields]))
    return "\n".join(lines) + "\n"


def run_point(point, bench_text):
    print(f"annotate: bandpass bench at {point['corner']}, {point['temp']} C, {point['vdd']} V", flush=True)
    try:
        lines = spice.run(deck(point, bench_text), timeout=900, init=INIT)
        return dict(figures(lines), **operating(lines))
    except (spice.SpiceError, AnnotationError) as problem:
        raise AnnotationError(f"at {point['corner']}, {point['temp']} C, {point['vdd']} V: {problem}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Back-annotate the sizing model's Gm from the stage's schematic.")
    parser.add_argument("--annotation", default=preamp.ANNOTATION,
                        help="the annotation that the committed sizing used, or 'none'")
    parser.add_argument("--output", default=preamp.ANNOTATION)
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs at once")
    parser.add_argument("--operating-only", action="store_true",
                        help="keep the annotation's gain, corners and factors, and measure only idd_na and residual_mv")
    options = parser.parse_args(arguments)

    # Repeat the sizing that drew the schematic
    print("annotate: repeating the sizing", flush=True)
    context = preamp.Context(annotation=None if options.annotation == "none" else options.annotation)
    trial, results, count = sized(context)
    check_params(trial, count, preamp.PARAMS)
    if not os.path.isfile(SCHEMATIC):
        raise AnnotationError("the schematic is missing; run make schematic")
    with open(BENCH) as channel:
        bench_text = channel.read()

    # Keep the annotation's figures when only the operating point is wanted
    # The sizing follows the factors, so a new annotation would move the
    # committed schematic; this keeps it while the benches add figures.
    kept = {}
    if options.operating_only:
        if context.annotation is None:
            raise AnnotationError("--operating-only needs the annotation that sized the schematic")
        for record in tables.read(context.annotation, tables.ANNOTATION)["point"]:
            kept[(record["corner"], record["temp_c"], record["vdd_v"])] = {
                "gain_db": record["gain_db"], "f_lp_hz": record["f_lp_hz"], "f_hp_hz": record["f_hp_hz"],
                **{name: record[name + "_factor"] for name in ("gm1", "gm2", "gm3")}}

    # Run the bench at every point of the sizing
    flat = [result for result in results if not result["real"]]
    with concurrent.futures.ThreadPoolExecutor(max_workers=options.workers) as pool:
        measured = list(pool.map(lambda result: run_point(result["point"], bench_text), flat))

    # Back out each Gm and divide by the model's own
    rows = []
    for result, figures_measured in zip(flat, measured):
        values = dict(result["values"])
        values.update(gm1=values["gm1_model"], gm2=values["gm2_model"], gm3=values["gm3_model"])
        found = back_out({name: figures_measured[name] for name in FIGURES}, values)
        row = dict(result["point"], **figures_measured)
        row.update({name: found[name] / values[name] for name in ("gm1", "gm2", "gm3")})
        rows.append(row)
        if options.operating_only:
            print(f"annotate: {row['corner']}, {row['temp']} C, {row['vdd']} V: measured factors "
                  f"{row['gm1']:.4f} {row['gm2']:.4f} {row['gm3']:.4f}, kept from the annotation", flush=True)
            row.update(kept[(row["corner"], row["temp"], row["vdd"])])
        print(f"annotate: {row['corner']}, {row['temp']} C, {row['vdd']} V: gain {row['gain_db']:.2f} dB, "
              f"f_lp {row['f_lp_hz']:.3f} Hz, f_hp {row['f_hp_hz']:.3f} Hz, factors "
              f"{row['gm1']:.3f} {row['gm2']:.3f} {row['gm3']:.3f}, idd {row['idd_na']:.2f} nA, "
              f"residual {row['residual_mv']:.2f} mV", flush=True)
    with open(options.output, "w") as channel:
        channel.write(table_text(rows, options.operating_only))
    print(f"annotate: wrote {os.path.relpath(options.output, ROOT)}")


if __name__ == "__main__":
    try:
        main()
    except (AnnotationError, preamp.SizingError, spice.SpiceError, stage.StageError, tables.TableError) as problem:
        print(f"annotate: FAIL {problem}", file=sys.stderr)
        sys.exit(1)
