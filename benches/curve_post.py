#!/usr/bin/env python3
# ------------------------------------------------------------------
# curve_post.py : steps and fine DNL of the code-delay curve
# ------------------------------------------------------------------

import math
import os
import sys

CODES = 256
FINE = 16


def curve_figures(delays_ps):
    """Steps and fine-section DNL of a 256-code curve, delays in ps in code order."""
    delays = [float(value) for value in delays_ps]
    if len(delays) != CODES:
        raise ValueError(f"expected {CODES} delays, got {len(delays)}")
    if not all(math.isfinite(value) for value in delays):
        raise ValueError("curve holds a delay that is not finite")

    steps = [delays[n + 1] - delays[n] for n in range(CODES - 1)]

    # endpoint LSB of the fine section at each coarse setting
    dnl = []
    for coarse in range(CODES // FINE):
        section = delays[coarse * FINE:(coarse + 1) * FINE]
        lsb = (section[-1] - section[0]) / (FINE - 1)
        if lsb <= 0:
            raise ValueError(f"fine section at coarse {coarse} has no span")
        dnl += [(section[i + 1] - section[i]) / lsb - 1 for i in range(FINE - 1)]

    # whole curve against the endpoint LSB of the full span
    span_lsb = (delays[-1] - delays[0]) / (CODES - 1)
    if span_lsb <= 0:
        raise ValueError("curve has no span")
    curve_dnl = [step / span_lsb - 1 for step in steps]

    return {
        **coarse_figures(dict(enumerate(delays))),
        "min_step_ps": min(steps),
        "max_step_ps": max(steps),
        "fine_dnl_max_lsb": max(dnl),
        "fine_dnl_min_lsb": min(dnl),
        "dnl_max_lsb": max(curve_dnl),
        "dnl_min_lsb": min(curve_dnl),
    }


def coarse_figures(delays_by_code):
    """Fine span against the mean coarse unit, and the carry steps, from the
    delays at both ends of every fine section."""
    try:
        starts = [float(delays_by_code[coarse * FINE]) for coarse in range(CODES // FINE)]
        ends = [float(delays_by_code[coarse * FINE + FINE - 1]) for coarse in range(CODES // FINE)]
    except KeyError as missing:
        raise ValueError(f"no delay at code {missing}") from None
    if not all(math.isfinite(value) for value in starts + ends):
        raise ValueError("a fine-section end holds a delay that is not finite")

    # mean coarse unit over the curve, at fine code 0
    unit = (starts[-1] - starts[0]) / (len(starts) - 1)
    if unit <= 0:
        raise ValueError("curve has no coarse span")

    ratios = [(end - start) / unit for start, end in zip(starts, ends)]
    carries = [start - end for end, start in zip(ends, starts[1:])]
    return {
        "coarse_unit_ps": unit,
        "fine_ratio": sum(ratios) / len(ratios),
        "fine_ratio_min": min(ratios),
        "fine_ratio_max": max(ratios),
        "carry_step_min_ps": min(carries),
    }


def read_codes(path, codes):
    """Delays by code from a file of 'code delay_ps' rows, which must hold
    exactly the given codes once each."""
    delays = {}
    rows = 0
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.replace(",", " ").split()
            if not fields or fields == ["code", "delay_ps"]:
                continue
            try:
                if len(fields) != 2:
                    raise ValueError
                code, delay = int(fields[0]), float(fields[1])
            except ValueError:
                raise ValueError(f"{path} line {number} is not a code and a delay: {line.strip()}") from None
            delays[code] = delay
            rows += 1
    if rows != len(codes) or sorted(delays) != sorted(codes):
        raise ValueError(f"{path} does not hold the expected {len(codes)} codes once each")
    if min(delays.values()) <= 0:
        raise ValueError(f"{path} holds a failed measurement")
    return delays


def read_curve(path):
    """Delays in code order from a file of 'code delay_ps' rows under a header."""
    delays = read_codes(path, range(CODES))
    return [delays[code] for code in range(CODES)]


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


def post(tool, file_name, read, figures):
    """Figures of the run's file, or of the file named on the command line."""
    # signoff starts the post script in the project root, beside no run
    if len(sys.argv) > 1:
        path = sys.argv[1]
    elif "SIGNOFF_DIR" in os.environ:
        path = os.path.join(os.environ["SIGNOFF_DIR"], file_name)
    else:
        print(f"{tool}: give the delay file, or run under signoff with SIGNOFF_DIR set", file=sys.stderr)
        return 1
    try:
        values = figures(read(path))
    except (OSError, ValueError) as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return 1
    show(values)
    return 0


def main():
    return post("curve_post", "curve.csv", read_curve, curve_figures)


if __name__ == "__main__":
    sys.exit(main())
