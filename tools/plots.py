#!/usr/bin/env python3
# ------------------------------------------------------------------
# plots.py : datasheet plots from sign-off run folders
# ------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt    # noqa: E402
import numpy as np                 # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from joist import loop    # noqa: E402


def curve_plot(runs, out):
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner, folder in runs:
        table = np.loadtxt(folder / "curve.csv", skiprows=1)
        axis.plot(table[:, 0], table[:, 1] / 1e3, label=corner)
    axis.set_xlabel("code")
    axis.set_ylabel("cell delay (ns)")
    axis.set_title("Code-delay curve of one cell, schematic, bench curve")
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(out)


def lock_plot(folder, vdd, title, out):
    record = loop.read_record(folder / "loop.csv", vdd)
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.step(record["time_ns"], record["code"], where="post", label="master code")
    axis.step(record["time_ns"], record["slave"], where="post", label="slave code")
    locked = np.where(record["lock"], record["code"].max() + 4, np.nan)
    axis.plot(record["time_ns"], locked, "k.", markersize=3, label="lock")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("code")
    axis.set_title(title)
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--curve", nargs=2, action="append", metavar=("CORNER", "FOLDER"), default=[])
    parser.add_argument("--settling", metavar="FOLDER")
    arguments = parser.parse_args()

    if arguments.curve:
        curve_plot([(corner, Path(folder)) for corner, folder in arguments.curve], ROOT / "doc" / "curve.png")
    if arguments.settling:
        lock_plot(Path(arguments.settling), 1.8, "Loop bench settling run at tt: override, lock, 10 % step",
                  ROOT / "doc" / "lock.png")


if __name__ == "__main__":
    main()
