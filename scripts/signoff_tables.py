#!/usr/bin/env python3
# ------------------------------------------------------------------------
#  signoff_tables.py
#  Readers for sign-off tables, values and reports
# ------------------------------------------------------------------------

import csv
import dataclasses
import json
import math
import os
import re
import tomllib

# ------------------------------------------------------------------------
#  Settings
# ------------------------------------------------------------------------

TABLE_HEADER   = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER  = ["row", "where", "value", "unit", "netlist"]
NETLIST_WORDS  = ("schematic", "configured", "layout")
STATUS_WORDS   = ("met", "missed", "measured", "not measured")
PRINTED_DIGITS = 5


class TableError(Exception):
    pass


@dataclasses.dataclass
class Row:
    name: str
    figure: str
    about: str = ""
    unit: str = ""
    min: float = None
    max: float = None
    at: dict = dataclasses.field(default_factory=dict)
    corners: list = ()
    stretch: bool = False
    samples: int = 0
    statistic: str = "worst"
    reason: str = ""
    locked: bool = False

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    @property
    def label(self):
        return self.about or self.name

    def margin(self, value):
        sides = [value - self.min] if self.min is not None else []
        sides += [self.max - value] if self.max is not None else []
        return min(sides, default=0.0)


@dataclasses.dataclass
class Result:
    row: Row
    status: str
    values: list
    worst: float = None
    where: str = ""

    @property
    def measured(self):
        return self.worst is not None

    @property
    def within(self):
        return self.measured and self.row.margin(self.worst) >= 0


# ------------------------------------------------------------------------
#  Configuration
# ------------------------------------------------------------------------

def load_config(path, root="."):
    """The configuration with its included files, lists joined."""
    full = os.path.join(root, path)
    if not os.path.isfile(full):
        raise TableError(f"{path} is missing")
    try:
        with open(full, "rb") as handle:
            data = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None

    includes = data.pop("include", [])
    if isinstance(includes, str):
        includes = [includes]
    for entry in data.get("spec", []):
        entry["_locked"] = False
    for include in includes:
        part = load_config(include, root)
        for entry in part.get("spec", []):
            entry["_locked"] = True
        for key, value in part.items():
            if isinstance(value, list) and isinstance(data.get(key), list):
                data[key] = value + data[key]
            else:
                data.setdefault(key, value)
    return data


def spec_rows(config):
    rows = []
    for entry in config.get("spec", []):
        if "name" not in entry or "figure" not in entry:
            raise TableError(f"a [[spec]] entry lacks its name or figure: {entry}")
        rows.append(Row(
            name=entry["name"], figure=entry["figure"], about=entry.get("about", ""),
            unit=entry.get("unit", ""), min=entry.get("min"), max=entry.get("max"),
            at=entry.get("at", {}), corners=entry.get("corners", ()),
            stretch=entry.get("stretch", False), samples=entry.get("samples", 0),
            statistic=entry.get("statistic", "worst"), reason=entry.get("reason", ""),
            locked=entry.get("_locked", False)))
    return rows


# ------------------------------------------------------------------------
#  table.md
# ------------------------------------------------------------------------

def split_cells(line, path, number):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        raise TableError(f"{path} line {number}: not a table row: {line[:60]!r}")
    cells = re.split(r"(?<!\\)\|", line[1:-1])
    return [cell.strip().replace("\\|", "|") for cell in cells]


def number_or_none(text, path, number, column):
    if text == "":
        return None
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"{path} line {number}: {column} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise TableError(f"{path} line {number}: {column} is not finite")
    return value


def read_table(path):
    """Rows of a spec table.md, keyed by their first column."""
    if not os.path.isfile(path):
        raise TableError(f"{path} is missing; the sign-off run writes it")
    with open(path) as handle:
        lines = [line for line in handle.read().splitlines() if line.strip()]
    if len(lines) < 2:
        raise TableError(f"{path} holds no table")
    header = split_cells(lines[0], path, 1)
    if header != TABLE_HEADER:
        raise TableError(f"{path}: header is {header}, expected {TABLE_HEADER}")
    if not re.fullmatch(r"\|(\s*:?-{3,}:?\s*\|){%d}" % len(TABLE_HEADER), lines[1].strip()):
        raise TableError(f"{path} line 2: not the separator of the header")

    table = {}
    for number, line in enumerate(lines[2:], start=3):
        cells = split_cells(line, path, number)
        if len(cells) != len(TABLE_HEADER):
            raise TableError(f"{path} line {number}: {len(cells)} cells, the header has {len(TABLE_HEADER)}")
        label, limit, worst, unit, where, least, greatest, status = cells
        base = status.removesuffix(" (stretch)").removesuffix(" on the schematic")
        if base not in STATUS_WORDS:
            raise TableError(f"{path} line {number}: unknown status {status!r}")
        entry = {
            "label":    label,
            "limit":    limit,
            "worst":    number_or_none(worst, path, number, "Worst"),
            "unit":     unit,
            "where":    where,
            "least":    number_or_none(least, path, number, "Least"),
            "greatest": number_or_none(greatest, path, number, "Greatest"),
            "status":   base,
            "stretch":  status.endswith(" (stretch)"),
        }
        if (entry["worst"] is None) != (base == "not measured"):
            raise TableError(f"{path} line {number}: status {status!r} with worst {worst!r}")
        if label in table:
            raise TableError(f"{path} line {number}: row {label!r} appears twice")
        table[label] = entry
    if not table:
        raise TableError(f"{path} holds a header and no rows")
    return table


# ------------------------------------------------------------------------
#  values.csv
# ------------------------------------------------------------------------

def read_values(path):
    """Every value of every row, as {row: [(value, where, unit, netlist)]}."""
    if not os.path.isfile(path):
        raise TableError(f"{path} is missing; the sign-off run writes it")
    with open(path, newline="") as handle:
        records = list(csv.reader(handle))
    if not records or records[0] != VALUES_HEADER:
        raise TableError(f"{path}: header is {records[0] if records else 'empty'}, expected {VALUES_HEADER}")

    values = {}
    for number, record in enumerate(records[1:], start=2):
        if not record:
            continue
        if len(record) != len(VALUES_HEADER):
            raise TableError(f"{path} line {number}: {len(record)} fields, the header has {len(VALUES_HEADER)}")
        name, where, text, unit, netlist = record
        value = number_or_none(text, path, number, "value")
        if value is None or not name or not where:
            raise TableError(f"{path} line {number}: row, where and value must all be given")
        if netlist not in NETLIST_WORDS:
            raise TableError(f"{path} line {number}: unknown netlist {netlist!r}")
        values.setdefault(name, []).append((value, where, unit, netlist))
    return values


# ------------------------------------------------------------------------
#  Rows with their figures
# ------------------------------------------------------------------------

def printed(value):
    return float(f"{value:.{PRINTED_DIGITS}g}")


def join(rows, table, values, table_path="table.md"):
    """One Result per row. The table and the values must agree on each worst figure."""
    results = []
    for row in rows:
        entry = table.get(row.label)
        if entry is None:
            raise TableError(f"{table_path} has no line for row {row.name} ({row.label!r})")
        found = values.get(row.name, [])
        if entry["status"] == "not measured":
            if found:
                raise TableError(f"row {row.name} is not measured in the table but has values")
            results.append(Result(row, entry["status"], []))
            continue
        if not found:
            raise TableError(f"row {row.name} has a worst of {entry['worst']:g} in the table and no values")
        if any(unit != row.unit for _, _, unit, _ in found):
            raise TableError(f"row {row.name}: values carry another unit than {row.unit!r}")
        worst, where = min(((value, where) for value, where, _, _ in found), key=lambda pair: row.margin(pair[0]))
        if not math.isclose(printed(worst), entry["worst"], rel_tol=1e-9, abs_tol=1e-12) or where != entry["where"]:
            raise TableError(f"row {row.name}: the table gives {entry['worst']:g} at {entry['where']}, "
                             f"the values {worst:g} at {where}")
        results.append(Result(row, entry["status"], found, worst, where))

    known = {row.label for row in rows}
    if extra := [label for label in table if label not in known]:
        raise TableError(f"{table_path} has rows that the configuration lacks: {', '.join(extra)}")
    return results


def parse_where(where):
    """(corner, {condition: text}, remark) from a where text such as 'tt light=1.0 vdd=0.95'."""
    head, _, remark = where.partition(",")
    words = head.split()
    if not words:
        raise TableError(f"where {where!r} names no corner")
    corner, conditions = words[0], {}
    rest = words[1:]
    while rest:
        word = rest.pop(0)
        if "=" in word:
            name, _, value = word.partition("=")
            conditions[name] = value
        elif word == "sample" and rest:
            conditions["sample"] = rest.pop(0)
        else:
            raise TableError(f"where {where!r}: {word!r} is neither a condition nor a sample")
    return corner, conditions, remark.strip()


def load_results(config_path, table_path, values_path, root="."):
    rows = spec_rows(load_config(config_path, root))
    return join(rows, read_table(table_path), read_values(values_path), table_path)


# ------------------------------------------------------------------------
#  report.json
# ------------------------------------------------------------------------

def read_report(path):
    if not os.path.isfile(path):
        raise TableError(f"{path} is missing; the sign-off run writes it")
    try:
        with open(path) as handle:
            report = json.load(handle)
    except json.JSONDecodeError as error:
        raise TableError(f"{path}: {error}") from None
    if not isinstance(report, dict) or "verdict" not in report or not isinstance(report.get("checks"), dict):
        raise TableError(f"{path} is not a sign-off report (no verdict or checks)")
    return report


def fault_outcomes(report, path="report.json"):
    """{fault name: (status, text)} from the faults check of a report."""
    check = report["checks"].get("faults")
    if check is None:
        raise TableError(f"{path} holds no faults check")
    outcomes = {}
    for item in check.get("items", []):
        if "name" not in item or "status" not in item:
            raise TableError(f"{path}: a faults item lacks its name or status")
        outcomes[item["name"]] = (item["status"], item.get("text", ""))
    return outcomes
