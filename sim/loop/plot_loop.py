#!/usr/bin/env python3
# ------------------------------------------------------------------
# plot_loop.py : transistor loop trajectories against the model
# ------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt    # noqa: E402
import numpy as np                 # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from joist import loop    # noqa: E402

SCHEDULE = re.compile(r"^\* schedule: release (\S+) ns, step after (\d+) decisions, (\d+) decisions after it, stop \S+ ns$", re.M)
TRAJECTORY = re.compile(r"^\* trajectory after the step, model then transistors\n\* ([\d ]+)\n\* ([\d ]+)$", re.M)


def read_report(path):
    """Schedule, the codes after the step from the model and the run, and the error, from a run_loop report."""
    text = Path(path).read_text()
    preset = re.search(r"preset code (\d+)", text)
    schedule = SCHEDULE.search(text)
    trajectory = TRAJECTORY.search(text)
    error = re.search(r"^trajectory_error_pct = (\S+)$", text, re.M)
    if not (preset and schedule and trajectory and error):
        raise ValueError(f"{path} holds no preset code, schedule, trajectory or error")
    modelled = [int(code) for code in trajectory[1].split()]
    run = [int(code) for code in trajectory[2].split()]
    if len(modelled) != len(run):
        raise ValueError(f"{path} holds {len(modelled)} modelled codes against {len(run)} from the run")
    return {"schedule": loop.Schedule(preset_code=int(preset[1]), release_ns=float(schedule[1]),
                                      step_decisions=int(schedule[2]), settle_decisions=int(schedule[3])),
            "modelled": modelled, "run": run, "error_pct": float(error[1])}


def read_corner(folder, vdd):
    report = read_report(folder / "report.txt")
    record = loop.read_record(folder / "loop.csv", vdd)
    stepped = np.flatnonzero(record["time_ns"] >= report["schedule"].step_ns - 0.5 * report["schedule"].period_ns)
    if stepped.size < len(report["modelled"]):
        raise ValueError(f"{folder} holds {stepped.size} decisions after the step, the model {len(report['modelled'])}")
    run = [int(code) for code in record["code"][stepped[:len(report["run"])]]]
    if run != report["run"]:
        raise ValueError(f"{folder}: the record after the step does not match the report")
    return report | {"record": record, "step_times": record["time_ns"][stepped[:len(report["modelled"])]]}


def plot(corners, out):
    figure, axes = plt.subplots(1, len(corners), figsize=(3.2 * len(corners), 3.0), dpi=90, squeeze=False)
    for axis, (corner, found) in zip(axes[0], corners.items()):
        record, schedule = found["record"], found["schedule"]
        axis.step(record["time_ns"], record["code"], where="post", label="transistors")
        axis.step(found["step_times"], found["modelled"], where="post", linestyle="--", label="model")
        axis.axvline(schedule.step_ns, color="grey", linewidth=0.8)

        # from the release on, so the SAR from reset does not set the scale
        shown = record["code"][record["time_ns"] >= schedule.release_ns]
        codes = np.concatenate([shown, found["modelled"]])
        axis.set_xlim(schedule.release_ns, record["time_ns"][-1])
        axis.set_ylim(codes.min() - 2, codes.max() + 2)
        axis.set_title(f"{corner}, error {found['error_pct']:.1f} %", fontsize=9)
        axis.set_xlabel("time (ns)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, alpha=0.3)
    axes[0][0].set_ylabel("master code", fontsize=8)
    axes[0][0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)


def corner_supply(text):
    corner, _, vdd = text.partition("=")
    try:
        return corner, float(vdd)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text} is not CORNER=VDD") from None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corners", nargs="+", type=corner_supply, help="CORNER=VDD, for example ss=1.71")
    parser.add_argument("--runs", default=str(ROOT / "build" / "loop"), help="folder of the transistor_CORNER runs")
    parser.add_argument("--out", default=str(ROOT / "doc" / "loop_transistor.png"))
    arguments = parser.parse_args()
    corners = {corner: read_corner(Path(arguments.runs) / f"transistor_{corner}", vdd) for corner, vdd in arguments.corners}
    plot(corners, arguments.out)


if __name__ == "__main__":
    main()
