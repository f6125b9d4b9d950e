#!/usr/bin/env python3
# ------------------------------------------------------------------------
#  datasheet.py
#  Writes the roltrip datasheet from the sign-off run
# ------------------------------------------------------------------------

import argparse
import glob
import json
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cell_fit        # noqa: E402
import record_readers  # noqa: E402
import png_note        # noqa: E402
import signoff_tables  # noqa: E402

# ------------------------------------------------------------------------
#  Settings
# ------------------------------------------------------------------------

SIGNOFF     = "build/signoff"
MODEL_BENCH = "model"
VLOC_FIGURE = "vloc_max_v"
NODE_LIMIT  = 1.8
TOP_CELL    = "roltrip"
STACK_TOP   = "S3A_2, S3B_2, S7A_1 and S7B_1"

PINS = {
    "VCELL":  ("input",  "main cell positive terminal"),
    "VPILOT": ("input",  "pilot cell positive terminal, 1/100 of the main cell's area"),
    "VSTOR":  ("inout",  "storage element positive terminal, 0.85 to 0.95 V"),
    "VSS":    ("ground", "cell and storage negative terminal, substrate"),
    "PD":     ("input",  "power-down, active high, VSTOR logic level"),
}

BLOCKS = [
    ("power stage",         "pwr_slice, two instances", "both tripler halves, share switches, input decoupling, drivers and level shifters"),
    ("local supply",        "replica",                  "3 % tripler with bootstrapped high-side gates, makes VLOC"),
    ("tracking comparator", "cmp_track",                "CM and the dim-light headroom flag DIM"),
    ("comparator",          "cmp, three instances",     "CA and CB (95 % checks) and CL (VLOC ready)"),
    ("bias",                "cmp_bias",                 "self-biased reference for Running, trickle core for Dim, ready flag"),
    ("sensing",             "sense",                    "res_high_po dividers and the VS low-pass filter"),
    ("controller",          "controller",               "four-latch asynchronous phase controller"),
    ("start-up",            "startup",                  "light detect, enable comparator CE, reset, backup switch, power-down"),
]

STATES = [
    ("Dark",       "no light",                            "reset", "off",                 "stopped",   "open"),
    ("Power-down", "light, PD high",                      "reset", "off",                 "stopped",   "open"),
    ("Dim",        "light, PD low, CE low",               "reset", "trickle bias and CE", "stopped",   "open"),
    ("Starting",   "CE high, bias ready, VLOC not ready", "runs",  "on",                  "switching", "open"),
    ("Running",    "CE high, bias ready, VLOC ready",     "runs",  "on",                  "switching", "switching"),
]

TRANSITIONS = [
    ("Dark",                "Power-down or Dim", "the pilot rises above the light threshold, PD selects which"),
    ("Dim",                 "Starting",          "CE rises (the tripler can lift charge into storage) and the bias is ready"),
    ("Starting",            "Running",           "CL reports VLOC at 2.5 times the cell voltage or more"),
    ("Running",             "Starting",          "CL reports VLOC low again"),
    ("Starting, Running",   "Dim",               "CE falls"),
    ("any but Dark",        "Power-down",        "PD is asserted"),
    ("any",                 "Dark",              "the pilot falls below the light threshold"),
]

# Device classes of the kit, with the node that sets each one's highest voltage
DEVICE_CLASSES = [
    ("1.8 V transistors",       ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"), "vloc_start",
     "VLOC, on the high-side gates and the replica's output; at a start, the replica's stack top "
     f"({STACK_TOP})"),
    ("accumulation capacitors", ("pfet_01v8",), "cell",
     "cell voltage across the oxide, two cell voltages from well to substrate"),
    ("MIM capacitors",          ("cap_mim_m3_1",), "vloc", "VLOC, across the VLOC hold capacitor"),
    ("high-resistance poly",    ("res_high_po",), "vloc", "VLOC, across the VLOC sense divider"),
]

TIMING_ROWS = ("cold_start", "cold_start_dim", "bias_startup", "wake")

CONDITION_ORDER = ("light", "vdd", "skew", "pd")


class DatasheetError(Exception):
    pass


# ------------------------------------------------------------------------
#  reStructuredText
# ------------------------------------------------------------------------

def title(text, rule, over=False):
    line = rule * len(text)
    return ([line] if over else []) + [text, line, ""]


def table(header, rows):
    rows = [[str(cell) for cell in row] for row in rows]
    for row in rows:
        if len(row) != len(header):
            raise DatasheetError(f"table row {row} has {len(row)} cells, the header {len(header)}")
        if not row[0]:
            raise DatasheetError(f"table row {row} has an empty first cell")
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(f"{cell:<{width}}" for cell, width in zip(cells, widths)).rstrip()

    return [rule, line(header), rule, *(line(row) for row in rows), rule, ""]


def paragraph(text, width=76):
    words, lines, current = text.split(), [], ""
    for word in words:
        if current and len(current) + 1 + len(word) > width:
            lines.append(current)
            current = word
        else:
            current = f"{current} {word}" if current else word
    if current:
        lines.append(current)
    return lines + [""]


def figure(path, caption):
    return [f".. figure:: {path}", "   :width: 100%", "", *("   " + line if line else ""
                                                          for line in paragraph(caption, 73))]


# ------------------------------------------------------------------------
#  Numbers and conditions
# ------------------------------------------------------------------------

def number(value, digits=4):
    text = f"{value:.{digits}g}"
    return text if "e" not in text else f"{value:.3e}"


def with_unit(value, unit):
    return f"{number(value)} {unit}".strip()


def condition(name, value):
    if name == "vdd":
        return f"storage {float(value):g} V"
    if name == "light":
        light = float(value)
        return "dark" if light == 0 else f"light {light * 100:g} %"
    if name == "skew":
        return f"skew {float(value):+g} sigma" if float(value) else "no skew"
    if name == "pd":
        return "PD high" if float(value) else "PD low"
    return f"{name} {value}"


def order(name):
    return CONDITION_ORDER.index(name) if name in CONDITION_ORDER else len(CONDITION_ORDER)


def conditions_text(row):
    parts = []
    for name, value in sorted(row.at.items(), key=lambda pair: order(pair[0])):
        values = value if isinstance(value, list) else [value]
        if name == "light" and all(float(one) == 0 for one in values):
            parts.append("dark")
            continue
        if len(values) == 1:
            parts.append(condition(name, values[0]))
            continue
        if name == "vdd":
            parts.append("storage " + " and ".join(f"{float(one):g}" for one in values) + " V")
        elif name == "light":
            parts.append("light " + " to ".join(f"{float(one) * 100:g}" for one in (values[0], values[-1])) + " %"
                         if len(values) > 2 else "light " + " and ".join(f"{float(one) * 100:g}" for one in values) + " %")
        elif name == "skew":
            parts.append("skew " + " and ".join(f"{float(one):+g}" for one in values) + " sigma")
        elif name == "pd":
            parts.append("PD low and high")
        else:
            parts.append(f"{name} " + ", ".join(str(one) for one in values))
    if row.samples:
        parts.append(f"{row.samples} samples, {row.statistic}")
    if row.corners:
        parts.append(", ".join(row.corners) + " only")
    return ", ".join(parts) or "every corner"


def where_text(where):
    corner, conditions, remark = signoff_tables.parse_where(where)
    parts = [condition(name, value) for name, value in sorted(conditions.items(), key=lambda pair: order(pair[0]))
             if name != "sample"]
    if "sample" in conditions:
        parts.append(f"sample {conditions['sample']}")
    parts += [remark] if remark else []
    return f"{corner} ({', '.join(parts)})" if parts else corner


def limit_text(row):
    parts = []
    if row.min is not None:
        parts.append(f"at least {with_unit(row.min, row.unit)}")
    if row.max is not None:
        parts.append(f"at most {with_unit(row.max, row.unit)}")
    return ", ".join(parts) or "none"


def result_text(result):
    if not result.measured:
        return "not measured"
    text = with_unit(result.worst, result.row.unit)
    if not result.within:
        text += ", unmet" if result.row.stretch else ", missed"
    return text


# ------------------------------------------------------------------------
#  Sources of figures
# ------------------------------------------------------------------------

def deck_text(path, root, seen=None):
    seen = set() if seen is None else seen
    full = os.path.join(root, path)
    if full in seen or not os.path.isfile(full):
        return ""
    seen.add(full)
    with open(full) as handle:
        text = handle.read()
    parts = [text]
    for included in re.findall(r"^\s*\.include\s+\"?([^\s\"]+)\"?", text, re.M | re.I):
        parts.append(deck_text(included, root, seen))
    return "\n".join(parts)


def bench_sources(config, root="."):
    """{bench: 'model', 'extracted' or 'schematic'}, by whether its deck holds a drawn cell."""
    drawn = [cell["name"] for cell in config.get("cell", []) if cell.get("extracted")]
    sources = {MODEL_BENCH: "model"}
    for bench in config.get("bench", []):
        if bench["name"] == MODEL_BENCH:
            continue
        if "deck" not in bench:
            sources[bench["name"]] = "model" if "model" in bench.get("command", "") else "schematic"
            continue
        text = deck_text(bench["deck"], root)
        if not text:
            raise DatasheetError(f"deck {bench['deck']} of bench {bench['name']} is missing")
        holds = any(re.search(rf"^\s*x\S*\s[^\n]*\b{re.escape(cell)}\b", text, re.M | re.I) for cell in drawn)
        sources[bench["name"]] = "extracted" if holds else "schematic"
    return sources


def source_text(result, sources):
    kind = sources.get(result.row.bench)
    if kind is None:
        raise DatasheetError(f"row {result.row.name}: bench {result.row.bench} is in no configuration")
    return {"model": "model", "extracted": "extracted slice", "schematic": "schematic"}[kind]


# ------------------------------------------------------------------------
#  Inputs
# ------------------------------------------------------------------------

def git(arguments, fallback=None):
    try:
        done = subprocess.run(["git", *arguments], capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        if fallback is not None:
            return fallback
        raise DatasheetError(f"git {' '.join(arguments)} failed") from None
    return done.stdout.strip()


def top_pins(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path} is missing")
    with open(path) as handle:
        match = re.search(rf"^\.subckt\s+{TOP_CELL}\s+([^\n]+)", handle.read(), re.M | re.I)
    if not match:
        raise DatasheetError(f"{path} holds no .subckt {TOP_CELL}")
    pins = match.group(1).split()
    if sorted(pins) != sorted(PINS):
        raise DatasheetError(f"{path}: pins {pins} differ from the datasheet's {list(PINS)}")
    return pins


def device_models(folder):
    found = set()
    for path in glob.glob(os.path.join(folder, "*.sch")):
        with open(path) as handle:
            found.update(re.findall(r"sky130_fd_pr/(\w+)\.sym", handle.read()))
    if not found:
        raise DatasheetError(f"no kit device found in {folder}/*.sch")
    listed = {model for _, models, _, _ in DEVICE_CLASSES for model in models}
    if unknown := sorted(found - listed):
        raise DatasheetError(f"device classes without a rating line: {', '.join(unknown)}")
    return found


def load_signoff(config_path, table_path, values_path, report_path):
    config = signoff_tables.load_config(config_path)
    rows = signoff_tables.spec_rows(config)
    results = signoff_tables.join(rows, signoff_tables.read_table(table_path),
                                  signoff_tables.read_values(values_path), table_path)
    report = signoff_tables.read_report(report_path)
    return config, results, report


# ------------------------------------------------------------------------
#  Sections
# ------------------------------------------------------------------------

def section_design():
    lines = title("1 Design", "=")
    lines += paragraph(
        "Roltrip is a SKY130 hard macro that charges a 0.85 to 0.95 V thin-film storage element from a "
        "1 cm2 amorphous-silicon cell. A switched-capacitor tripler, split into two interleaved halves, "
        "lifts the cell voltage to storage. Its flying capacitors are pfet_01v8 devices used in "
        "accumulation, with the gate as the positive plate and the n-well, source and drain as the bottom "
        "plate. Before the bottom plates are grounded, a share phase connects the bottom plates of the two "
        "halves, so about half of their charge is reused instead of being lost.")
    lines += paragraph(
        "The controller holds the cycle-mean cell voltage at 0.62 times the open-circuit voltage of a pilot "
        "cell of 1/100 the main cell's area, by raising or throttling its switching rate. A replica tripler "
        "at 3 % of the main stage makes the local supply VLOC for the gates of the high-side switches, and "
        "every other block runs from storage. The controller is an asynchronous transistor-level circuit of "
        "four latches and current-starved delay cells, and the macro holds no synthesised logic.")
    lines += paragraph("The macro contains the following blocks.")
    lines += table(["Block", "Cell", "Duty"], BLOCKS)
    return lines


def section_pins(pins):
    lines = title("2 Pins", "=")
    lines += paragraph("The following table lists the pins in the order of the top-level subcircuit.")
    lines += table(["Pin", "Direction", "Description"], [(pin, *PINS[pin]) for pin in pins])
    return lines


def section_conditions(limits, cell):
    corners = limits.get("corner", [])
    if not corners:
        raise DatasheetError("the limits name no corner")
    temps = [corner["temp"] for corner in corners]
    lines = title("3 Operating conditions", "=")
    lines += paragraph("The macro is specified over the following ranges.")
    lines += table(["Quantity", "Minimum", "Maximum", "Unit"], [
        ("temperature",               f"{min(temps):g}", f"{max(temps):g}", "C"),
        ("light",                     f"{cell['dim_light'] * 100:g}", "100", "% of full light"),
        ("storage voltage",           "0.85", "0.95", "V"),
    ])
    lines += paragraph(
        "Storage is a source in series with 20 ohm, and the loss in that resistance counts against the "
        "macro. The cell model is held at 25 C at every corner.")

    lines += title("3.1 Corners", "-")
    lines += paragraph("Every row is judged at the following corners unless the row names fewer.")
    rows = []
    for corner in corners:
        rows.append((corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                     corner.get("res", "typical"), corner.get("cap", "typical")))
    lines += table(["Corner", "Process", "Storage (V)", "Temperature (C)", "Resistors", "Capacitors"], rows)

    lines += title("3.2 Cell", "-")
    lines += paragraph(
        f"The cell is a single-diode model fitted to the specification's figures, with the photocurrent "
        f"proportional to light. The pilot cell has 1/{1 / cell['pilot_area']:g} of its area. The following table "
        f"gives the fitted cell's figures.")
    full, dim = cell["figures"]["1.0"], cell["figures"][f"{cell['dim_light']:g}"]
    k = cell["k_fraction"]
    rows = [
        ("short-circuit current (mA)", f"{full['isc_a'] * 1e3:.3f}", f"{dim['isc_a'] * 1e3:.3f}"),
        ("open-circuit voltage (mV)",  f"{full['voc_v'] * 1e3:.1f}", f"{dim['voc_v'] * 1e3:.1f}"),
        ("maximum power (uW)",         f"{full['pmax_w'] * 1e6:.1f}", f"{dim['pmax_w'] * 1e6:.1f}"),
        ("maximum-power voltage (mV)", f"{full['vmp_v'] * 1e3:.1f}", f"{dim['vmp_v'] * 1e3:.1f}"),
        (f"tracked voltage, {k:g} Voc (mV)", f"{k * full['voc_v'] * 1e3:.1f}", f"{k * dim['voc_v'] * 1e3:.1f}"),
    ]
    lines += table(["Figure", "Full light", f"{cell['dim_light'] * 100:g} % light"], rows)
    parameters = cell["parameters"]
    lines += paragraph(
        f"The fit gives an ideality factor of {parameters['n']:.3f}, a series resistance of "
        f"{parameters['rs_ohm']:.1f} ohm and a shunt resistance of {parameters['rsh_ohm']:.1f} ohm.")
    return lines


def section_maxima(results, sources, models, cell):
    vloc = [result for result in results if result.row.figure.endswith("." + VLOC_FIGURE)]
    if not vloc:
        raise DatasheetError(f"no row reads a figure {VLOC_FIGURE}")
    if unmeasured := [result.row.name for result in vloc if not result.measured]:
        raise DatasheetError(f"VLOC rows without a figure: {', '.join(unmeasured)}")
    peak = max(vloc, key=lambda result: result.worst)

    lines = title("4 Absolute maxima", "=")
    lines += paragraph(
        "VLOC is the highest supply of the macro, at about three times the cell voltage less the replica's "
        f"drop. The design holds VLOC to {NODE_LIMIT:g} V. At each start at full light the replica's stack top "
        f"({STACK_TOP}) rises above {NODE_LIMIT:g} V for a short time. The following table "
        "gives the highest VLOC that each whole-macro testbench reached over its corners and conditions.")
    rows = [(result.row.name, conditions_text(result.row), limit_text(result.row), result_text(result),
             where_text(result.where), source_text(result, sources)) for result in vloc]
    lines += table(["Row", "Conditions", "Limit", "Result", "Corner", "Source"], rows)

    voc = cell["figures"]["1.0"]["voc_v"]
    lines += paragraph(
        f"The following table holds every device class of the macro against {NODE_LIMIT:g} V. The highest "
        f"voltage is the peak VLOC of the table above ({with_unit(peak.worst, peak.row.unit)}, row "
        f"{peak.row.name}) except at a start on the replica's stack top, and across the flying capacitors, "
        f"where it is the cell's open-circuit voltage of {voc * 1e3:.0f} mV at full light and 25 C, and from "
        f"their wells to the substrate, where the tripler stacks two cell voltages ({2 * voc * 1e3:.0f} mV at "
        "most).")
    rows = []
    for name, classes, kind, node in DEVICE_CLASSES:
        used = [model for model in classes if model in models]
        if not used:
            continue
        if kind == "vloc_start":
            highest = (f"{with_unit(peak.worst, peak.row.unit)} on VLOC; above {NODE_LIMIT:g} V for a short "
                       "time at a start")
        elif kind == "vloc":
            highest = with_unit(peak.worst, peak.row.unit)
        else:
            highest = f"{voc:.3f} V and {2 * voc:.3f} V"
        rows.append((name, ", ".join(used), highest, node, f"{NODE_LIMIT:g} V"))
    lines += table(["Class", "Devices", "Highest", "Across", "Limit"], rows)
    lines += paragraph(
        "The macro carries no rating beyond the operating conditions of section 3 and the limits above.")
    return lines


def worst_by(result, name):
    groups = {}
    for value, where, _, _ in result.values:
        _, conditions, _ = signoff_tables.parse_where(where)
        key = conditions.get(name, "")
        if key not in groups or result.row.margin(value) < result.row.margin(groups[key][0]):
            groups[key] = (value, where)
    return groups


def section_states(by_name, sources):
    lines = title("5 States", "=")
    lines += paragraph(
        "The start-up block selects one of five states. Light means the pilot voltage above the light "
        "detect's threshold. The enable comparator CE compares a tap of the pilot voltage with a tap of "
        "storage, so it rises once three times the tracked cell voltage exceeds the storage voltage by a "
        "small margin, with hysteresis. The following table gives the states.")
    lines += table(["State", "Condition", "Controller", "Bias and comparators", "Replica", "Main stage"], STATES)
    lines += paragraph(
        "Reset holds the controller before its first state with every phase output low, so every switch is "
        "open and every start begins alike. In Starting the replica alone switches and lifts VLOC from "
        "storage, and the main stage joins once VLOC is ready. A backup switch charges VLOC from storage "
        "while VLOC is below storage, in every state but Dark. The following table gives the transitions.")
    lines += table(["From", "To", "Event"], TRANSITIONS)

    lines += title("5.1 Start and wake timing", "-")
    lines += paragraph(
        "A cold start begins with every node at 0 V when the light comes on. Wake begins when PD is "
        "released from a settled power-down with the light on. Both end when the cycle-averaged cell power reaches 90 % of "
        "the cell's maximum and holds it. The following table gives the timing rows, with the worst over "
        "the corners for each light level.")
    rows = []
    for name in TIMING_ROWS:
        result = by_name.get(name)
        if result is None:
            raise DatasheetError(f"the timing row {name} is not in the configuration")
        label = result.row.name + (" (stretch)" if result.row.stretch else "")
        if not result.measured:
            rows.append((label, conditions_text(result.row), limit_text(result.row), "not measured", "",
                         source_text(result, sources)))
            continue
        for light, (value, where) in sorted(worst_by(result, "light").items(), reverse=True):
            single = signoff_tables.Result(result.row, result.status, result.values, value, where)
            conditions = condition("light", light) if light else conditions_text(result.row)
            if light and "vdd" in result.row.at and not isinstance(result.row.at["vdd"], list):
                conditions += ", " + condition("vdd", result.row.at["vdd"])
            rows.append((label, conditions, limit_text(result.row), result_text(single),
                         where_text(where), source_text(result, sources)))
    lines += table(["Row", "Conditions", "Limit", "Result", "Corner", "Source"], rows)
    return lines


def characteristics_rows(results, sources, skip):
    rows = []
    for result in results:
        if result.row.name in skip:
            continue
        label = result.row.name + (" (stretch)" if result.row.stretch else "")
        rows.append((label, conditions_text(result.row), limit_text(result.row), result_text(result),
                     where_text(result.where) if result.measured else "", source_text(result, sources)))
    return rows


def section_characteristics(results, slice_results, sources, slice_sources, reports, commit):
    skip = set(TIMING_ROWS) | {result.row.name for result in results if result.row.figure.endswith("." + VLOC_FIGURE)}
    lines = title("6 Electrical characteristics", "=")
    verdicts = " and ".join(f"SIGNOFF {report['verdict']} for {name}" for name, report in reports)
    lines += paragraph(
        f"Every figure in this section comes from the sign-off run of commit {commit}, which ended in "
        f"{verdicts}. A result is the worst over the corners and conditions of its row. Efficiency is the "
        "power absorbed by the storage source over the cell's maximum power at the same light, and cell "
        "power is the cycle-averaged power drawn from the cell over that maximum.")
    lines += paragraph(
        "The source column says what was simulated. Extracted slice means a whole-macro testbench, which "
        "simulates the drawn power-stage slice from its capacitance-only extraction and every other block "
        "from its schematic. Schematic means a block testbench, and model means the real-number model. "
        "The extraction holds no wiring resistance, so whole-macro figures are optimistic by the amount "
        "that Roltrip measurements, section 2, estimates for the slice.")

    lines += title("6.1 Specification rows", "-")
    lines += paragraph(
        "The following table gives the rows of the specification. The timing rows are in section 5.1 and "
        "the VLOC rows in section 4.")
    locked = [result for result in results if result.row.locked]
    lines += table(["Row", "Conditions", "Limit", "Result", "Corner", "Source"],
                   characteristics_rows(locked, sources, skip))

    lines += title("6.2 Design rows", "-")
    lines += paragraph(
        "The following table gives the rows that the design adds for its own budgets, with the slice's "
        "own row from the slice's sign-off run of the same commit.")
    own = [result for result in results if not result.row.locked]
    rows = characteristics_rows(own, sources, skip)
    rows += [(name + " (slice run)", *rest) for name, *rest in characteristics_rows(slice_results, slice_sources, set())]
    lines += table(["Row", "Conditions", "Limit", "Result", "Corner", "Source"], rows)

    notes = [(result.row.name, result.row.about) for result in results if result.row.name not in skip]
    notes += [(result.row.name + " (slice run)", result.row.about) for result in slice_results]
    notes = [(name, about) for name, about in notes if about]
    lines += paragraph("The rows measure the following.")
    lines += table(["Row", "Measures"], notes)
    return lines


def profile_summary(path, rows):
    time = np.array([row["time_us"] for row in rows])
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise DatasheetError(f"{path}: time_us must rise through at least two rows")

    def energy(column):
        power = np.array([row[column] for row in rows])
        return float(np.sum(np.diff(time) * (power[1:] + power[:-1]) / 2))

    available = energy("p_max_uw")
    if available <= 0:
        raise DatasheetError(f"{path}: the available energy is not positive")
    lights = [row["light"] for row in rows]
    name = os.path.splitext(os.path.basename(path))[0]
    return (name, f"{time[-1] - time[0]:g}", f"{min(lights) * 100:.0f} to {max(lights) * 100:.0f}",
            f"{energy('p_cell_uw') / available * 100:.1f}", f"{energy('p_stor_uw') / available * 100:.1f}")


def section_model(records, folder, cell):
    lines = title("7 Model", "=")
    lines += paragraph(
        "The real-number model holds the cell, the tripler as an output impedance with its bottom-plate and "
        "gate-drive losses, the control power and the controller's state durations, with parameters from "
        "block runs at the same corner. Every figure in this section comes from the model's committed "
        "records, not from transistors.")

    lines += title("7.1 Efficiency over light and storage", "-")
    if records["efficiency"]:
        path, rows = records["efficiency"][0]
        columns = sorted({(row["corner"], round(row["vstor_v"], 3)) for row in rows},
                         key=lambda pair: (pair[0] != "tt", pair))
        lights = sorted({round(row["light"], 4) for row in rows})
        value = {(row["corner"], round(row["vstor_v"], 3), round(row["light"], 4)): row for row in rows}
        for column, label in (("efficiency_pct", "efficiency"), ("cell_power_pct", "cell power over maximum")):
            lines += paragraph(f"The following table gives the model's {label} in percent ({path}).")
            body = []
            for light in lights:
                cells = [f"{light * 100:g} %"]
                for corner, vstor in columns:
                    entry = value.get((corner, vstor, light))
                    if entry is None:
                        cells.append("not run")
                    elif entry["status"] != record_readers.PASSED:
                        cells.append(f"run {entry['status']}")
                    else:
                        cells.append(f"{entry[column]:.1f}")
                body.append(cells)
            lines += table(["Light"] + [f"{corner}, {vstor:g} V" for corner, vstor in columns], body)
        failed = record_readers.failed_points(rows)
        if failed:
            lines += paragraph(f"The model run did not finish at {len(failed)} of the {len(rows)} points, "
                               "which the tables mark with the run's status.")
    else:
        lines += paragraph(f"The model's efficiency record is not in {folder}, so this section is missing.")

    lines += title("7.2 Operating point", "-")
    if records["pv"]:
        body = []
        for path, rows in records["pv"]:
            light = rows[0]["light"]
            best = next(row for row in rows if row["point"] == "mpp")
            point = next(row for row in rows if row["point"] == "operating")
            pmax = cell_fit.max_power(cell["parameters"], light) * 1e6
            body.append((f"{light * 100:g} %", f"{best['vcell_v'] * 1e3:.1f}", f"{best['p_cell_uw']:.1f}",
                         f"{pmax:.1f}", f"{point['vcell_v'] * 1e3:.1f} mV, {point['p_cell_uw'] / pmax * 100:.1f} %"))
        names = ", ".join(path for path, _ in records["pv"])
        lines += paragraph(
            f"The following table gives the model's P-V sweeps ({names}): the model's maximum, the cell "
            "model's maximum for comparison, and the model's operating point with its power over that maximum.")
        lines += table(["Light", "Model maximum at (mV)", "Model maximum (uW)", "Cell maximum (uW)",
                        "Operating point"], body)
    else:
        lines += paragraph(f"The model's P-V records are not in {folder}, so this section is missing.")

    lines += title("7.3 Light profiles", "-")
    if records["profile"]:
        lines += paragraph(
            "The following table gives each light profile's cell energy and storage energy over the energy "
            "that the cell had available at its maximum.")
        lines += table(["Profile", "Length (us)", "Light (%)", "Cell energy (%)", "Storage energy (%)"],
                       [profile_summary(path, rows) for path, rows in records["profile"]])
    else:
        lines += paragraph(f"The model's light-profile records are not in {folder}, so this section is missing.")
    return lines


def patch_change(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"fault patch {path} is missing")
    head = []
    with open(path) as handle:
        for line in handle:
            if line.startswith(("---", "diff ", "Index:")):
                break
            head.append(line.strip())
    text = " ".join(line for line in head if line)
    sentences = re.split(r"(?<=\.)\s+", text)
    if sentences and sentences[0].lower().startswith("deliberate test bug"):
        first = sentences.pop(0)
        kept = re.sub(r"^deliberate test bug\s*:\s*", "", first, flags=re.I)
        if kept != first:
            sentences.insert(0, kept[:1].upper() + kept[1:])
    return " ".join(sentences)


def section_faults(configs, fault_record, fault_path):
    lines = title("8 Planted faults", "=")
    lines += paragraph(
        "Each planted fault is a patch that the sign-off run applies to a copy of the design. A fault is "
        "caught when the named check or row fails with the fault and passes without it. The following "
        "table gives every fault, the check that must catch it and whether the run caught it.")
    rows, changes, named = [], [], False
    for config_name, config, report_path in configs:
        if not config.get("fault"):
            continue
        outcomes = signoff_tables.fault_outcomes(signoff_tables.read_report(report_path), report_path)
        for entry in config["fault"]:
            name = entry.get("name") or os.path.splitext(os.path.basename(entry.get("patch", "")))[0]
            name = re.sub(r"[^\w.-]", "_", name)
            target, _, item = entry.get("fails", "").partition(":")
            must = f"row {item}" if target == "spec" and item else (target.upper() if target in ("lvs", "drc") else target)
            status, _ = outcomes.get(name, ("not run", ""))
            caught = {"pass": "caught", "fail": "not caught", "error": "could not run"}.get(status, status)
            move = "not run in the model" if fault_record else "not measured"
            if fault_record and fault_record["fault"] == name:
                named = True
                move = (f"{fault_record['move_pts']:+.2f} points ({fault_record['efficiency_pct']:.2f} to "
                        f"{fault_record['efficiency_fault_pct']:.2f} %)")
            rows.append((name, config_name, must, caught, move))
            if "patch" in entry:
                changes.append((name, patch_change(entry["patch"])))
    if not rows:
        raise DatasheetError("no [[fault]] entry in the configurations")
    if fault_record and not named:
        raise DatasheetError(f"{fault_path} names {fault_record['fault']}, which no [[fault]] entry lists")
    lines += table(["Fault", "Configuration", "Must fail", "Caught", "Model efficiency move"], rows)
    if fault_record is None:
        lines += paragraph(
            "The model's efficiency with the share-phase fault is not measured, because its record is not "
            "committed.")
    lines += paragraph("The faults change the design as follows.")
    for name, change in changes:
        lines += paragraph(f"{name}: {change}")
    return lines


def section_plots(folder, out_folder, records_present):
    lines = title("9 Plots", "=")
    lines += paragraph("Each plot names the run that made it and whether it comes from the model, a "
                       "schematic or the extracted slice.")
    plots = [
        ("9.1 Efficiency", "efficiency.png",
         "Efficiency and cell power against light, by storage voltage and corner. The transistor points "
         "at 30 % light are taken after the step from full light, at a skew of -3 and +3 sigma." +
         ("" if records_present else " The model's record is missing, so the plot holds the transistor "
                                     "points only.")),
        ("9.2 Cell", "cell_pv.png",
         "P-V curves of the fitted cell at full and 30 % light, with the maximum and the tracked point at "
         "0.62 Voc."),
        ("9.3 Cold start", "coldstart.png",
         "Cold start at full light with storage at 0.85 V: cell voltage, cell power over the maximum "
         "(0.5 us mean) and VLOC."),
        ("9.4 Light step", "light_step.png",
         "Step from full to 30 % light: cell voltage against the tracked voltage, cell power over the "
         "maximum of the present light (0.5 us mean) and VLOC."),
    ]
    for heading, name, caption in plots:
        lines += title(heading, "-")
        path = os.path.join(folder, name)
        if not os.path.isfile(path):
            lines += paragraph(f"The plot {name} is not built, so this figure is missing.")
            continue
        source = png_note.png_source(path)
        if not source:
            raise DatasheetError(f"{path} carries no source note; rebuild it with its generator")
        lines += figure(os.path.relpath(path, out_folder), f"{caption} Source: {source}.")

    lines += title("9.5 Slice layout", "-")
    layout = os.path.join(folder, "pwr_slice_layout.png")
    if os.path.isfile(layout):
        source = png_note.png_source(layout)
        if not source:
            made = git(["log", "-1", "--format=%h", "--", layout], fallback="")
            source = f"written by make layout-png ({f'committed with {made}' if made else 'not committed'})"
        lines += figure(os.path.relpath(layout, out_folder),
                        f"The drawn power-stage slice from its Magic layout. Source: {source}.")
    else:
        lines += paragraph("The slice layout picture is not built, so this figure is missing.")
    return lines


# ------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------

def build(args):
    commit = args.commit or git(["rev-parse", "--short", "HEAD"])
    config, results, report = load_signoff(args.config, args.table, args.values, args.report)
    slice_config, slice_results, slice_report = load_signoff(args.slice_config, args.slice_table,
                                                             args.slice_values, args.slice_report)
    with open(args.cell) as handle:
        cell = json.load(handle)
    records = record_readers.read_records(args.records)
    fault_record = record_readers.read_fault(args.fault_record)
    sources = bench_sources(config)
    slice_sources = bench_sources(slice_config)
    by_name = {result.row.name: result for result in results}

    lines = [f".. Generated by scripts/datasheet.py (make datasheet) from the sign-off run of commit {commit}; "
             "edit the generator, not this file.", ""]
    lines += title("Roltrip datasheet", "=", over=True)
    lines += section_design()
    lines += section_pins(top_pins(args.top))
    lines += section_conditions(config, cell)
    lines += section_maxima(results, sources, device_models(args.schematics), cell)
    lines += section_states(by_name, sources)
    lines += section_characteristics(results, slice_results, sources, slice_sources,
                                     [(config_name(args.config), report),
                                      (config_name(args.slice_config), slice_report)], commit)
    lines += section_model(records, args.records, cell)
    lines += section_faults(fault_configs(args), fault_record, args.fault_record)
    lines += section_plots(args.figures, os.path.dirname(os.path.abspath(args.out)), bool(records["efficiency"]))
    while lines and not lines[-1]:
        lines.pop()
    return "\n".join(lines) + "\n"


def config_name(path):
    return os.path.splitext(os.path.basename(path))[0]


def fault_configs(args):
    """(name, configuration, report) for every configuration in the sign-off folder."""
    reports = {os.path.abspath(args.config): args.report, os.path.abspath(args.slice_config): args.slice_report}
    paths = sorted(glob.glob(os.path.join(os.path.dirname(args.config) or ".", "*.toml")))
    paths = [path for path in paths if not path.endswith(".limits.toml")]
    for given in (args.config, args.slice_config):
        if os.path.abspath(given) not in map(os.path.abspath, paths):
            paths.append(given)
    found = []
    for path in paths:
        config = signoff_tables.load_config(path)
        name = config.get("name", config_name(path))
        report = reports.get(os.path.abspath(path), os.path.join(args.signoff, name, "report.json"))
        found.append((name, config, report))
    return found


def parse(argv):
    parser = argparse.ArgumentParser(description="Write the datasheet from the sign-off run.")
    parser.add_argument("--signoff", default=SIGNOFF, help="sign-off output of configurations without options here")
    parser.add_argument("--config", default="signoff/roltrip.toml")
    parser.add_argument("--table", default=f"{SIGNOFF}/roltrip/spec/table.md")
    parser.add_argument("--values", default=f"{SIGNOFF}/roltrip/spec/values.csv")
    parser.add_argument("--report", default=f"{SIGNOFF}/roltrip/report.json")
    parser.add_argument("--slice-config", default="signoff/pwr_slice.toml")
    parser.add_argument("--slice-table", default=f"{SIGNOFF}/pwr_slice/spec/table.md")
    parser.add_argument("--slice-values", default=f"{SIGNOFF}/pwr_slice/spec/values.csv")
    parser.add_argument("--slice-report", default=f"{SIGNOFF}/pwr_slice/report.json")
    parser.add_argument("--cell", default="spice/cell.json")
    parser.add_argument("--top", default="spice/roltrip.spice")
    parser.add_argument("--schematics", default="xschem")
    parser.add_argument("--records", default="doc/records", help="folder of the model's records")
    parser.add_argument("--fault-record", default="doc/records/fault_model.txt")
    parser.add_argument("--commit", help="commit of the sign-off run (default: git rev-parse --short HEAD)")
    parser.add_argument("--figures", default="doc", help="folder of the plots")
    parser.add_argument("--out", default="doc/datasheet.rst")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse(argv)
    try:
        text = build(args)
    except (DatasheetError, signoff_tables.TableError, record_readers.RecordError, png_note.NoteError,
            cell_fit.FitError, OSError, KeyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    with open(args.out, "w") as handle:
        handle.write(text)
    print(f"datasheet: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
