#!/usr/bin/env python3
# ------------------------------------------------------------------
# idle_post.py : edges and swing after each idle code step
# ------------------------------------------------------------------

import math
import os
import sys

STEP_HEADER = ["from", "to", "start_s", "stop_s", "threshold_v"]
NETS        = ("dqs_out", "slave_out", "coarse_out")
WAVE_HEADER = ["time", "v(dqs_out)", "v(xpath.slave_out)", "v(xpath.xslave.coarse_out)"]


def edges(times, values, start, stop, threshold):
    """Crossings of the threshold, and the largest swing from the first level, inside [start, stop)."""
    inside = [value for time, value in zip(times, values) if start <= time < stop]
    if len(inside) < 2:
        raise ValueError(f"the waveform holds fewer than two points from {start:g} to {stop:g} s")
    count = 0
    high = inside[0] > threshold
    for value in inside[1:]:
        if (value > threshold) != high:
            high = not high
            count += 1
    swing = max(abs(value - inside[0]) for value in inside)
    return count, swing


def read_steps(path):
    """Steps as (from code, to code, start, stop, threshold) rows."""
    steps = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields or fields == STEP_HEADER:
                continue
            try:
                if len(fields) != 5:
                    raise ValueError
                row = (int(float(fields[0])), int(float(fields[1])),
                       float(fields[2]), float(fields[3]), float(fields[4]))
            except ValueError:
                raise ValueError(f"{path} line {number} is not two codes, two times and a threshold: {line.strip()}") from None
            if not (row[2] < row[3] and 0 < row[4]):
                raise ValueError(f"{path} line {number} has an empty window or no threshold")
            steps.append(row)
    if not steps:
        raise ValueError(f"{path} holds no step")
    return steps


def read_wave(path):
    """Time and the voltage of each net from ngspice's wrdata file."""
    times, columns = [], {net: [] for net in NETS}
    with open(path) as handle:
        header = handle.readline().split()
        if header != WAVE_HEADER:
            raise ValueError(f"{path} starts with {header}, not {WAVE_HEADER}")
        for number, line in enumerate(handle, 2):
            try:
                values = [float(field) for field in line.split()]
                if len(values) != len(WAVE_HEADER) or not all(math.isfinite(value) for value in values):
                    raise ValueError
            except ValueError:
                raise ValueError(f"{path} line {number} is not a time and {len(NETS)} voltages: {line.strip()}") from None
            if times and values[0] < times[-1]:
                raise ValueError(f"{path} line {number} goes back in time")
            times.append(values[0])
            for net, value in zip(NETS, values[1:]):
                columns[net].append(value)
    return times, columns


def idle_figures(steps, times, columns):
    """Edge counts and largest swing of each net over every step, with a line for each step."""
    if not times or times[-1] < max(step[3] for step in steps) - 1e-12:
        raise ValueError("the waveform ends before the last step's window")
    figures = {f"{net}_edges": 0 for net in NETS}
    figures.update({f"{net}_swing_v": 0.0 for net in NETS})
    lines = []
    for first, last, start, stop, threshold in steps:
        found = []
        for net in NETS:
            count, swing = edges(times, columns[net], start, stop, threshold)
            figures[f"{net}_edges"] += count
            figures[f"{net}_swing_v"] = max(figures[f"{net}_swing_v"], swing)
            found.append(f"{net} {count} edges, swing {swing:.3f} V")
        lines.append(f"step {first} to {last}: " + ", ".join(found))
    return figures, lines


def main():
    # signoff starts the post script in the project root, beside no run
    if len(sys.argv) > 1:
        folder = sys.argv[1]
    elif "SIGNOFF_DIR" in os.environ:
        folder = os.environ["SIGNOFF_DIR"]
    else:
        print("idle_post: give the run folder, or run under signoff with SIGNOFF_DIR set", file=sys.stderr)
        return 1
    try:
        steps = read_steps(os.path.join(folder, "idle_steps.csv"))
        times, columns = read_wave(os.path.join(folder, "idle_wave.dat"))
        figures, lines = idle_figures(steps, times, columns)
    except (OSError, ValueError) as error:
        print(f"idle_post: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
