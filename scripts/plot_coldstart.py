#!/usr/bin/env python3
# ------------------------------------------------------------------------
#  plot_coldstart.py
#  Cold-start waveform plot from a coldstart bench run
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

US          = 1e-6
START_US    = 0.1
HOLD_CYCLES = 10
MEAN_US     = 0.5
GRID_US     = 0.05
VLOC_LIMIT  = 1.8


def running_mean(trace, width, step):
    start, stop = trace.time[0] + width, trace.time[-1]
    centre = np.arange(start, stop, step)
    return centre - width / 2, trace.mean(centre - width, centre)


def plot(wave, conditions, params, source, out):
    light = conditions.get("light")
    if light is None:
        raise plot_common.PlotError("the run sets no light, so the cell maximum is unknown")
    cell = cell_fit.figures(params, light)
    pmax = cell["pmax_w"]

    time = wave["time"]
    power = measure.Trace(time, wave["vcell"] * wave["icell"])
    mean_time, mean_power = running_mean(power, MEAN_US * US, GRID_US * US)
    t90 = dict((name, value) for name, value, _ in measure.measure_settle(wave, START_US * US, HOLD_CYCLES, pmax))["t90_us"]

    plot_common.style()
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6.0, 5.0))
    top, middle, bottom = axes

    # cell voltage
    top.plot(time / US, wave["vcell"], color="tab:blue", linewidth=0.6, label="VCELL")
    top.axhline(cell["vmp_v"], color="black", linestyle="--", linewidth=0.7, label="maximum-power voltage")
    top.axhline(cell_fit.K_FRACTION * cell["voc_v"], color="tab:red", linestyle=":", linewidth=0.9,
                label="0.62 Voc")
    top.set_ylabel("Cell voltage (V)")
    top.legend(loc="lower center", ncol=3)

    # cell power
    middle.plot(mean_time / US, mean_power / pmax * 100, color="tab:green", label=f"{MEAN_US:g} us mean")
    middle.axhline(90, color="black", linestyle="--", linewidth=0.7, label="90 %")
    middle.axvline(START_US + t90, color="tab:red", linestyle=":", linewidth=0.9,
                   label=f"90 % held, {t90:.1f} us after light on")
    middle.set_ylabel("Cell power / maximum (%)")
    middle.set_ylim(0, 110)
    middle.legend(loc="lower right")

    # local supply
    bottom.plot(time / US, wave["vloc"], color="tab:purple", linewidth=0.6, label="VLOC")
    bottom.plot(time / US, wave["vsrc"], color="tab:gray", linewidth=0.8, label="storage source")
    bottom.axhline(VLOC_LIMIT, color="black", linestyle="--", linewidth=0.7, label="1.8 V")
    bottom.set_ylabel("Voltage (V)")
    bottom.set_xlabel(f"Time (us), light on at {START_US:g} us")
    bottom.set_ylim(0, 2.0)
    bottom.legend(loc="lower right", ncol=3)

    figure.suptitle(f"Cold start, {conditions['corner']}, light {light * 100:.0f} %, "
                    f"storage {conditions['vdd']:g} V", fontsize=9)
    figure.tight_layout()
    plot_common.save(figure, out, source, "scripts/plot_coldstart.py (make plot-coldstart)")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot a cold start from a coldstart bench run.")
    parser.add_argument("--run", default="build/plots/coldstart", help="run folder holding one wave.txt")
    parser.add_argument("--out", default="doc/coldstart.png")
    parser.add_argument("--cell", default="spice/cell.json")
    parser.add_argument("--commit", help="commit of the run (default: git rev-parse --short HEAD)")
    args = parser.parse_args(argv)

    try:
        path = plot_common.find_wave(args.run)
        conditions = plot_common.run_conditions(path)
        wave = measure.read_wave(path, measure.WAVE_COLUMNS)
        params = cell_fit.load(args.cell)
        source = (f"coldstart bench run alone (signoff sim) at {conditions['corner']}, "
                  f"light {conditions.get('light', 0) * 100:g} %, storage {conditions['vdd']:g} V, "
                  f"on commit {plot_common.git_commit(args.commit)}, extracted slice with the other blocks "
                  "from their schematics")
        plot(wave, conditions, params, source, args.out)
    except (plot_common.PlotError, measure.MeasureError, cell_fit.FitError) as error:
        print(f"plot_coldstart: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
