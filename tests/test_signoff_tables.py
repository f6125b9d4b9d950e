# ------------------------------------------------------------------------
#  test_signoff_tables.py
#  Sign-off table, values and report readers
# ------------------------------------------------------------------------

import json
import os
import shutil
import sys

import pytest

ROOT  = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "signoff")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import signoff_tables  # noqa: E402
from signoff_tables import TableError  # noqa: E402

CONFIG = "tests/cases/signoff/small.toml"


def small_rows():
    return signoff_tables.spec_rows(signoff_tables.load_config(CONFIG, ROOT))


def copy_cases(folder):
    for name in ("table.md", "values.csv", "report.json"):
        shutil.copy(os.path.join(CASES, name), folder / name)
    return folder / "table.md", folder / "values.csv"


def results_from(table, values):
    return signoff_tables.join(small_rows(), signoff_tables.read_table(str(table)),
                               signoff_tables.read_values(str(values)), str(table))


# ------------------------------------------------------------------------
#  Known table
# ------------------------------------------------------------------------

def test_config_joins_its_locked_part():
    rows = {row.name: row for row in small_rows()}
    assert set(rows) == {"efficiency", "model_agreement", "drain"}
    assert rows["efficiency"].locked and rows["model_agreement"].locked
    assert not rows["drain"].locked
    assert rows["drain"].at == {"vdd": 0.95, "pd": [0, 1]}


def test_known_table():
    table = signoff_tables.read_table(os.path.join(CASES, "table.md"))
    assert table["Storage drain | dark"]["worst"] == pytest.approx(3.6033)
    assert table["Efficiency, full light"]["status"] == "met"
    assert table["model_agreement"]["worst"] is None

    results = {result.row.name: result for result in results_from(os.path.join(CASES, "table.md"),
                                                                   os.path.join(CASES, "values.csv"))}
    assert results["efficiency"].worst == pytest.approx(58.53)
    assert results["efficiency"].where == "fast_hot light=1.0"
    assert results["drain"].worst == pytest.approx(3.6033)
    assert results["drain"].where == "fast_hot pd=1 vdd=0.95"
    assert results["drain"].within
    assert not results["model_agreement"].measured
    assert len(results["drain"].values) == 4


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(tmp_path, order):
    table, values = copy_cases(tmp_path)
    lines = values.read_text().splitlines()
    efficiency = [line for line in lines[1:] if line.startswith("efficiency,")][::order]
    others = [line for line in lines[1:] if not line.startswith("efficiency,")]
    values.write_text("\n".join([lines[0], *efficiency, *others]) + "\n")
    results = {result.row.name: result for result in results_from(table, values)}
    assert results["efficiency"].worst == pytest.approx(58.53)


def test_missed_row_is_not_within(tmp_path):
    table, values = copy_cases(tmp_path)
    table.write_text(table.read_text().replace("| 58.53 | % | fast_hot light=1.0 | 58.53 |", "| 48.53 | % | fast_hot light=1.0 | 48.53 |")
                     .replace("58.53 | 61.293 | met on the schematic", "48.53 | 61.293 | missed on the schematic"))
    values.write_text(values.read_text().replace("58.53", "48.53"))
    results = {result.row.name: result for result in results_from(table, values)}
    assert results["efficiency"].worst == pytest.approx(48.53)
    assert not results["efficiency"].within


@pytest.mark.parametrize("where, corner, conditions, remark", [
    ("tt", "tt", {}, ""),
    ("fast_hot light=0.25 pd=0 vdd=0.95", "fast_hot", {"light": "0.25", "pd": "0", "vdd": "0.95"}, ""),
    ("tt, 3sigma of 30 samples", "tt", {}, "3sigma of 30 samples"),
    ("tt sample 10003", "tt", {"sample": "10003"}, ""),
])
def test_where(where, corner, conditions, remark):
    assert signoff_tables.parse_where(where) == (corner, conditions, remark)


def test_report_faults():
    report = signoff_tables.read_report(os.path.join(CASES, "report.json"))
    outcomes = signoff_tables.fault_outcomes(report)
    assert outcomes["controller_p2_turn_on"][0] == "pass"
    assert outcomes["share_phase"][0] == "fail"


# ------------------------------------------------------------------------
#  Missing and garbled inputs
# ------------------------------------------------------------------------

def test_missing_table(tmp_path):
    with pytest.raises(TableError, match="missing"):
        signoff_tables.read_table(str(tmp_path / "table.md"))
    with pytest.raises(TableError, match="missing"):
        signoff_tables.read_values(str(tmp_path / "values.csv"))
    with pytest.raises(TableError, match="missing"):
        signoff_tables.read_report(str(tmp_path / "report.json"))


@pytest.mark.parametrize("old, new, message", [
    ("| Row | Limit | Worst |", "| Row | Limit | Best |", "header"),
    ("|---|---|---|---|---|---|---|---|", "| - | - |", "separator"),
    ("| 58.53 | % |", "| fifty | % |", "not a number"),
    ("met on the schematic |\n| model", "passed |\n| model", "unknown status"),
    ("| fast_hot pd=1 vdd=0.95 | 0.011 | 3.6033 |", "| fast_hot pd=1 vdd=0.95 | 0.011 |", "cells"),
])
def test_garbled_table(tmp_path, old, new, message):
    table, _ = copy_cases(tmp_path)
    text = table.read_text()
    assert old in text
    table.write_text(text.replace(old, new, 1))
    with pytest.raises(TableError, match=message):
        signoff_tables.read_table(str(table))


def test_table_without_rows(tmp_path):
    table, _ = copy_cases(tmp_path)
    table.write_text("\n".join(table.read_text().splitlines()[:2]) + "\n")
    with pytest.raises(TableError, match="no rows"):
        signoff_tables.read_table(str(table))


@pytest.mark.parametrize("old, new, message", [
    ("row,where,value,unit,netlist", "row,where,value,unit", "header"),
    ("fast_hot pd=0 vdd=0.95,1.27,uA", "fast_hot pd=0 vdd=0.95,n/a,uA", "not a number"),
    ("tt pd=1 vdd=0.95,0.33,uA,schematic", "tt pd=1 vdd=0.95,0.33,uA", "fields"),
    ("tt light=1.0,61.293,%,schematic", "tt light=1.0,61.293,%,drawn", "netlist"),
])
def test_garbled_values(tmp_path, old, new, message):
    _, values = copy_cases(tmp_path)
    text = values.read_text()
    assert old in text
    values.write_text(text.replace(old, new, 1))
    with pytest.raises(TableError, match=message):
        signoff_tables.read_values(str(values))


def test_table_and_values_disagree(tmp_path):
    table, values = copy_cases(tmp_path)
    values.write_text(values.read_text().replace("fast_hot pd=1 vdd=0.95,3.6033", "fast_hot pd=1 vdd=0.95,4.6033"))
    with pytest.raises(TableError, match="drain"):
        results_from(table, values)


def test_row_missing_from_table(tmp_path):
    table, values = copy_cases(tmp_path)
    table.write_text("".join(line + "\n" for line in table.read_text().splitlines() if "Storage drain" not in line))
    with pytest.raises(TableError, match="no line for row drain"):
        results_from(table, values)


def test_row_without_values(tmp_path):
    table, values = copy_cases(tmp_path)
    values.write_text("".join(line + "\n" for line in values.read_text().splitlines() if not line.startswith("drain,")))
    with pytest.raises(TableError, match="no values"):
        results_from(table, values)


def test_garbled_report(tmp_path):
    report = tmp_path / "report.json"
    report.write_text("{not json")
    with pytest.raises(TableError):
        signoff_tables.read_report(str(report))
    report.write_text(json.dumps({"checks": {}}))
    with pytest.raises(TableError, match="verdict"):
        signoff_tables.read_report(str(report))
