#!/usr/bin/env python3
# ------------------------------------------------------------------------
#  plot_common.py
#  Run folders, commit and PNG source notes for plots
# ------------------------------------------------------------------------

import glob
import os
import re
import subprocess

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from png_note import SOURCE_KEY  # noqa: E402

DPI = 100


class PlotError(Exception):
    pass


# ------------------------------------------------------------------------
#  Run folders
# ------------------------------------------------------------------------

def find_wave(run):
    """The one wave.txt in a run folder or below it."""
    if os.path.isfile(run):
        return run
    if not os.path.isdir(run):
        raise PlotError(f"run folder {run} is missing")
    direct = os.path.join(run, "wave.txt")
    if os.path.isfile(direct):
        return direct
    found = sorted(glob.glob(os.path.join(run, "**", "wave.txt"), recursive=True))
    if not found:
        raise PlotError(f"no wave.txt under {run}")
    if len(found) > 1:
        raise PlotError(f"{len(found)} wave files under {run}, give the one meant: {', '.join(found)}")
    return found[0]


def run_conditions(wave):
    """Corner and the parameters that signoff set, from the run's deck beside the wave."""
    deck = os.path.join(os.path.dirname(wave), "run.sp")
    if not os.path.isfile(deck):
        raise PlotError(f"{deck} is missing, so the run's conditions are unknown")
    with open(deck) as handle:
        lines = handle.read().splitlines()
    title = re.match(r"\* run at ([\w.+-]+), ([\d.]+) V, ([-\d.]+) C", lines[0] if lines else "")
    if not title:
        raise PlotError(f"{deck}: first line is not the sign-off title")

    # signoff's own lines come before the deck's, which may set defaults
    conditions = {"corner": title.group(1), "vdd": float(title.group(2)), "temp": float(title.group(3))}
    for line in lines[1:]:
        if line.strip() == ".include cells.spice":
            break
        given = re.fullmatch(r"\.param (\w+)=(\S+)", line.strip())
        if given and given.group(1) not in ("vdd", "corner_factor", "process_mc_factor", "mismatch_factor") \
                and not given.group(1).startswith("MC_"):
            conditions[given.group(1)] = float(given.group(2))
    return conditions


def git(arguments):
    try:
        done = subprocess.run(["git", *arguments], capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        raise PlotError(f"git {' '.join(arguments)} failed") from None
    return done.stdout.strip()


def git_commit(given=None):
    return given or git(["rev-parse", "--short", "HEAD"])


def file_commit(path):
    """'commit <hash>' that last changed a file, or 'uncommitted' where the work tree differs."""
    last = git(["log", "-1", "--format=%h", "--", path])
    if not last or git(["status", "--porcelain", "--", path]):
        return "uncommitted"
    return f"commit {last}"


# ------------------------------------------------------------------------
#  Figures
# ------------------------------------------------------------------------

def style():
    plt.rcParams.update({
        "font.size":       8,
        "axes.grid":       True,
        "grid.linewidth":  0.4,
        "grid.alpha":      0.5,
        "lines.linewidth": 1.0,
        "legend.fontsize": 7,
        "legend.frameon":  False,
    })


def save(figure, out, source, generator):
    """Write the PNG with its source note in a text chunk, which the datasheet quotes."""
    folder = os.path.dirname(out)
    if folder:
        os.makedirs(folder, exist_ok=True)
    note = f"{source}, written by {generator}"
    figure.savefig(out, dpi=DPI, metadata={SOURCE_KEY: note, "Software": None})
    plt.close(figure)
    print(f"{os.path.basename(out)}: wrote {out} ({os.path.getsize(out)} bytes)")
