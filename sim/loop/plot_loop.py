#!/usr/bin/env python3
# ------------------------------------------------------------------
# plot_loop.py : transistor loop trajectory against the model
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


def read_report(path):
    """Preset code, the model's codes after the step and the error from a run_loop report."""
    text = Path(path).read_text()
    preset = re.search(r"preset code (\d+)", text)
    trajectory = re.search(r"^\* trajectory after the step, model then transistors\n\* ([\d ]+)\n\* ([\d ]+)$", text, re.M)
    error = re.search(r"^trajectory_error_pct = (\S+)$", text, re.M)
    if not (preset and trajectory and error):
        raise ValueError(f"{path} holds no preset code, trajectory or error")
    return int(preset[1]), [int(code) for code in trajectory[1].split()], float(error[1])


def plot(folder, corner, vdd, out):
    preset, modelled, error_pct = read_report(folder / "report.txt")
    schedule = loop.Schedule(preset_code=preset)
    record = loop.read_record(folder / "loop.csv", vdd)
    stepped = np.flatnonzero(record["time_ns"] >= schedule.step_ns - 0.5 * schedule.period_ns)
    if stepped.size < len(modelled):
        raise ValueError(f"the run holds {stepped.size} decisions after the step, the model {len(modelled)}")
    times = record["time_ns"][stepped[:len(modelled)]]

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.step(record["time_ns"], record["code"], where="post", label="master code, transistors")
    axis.step(times, modelled, where="post", linestyle="--", label="master code, model")
    axis.axvline(schedule.step_ns, color="grey", linewidth=0.8)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("code")
    axis.set_title(f"Closed loop on transistors at {corner}, period step 2.5 to 2.75 ns "
                   f"(error {error_pct:.1f} %)", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", choices=["tt", "ss", "ff"])
    parser.add_argument("vdd", type=float)
    parser.add_argument("--folder", help="run folder, default build/loop/transistor_CORNER")
    arguments = parser.parse_args()
    folder = Path(arguments.folder or ROOT / "build" / "loop" / f"transistor_{arguments.corner}")
    plot(folder, arguments.corner, arguments.vdd, ROOT / "doc" / f"lock_transistor_{arguments.corner}.png")


if __name__ == "__main__":
    main()
