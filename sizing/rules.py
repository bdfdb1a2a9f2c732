"""Layout rules of the primitive library, read from its Tcl source."""

import os
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RULES = os.path.join(ROOT, "lib", "matchstack", "rules.tcl")


class RuleError(RuntimeError):
    pass


def load(path=RULES):
    """Source the rule file in tclsh and return its rules and resistor card as numbers."""
    if not os.path.isfile(path):
        raise RuleError(f"{path}: the rule file is missing")
    script = (f"source {{{path}}}\n"
              "foreach name {rules resistor_card} {\n"
              "    dict for {key value} [set matchstack::$name] {\n"
              "        if {[llength $value] == 1} { puts \"$name $key $value\" }\n"
              "    }\n"
              "}\n")
    try:
        result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, timeout=60)
    except FileNotFoundError:
        raise RuleError("tclsh is not on PATH")
    if result.returncode != 0:
        raise RuleError(f"tclsh could not read {path}: {result.stderr.strip()}")
    values = {"rules": {}, "resistor_card": {}}
    for line in result.stdout.splitlines():
        group, key, value = line.split()
        try:
            values[group][key] = float(value)
        except ValueError:
            raise RuleError(f"{path}: {group} {key} is '{value}', not a number")
    for group, entries in values.items():
        if not entries:
            raise RuleError(f"{path}: no {group} values")
    return values
