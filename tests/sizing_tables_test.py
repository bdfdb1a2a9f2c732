"""Tests of the sizing tables' reader."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from harness import CASES, Harness, equal, raises

from sizing import tables

test = Harness()
folder = os.path.join(CASES, "sizing")


def case_path(name):
    return os.path.join(folder, name)


# Read a good table
def good_table():
    records = tables.read(case_path("leakage_good.tsv"), tables.LEAKAGE)
    equal("junction records", len(records["junction"]), 2)
    equal("first shape", records["junction"][0]["shape"], "short")
    equal("switch length", records["switch"][0]["l_um"], 16.0)


test.case("table_good_read", good_table)

# Refuse a missing table
test.case("table_missing_refused", lambda: raises(
    lambda: tables.read(case_path("no_such_table.tsv"), tables.LEAKAGE), tables.TableError, "missing"))

# Refuse each kind of garbled line, with its line number
test.case("table_short_line_refused", lambda: raises(
    lambda: tables.read(case_path("leakage_short_line.tsv"), tables.LEAKAGE), tables.TableError,
    r"leakage_short_line.tsv:3: junction has 7 fields, expected 8"))
test.case("table_bad_number_refused", lambda: raises(
    lambda: tables.read(case_path("leakage_bad_number.tsv"), tables.LEAKAGE), tables.TableError,
    r":3: current_a '2.2727e-1l' is not a number"))
test.case("table_not_finite_refused", lambda: raises(
    lambda: tables.read(case_path("leakage_not_finite.tsv"), tables.LEAKAGE), tables.TableError,
    r":3: current_a is nan"))
test.case("table_unknown_record_refused", lambda: raises(
    lambda: tables.read(case_path("leakage_unknown_record.tsv"), tables.LEAKAGE), tables.TableError,
    r":3: unknown record 'diode'"))
test.case("table_without_record_kind_refused", lambda: raises(
    lambda: tables.read(case_path("leakage_no_switch.tsv"), tables.LEAKAGE), tables.TableError,
    "no switch record"))
test.case("table_without_generator_line_refused", lambda: raises(
    lambda: tables.read(case_path("leakage_no_header.tsv"), tables.LEAKAGE), tables.TableError,
    ":1: the first line does not name the table's generator"))

# Select by text and by number, and refuse an empty selection
def selection():
    records = tables.read(case_path("leakage_good.tsv"), tables.LEAKAGE)
    equal("long shape", len(tables.select(records["junction"], shape="long", reverse_v=0.4)), 1)
    raises(lambda: tables.select(records["junction"], shape="long", reverse_v=0.5), tables.TableError,
           "no record at shape long, reverse_v 0.5")


test.case("table_select", selection)

# Read each committed table
def committed():
    for name, layout in (("leakage.tsv", tables.LEAKAGE), ("devices.tsv", tables.DEVICES),
                         ("passives.tsv", tables.PASSIVES)):
        records = tables.read(os.path.join(tables.os.path.dirname(tables.__file__), name), layout)
        print(f"  {name}: " + ", ".join(f"{len(rows)} {kind}" for kind, rows in records.items()))


test.case("table_committed_read", committed)

sys.exit(test.finish())
