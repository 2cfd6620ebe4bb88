# ------------------------------------------------------------------
# slave_pulse_post.py : pulse widths and delays from slave_pulse
# ------------------------------------------------------------------

import glob
import os
import re

run_dir = os.environ.get("SIGNOFF_DIR", ".")
vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
half = vdd / 2
settle = 0.3e-9


def crossings(times, values, rising):
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if rising and before < half <= after or not rising and before > half >= after:
            fraction = (half - before) / (after - before)
            found.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return [time for time in found if time > settle]


def read(path):
    times, inputs, outputs, currents = [], [], [], []
    with open(path) as handle:
        next(handle)
        for line in handle:
            fields = line.split()
            times.append(float(fields[0]))
            inputs.append(float(fields[1]))
            outputs.append(float(fields[2]))
            currents.append(float(fields[3]))
    return times, inputs, outputs, currents


def charge(times, currents, start):
    total = 0.0
    for index in range(1, len(times)):
        if start <= times[index - 1]:
            total += 0.5 * (currents[index] + currents[index - 1]) * (times[index] - times[index - 1])
    return total


def ps(seconds):
    return seconds * 1e12


# ------------------------------------------------------------------
# one figure set for each code and width
# ------------------------------------------------------------------

pattern = re.compile(r"pulse\.c(\d+)\.w(\d+)p\.txt$")
runs = []
for path in glob.glob(os.path.join(run_dir, "pulse.c*.w*.txt")):
    match = pattern.search(path)
    if match:
        runs.append((int(match.group(2)), int(match.group(1)), path))

for width, code, path in sorted(runs):
    times, inputs, outputs, currents = read(path)
    in_rise = crossings(times, inputs, True)
    in_fall = crossings(times, inputs, False)
    out_rise = crossings(times, outputs, True)
    out_fall = crossings(times, outputs, False)
    name = f"c{code}_w{width}"

    # Charge of the eight burst pulses to the end of the run, given as
    # power at one pulse every 1.25 ns. Source current is negative.
    power = -vdd * charge(times, currents, 10.9e-9) / (8 * 1.25e-9)
    print(f"{name}_cell_power_uw = {power * 1e6:.1f}")
    print(f"{name}_pulses_in = {len(in_rise)}")
    print(f"{name}_pulses_out = {len(out_rise)}")

    # Edges pair up only when no pulse was merged or lost on the way.
    if len(in_rise) != 10 or len(out_rise) != len(in_rise) or len(out_fall) != len(out_rise):
        print(f"{name}: pulses merged or lost, {len(out_rise)} out for {len(in_rise)} in")
        continue

    rise_delays = [ps(out - inp) for inp, out in zip(in_rise, out_rise)]
    fall_delays = [ps(out - inp) for inp, out in zip(in_fall, out_fall)]
    in_widths = [ps(fall - rise) for rise, fall in zip(in_rise, in_fall)]
    out_widths = [ps(fall - rise) for rise, fall in zip(out_rise, out_fall)]

    # long pulse
    print(f"{name}_edge_rise_ps = {rise_delays[0]:.1f}")
    print(f"{name}_edge_fall_ps = {fall_delays[0]:.1f}")

    # lone short pulse
    lone = rise_delays[1]
    print(f"{name}_lone_rise_ps = {lone:.1f}")
    print(f"{name}_lone_fall_ps = {fall_delays[1]:.1f}")
    print(f"{name}_lone_width_in_ps = {in_widths[1]:.1f}")
    print(f"{name}_lone_width_out_ps = {out_widths[1]:.1f}")

    # burst
    shifts = [delay - lone for delay in rise_delays[2:]]
    widths = out_widths[2:]
    print(f"{name}_train_width_out_min_ps = {min(widths):.1f}")
    print(f"{name}_train_width_out_max_ps = {max(widths):.1f}")
    print(f"{name}_train_shift_min_ps = {min(shifts):.1f}")
    print(f"{name}_train_shift_max_ps = {max(shifts):.1f}")
    print(f"{name} train rise delays ps: " + " ".join(f"{delay:.1f}" for delay in rise_delays[2:]))
    print(f"{name} train widths ps: " + " ".join(f"{value:.1f}" for value in widths))
