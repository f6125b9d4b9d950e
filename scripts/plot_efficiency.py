#!/usr/bin/env python3
# ------------------------------------------------------------------------
#  plot_efficiency.py
#  Efficiency and cell power against light and storage
# ------------------------------------------------------------------------

import argparse
import json
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import plot_common     # noqa: E402
import record_readers  # noqa: E402
import signoff_tables  # noqa: E402
from plot_common import plt  # noqa: E402

SIGNOFF   = "build/signoff/roltrip/spec"
GENERATOR = "scripts/plot_efficiency.py (make plot-efficiency)"
COLOURS   = {0.85: "tab:blue", 0.9: "tab:green", 0.95: "tab:red"}
MARKERS   = {"tt": "o", "slow_cold": "v", "fast_hot": "^"}
LINES     = {"tt": "-", "slow_cold": "--", "fast_hot": ":"}

# light of each transistor figure, None where the run names it
EFFICIENCY_FIGURES = {"typ.efficiency_pct": None, "step.eff_dim_pct": "dim"}
POWER_FIGURES      = {"step.p_full_pct": 1.0, "step.p_dim_pct": "dim"}


def colour(vstor):
    return COLOURS.get(round(vstor, 2), "tab:gray")


def transistor_points(results, figures, dim_light):
    """{(figure, where): (light, vstor, corner, value)}, one point per run."""
    points = {}
    for result in results:
        if result.row.figure not in figures:
            continue
        for value, where, _, _ in result.values:
            corner, conditions, _ = signoff_tables.parse_where(where)
            light = figures[result.row.figure]
            light = dim_light if light == "dim" else light
            light = float(conditions.get("light", 1.0)) if light is None else light
            vstor = float(conditions["vdd"]) if "vdd" in conditions else None
            points[(result.row.figure, where)] = (light, vstor, corner, value)
    return list(points.values())


def model_lines(rows, column):
    """{(corner, vstor): [(light, value)]}, with None where the model run failed."""
    lines = {}
    for row in rows:
        lines.setdefault((row["corner"], round(row["vstor_v"], 3)), []).append((row["light"], row[column]))
    return {key: sorted(pairs) for key, pairs in sorted(lines.items())}


def panel(axis, lines, points, label, least):
    failed = False
    for (corner, vstor), pairs in lines.items():
        # a failed run is a gap in the line and a cross on the light axis
        axis.plot([light * 100 for light, _ in pairs],
                  [math.nan if value is None else value for _, value in pairs],
                  color=colour(vstor), linestyle=LINES.get(corner, "-."), linewidth=0.9, marker=".",
                  markersize=3, label=f"model, {corner}, {vstor:g} V")
        for light, value in pairs:
            if value is None:
                axis.plot(light * 100, 0.04, "x", color=colour(vstor), markersize=6,
                          transform=axis.get_xaxis_transform(), clip_on=False)
                failed = True
    for light, vstor, corner, value in points:
        axis.plot(light * 100, value, MARKERS.get(corner, "s"), color=colour(vstor or 0),
                  markersize=4, markerfacecolor="none")
    if failed:
        axis.plot([], [], "x", color="black", markersize=6, label="model run failed")
    if points:
        for corner, marker in MARKERS.items():
            axis.plot([], [], marker, color="black", markerfacecolor="none", markersize=4,
                      label=f"transistors, {corner}")

    axis.set_xlabel("Light (%)")
    axis.set_ylabel(label)
    axis.set_xlim(25, 105)
    values = [value for pairs in lines.values() for _, value in pairs if value is not None]
    values += [value for *_, value in points]
    if values:
        axis.set_ylim(min(least, min(values) - 2), max(100 if least > 80 else 80, max(values) + 2))


def plot(results, records, dim_light, source, footer, out):
    efficiency = records["efficiency"][0][1] if records["efficiency"] else []

    plot_common.style()
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.5, 3.6))
    panel(left, model_lines(efficiency, "efficiency_pct"),
          transistor_points(results, EFFICIENCY_FIGURES, dim_light), "Efficiency (%)", 40)
    panel(right, model_lines(efficiency, "cell_power_pct"),
          transistor_points(results, POWER_FIGURES, dim_light), "Cell power / maximum (%)", 85)
    right.axhline(90, color="black", linestyle="--", linewidth=0.7)
    for vstor, shade in COLOURS.items():
        right.plot([], [], "s", color=shade, markersize=4, label=f"storage {vstor:g} V")

    left.set_title("Efficiency", fontsize=9)
    right.set_title("Cell power", fontsize=9)
    right.legend(loc="center left", bbox_to_anchor=(1.02, 0.5))
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.text(0.01, 0.015, footer, fontsize=6.5)
    plot_common.save(figure, out, source, GENERATOR)


def model_source(records, folder):
    if not records["efficiency"]:
        print(f"plot_efficiency: no model efficiency record in {folder}, so the plot holds no model lines",
              file=sys.stderr)
        return f"no model record in {folder}"
    path, rows = records["efficiency"][0]
    for row in record_readers.failed_points(rows):
        print(f"plot_efficiency: the model run at {row['corner']}, {row['vstor_v']:g} V, light "
              f"{row['light'] * 100:g} % ended {row['status']}, drawn as a cross", file=sys.stderr)
    return f"model lines from the real-number model's record {path} (make model-sweep, {plot_common.file_commit(path)})"


def transistor_source(args):
    """(results, note); no results where the sign-off run's tables are both absent."""
    if not os.path.exists(args.table) and not os.path.exists(args.values):
        print(f"plot_efficiency: {args.table} and {args.values} are missing, so the plot holds no transistor "
              "points", file=sys.stderr)
        return [], "no transistor points, because no sign-off run's tables were present"
    results = signoff_tables.load_results(args.config, args.table, args.values)
    return results, (f"transistor points from the sign-off run of commit {plot_common.git_commit(args.commit)}, "
                     "extracted slice with the other blocks from their schematics")


def footer(source):
    text = source[:1].upper() + source[1:] + "."
    return text.replace(", and ", ",\nand ", 1)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot efficiency and cell power against light.")
    parser.add_argument("--config", default="signoff/roltrip.toml")
    parser.add_argument("--table", default=f"{SIGNOFF}/table.md")
    parser.add_argument("--values", default=f"{SIGNOFF}/values.csv")
    parser.add_argument("--records", default="doc/records", help="folder of the model's records")
    parser.add_argument("--cell", default="spice/cell.json")
    parser.add_argument("--commit", help="commit of the sign-off run (default: git rev-parse --short HEAD)")
    parser.add_argument("--out", default="doc/efficiency.png")
    args = parser.parse_args(argv)

    try:
        with open(args.cell) as handle:
            dim_light = float(json.load(handle)["dim_light"])
        records = record_readers.read_records(args.records)
        results, transistors = transistor_source(args)
        if not results and not records["efficiency"]:
            raise plot_common.PlotError("neither a model efficiency record nor a sign-off run, so nothing to plot")
        source = f"{model_source(records, args.records)}, and {transistors}"
        plot(results, records, dim_light, source, footer(source), args.out)
    except (signoff_tables.TableError, record_readers.RecordError, plot_common.PlotError,
            OSError, KeyError, ValueError) as error:
        print(f"plot_efficiency: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
