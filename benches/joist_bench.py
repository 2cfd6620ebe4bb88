#!/usr/bin/env python3
# ------------------------------------------------------------------
# joist_bench.py : block characterisation and phase-domain model
# ------------------------------------------------------------------

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from joist import loop, measure, model, spice    # noqa: E402

BLOCKS = ROOT / "benches" / "blocks"
LEVELS = [ROOT / "spice" / "dcdl_cell.spice"]
ANALOG_LEVELS = [ROOT / "spice" / name for name in ("dcdl_cell.spice", "master_line.spice", "joist_analog.spice")]

WEIGHTS = ["intrinsic_ps", *(f"coarse{bit}_ps" for bit in range(4)), *(f"fine{bit}_ps" for bit in range(4))]
DIVIDER = ["ref8_edges_stopped_high", "ref8_edges_stopped_low", "ref8_period_ns"]

DIVIDER_REF_NS = 2.5        # the divider deck runs ref at 400 MHz
SENSITIVITY    = 2.0        # relative delay per relative supply, ss


def show(figures):
    for name, value in figures.items():
        text = str(value) if isinstance(value, int) else f"{value:.6g}"
        print(f"{name} = {text}", flush=True)


# ------------------------------------------------------------------
# block decks
# ------------------------------------------------------------------

def blocks(run_dir):
    figures = {}
    for deck, names, levels in (("divider_stop", DIVIDER, []),
                                ("detector_offset", ["detector_offset_ps"], []),
                                ("cell_weights", WEIGHTS, LEVELS)):
        found = spice.run_deck(BLOCKS / f"{deck}.sp", run_dir / deck, names, levels=levels)
        show({name: found[name] for name in names})
        figures |= found

    # The relock figure rests on a divider that stands still while ref is stopped.
    if max(figures["ref8_edges_stopped_high"], figures["ref8_edges_stopped_low"]) >= 0.5:
        raise model.ModelError("ref8 moved while ref was stopped, so the relock model does not hold")
    if abs(figures["ref8_period_ns"] - 8 * DIVIDER_REF_NS) > 0.01 * 8 * DIVIDER_REF_NS:
        raise model.ModelError(f"ref8 period {figures['ref8_period_ns']:.4g} ns is not 8 ref cycles")
    return figures


# ------------------------------------------------------------------
# stages
# ------------------------------------------------------------------

def model_offset(figures):
    # The detector deck prints the line delay beyond T at which decision falls,
    # while the model adds its offset to the line, so the sign turns over.
    return -figures["detector_offset_ps"]


def model_stage(run_dir, vdd):
    figures = blocks(run_dir)
    line = model.Line.from_figures(figures)
    offset_ps = model_offset(figures)

    runs = {
        "lock_cycles_250": lambda: model.lock_cycles(line, offset_ps, 4000.0),
        "lock_cycles_400": lambda: model.lock_cycles(line, offset_ps, 2500.0),
        "relock_cycles":   lambda: model.relock_cycles(line, offset_ps, 2500.0),
        "code_swing_lsb":  lambda: model.code_swing_lsb(line, offset_ps, vdd, 2500.0, SENSITIVITY),
    }

    # Every figure is tried so the log shows all that failed, then the bench fails.
    failed = []
    for name, run in runs.items():
        try:
            figures[name] = run()
        except model.ModelError as error:
            print(f"joist_bench: {name}: {error}", file=sys.stderr)
            failed.append(name)
            continue
        show({name: figures[name]})

    if failed:
        raise model.ModelError(f"no value for {', '.join(failed)}")
    return figures


def transistor_loop(run_dir, line, vdd):
    schedule = loop.Schedule(preset_code=min(255, line.nearest_code(2500.0) + 4))
    folder = run_dir / "loop"
    folder.mkdir(parents=True, exist_ok=True)
    body = folder / "loop_body.sp"
    body.write_text(loop.deck(schedule, ROOT / "build" / "cosim" / "joist_logic.so"))

    names = ["lock_time", "lock_window", "power_mw", *(f"slave_delay_{n}" for n in loop.slave_edge_numbers(schedule))]
    found = spice.run_deck(body, folder, names, levels=ANALOG_LEVELS)
    record = loop.read_record(folder / "loop.csv", vdd)
    return schedule, found, record


def loop_figures(schedule, found, record, line, offset_ps, vdd):
    s = schedule
    if found["lock_window"] < vdd / 2:
        raise model.ModelError("lock was not held through the window before the period step")

    # Lock counts from the bus edge that releases the override, so it holds the
    # crossing into the ref8 domain too.
    lock_cycles = (found["lock_time"] * 1e9 - s.release_ns) / s.period_ns

    slave = [found[f"slave_delay_{n}"] * 1e12 for n in loop.slave_edge_numbers(s)]
    if not all(0 < value < 1e3 * s.period_ns / 2 for value in slave):
        raise model.ModelError(f"slave delays {slave} do not pair strobe pulses")

    # trajectories from the first decision at the new period
    after = record["time_ns"] > s.step_ns
    transistor = record["code"][after]
    predicted = model.period_step(line, offset_ps, 1e3 * s.period_ns, 1e3 * s.stepped_ns)
    modelled = predicted.codes[predicted.step_index:]
    count = min(len(transistor), len(modelled), s.settle_decisions) // 4 * 4
    if count < 8:
        raise model.ModelError(f"only {count} decisions after the period step")
    error_pct = measure.trajectory_error_pct(modelled[:count], transistor[:count])

    print("* trajectory after the step, model then transistors")
    print("*", " ".join(str(code) for code in modelled[:count]))
    print("*", " ".join(str(code) for code in transistor[:count]))
    return {
        "lock_cycles": lock_cycles,
        "slave_delay_ps": float(sum(slave) / len(slave)),
        "slave_delay_spread_ps": max(slave) - min(slave),
        "power_mw": found["power_mw"],
        "trajectory_error_pct": error_pct,
    }


def loop_stage(run_dir, vdd):
    figures = model_stage(run_dir, vdd)
    line = model.Line.from_figures(figures)
    schedule, found, record = transistor_loop(run_dir, line, vdd)
    show(loop_figures(schedule, found, record, line, model_offset(figures), vdd))


STAGES = {"model": model_stage, "loop": loop_stage}


def main(argv):
    if len(argv) != 2 or argv[1] not in STAGES:
        print(f"usage: joist_bench.py {'|'.join(STAGES)}", file=sys.stderr)
        return 2

    try:
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"joist_bench: SIGNOFF_DIR and SIGNOFF_VDD must be set ({error})", file=sys.stderr)
        return 1

    print(f"* corner {os.environ.get('SIGNOFF_CORNER', '?')}, stage {argv[1]}, model figures from schematic block runs")
    try:
        STAGES[argv[1]](run_dir, vdd)
    except (spice.SpiceError, model.ModelError) as error:
        print(f"joist_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
