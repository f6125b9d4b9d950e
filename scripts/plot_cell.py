#!/usr/bin/env python3
# ------------------------------------------------------------------------
#  plot_cell.py
#  P-V curves of the fitted cell with the tracked point
# ------------------------------------------------------------------------

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cell_fit     # noqa: E402
import plot_common  # noqa: E402
from plot_common import plt  # noqa: E402

LIGHTS = ((1.0, "tab:blue"), (cell_fit.DIM_LIGHT, "tab:green"))
POINTS = 400


def curve(params, light):
    voc = cell_fit.open_circuit_voltage(params, light)
    voltage = np.linspace(0.0, voc, POINTS)
    power = np.array([v * cell_fit.cell_current(v, params, light) for v in voltage])
    return voltage, power


def plot(params, source, out):
    plot_common.style()
    figure, axis = plt.subplots(figsize=(6.0, 3.4))

    for light, colour in LIGHTS:
        voltage, power = curve(params, light)
        best = cell_fit.figures(params, light)
        tracked = cell_fit.K_FRACTION * best["voc_v"]
        tracked_power = tracked * cell_fit.cell_current(tracked, params, light)
        inside = voltage[power >= 0.9 * best["pmax_w"]]

        axis.plot(voltage * 1e3, power * 1e6, color=colour, label=f"{light * 100:.0f} % light")
        axis.axvspan(inside[0] * 1e3, inside[-1] * 1e3, color=colour, alpha=0.08)
        axis.plot(best["vmp_v"] * 1e3, best["pmax_w"] * 1e6, "o", color=colour, markersize=4,
                  markerfacecolor="none")
        axis.plot(tracked * 1e3, tracked_power * 1e6, "x", color="tab:red", markersize=6)
        axis.annotate(f"{tracked * 1e3:.0f} mV, {tracked_power / best['pmax_w'] * 100:.1f} % of maximum",
                      (tracked * 1e3, tracked_power * 1e6), textcoords="offset points", xytext=(6, 6),
                      fontsize=7)

    axis.plot([], [], "o", color="black", markerfacecolor="none", markersize=4, label="maximum")
    axis.plot([], [], "x", color="tab:red", markersize=6, label="tracked, 0.62 Voc")
    axis.set_xlabel("Cell voltage (mV)")
    axis.set_ylabel("Cell power (uW)")
    axis.set_xlim(0, None)
    axis.set_ylim(0, 1.12 * cell_fit.figures(params, 1.0)["pmax_w"] * 1e6)
    axis.legend(loc="upper left")
    axis.set_title("Cell P-V curves, shaded where the power is 90 % of maximum or more", fontsize=9)
    figure.tight_layout()
    plot_common.save(figure, out, source, "scripts/plot_cell.py (make plot-cell)")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the fitted cell's P-V curves.")
    parser.add_argument("--cell", default="spice/cell.json")
    parser.add_argument("--out", default="doc/cell_pv.png")
    args = parser.parse_args(argv)

    try:
        params = cell_fit.load(args.cell)
        source = (f"fitted single-diode cell model of {args.cell} (make cell, {plot_common.file_commit(args.cell)}), "
                  "25 C, no circuit")
        plot(params, source, args.out)
    except (plot_common.PlotError, cell_fit.FitError) as error:
        print(f"plot_cell: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
