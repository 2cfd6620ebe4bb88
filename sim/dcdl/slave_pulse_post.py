#!/usr/bin/env python3
# ------------------------------------------------------------------
# slave_pulse_post.py : pulse widths and delays from slave_pulse
# ------------------------------------------------------------------

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from joist import measure    # noqa: E402

CODES       = (0, 14, 31, 142, 255)     # foreach loops of the deck
WIDTHS_PS   = (250, 550)
COLUMNS     = 4                         # time, v(slave_in), v(slave_out), i(vcell)
PULSES      = 10                        # long, lone, then the burst
BURST       = 8
SPACING     = 1.25e-9
BURST_START = 10.9e-9                   # 0.1 ns ahead of the burst
SETTLE      = 0.3e-9                    # start-up edges before this

NAME   = re.compile(r"pulse\.c(\d+)\.w(\d+)p\.txt")
TRAINS = {"train_rise_ps": "train rise delays", "train_width_ps": "train widths"}


# ------------------------------------------------------------------
# input
# ------------------------------------------------------------------

def environment():
    if "SIGNOFF_DIR" not in os.environ or "SIGNOFF_VDD" not in os.environ:
        raise ValueError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    if not run_dir.is_dir():
        raise ValueError(f"SIGNOFF_DIR {run_dir} is not a directory")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise ValueError(f"SIGNOFF_VDD {os.environ['SIGNOFF_VDD']!r} is not a number") from None
    if not (math.isfinite(vdd) and vdd > 0):
        raise ValueError(f"SIGNOFF_VDD {vdd} is not a positive supply")
    return run_dir, vdd


def pulse_files(run_dir):
    """Files of the run keyed by (width in ps, code), exactly the set the deck writes."""
    found = {}
    for path in sorted(Path(run_dir).glob("pulse.c*.w*.txt")):
        match = NAME.fullmatch(path.name)
        if not match:
            raise ValueError(f"{path.name} is not named as the deck names its files")
        found[(int(match.group(2)), int(match.group(1)))] = path
    if not found:
        raise ValueError(f"no pulse files in {run_dir}")

    expected = {(width, code) for width in WIDTHS_PS for code in CODES}
    missing = sorted(expected - found.keys())
    unexpected = sorted(found.keys() - expected)
    if missing:
        raise ValueError("no pulse file for " + spell(missing))
    if unexpected:
        raise ValueError("pulse files the deck does not write: " + spell(unexpected))
    return found


def spell(keys):
    return ", ".join(f"code {code} at {width} ps" for width, code in keys)


def read_pulses(path):
    """Time, v(slave_in), v(slave_out) and i(vcell) of one wrdata file."""
    # The deck sets wr_singlescale, so time is written once and not before every vector.
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) != COLUMNS or header[0] != "time":
            raise ValueError(f"{path}: header {' '.join(header)!r} is not time and three vectors")

        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != COLUMNS:
                raise ValueError(f"{path} line {number}: {len(fields)} fields, expected {COLUMNS}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise ValueError(f"{path} line {number}: {line.strip()!r} is not numeric") from None

    if len(rows) < 2:
        raise ValueError(f"{path} holds {len(rows)} samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds NaN or infinity")
    return tuple(data.T)


# ------------------------------------------------------------------
# figures
# ------------------------------------------------------------------

def edges(time, value, level):
    rises = measure.crossings(time, value, level, "rise")
    falls = measure.crossings(time, value, level, "fall")
    return rises[rises > SETTLE], falls[falls > SETTLE]


def alternate(rises, falls):
    """True when every rise has its own fall, before the next rise."""
    if rises.size == 0 or rises.size != falls.size:
        return False
    return bool(np.all(rises < falls) and np.all(falls[:-1] < rises[1:]))


def burst_power(time, current, vdd):
    """Energy from the burst to the end of the run, as power at one pulse every 1.25 ns."""
    window = time >= BURST_START
    duration = time[window][-1] - time[window][0]
    return measure.average_power(time[window], -current[window], vdd) * duration / (BURST * SPACING)


def pulse_figures(time, slave_in, slave_out, current, vdd):
    half = vdd / 2
    in_rise, in_fall = edges(time, slave_in, half)
    out_rise, out_fall = edges(time, slave_out, half)

    figures = {
        "cell_power_uw": burst_power(time, current, vdd) * 1e6,
        "pulses_in":     int(in_rise.size),
        "pulses_out":    int(out_rise.size),
    }
    if in_rise.size != PULSES or out_rise.size != in_rise.size:
        return figures
    if not (alternate(in_rise, in_fall) and alternate(out_rise, out_fall)):
        return figures

    # Edges pair by their order, not with the next edge out as in
    # measure.delays, because at code 255 the slave holds more than one
    # burst pulse at a time.
    rise = (out_rise - in_rise) * 1e12
    fall = (out_fall - in_fall) * 1e12
    width_in = (in_fall - in_rise) * 1e12
    width_out = (out_fall - out_rise) * 1e12
    shift = rise[2:] - rise[1]

    figures |= {
        "edge_rise_ps":           float(rise[0]),
        "edge_fall_ps":           float(fall[0]),
        "lone_rise_ps":           float(rise[1]),
        "lone_fall_ps":           float(fall[1]),
        "lone_width_in_ps":       float(width_in[1]),
        "lone_width_out_ps":      float(width_out[1]),
        "train_width_out_min_ps": float(np.min(width_out[2:])),
        "train_width_out_max_ps": float(np.max(width_out[2:])),
        "train_shift_min_ps":     float(np.min(shift)),
        "train_shift_max_ps":     float(np.max(shift)),
        "train_rise_ps":          [float(value) for value in rise[2:]],
        "train_width_ps":         [float(value) for value in width_out[2:]],
    }
    return figures


def report(name, figures):
    lines = []
    for key, value in figures.items():
        if key in TRAINS:
            lines.append(f"{name} {TRAINS[key]} ps: " + " ".join(f"{item:.1f}" for item in value))
        elif isinstance(value, int):
            lines.append(f"{name}_{key} = {value}")
        else:
            lines.append(f"{name}_{key} = {value:.1f}")

    # A merged or lost pulse is a result of the run, not a fault of the post script.
    if "edge_rise_ps" not in figures:
        lines.append(f"{name}: pulses merged or lost, {figures['pulses_out']} out for {figures['pulses_in']} in")
    return lines


# ------------------------------------------------------------------
# main
# ------------------------------------------------------------------

def main():
    try:
        run_dir, vdd = environment()
        lines = []
        for (width, code), path in sorted(pulse_files(run_dir).items()):
            lines += report(f"c{code}_w{width}", pulse_figures(*read_pulses(path), vdd))
    except (OSError, ValueError) as error:
        print(f"slave_pulse_post: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
