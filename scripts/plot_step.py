#!/usr/bin/env python3
# ------------------------------------------------------------------------
#  plot_step.py
#  Light-step waveform plot from a step bench run
# ------------------------------------------------------------------------

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cell_fit     # noqa: E402
import measure      # noqa: E402
import plot_common  # noqa: E402
from plot_common import plt  # noqa: E402

US         = 1e-6
SETTLE_US  = 50.0
MEAN_US    = 0.5
GRID_US    = 0.05
LIGHT_GRID = np.linspace(0.05, 1.0, 96)


def plot(wave, conditions, params, source, out):
    time = wave["time"]
    step = measure.step_time(wave)

    # maximum and tracked voltage at the light of each instant
    table = [cell_fit.figures(params, float(light)) for light in LIGHT_GRID]
    pmax_of = np.array([entry["pmax_w"] for entry in table])
    voc_of = np.array([entry["voc_v"] for entry in table])
    light = np.clip(wave["light"], LIGHT_GRID[0], LIGHT_GRID[-1])
    tracked = cell_fit.K_FRACTION * np.interp(light, LIGHT_GRID, voc_of)

    power = measure.Trace(time, wave["vcell"] * wave["icell"])
    centre = np.arange(time[0] + MEAN_US * US, time[-1], GRID_US * US)
    mean_power = power.mean(centre - MEAN_US * US, centre)
    mean_light = np.clip(np.interp(centre - MEAN_US * US / 2, time, wave["light"]), LIGHT_GRID[0], LIGHT_GRID[-1])
    share = mean_power / np.interp(mean_light, LIGHT_GRID, pmax_of) * 100

    plot_common.style()
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6.0, 5.0))
    top, middle, bottom = axes
    for axis in axes:
        axis.axvline(step / US, color="tab:orange", linewidth=0.8)

    # cell voltage
    top.plot(time / US, wave["vcell"], color="tab:blue", linewidth=0.5, label="VCELL")
    top.plot(time / US, tracked, color="tab:red", linestyle=":", linewidth=1.0, label="0.62 Voc")
    top.set_ylabel("Cell voltage (V)")
    top.legend(loc="upper right", ncol=2)

    # cell power
    middle.plot((centre - MEAN_US * US / 2) / US, share, color="tab:green", label=f"{MEAN_US:g} us mean")
    middle.axhline(90, color="black", linestyle="--", linewidth=0.7, label="90 %")
    middle.axvspan((step / US) + SETTLE_US, time[-1] / US, color="tab:gray", alpha=0.15,
                   label=f"{SETTLE_US:g} us after the step")
    middle.set_ylabel("Cell power / maximum (%)")
    middle.set_ylim(50, 105)
    middle.legend(loc="lower left", ncol=3)

    # local supply
    bottom.plot(time / US, wave["vloc"], color="tab:purple", linewidth=0.5, label="VLOC")
    bottom.plot(time / US, wave["vsrc"], color="tab:gray", linewidth=0.8, label="storage source")
    bottom.set_ylabel("Voltage (V)")
    bottom.set_xlabel("Time (us)")
    bottom.set_ylim(0, 2.0)
    bottom.legend(loc="lower right", ncol=2)

    figure.suptitle(f"Light step from {wave['light'][0] * 100:.0f} to {wave['light'][-1] * 100:.0f} % at "
                    f"{step / US:.1f} us, {conditions['corner']}, storage {conditions['vdd']:g} V", fontsize=9)
    figure.tight_layout()
    plot_common.save(figure, out, source, "scripts/plot_step.py (make plot-step)")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot a light step from a step bench run.")
    parser.add_argument("--run", default="build/plots/step", help="run folder holding one wave.txt")
    parser.add_argument("--out", default="doc/light_step.png")
    parser.add_argument("--cell", default="spice/cell.json")
    parser.add_argument("--commit", help="commit of the run (default: git rev-parse --short HEAD)")
    args = parser.parse_args(argv)

    try:
        path = plot_common.find_wave(args.run)
        conditions = plot_common.run_conditions(path)
        wave = measure.read_wave(path, measure.WAVE_COLUMNS + ("light",))
        params = cell_fit.load(args.cell)
        skew = conditions.get("skew", 0.0)
        source = (f"step bench run alone (signoff sim) at {conditions['corner']}, storage {conditions['vdd']:g} V, "
                  f"skew {skew:g} sigma, on commit {plot_common.git_commit(args.commit)}, extracted slice with "
                  "the other blocks from their schematics")
        plot(wave, conditions, params, source, args.out)
    except (plot_common.PlotError, measure.MeasureError, cell_fit.FitError) as error:
        print(f"plot_step: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
