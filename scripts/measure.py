#!/usr/bin/env python3
# ------------------------------------------------------------------------
#  measure.py
#  Cycle-averaged figures from harvester bench waveforms
# ------------------------------------------------------------------------

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cell_fit  # noqa: E402

# ------------------------------------------------------------------------
#  Settings
# ------------------------------------------------------------------------

WAVE_COLUMNS  = ("vcell", "icell", "vsrc", "istor", "p1", "vloc")
EDGE_LEVEL    = 0.5
REARM_LEVEL   = 0.25
MIN_P1_SWING  = 0.1
POWER_TARGET  = 0.9
BIAS_BAND     = 0.1
BIAS_FINAL    = 0.1
HALVES_AGREE  = 0.5
DEFAULT_CELL  = "spice/cell.json"
US            = 1e-6


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------
#  Wave file
# ------------------------------------------------------------------------

def column_name(token):
    name = token.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def read_wave(path, required=WAVE_COLUMNS):
    if not os.path.isfile(path):
        raise MeasureError(f"{path} is missing")
    with open(path) as handle:
        lines = [line for line in handle.read().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")

    names = [column_name(token) for token in lines[0].split()]
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: the header must start with time, found {lines[0][:60]!r}")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column in header {names}")
    missing = [name for name in required if name not in names]
    if missing:
        raise MeasureError(f"{path}: missing column {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path} line {number}: {len(fields)} fields, header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a number: {line[:60]!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path} line {number}: NaN or infinite value")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two samples")

    data = np.array(rows)
    wave = {name: data[:, index] for index, name in enumerate(names)}
    if np.any(np.diff(wave["time"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return wave


# ------------------------------------------------------------------------
#  Integrals and cycles
# ------------------------------------------------------------------------

class Trace:
    """Piecewise-linear signal with exact integrals between any two times."""

    def __init__(self, time, value):
        self.time = time
        self.value = value
        steps = np.diff(time) * (value[:-1] + value[1:]) / 2
        self.cumulative = np.concatenate(([0.0], np.cumsum(steps)))

    def at(self, t):
        return np.interp(t, self.time, self.value)

    def primitive(self, t):
        t = np.asarray(t, dtype=float)
        index = np.clip(np.searchsorted(self.time, t, side="right") - 1, 0, len(self.time) - 2)
        start = self.time[index]
        return self.cumulative[index] + (t - start) * (self.value[index] + self.at(t)) / 2

    def mean(self, start, stop):
        start, stop = np.asarray(start, dtype=float), np.asarray(stop, dtype=float)
        if np.any(stop <= start):
            raise MeasureError("empty averaging window")
        return (self.primitive(stop) - self.primitive(start)) / (stop - start)


def rising_edges(time, p1):
    swing = float(np.max(p1))
    if swing < MIN_P1_SWING:
        raise MeasureError(f"p1 never rises above {MIN_P1_SWING} V")
    level, rearm = EDGE_LEVEL * swing, REARM_LEVEL * swing

    # An edge counts only after p1 has fallen below the re-arm level, so a
    # slow or noisy edge gives one crossing
    crossing = np.nonzero((p1[:-1] < level) & (p1[1:] >= level))[0]
    low = np.nonzero(p1 < rearm)[0]
    edges = []
    last = -1
    for i in crossing:
        position = np.searchsorted(low, i, side="right") - 1
        if position < 0 or low[position] <= last:
            continue
        fraction = (level - p1[i]) / (p1[i + 1] - p1[i])
        edges.append(time[i] + fraction * (time[i + 1] - time[i]))
        last = i
    return np.array(edges)


def cycles_between(edges, start, stop=math.inf):
    if len(edges) < 2:
        raise MeasureError("fewer than two rising edges of p1, so no whole cycle")
    begin, end = edges[:-1], edges[1:]
    keep = (begin >= start) & (end <= stop)
    if not np.any(keep):
        raise MeasureError(f"no whole cycle between {start / US:g} us and {stop / US:g} us")
    return begin[keep], end[keep]


def window_mean(trace, begin, end):
    return (trace.primitive(end[-1]) - trace.primitive(begin[0])) / (end[-1] - begin[0])


def ripple(time, value, begin, end):
    spans = []
    for a, b in zip(begin, end):
        inside = value[(time > a) & (time < b)]
        edges = np.interp([a, b], time, value)
        samples = np.concatenate((inside, edges))
        spans.append(samples.max() - samples.min())
    return float(np.mean(spans))


# ------------------------------------------------------------------------
#  Parameters
# ------------------------------------------------------------------------

def parameter(name, given):
    text = os.environ.get("SIGNOFF_" + name.upper())
    if text is None or text.strip() == "":
        return given
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_{name.upper()} = {text!r} is not a number") from None
    if given is not None and not math.isclose(value, given, rel_tol=1e-9, abs_tol=1e-12):
        raise MeasureError(f"{name} is {value} in SIGNOFF_{name.upper()} but {given} on the command line")
    return value


def required(name, value):
    if value is None:
        raise MeasureError(f"{name} is not given")
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not a finite number")
    return value


def cell_pmax(light, pmax_uw, cell_path):
    if pmax_uw is not None:
        if not math.isfinite(pmax_uw) or pmax_uw <= 0:
            raise MeasureError(f"Pmax must be positive, got {pmax_uw} uW")
        return pmax_uw * US
    if light is None:
        raise MeasureError("light is not given, so Pmax is unknown")
    if not math.isfinite(light) or light <= 0:
        raise MeasureError(f"light must be positive to take Pmax, got {light}")
    try:
        params = cell_fit.load(cell_path)
        return cell_fit.max_power(params, light)
    except cell_fit.FitError as error:
        raise MeasureError(str(error)) from None


def wave_path(given):
    if given:
        return given
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("neither --wave nor SIGNOFF_DIR is given")
    return os.path.join(folder, "wave.txt")


def check_cell_power(mean_power, where):
    if mean_power <= 0:
        raise MeasureError(f"mean cell power {mean_power * 1e6:.3f} uW {where} is not positive; "
                           "icell must be the current out of the cell")


# ------------------------------------------------------------------------
#  Modes
# ------------------------------------------------------------------------

def measure_typ(wave, start, pmax):
    time = wave["time"]
    edges = rising_edges(time, wave["p1"])
    begin, end = cycles_between(edges, start)

    cell = Trace(time, wave["vcell"] * wave["icell"])
    storage = Trace(time, wave["vsrc"] * wave["istor"])
    p_cell = window_mean(cell, begin, end)
    check_cell_power(p_cell, "in the window")

    # A window that still drifts gives no steady figure
    if len(begin) < 2:
        raise MeasureError("the window holds one cycle, so its halves cannot be compared")
    half = len(begin) // 2
    first = window_mean(storage, begin[:half], end[:half]) / pmax * 100
    second = window_mean(storage, begin[half:], end[half:]) / pmax * 100
    if abs(second - first) > HALVES_AGREE:
        raise MeasureError(f"efficiency is {first:.2f} % in the first half of the window and "
                           f"{second:.2f} % in the second, more than {HALVES_AGREE} point apart")

    return [
        ("efficiency_pct", window_mean(storage, begin, end) / pmax * 100, 3),
        ("eff_drift_pts",  second - first, 3),
        ("p_cell_pct",     p_cell / pmax * 100, 3),
        ("vcell_mean_mv",  window_mean(Trace(time, wave["vcell"]), begin, end) * 1e3, 2),
        ("vcell_ripple_mv", ripple(time, wave["vcell"], begin, end) * 1e3, 2),
        ("f_sw_mhz",       len(begin) / (end[-1] - begin[0]) / 1e6, 4),
        ("vloc_v",         window_mean(Trace(time, wave["vloc"]), begin, end), 4),
        ("vloc_max_v",     float(np.max(wave["vloc"])), 4),
        ("n_cycles",       len(begin), 0),
    ]


def least_window(trace, start, stop, width):
    if stop - start < width:
        raise MeasureError(f"the dim window is shorter than {width / US:g} us")
    inside = trace.time[(trace.time >= start) & (trace.time <= stop - width)]
    starts = np.unique(np.concatenate(([start, stop - width], inside)))
    return float(np.min(trace.mean(starts, starts + width)))


def step_time(wave):
    """Time at which the light column falls through the middle of its swing."""
    if "light" not in wave:
        raise MeasureError("--step-us is not given and the wave has no light column")
    light = wave["light"]
    middle = (light[0] + light[-1]) / 2
    if not light[0] > middle > light[-1]:
        raise MeasureError("the light column does not fall, so the step is not found")
    index = int(np.nonzero(light <= middle)[0][0])
    before, after = light[index - 1], light[index]
    fraction = (before - middle) / (before - after)
    return float(wave["time"][index - 1] + fraction * (wave["time"][index] - wave["time"][index - 1]))


def measure_step(wave, start, step, settle, width, pmax_full, pmax_dim):
    time = wave["time"]
    if step is None:
        step = step_time(wave)
    if not start < step < time[-1]:
        raise MeasureError("the step must lie after the start and before the end of the run")
    edges = rising_edges(time, wave["p1"])
    full_begin, full_end = cycles_between(edges, start, step)
    dim_begin, dim_end = cycles_between(edges, step + settle)

    cell = Trace(time, wave["vcell"] * wave["icell"])
    storage = Trace(time, wave["vsrc"] * wave["istor"])
    vcell = Trace(time, wave["vcell"])
    p_full = window_mean(cell, full_begin, full_end)
    p_dim = window_mean(cell, dim_begin, dim_end)
    check_cell_power(p_full, "before the step")
    check_cell_power(p_dim, "after the step")
    p_dim_min = least_window(cell, dim_begin[0], dim_end[-1], width)

    return [
        ("p_full_pct",    p_full / pmax_full * 100, 3),
        ("p_dim_pct",     p_dim / pmax_dim * 100, 3),
        ("p_dim_min_pct", p_dim_min / pmax_dim * 100, 3),
        ("eff_full_pct",  window_mean(storage, full_begin, full_end) / pmax_full * 100, 3),
        ("eff_dim_pct",   window_mean(storage, dim_begin, dim_end) / pmax_dim * 100, 3),
        ("vcell_full_mv", window_mean(vcell, full_begin, full_end) * 1e3, 2),
        ("vcell_dim_mv",  window_mean(vcell, dim_begin, dim_end) * 1e3, 2),
        ("f_full_mhz",    len(full_begin) / (full_end[-1] - full_begin[0]) / 1e6, 4),
        ("f_dim_mhz",     len(dim_begin) / (dim_end[-1] - dim_begin[0]) / 1e6, 4),
    ]


def settle_time(time, edges, start, cycle_power, threshold, hold):
    begin, end = cycles_between(edges, start)
    power = cycle_power(begin, end)
    below = np.nonzero(power < threshold)[0]
    first = below[-1] + 1 if len(below) else 0
    if first >= len(begin):
        raise MeasureError("cell power is below 90 % of its maximum in the last cycle")
    held = len(begin) - first
    if held < hold:
        raise MeasureError(f"cell power holds 90 % for only {held} cycles at the end, {hold} needed")
    return begin[first] - start, held


def bias_start(time, ibias, start):
    magnitude = np.abs(ibias)
    trace = Trace(time, magnitude)
    final_start = time[-1] - BIAS_FINAL * (time[-1] - time[0])
    final = float(trace.mean(final_start, time[-1]))
    if final <= 0:
        raise MeasureError("the bias current is zero at the end of the run")

    band = BIAS_BAND * final
    deviation = np.abs(magnitude - final)
    outside = np.nonzero((deviation > band) & (time >= start))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(time) or time[last] >= final_start:
        raise MeasureError("the bias current does not settle within 10 % before the end of the run")
    fraction = (deviation[last] - band) / (deviation[last] - deviation[last + 1])
    return time[last] + fraction * (time[last + 1] - time[last]) - start


def measure_settle(wave, start, hold, pmax):
    time = wave["time"]
    edges = rising_edges(time, wave["p1"])
    cell = Trace(time, wave["vcell"] * wave["icell"])
    begin, end = cycles_between(edges, start)
    check_cell_power(window_mean(cell, begin, end), "after the start")

    t90, held = settle_time(time, edges, start, cell.mean, POWER_TARGET * pmax, hold)
    figures = [
        ("t90_us",      t90 / US, 3),
        ("held_cycles", held, 0),
        ("vloc_max_v",  float(np.max(wave["vloc"])), 4),
    ]
    if "ibias" in wave:
        figures.append(("bias_start_us", bias_start(time, wave["ibias"], start) / US, 3))
    return figures


# ------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------

def parse(argv):
    parser = argparse.ArgumentParser(description="Figures from a harvester bench wave file.")
    parser.add_argument("--wave", help="wave file (default $SIGNOFF_DIR/wave.txt)")
    parser.add_argument("--cell", default=DEFAULT_CELL, help="fitted cell record")
    modes = parser.add_subparsers(dest="mode", required=True)

    typ = modes.add_parser("typ")
    typ.add_argument("--from-us", type=float, required=True)
    typ.add_argument("--light", type=float)
    typ.add_argument("--pmax-uw", type=float)

    step = modes.add_parser("step")
    step.add_argument("--step-us", type=float, help="default: where the wave's light column falls")
    step.add_argument("--from-us", type=float, required=True)
    step.add_argument("--settle-us", type=float, default=50.0)
    step.add_argument("--window-us", type=float, default=2.0)
    step.add_argument("--light-full", type=float, default=1.0)
    step.add_argument("--light-dim", type=float, default=cell_fit.DIM_LIGHT)
    step.add_argument("--pmax-full-uw", type=float)
    step.add_argument("--pmax-dim-uw", type=float)

    settle = modes.add_parser("settle")
    settle.add_argument("--start-us", type=float, required=True)
    settle.add_argument("--hold-cycles", type=int, default=10)
    settle.add_argument("--light", type=float)
    settle.add_argument("--pmax-uw", type=float)

    # Options may stand before or after the mode
    for sub in (typ, step, settle):
        sub.add_argument("--wave", default=argparse.SUPPRESS)
        sub.add_argument("--cell", default=argparse.SUPPRESS)
    return parser.parse_args(argv)


def run(args):
    path = wave_path(args.wave)
    if args.mode == "typ":
        start = required("--from-us", args.from_us) * US
        light = parameter("light", args.light)
        pmax = cell_pmax(light, args.pmax_uw, args.cell)
        return measure_typ(read_wave(path), start, pmax)

    if args.mode == "step":
        start = required("--from-us", args.from_us) * US
        step = None if args.step_us is None else required("--step-us", args.step_us) * US
        settle = required("--settle-us", args.settle_us) * US
        width = required("--window-us", args.window_us) * US
        if settle < 0 or width <= 0:
            raise MeasureError("settle time and window width must be positive")
        pmax_full = cell_pmax(args.light_full, args.pmax_full_uw, args.cell)
        pmax_dim = cell_pmax(args.light_dim, args.pmax_dim_uw, args.cell)
        return measure_step(read_wave(path), start, step, settle, width, pmax_full, pmax_dim)

    start = required("--start-us", args.start_us) * US
    if args.hold_cycles < 1:
        raise MeasureError("--hold-cycles must be at least 1")
    light = parameter("light", args.light)
    pmax = cell_pmax(light, args.pmax_uw, args.cell)
    return measure_settle(read_wave(path), start, args.hold_cycles, pmax)


def main(argv=None):
    args = parse(argv)
    try:
        figures = run(args)
        for name, value, digits in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not a finite number")
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1

    width = max(len(name) for name, _, _ in figures)
    for name, value, digits in figures:
        text = str(int(value)) if digits == 0 else f"{value:.{digits}f}"
        print(f"{name:<{width}} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
