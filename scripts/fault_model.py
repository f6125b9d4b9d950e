#!/usr/bin/env python3
# ------------------------------------------------------------------------
#  fault_model.py
#  Model bench with and without the share-phase fault
# ------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FAULT   = "share_wrong_phase"
PATCH   = os.path.join(ROOT, "tests", "faults", f"{FAULT}.patch")
WORK    = os.path.join(ROOT, "build", "fault_model")
RECORD  = os.path.join(ROOT, "doc", "records", "fault_model.txt")
BENCH   = ["signoff", "sim", "signoff/roltrip.toml", "model", "--corner", "tt",
           "--at", "light=1.0", "--at", "vdd=0.95"]
FIGURES = ("eff_model_pct", "e_bp_pj", "e_drive_pj", "rfsl_ohm", "rssl_ohm_mhz", "t_min_ns")
NUMBER  = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FaultError(Exception):
    pass


def run(command, cwd, log, may_fail=False):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0 and not may_fail:
        raise FaultError(f"{' '.join(command)} exited with {result.returncode}, see {log}")
    return result.returncode


def transistor(text):
    """The whole macro's efficiency, or the reason that the bench gave none."""
    match = re.search(rf"^\s*eff_transistor_pct\s*=\s*({NUMBER})\s*$", text, re.MULTILINE)
    if match:
        return float(match.group(1)), None
    reasons = [line[len("model_bench: "):] for line in text.splitlines()
               if line.startswith("model_bench: ") and " took " not in line
               and not line.startswith("model_bench: CPU") and "parameters in" not in line]
    if not reasons:
        raise FaultError("the model bench printed neither eff_transistor_pct nor a reason")
    return None, reasons[-1]


def figures(text):
    """The model bench's `name = number` lines; each figure exactly once."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match.group(1) not in FIGURES:
            continue
        name, field = match.groups()
        if name in found:
            raise FaultError(f"{name} is printed twice")
        if not re.fullmatch(NUMBER, field):
            raise FaultError(f"{name} is not a number: {field!r}")
        found[name] = float(field)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise FaultError(f"the model bench printed no {', '.join(missing)}")
    return found


# ------------------------------------------------------------------------
#  Copies of the committed tree
# ------------------------------------------------------------------------

def copy_tree(name, commit, patch=None):
    tree = os.path.join(WORK, name)
    shutil.rmtree(tree, ignore_errors=True)
    os.makedirs(tree)
    archive = subprocess.run(["git", "archive", commit], cwd=ROOT, capture_output=True, check=True)
    subprocess.run(["tar", "-x", "-C", tree], input=archive.stdout, check=True)
    if patch:
        run(["patch", "-p1", "--batch", "-i", patch], tree, os.path.join(WORK, f"{name}-patch.log"))
    run(["make", "netlist", "layout", "model"], tree, os.path.join(WORK, f"{name}-build.log"))
    return tree


def bench(name, tree, may_fail=False):
    out = os.path.join(WORK, f"{name}-run")
    code = run(BENCH + ["--out", out], tree, os.path.join(WORK, f"{name}-bench.log"), may_fail)
    log = os.path.join(out, "spec", "model", "tt_light_1.0_vdd_0.95", "command.log")
    with open(log) as handle:
        text = handle.read()
    found = figures(text)
    found["eff_transistor_pct"], found["reason"] = transistor(text)
    if code == 0 and found["reason"]:
        raise FaultError(f"{name}: the bench passed but gave no transistor figure")
    if code != 0 and not found["reason"]:
        raise FaultError(f"{name}: the bench failed with a transistor figure, see {log}")
    return found


# ------------------------------------------------------------------------
#  Record
# ------------------------------------------------------------------------

def record(commit, clean, faulty):
    lines = [
        "# Written by scripts/fault_model.py (make fault-model); do not edit.",
        f"# Model bench at tt, light 1.0, storage 0.95 V, on copies of commit {commit},",
        f"# one as committed and one with tests/faults/{FAULT}.patch applied.",
        "# Transistor figures simulate the drawn slice from its finger-merged extraction.",
    ]
    for label, result in (("without the fault", clean), ("with the fault", faulty)):
        if result["reason"]:
            lines.append(f"# Whole macro {label}: no efficiency, {result['reason']}")
    lines += [
        f"fault                = {FAULT}",
        f"efficiency_pct       = {clean['eff_model_pct']:.3f}",
        f"efficiency_fault_pct = {faulty['eff_model_pct']:.3f}",
    ]
    for name in FIGURES[1:]:
        lines.append(f"{name:<20} = {clean[name]:.4g}")
        lines.append(f"{name + '_fault':<20} = {faulty[name]:.4g}")
    if clean["eff_transistor_pct"] is not None:
        lines.append(f"{'eff_transistor_pct':<20} = {clean['eff_transistor_pct']:.3f}")
    if faulty["eff_transistor_pct"] is not None:
        lines.append(f"{'eff_transistor_pct_fault':<20} = {faulty['eff_transistor_pct']:.3f}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model efficiency with the share-phase fault.")
    parser.add_argument("--out", default=RECORD)
    args = parser.parse_args(argv)

    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                                capture_output=True, text=True, check=True).stdout.strip()
        os.makedirs(WORK, exist_ok=True)
        clean = bench("clean", copy_tree("clean", commit))
        faulty = bench("fault", copy_tree("fault", commit, PATCH), may_fail=True)
    except (FaultError, subprocess.CalledProcessError, OSError) as error:
        print(f"fault_model: {error}", file=sys.stderr)
        return 1

    text = record(commit, clean, faulty)
    with open(args.out, "w") as handle:
        handle.write(text)
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
