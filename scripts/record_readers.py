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

# Each CSV in the records folder is known by its header, which must hold
# the columns of exactly one kind.
KINDS = {
    "efficiency": ("corner", "light", "vstor_v", "efficiency_pct", "cell_power_pct"),
    "pv":         ("light", "vcell_v", "p_cell_uw"),
    "profile":    ("time_us", "light", "p_max_uw", "p_cell_uw", "p_stor_uw"),
}
TEXT_COLUMNS  = ("corner",)
FAULT_KEYS    = ("fault", "efficiency_pct", "efficiency_fault_pct")


class RecordError(Exception):
    pass


def kind_of(header, path):
    columns = set(header)
    kinds = [kind for kind, needed in KINDS.items() if columns.issuperset(needed)]
    if len(kinds) != 1:
        wanted = "; ".join(f"{kind}: {', '.join(needed)}" for kind, needed in KINDS.items())
        found = "several kinds" if kinds else "no kind"
        raise RecordError(f"{path}: columns {', '.join(header)} match {found} of record ({wanted})")
    return kinds[0]


def read_csv(path):
    with open(path, newline="") as handle:
        records = [record for record in csv.reader(handle) if record and not record[0].startswith("#")]
    if len(records) < 2:
        raise RecordError(f"{path} holds no data rows")
    header = [name.strip().lower() for name in records[0]]
    if len(set(header)) != len(header):
        raise RecordError(f"{path}: repeated column in {header}")
    kind = kind_of(header, path)

    rows = []
    for number, record in enumerate(records[1:], start=2):
        if len(record) != len(header):
            raise RecordError(f"{path} line {number}: {len(record)} fields, the header has {len(header)}")
        row = {}
        for name, text in zip(header, record):
            text = text.strip()
            if name in TEXT_COLUMNS:
                if not text:
                    raise RecordError(f"{path} line {number}: {name} is empty")
                row[name] = text
                continue
            try:
                value = float(text)
            except ValueError:
                raise RecordError(f"{path} line {number}: {name} {text!r} is not a number") from None
            if not math.isfinite(value):
                raise RecordError(f"{path} line {number}: {name} is not finite")
            row[name] = value
        rows.append(row)
    return kind, rows


def read_records(folder):
    """{kind: [(path, rows)]} for every CSV in the folder; an absent folder gives none."""
    found = {kind: [] for kind in KINDS}
    if not folder or not os.path.isdir(folder):
        return found
    for path in sorted(glob.glob(os.path.join(folder, "*.csv"))):
        kind, rows = read_csv(path)
        found[kind].append((path, rows))
    for kind in ("efficiency", "pv"):
        if len(found[kind]) > 1:
            raise RecordError(f"{folder} holds {len(found[kind])} {kind} records, "
                              f"{', '.join(path for path, _ in found[kind])}; keep one")
    return found


# ------------------------------------------------------------------------
#  Share-phase fault record
# ------------------------------------------------------------------------

def read_fault(path):
    """{fault, efficiency_pct, efficiency_fault_pct, move_pts} or None where the record is absent."""
    if not path or not os.path.isfile(path):
        return None
    record = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            line = line.split("#", 1)[0].strip()
            if not line:
                continue
            match = re.fullmatch(r"(\w+)\s*=\s*(\S+)(\s+\S+)?", line)
            if not match:
                raise RecordError(f"{path} line {number}: expected 'name = value', found {line!r}")
            record[match.group(1)] = match.group(2)
    if missing := [key for key in FAULT_KEYS if key not in record]:
        raise RecordError(f"{path} lacks {', '.join(missing)}")
    for key in FAULT_KEYS[1:]:
        try:
            record[key] = float(record[key])
        except ValueError:
            raise RecordError(f"{path}: {key} {record[key]!r} is not a number") from None
        if not math.isfinite(record[key]):
            raise RecordError(f"{path}: {key} is not finite")
    record["move_pts"] = record["efficiency_fault_pct"] - record["efficiency_pct"]
    return record
