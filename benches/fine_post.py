#!/usr/bin/env python3
# ------------------------------------------------------------------
# fine_post.py : DNL and span of the fine section
# ------------------------------------------------------------------

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from curve_post import post    # noqa: E402

FINE   = 16
COARSE = (0, 15)
EDGES  = ("rise", "fall")
HEADER = ["coarse", "fine", "rise_ps", "fall_ps"]


def section_dnl(delays_ps):
    """DNL of each of the 15 fine steps against the section's endpoint LSB."""
    if len(delays_ps) != FINE:
        raise ValueError(f"expected {FINE} fine delays, got {len(delays_ps)}")
    if not all(math.isfinite(value) for value in delays_ps):
        raise ValueError("fine section holds a delay that is not finite")
    lsb = (delays_ps[-1] - delays_ps[0]) / (FINE - 1)
    if lsb <= 0:
        raise ValueError("fine section has no span")
    return [(delays_ps[code + 1] - delays_ps[code]) / lsb - 1 for code in range(FINE - 1)]


def fine_figures(sections):
    """Worst DNL and smallest span over sections keyed by (coarse code, edge)."""
    expected = {(coarse, edge) for coarse in COARSE for edge in EDGES}
    if set(sections) != expected:
        raise ValueError(f"expected the sections {sorted(expected)}, got {sorted(sections)}")

    worst, span, steps = {}, {}, []
    for (coarse, edge), delays in sections.items():
        delays = [float(value) for value in delays]
        dnl = section_dnl(delays)
        worst[edge] = max(worst.get(edge, 0.0), max(abs(value) for value in dnl))
        span[edge] = min(span.get(edge, math.inf), delays[-1] - delays[0])
        steps += [delays[code + 1] - delays[code] for code in range(FINE - 1)]

    return {
        "dnl_worst_lsb": max(worst.values()),
        "span_ps":       min(span.values()),
        "dnl_rise_lsb":  worst["rise"],
        "dnl_fall_lsb":  worst["fall"],
        "span_rise_ps":  span["rise"],
        "span_fall_ps":  span["fall"],
        "min_step_ps":   min(steps),
    }


def read_delays(path):
    """Sections keyed by (coarse code, edge) from 'coarse fine rise_ps fall_ps' rows."""
    rows = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields or fields == HEADER:
                continue
            try:
                if len(fields) != 4:
                    raise ValueError
                coarse, fine = int(fields[0]), int(fields[1])
                rise, fall = float(fields[2]), float(fields[3])
            except ValueError:
                raise ValueError(f"{path} line {number} is not two codes and two delays: {line.strip()}") from None
            if (coarse, fine) in rows:
                raise ValueError(f"{path} line {number} repeats coarse {coarse}, fine {fine}")
            rows[(coarse, fine)] = {"rise": rise, "fall": fall}

    expected = {(coarse, fine) for coarse in COARSE for fine in range(FINE)}
    if set(rows) != expected:
        raise ValueError(f"{path} does not hold fine codes 0 to {FINE - 1} once each at coarse codes {COARSE}")

    sections = {}
    for coarse in COARSE:
        for edge in EDGES:
            delays = [rows[(coarse, fine)][edge] for fine in range(FINE)]
            # ngspice writes a failed measure as -1 s, so -1e12 ps
            if not all(math.isfinite(value) and value > 0 for value in delays):
                raise ValueError(f"{path} holds a failed measurement at coarse {coarse}, {edge} edge")
            sections[(coarse, edge)] = delays
    return sections


def main():
    return post("fine_post", "fine.csv", read_delays, fine_figures)


if __name__ == "__main__":
    sys.exit(main())
