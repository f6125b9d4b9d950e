#!/usr/bin/env python3
# ------------------------------------------------------------------------
#  cell_fit.py
#  Single-diode fit of the amorphous-silicon cell
# ------------------------------------------------------------------------

import argparse
import json
import math
import os
import shutil
import subprocess
import sys
import tempfile

import numpy as np
from scipy.optimize import brentq, minimize_scalar

# ------------------------------------------------------------------------
#  Constants
# ------------------------------------------------------------------------

BOLTZMANN    = 1.380649e-23
CHARGE       = 1.602176634e-19
CELL_TEMP_C  = 25.0
THERMAL_V    = BOLTZMANN * (CELL_TEMP_C + 273.15) / CHARGE
K_FRACTION   = 0.62
DIM_LIGHT    = 0.3
PILOT_AREA   = 0.01
SPICE_TOL    = 0.005
POWER_POINTS = 41

PARAMETER_KEYS = ("iph_a", "i0_a", "n", "rs_ohm", "rsh_ohm")


class FitError(Exception):
    pass


# ------------------------------------------------------------------------
#  Cell model
# ------------------------------------------------------------------------

def check_parameters(params):
    for key in PARAMETER_KEYS:
        if key not in params:
            raise FitError(f"cell parameters lack {key}")
        value = params[key]
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise FitError(f"cell parameter {key} = {value!r} is not a positive number")


def cell_current(voltage, params, light=1.0):
    iph = params["iph_a"] * light
    i0, rs, gsh = params["i0_a"], params["rs_ohm"], 1.0 / params["rsh_ohm"]
    nvt = params["n"] * THERMAL_V

    def balance(current):
        junction = voltage + current * rs
        return iph - i0 * math.expm1(junction / nvt) - junction * gsh - current

    # The balance falls monotonically with current, so widen until bracketed
    low, high = -1e-3, iph + 1e-3
    while balance(low) < 0:
        low *= 4
        if low < -1e3:
            raise FitError(f"no cell current found at {voltage} V")
    while balance(high) > 0:
        high = 2 * high + 1e-3
        if high > 1e3:
            raise FitError(f"no cell current found at {voltage} V")
    return brentq(balance, low, high, xtol=1e-15, rtol=1e-13)


def open_circuit_voltage(params, light=1.0):
    iph = params["iph_a"] * light
    if iph <= 0:
        raise FitError(f"no open-circuit voltage at light {light}")
    i0, gsh = params["i0_a"], 1.0 / params["rsh_ohm"]
    nvt = params["n"] * THERMAL_V
    high = nvt * math.log1p(iph / i0)
    return brentq(lambda v: iph - i0 * math.expm1(v / nvt) - v * gsh,
                  0.0, high, xtol=1e-14, rtol=1e-13)


def figures(params, light=1.0):
    if not math.isfinite(light) or light <= 0:
        raise FitError(f"light must be a positive fraction, got {light}")
    voc = open_circuit_voltage(params, light)
    best = minimize_scalar(lambda v: -v * cell_current(v, params, light),
                           bounds=(0.0, voc), method="bounded",
                           options={"xatol": 1e-8})
    vmp = float(best.x)
    imp = cell_current(vmp, params, light)
    return {
        "isc_a":  cell_current(0.0, params, light),
        "voc_v":  voc,
        "pmax_w": vmp * imp,
        "vmp_v":  vmp,
        "imp_a":  imp,
    }


def max_power(params, light):
    return figures(params, light)["pmax_w"]


# ------------------------------------------------------------------------
#  Fit
# ------------------------------------------------------------------------

def check_targets(isc, voc, pmax, vmp):
    for name, value in (("Isc", isc), ("Voc", voc), ("Pmax", pmax), ("Vmp", vmp)):
        if not math.isfinite(value) or value <= 0:
            raise FitError(f"{name} must be positive, got {value}")
    if vmp >= voc:
        raise FitError(f"Vmp {vmp} V must lie below Voc {voc} V")
    imp = pmax / vmp
    if imp >= isc:
        raise FitError(f"Pmax/Vmp = {imp} A must lie below Isc {isc} A")
    if pmax >= isc * voc:
        raise FitError("Pmax must lie below Isc * Voc")


def solve(matrix, rhs):
    # Gauss elimination in Python floats: the same digits on every CPU,
    # where LAPACK's kernels differ in the last bits
    rows = [list(row) + [value] for row, value in zip(matrix, rhs)]
    size = len(rows)
    for col in range(size):
        pivot = max(range(col, size), key=lambda row: abs(rows[row][col]))
        if rows[pivot][col] == 0.0:
            raise np.linalg.LinAlgError("singular matrix")
        rows[col], rows[pivot] = rows[pivot], rows[col]
        for row in range(col + 1, size):
            factor = rows[row][col] / rows[col][col]
            rows[row] = [a - factor * b for a, b in zip(rows[row], rows[col])]
    out = [0.0] * size
    for row in reversed(range(size)):
        known = sum(rows[row][col] * out[col] for col in range(row + 1, size))
        out[row] = (rows[row][size] - known) / rows[row][row]
    return out


def linear_part(isc, voc, pmax, vmp, n, rs):
    # For a given n and Rs the three current conditions are linear in
    # Iph, I0 and 1/Rsh
    imp = pmax / vmp
    nvt = n * THERMAL_V
    matrix = [
        [1.0, -math.expm1(isc * rs / nvt), -isc * rs],
        [1.0, -math.expm1(voc / nvt), -voc],
        [1.0, -math.expm1((vmp + imp * rs) / nvt), -(vmp + imp * rs)],
    ]
    iph, i0, gsh = solve(matrix, [isc, 0.0, imp])
    return iph, i0, gsh


def slope_error(isc, voc, pmax, vmp, n, rs):
    imp = pmax / vmp
    nvt = n * THERMAL_V
    iph, i0, gsh = linear_part(isc, voc, pmax, vmp, n, rs)
    conductance = i0 / nvt * math.exp((vmp + imp * rs) / nvt) + gsh
    return conductance / (1.0 + conductance * rs) - imp / vmp


def series_resistance(isc, voc, pmax, vmp, n):
    # Take the lowest root with I0 and Rsh positive; a second root near
    # Voc/Isc has a negative I0
    grid = np.linspace(1e-6, 0.999 * voc / isc, 800)
    errors = []
    for rs in grid:
        try:
            errors.append(slope_error(isc, voc, pmax, vmp, n, rs))
        except np.linalg.LinAlgError:
            errors.append(float("nan"))
    for left, right, e_left, e_right in zip(grid[:-1], grid[1:], errors[:-1], errors[1:]):
        if not (math.isfinite(e_left) and math.isfinite(e_right)):
            continue
        if e_left == 0 or (e_left < 0) != (e_right < 0):
            rs = brentq(lambda r: slope_error(isc, voc, pmax, vmp, n, r),
                        left, right, xtol=1e-12)
            iph, i0, gsh = linear_part(isc, voc, pmax, vmp, n, rs)
            if i0 > 0 and gsh > 0 and iph > 0:
                return {"iph_a": iph, "i0_a": i0, "n": n, "rs_ohm": rs, "rsh_ohm": 1.0 / gsh}
    return None


def dim_error(isc, voc, pmax, vmp, n, dim_light, fraction):
    params = series_resistance(isc, voc, pmax, vmp, n)
    if params is None:
        return float("nan")
    dim = figures(params, dim_light)
    return dim["vmp_v"] / dim["voc_v"] - fraction


def fit(isc, voc, pmax, vmp, dim_light=DIM_LIGHT, fraction=K_FRACTION):
    check_targets(isc, voc, pmax, vmp)

    # Scan the ideality factor for a sign change of the dim-light condition
    grid = np.linspace(0.8, 4.0, 65)
    errors = [dim_error(isc, voc, pmax, vmp, n, dim_light, fraction) for n in grid]
    for left, right, e_left, e_right in zip(grid[:-1], grid[1:], errors[:-1], errors[1:]):
        if math.isfinite(e_left) and math.isfinite(e_right) and (e_left < 0) != (e_right < 0):
            n = brentq(lambda x: dim_error(isc, voc, pmax, vmp, x, dim_light, fraction),
                       left, right, xtol=1e-9)
            params = series_resistance(isc, voc, pmax, vmp, n)
            check_parameters(params)
            return params
    raise FitError("no physical fit: the dim-light condition has no root for n in 0.8 to 4")


# ------------------------------------------------------------------------
#  Output files
# ------------------------------------------------------------------------

def pilot_parameters(params):
    return {
        "iph_a":   params["iph_a"] * PILOT_AREA,
        "i0_a":    params["i0_a"] * PILOT_AREA,
        "n":       params["n"],
        "rs_ohm":  params["rs_ohm"] / PILOT_AREA,
        "rsh_ohm": params["rsh_ohm"] / PILOT_AREA,
    }


def subcircuit(name, model, params):
    return "\n".join([
        f".subckt {name} P N L",
        f"Gph   N  J  L  N  {params['iph_a']:.9e}",
        f"D1    J  N  {model}  temp={CELL_TEMP_C:g}",
        f"Rsh   J  N  {params['rsh_ohm']:.9e}",
        f"Rs    J  P  {params['rs_ohm']:.9e}",
        f".model {model} d (is={params['i0_a']:.9e} n={params['n']:.9f} tnom={CELL_TEMP_C:g})",
        f".ends {name}",
    ])


def power_table(params, points=POWER_POINTS):
    lights = np.linspace(0.0, 1.0, points)
    table = [(0.0, 0.0)]
    for light in lights[1:]:
        table.append((float(light), max_power(params, float(light)) / float(light)))
    return table


def power_subcircuit(name, params):
    # Pmax goes as the square of light where the shunt dominates, but Pmax
    # over light is nearly linear, so the table holds that and the source
    # multiplies it by light
    rows = [f"+ {light:.4f}, {ratio:.9e}," for light, ratio in power_table(params)]
    rows[-1] = rows[-1].rstrip(",") + ")"
    return "\n".join([
        f".subckt {name} M N L",
        "Bpmax M  N  v = v(L,N) * pwl(v(L,N),",
        *rows,
        f".ends {name}",
    ])


def spice_text(params):
    rule = "* " + "-" * 70
    return "\n".join([
        rule,
        "*  cell.spice",
        "*  Cell and pilot models, generated by scripts/cell_fit.py",
        rule,
        "",
        "* The light input L is a voltage (light fraction, 0 to 1) sensed",
        "* against N. The diode instance runs at 25 C whatever .temp says.",
        "",
        "* main cell, 1 cm2",
        subcircuit("acell", "dacell", params),
        "",
        "* pilot cell, 1/100 area",
        subcircuit("apilot", "dapilot", pilot_parameters(params)),
        "",
        "* maximum power of the main cell against light, as a voltage in W",
        "* between M and N, for bench monitors",
        power_subcircuit("acell_pmax", params),
        "",
    ])


def json_record(params, targets, dim_light, fraction):
    return {
        "generator":  "scripts/cell_fit.py",
        "model":      "single diode, photocurrent proportional to light",
        "temp_c":     CELL_TEMP_C,
        "thermal_v":  THERMAL_V,
        "k_fraction": fraction,
        "dim_light":  dim_light,
        "pilot_area": PILOT_AREA,
        "targets":    targets,
        "parameters": params,
        "figures": {
            "1.0": figures(params, 1.0),
            f"{dim_light:g}": figures(params, dim_light),
        },
    }


def load(path):
    try:
        with open(path) as handle:
            record = json.load(handle)
    except FileNotFoundError:
        raise FitError(f"{path} is missing; run scripts/cell_fit.py first") from None
    except json.JSONDecodeError as error:
        raise FitError(f"{path} is not valid JSON: {error}") from None
    if not isinstance(record, dict) or not isinstance(record.get("parameters"), dict):
        raise FitError(f"{path} has no parameters table")
    check_parameters(record["parameters"])
    return record["parameters"]


# ------------------------------------------------------------------------
#  ngspice check
# ------------------------------------------------------------------------

def dc_wave(spice_path, title, circuit, sweep, vector):
    if shutil.which("ngspice") is None:
        raise FitError("ngspice is not on PATH")
    if not os.path.isfile(spice_path):
        raise FitError(f"{spice_path} is missing")
    with tempfile.TemporaryDirectory() as folder:
        deck = os.path.join(folder, "sweep.sp")
        wave = os.path.join(folder, "sweep.txt")
        with open(deck, "w") as handle:
            handle.write("\n".join([
                title,
                f".include {os.path.abspath(spice_path)}",
                *circuit,
                ".control",
                f"dc {sweep}",
                f"let out = {vector}",
                "set wr_singlescale",
                "set wr_vecnames",
                f"wrdata {wave} out",
                ".endc",
                ".end",
                "",
            ]))
        run = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=folder)
        if run.returncode != 0 or not os.path.isfile(wave):
            raise FitError(f"ngspice failed on {spice_path}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
        return np.loadtxt(wave, skiprows=1, ndmin=2)


def spice_sweep(spice_path, cell="acell", light=1.0, temp=25.0, stop=0.8, step=0.25e-3):
    data = dc_wave(spice_path, "cell sweep", [
        f".temp {temp}",
        f"Vlight  lt  0  {light}",
        "Vload   p   0  0",
        f"Xcell   p   0  lt  {cell}",
    ], f"vload 0 {stop} {step}", "i(vload)")
    if data.shape[1] != 2 or len(data) < 10 or not np.all(np.isfinite(data)):
        raise FitError("ngspice sweep output is garbled")
    voltage, current = data[:, 0], data[:, 1]
    crossing = np.nonzero((current[:-1] > 0) & (current[1:] <= 0))[0]
    if len(crossing) == 0:
        raise FitError(f"the {cell} current does not cross zero below {stop} V")
    i = crossing[0]
    voc = voltage[i] + current[i] * (voltage[i + 1] - voltage[i]) / (current[i] - current[i + 1])
    power = voltage * current
    best = int(np.argmax(power))
    return {"isc_a": current[0], "voc_v": voc, "pmax_w": power[best], "vmp_v": voltage[best]}


def spice_pmax(spice_path, lights, cell="acell_pmax", step=1e-4):
    data = dc_wave(spice_path, "cell maximum power table", [
        "Vlight  lt  0  0",
        f"Xpmax   m   0  lt  {cell}",
        "Rload   m   0  1e6",
    ], f"vlight 0 1 {step}", "v(m)")
    if data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise FitError("ngspice power table output is garbled")
    return [float(np.interp(float(light), data[:, 0], data[:, 1])) for light in lights]


def verify(spice_path, params):
    errors = []
    for light in (1.0, DIM_LIGHT):
        expected = figures(params, light)
        swept = spice_sweep(spice_path, "acell", light)
        for key in ("isc_a", "voc_v", "pmax_w"):
            error = abs(swept[key] / expected[key] - 1)
            if error > SPICE_TOL:
                errors.append(f"acell at light {light}: {key} {swept[key]:.6g} against {expected[key]:.6g}")

    lights = (0.05, 0.1, DIM_LIGHT, 0.6125, 1.0)
    for light, value in zip(lights, spice_pmax(spice_path, lights)):
        expected = max_power(params, light)
        if abs(value / expected - 1) > SPICE_TOL:
            errors.append(f"acell_pmax at light {light}: {value:.6g} W against {expected:.6g} W")
    return errors


# ------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the single-diode cell model and write it for ngspice.")
    parser.add_argument("--out", default="spice", help="folder for cell.spice and cell.json")
    parser.add_argument("--isc-ma", type=float, default=5.9)
    parser.add_argument("--voc-mv", type=float, default=652.0)
    parser.add_argument("--pmax-uw", type=float, default=1775.0)
    parser.add_argument("--vmp-mv", type=float, default=403.0)
    args = parser.parse_args(argv)

    isc, voc, pmax, vmp = args.isc_ma * 1e-3, args.voc_mv * 1e-3, args.pmax_uw * 1e-6, args.vmp_mv * 1e-3
    try:
        params = fit(isc, voc, pmax, vmp)
        targets = {"isc_a": isc, "voc_v": voc, "pmax_w": pmax, "vmp_v": vmp}
        record = json_record(params, targets, DIM_LIGHT, K_FRACTION)

        os.makedirs(args.out, exist_ok=True)
        spice_path = os.path.join(args.out, "cell.spice")
        with open(spice_path, "w") as handle:
            handle.write(spice_text(params))
        with open(os.path.join(args.out, "cell.json"), "w") as handle:
            json.dump(record, handle, indent=2)
            handle.write("\n")

        errors = verify(spice_path, params)
        if errors:
            raise FitError("ngspice does not reproduce the fit:\n" + "\n".join(errors))
    except FitError as error:
        print(f"cell_fit: {error}", file=sys.stderr)
        return 1

    lines = []
    for label, key in (("full", "1.0"), ("dim", f"{DIM_LIGHT:g}")):
        figure = record["figures"][key]
        lines += [
            (f"{label}_isc_ma", f"{figure['isc_a'] * 1e3:.4f}"),
            (f"{label}_voc_mv", f"{figure['voc_v'] * 1e3:.2f}"),
            (f"{label}_pmax_uw", f"{figure['pmax_w'] * 1e6:.2f}"),
            (f"{label}_vmp_mv", f"{figure['vmp_v'] * 1e3:.2f}"),
        ]
    lines += [
        ("n", f"{params['n']:.4f}"),
        ("rs_ohm", f"{params['rs_ohm']:.3f}"),
        ("rsh_ohm", f"{params['rsh_ohm']:.3f}"),
    ]
    for name, value in lines:
        print(f"{name:<14} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
