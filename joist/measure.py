# ------------------------------------------------------------------
# measure.py : edge, duty, jitter and power measurements
# ------------------------------------------------------------------

import numpy as np


def _series(time, value):
    if time is None or value is None:
        raise ValueError("time and value are both required")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.ndim != 1:
        raise ValueError("time and value must be one-dimensional")
    if time.size < 2:
        raise ValueError("need at least two samples")
    if time.size != value.size:
        raise ValueError(f"time has {time.size} samples and value has {value.size}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("time or value holds NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    return time, value


def _values(values, label):
    if values is None:
        raise ValueError(f"{label} is required")
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"{label} is empty or not one-dimensional")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{label} holds NaN or infinity")
    return values


# ------------------------------------------------------------------
# edges
# ------------------------------------------------------------------

def crossings(time, value, level, edge="rise"):
    time, value = _series(time, value)
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge!r}")

    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]

    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def delays(time, start, stop, level, start_edge="rise", stop_edge="rise"):
    """Each edge of start to the next edge of stop."""
    starts = crossings(time, start, level, start_edge)
    stops = crossings(time, stop, level, stop_edge)
    if starts.size == 0 or stops.size == 0:
        raise ValueError("no edge found on start or stop")

    following = np.searchsorted(stops, starts, side="right")
    paired = following < stops.size
    if not np.any(paired):
        raise ValueError("no stop edge follows a start edge")
    return stops[following[paired]] - starts[paired]


def periods(time, value, level, edge="rise"):
    edges = crossings(time, value, level, edge)
    if edges.size < 2:
        raise ValueError("need two edges for a period")
    return np.diff(edges)


def period(time, value, level, edge="rise"):
    return float(np.mean(periods(time, value, level, edge)))


# ------------------------------------------------------------------
# duty cycle
# ------------------------------------------------------------------

def high_low_times(time, value, level):
    """High and low times of the whole cycles between the first and last rising edge."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    if rises.size < 2:
        raise ValueError("need two rising edges for a whole cycle")

    highs, lows = [], []
    for start, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if inside.size != 1:
            raise ValueError(f"cycle at {start:.4g} s holds {inside.size} falling edges")
        highs.append(inside[0] - start)
        lows.append(end - inside[0])
    return np.array(highs), np.array(lows)


def duty_cycle(time, value, level):
    highs, lows = high_low_times(time, value, level)
    return float(np.sum(highs) / np.sum(highs + lows))


# ------------------------------------------------------------------
# jitter and power
# ------------------------------------------------------------------

def jitter_pp(edges, ideal_period=None):
    """Edge times against an ideal grid, peak to peak. With no period the grid is a least-squares fit."""
    edges = _values(edges, "edges")
    if edges.size < 2:
        raise ValueError("need two edges")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edges are not strictly increasing")

    if ideal_period is None:
        count = np.arange(edges.size)
        slope, intercept = np.polyfit(count, edges, 1)
        error = edges - (intercept + slope * count)
    else:
        if not ideal_period > 0:
            raise ValueError("ideal period must be positive")
        count = np.round((edges - edges[0]) / ideal_period)
        error = edges - edges[0] - count * ideal_period
    return float(np.max(error) - np.min(error))


def average_power(time, current, vdd):
    """current is the current drawn from the supply (ngspice's -i(vdd))."""
    time, current = _series(time, current)
    if not vdd > 0:
        raise ValueError("vdd must be positive")
    charge = np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(time))
    power = vdd * charge / (time[-1] - time[0])
    if power < 0:
        raise ValueError("average supply current is negative: pass the current drawn, -i(vdd)")
    return float(power)


# ------------------------------------------------------------------
# model against transistors
# ------------------------------------------------------------------

AVERAGED = 4     # decisions per block, non-overlapping


def block_means(codes):
    codes = _values(codes, "codes")
    blocks = codes.size // AVERAGED
    if blocks < 2:
        raise ValueError(f"need at least {2 * AVERAGED} decisions")
    return codes[:blocks * AVERAGED].reshape(blocks, AVERAGED).mean(axis=1)


def trajectory_error_pct(model_codes, transistor_codes):
    """Largest gap between the two trajectories, each averaged over non-overlapping
    blocks of four decisions, as a share of the transistor trajectory's total change."""
    model = _values(model_codes, "model codes")
    transistor = _values(transistor_codes, "transistor codes")
    if model.size != transistor.size:
        raise ValueError(f"model has {model.size} decisions and transistors {transistor.size}")

    model, transistor = block_means(model), block_means(transistor)
    change = abs(transistor[-1] - transistor[0])
    if change == 0:
        raise ValueError("the transistor trajectory does not move")
    return float(100 * np.max(np.abs(model - transistor)) / change)
