#!/usr/bin/env python3
# ------------------------------------------------------------------------
#  record_readers.py
#  Readers for the real-number model's committed records
# ------------------------------------------------------------------------

import csv
import glob
import math
import os
import re

# ------------------------------------------------------------------------
#  Record kinds
# ------------------------------------------------------------------------

# Every column that scripts/model_records.py writes, mapped to the name
# that the datasheet and the plots use. A record is known by its header,
# which must hold every column of exactly one kind.
COLUMNS = {
    "efficiency": {
        "corner":        "corner",
        "vstor_v":       "vstor_v",
        "light":         "light",
        "status":        "status",
        "vcell_v":       "vcell_v",
        "period_ns":     "period_ns",
        "p_cell_uw":     "p_cell_uw",
        "p_mpp_uw":      "p_max_uw",
        "cell_pct":      "cell_power_pct",
        "p_stor_uw":     "p_stor_uw",
        "eff_model_pct": "efficiency_pct",
    },
    "pv": {
        "kind":          "point",
        "vcell_v":       "vcell_v",
        "i_cell_ma":     "i_cell_ma",
        "p_cell_uw":     "p_cell_uw",
    },
    "profile": {
        "time_us":       "time_us",
        "light":         "light",
        "state":         "state",
        "vcell_v":       "vcell_v",
        "period_ns":     "period_ns",
        "p_cell_uw":     "p_cell_uw",
        "p_mpp_uw":      "p_max_uw",
        "cell_pct":      "cell_power_pct",
        "p_stor_uw":     "p_stor_uw",
        "stor_pct":      "stor_pct",
    },
}
TEXT_COLUMNS  = ("corner", "status", "kind")
POINT_KEYS    = ("corner", "vstor_v", "light", "status")
PASSED        = "ok"
PV_POINTS     = ("sweep", "mpp", "operating")
RATIO_COLUMNS = ("cell_pct", "stor_pct")
SINGLE_KINDS  = ("efficiency",)
FAULT_KEYS    = ("fault", "efficiency_pct", "efficiency_fault_pct")

PV_LIGHT = re.compile(r"(?:^|,)\s*light\s+([^\s,]+)\s*(?:,|$)")


class RecordError(Exception):
    pass


def kind_of(header, path):
    columns = set(header)
    kinds = [kind for kind, names in COLUMNS.items() if columns.issuperset(names)]
    if len(kinds) != 1:
        wanted = "; ".join(f"{kind}: {', '.join(names)}" for kind, names in COLUMNS.items())
        found = "several kinds" if kinds else "no kind"
        raise RecordError(f"{path}: columns {', '.join(header)} match {found} of record ({wanted})")
    return kinds[0]


# ------------------------------------------------------------------------
#  Fields
# ------------------------------------------------------------------------

def number(text, name, where):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{where}: {name} {text!r} is not a number") from None
    return value


def finite(text, name, where):
    value = number(text, name, where)
    if not math.isfinite(value):
        raise RecordError(f"{where}: {name} is not finite")
    return value


def parse_row(kind, fields, where):
    """One data line in the record's own names, checked for its kind."""
    for name in TEXT_COLUMNS:
        if name in COLUMNS[kind] and not fields[name]:
            raise RecordError(f"{where}: {name} is empty")
    row = {}

    if kind == "efficiency":
        # A failed model run leaves its figures empty, and they are never
        # read as numbers, so a failed point cannot be plotted.
        passed = fields["status"] == PASSED
        for name in COLUMNS[kind]:
            if name in TEXT_COLUMNS:
                row[name] = fields[name]
            elif name in POINT_KEYS or passed:
                row[name] = finite(fields[name], name, where)
            else:
                row[name] = None
        return row

    if kind == "pv":
        if fields["kind"] not in PV_POINTS:
            raise RecordError(f"{where}: kind {fields['kind']!r} is none of {', '.join(PV_POINTS)}")
        row["kind"] = fields["kind"]
        for name in COLUMNS[kind]:
            if name not in TEXT_COLUMNS:
                row[name] = finite(fields[name], name, where)
        return row

    for name in COLUMNS[kind]:
        row[name] = number(fields[name], name, where)

    # ratios to the maximum are nan only in the dark, where the maximum is 0
    for name, value in row.items():
        if math.isfinite(value):
            continue
        if name in RATIO_COLUMNS and math.isnan(value) and row["p_mpp_uw"] == 0:
            row[name] = None
            continue
        raise RecordError(f"{where}: {name} is not finite")
    return row


def internal(kind, row):
    return {COLUMNS[kind][name]: value for name, value in row.items()}


# ------------------------------------------------------------------------
#  Records
# ------------------------------------------------------------------------

def read_csv(path):
    """(kind, rows, first comment line) of one record, rows in internal names."""
    with open(path, newline="") as handle:
        lines = handle.read().splitlines()
    comment = lines[0][1:].strip() if lines and lines[0].startswith("#") else ""
    numbered = [(number, record) for number, record in
                enumerate(csv.reader(lines), start=1)
                if record and not record[0].startswith("#")]
    if len(numbered) < 2:
        raise RecordError(f"{path} holds no data rows")

    header = [name.strip().lower() for name in numbered[0][1]]
    if len(set(header)) != len(header):
        raise RecordError(f"{path}: repeated column in {header}")
    kind = kind_of(header, path)

    rows = []
    for line_number, record in numbered[1:]:
        where = f"{path} line {line_number}"
        if len(record) != len(header):
            raise RecordError(f"{where}: {len(record)} fields, the header has {len(header)}")
        fields = {name: text.strip() for name, text in zip(header, record)}
        rows.append(internal(kind, parse_row(kind, fields, where)))
    return kind, rows, comment


def check_efficiency(path, rows):
    seen = set()
    for row in rows:
        point = (row["corner"], round(row["vstor_v"], 3), round(row["light"], 4))
        if point in seen:
            raise RecordError(f"{path}: {point[0]}, {point[1]:g} V, light {point[2]:g} appears twice")
        seen.add(point)


def check_pv(path, rows, comment):
    """Adds the record's light, which only its first comment line gives, to every row."""
    match = PV_LIGHT.search(comment)
    if not match:
        raise RecordError(f"{path}: the first comment line names no light ({comment!r})")
    light = finite(match.group(1), "light", path)
    if not 0 < light <= 1:
        raise RecordError(f"{path}: light {light:g} is outside 0 to 1")

    counts = {point: sum(row["point"] == point for row in rows) for point in PV_POINTS}
    if counts["sweep"] < 2:
        raise RecordError(f"{path}: {counts['sweep']} sweep rows, at least 2 are needed")
    for point in ("mpp", "operating"):
        if counts[point] != 1:
            raise RecordError(f"{path}: {counts[point]} {point} rows, exactly one is needed")
    for row in rows:
        row["light"] = light
    return light


def check_profile(path, rows):
    times = [row["time_us"] for row in rows]
    if len(times) < 2 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise RecordError(f"{path}: time_us must rise through at least two rows")


def read_records(folder):
    """{kind: [(path, rows)]} for every CSV in the folder; an absent folder gives none."""
    found = {kind: [] for kind in COLUMNS}
    if not folder or not os.path.isdir(folder):
        return found

    pv_lights = {}
    for path in sorted(glob.glob(os.path.join(folder, "*.csv"))):
        kind, rows, comment = read_csv(path)
        if kind == "efficiency":
            check_efficiency(path, rows)
        elif kind == "pv":
            light = check_pv(path, rows, comment)
            if light in pv_lights:
                raise RecordError(f"{pv_lights[light]} and {path} are both P-V records at light {light:g}")
            pv_lights[light] = path
        else:
            check_profile(path, rows)
        found[kind].append((path, rows))

    for kind in SINGLE_KINDS:
        if len(found[kind]) > 1:
            raise RecordError(f"{folder} holds {len(found[kind])} {kind} records, "
                              f"{', '.join(path for path, _ in found[kind])}; keep one")
    found["pv"].sort(key=lambda record: -record[1][0]["light"])
    return found


def failed_points(rows):
    """The efficiency record's rows whose model run did not finish."""
    return [row for row in rows if row["status"] != PASSED]


# ------------------------------------------------------------------------
#  Share-phase fault record
# ------------------------------------------------------------------------

def read_fault(path):
    """{fault, efficiency_pct, efficiency_fault_pct, move_pts} or None where the record is absent."""
    if not path or not os.path.isfile(path):
        return None
    record = {}
    with open(path) as handle:
        for line_number, line in enumerate(handle, start=1):
            line = line.split("#", 1)[0].strip()
            if not line:
                continue
            match = re.fullmatch(r"(\w+)\s*=\s*(\S+)(\s+\S+)?", line)
            if not match:
                raise RecordError(f"{path} line {line_number}: expected 'name = value', found {line!r}")
            record[match.group(1)] = match.group(2)
    if missing := [key for key in FAULT_KEYS if key not in record]:
        raise RecordError(f"{path} lacks {', '.join(missing)}")
    for key in FAULT_KEYS[1:]:
        record[key] = finite(record[key], key, path)
    record["move_pts"] = record["efficiency_fault_pct"] - record["efficiency_pct"]
    return record
