#!/usr/bin/env python3
# ------------------------------------------------------------------
# joist_bench.py : block characterisation and phase-domain model
# ------------------------------------------------------------------

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from joist import loop, measure, model, spice    # noqa: E402

BLOCKS = ROOT / "benches" / "blocks"
LEVELS = [ROOT / "spice" / "dcdl_cell.spice"]
ANALOG_LEVELS = [ROOT / "spice" / name for name in ("dcdl_cell.spice", "master_line.spice", "strobe_path.spice", "joist_analog.spice")]

WEIGHTS = ["intrinsic_ps", *(f"coarse{bit}_ps" for bit in range(4)), *(f"fine{bit}_ps" for bit in range(4))]
DIVIDER = ["ref8_edges_stopped_high", "ref8_edges_stopped_low", "ref8_period_ns"]

DIVIDER_REF_NS = 2.5        # the divider deck runs ref at 400 MHz
MARGIN_CODES   = 4          # correction-sign codes beyond the dither pair
LOCK_PERIOD_PS = 2500.0     # the line_end deck runs ref at 400 MHz
SENSITIVITY    = 2.0        # relative delay per relative supply, ss


def show(figures):
    for name, value in figures.items():
        text = str(value) if isinstance(value, int) else f"{value:.6g}"
        print(f"{name} = {text}", flush=True)


# ------------------------------------------------------------------
# block decks
# ------------------------------------------------------------------

BLOCK_DECKS = {
    "divider_stop":    (DIVIDER, []),
    "detector_offset": (["detector_offset_ps"], []),
    "cell_weights":    (WEIGHTS, LEVELS),
    "line_end":        (["line_zero_ps", "flip_margin_ps"], ANALOG_LEVELS),
}


def block_deck(run_dir, deck):
    names, levels = BLOCK_DECKS[deck]
    return spice.run_deck(BLOCKS / f"{deck}.sp", run_dir / deck, names, levels=levels)


def blocks(run_dir):
    # The decks share nothing, so they run side by side and print in their
    # own order once all are done.
    with ThreadPoolExecutor(len(BLOCK_DECKS)) as pool:
        results = list(pool.map(lambda deck: block_deck(run_dir, deck), BLOCK_DECKS))

    figures = {}
    for deck, found in zip(BLOCK_DECKS, results):
        names, _ = BLOCK_DECKS[deck]
        show({name: found[name] for name in names})
        figures |= found

    # The line in place is slower than four lone cells: its first cell is
    # driven by the launch and its last one carries the detector and route.
    figures["line_end_ps"] = figures["line_zero_ps"] - model.CELLS * figures["intrinsic_ps"]

    # The offset deck drives line_out with a sharp edge. In place the last
    # cell drives it slowly, so the loop locks where the latch meets its
    # replica with the line as it really is.
    figures["detector_offset_in_place_ps"] = figures["line_zero_ps"] + figures["flip_margin_ps"] - LOCK_PERIOD_PS
    show({name: figures[name] for name in ("line_end_ps", "detector_offset_in_place_ps")})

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
    # The detector figures give the line delay beyond T at which decision
    # falls, while the model adds its offset to the line, so the sign turns
    # over. The offset in place is taken where it was measured.
    return -figures.get("detector_offset_in_place_ps", figures["detector_offset_ps"])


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


# ------------------------------------------------------------------
# loop: settling run on fitted behavioural blocks, then transistors in lock
# ------------------------------------------------------------------

BEHAVIOURAL_SOURCES = [ROOT / "rtl" / name for name in ("joist_ctrl.sv", "joist_regs.sv", "joist_logic.sv")] + \
                      [ROOT / "sim" / "loop" / name for name in ("beh_blocks.v", "dev_loop.v")]


def fitted_model(folder, figures, offset_ps):
    """The RTL with behavioural divider, detector and line, fitted to this corner's block runs."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "dev_loop.v").write_text("".join(f'`include "{path}"\n' for path in BEHAVIOURAL_SOURCES))
    values = {"INTRINSIC_PS": figures["intrinsic_ps"], "OFFSET_PS": figures["line_end_ps"] + offset_ps,
              **{f"COARSE{bit}_PS": figures[f"coarse{bit}_ps"] for bit in range(4)},
              **{f"FINE{bit}_PS": figures[f"fine{bit}_ps"] for bit in range(4)}}
    arguments = [f"-G{name}={value:.4f}" for name, value in values.items()]
    done = subprocess.run(["ngspice", "vlnggen", "--", "--timing", "--no-sched-zero-delay", "-Wno-TIMESCALEMOD",
                           "--timescale", "1ps/1fs", "--top-module", "dev_loop", *arguments, "dev_loop.v"],
                          cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "vlnggen.log").write_text(done.stdout)
    target = folder / "dev_loop.so"
    if not target.is_file():
        raise model.ModelError(f"vlnggen made no {target} (log {folder / 'vlnggen.log'})")
    return target


def settling_run(run_dir, figures, line, offset_ps, vdd):
    folder = run_dir / "settling"
    schedule = loop.Schedule(preset_code=min(255, line.nearest_code(2500.0) + 4))
    fitted = fitted_model(folder, figures, offset_ps)
    body = folder / "settling.sp"
    body.write_text(loop.deck(schedule, fitted, "behavioural"))
    found = spice.run_deck(body, folder, ["lock_time", "lock_window"])
    if found["lock_window"] < vdd / 2:
        raise model.ModelError("lock was not held through the window before the period step")
    record = loop.read_record(folder / "loop.csv", vdd)

    # Lock counts from the bus edge that releases the override, so it holds the
    # crossing into the ref8 domain too.
    lock_cycles = (found["lock_time"] * 1e9 - schedule.release_ns) / schedule.period_ns

    # Both trajectories are aligned on the first counter step after the
    # release, so the model steps the period after as many decisions as the run.
    preset = schedule.preset_code
    released = np.flatnonzero((record["time_ns"] > schedule.release_ns) & (record["code"] != preset))
    stepped = np.flatnonzero(record["time_ns"] >= schedule.step_ns - 0.5 * schedule.period_ns)
    if released.size == 0 or stepped.size == 0 or released[0] >= stepped[0]:
        raise model.ModelError("the settling run did not leave its preset code before the period step")
    held = model.period_step(line, offset_ps, 1e3 * schedule.period_ns, 1e3 * schedule.stepped_ns)
    first_model_step = next(index for index, code in enumerate(held.codes) if code != preset)
    predicted = model.period_step(line, offset_ps, 1e3 * schedule.period_ns, 1e3 * schedule.stepped_ns,
                                  step_after=first_model_step + int(stepped[0] - released[0]))

    settling = record["code"][stepped[0]:]
    modelled = predicted.codes[predicted.step_index:]
    count = min(len(settling), len(modelled), schedule.settle_decisions) // 4 * 4
    if count < 8:
        raise model.ModelError(f"only {count} decisions after the period step")
    error_pct = measure.trajectory_error_pct(modelled[:count], settling[:count])
    print("* trajectory after the step, model then settling run")
    print("*", " ".join(str(code) for code in modelled[:count]))
    print("*", " ".join(str(code) for code in settling[:count]))

    window = (record["time_ns"] > schedule.window_ns[0]) & (record["time_ns"] < schedule.window_ns[1])
    return {"lock_cycles": lock_cycles, "trajectory_error_pct": error_pct,
            "lock_code": int(record["code"][window].min()), "lock_slave_code": int(record["slave"][window][-1])}


def transistor_run(run_dir, line, offset_ps, lock_slave_code, vdd):
    """Transistors alone, started in lock: codes outside the dither pair must give
    a correction of the right sign, and the divider must count eight."""
    # Codes four LSB outside the model's dither pair: the model's line is a fit
    # of lone cells, so a single LSB is within its error in place.
    below = max(code for code in range(256) if line.line_ps(code) + offset_ps < 2500.0)
    cases = {"up": (max(0, below - MARGIN_CODES), 1), "down": (min(255, below + 1 + MARGIN_CODES), 0)}
    names = ["ref8_period_ns", "decision_read", "power_mw"]
    slave_names = [f"slave_delay_{n}" for n in loop.CYCLES_SLAVE_EDGES]

    def run(case):
        folder = run_dir / f"cycles_{case}"
        folder.mkdir(parents=True, exist_ok=True)
        body = folder / "cycles.sp"
        body.write_text(loop.cycles_deck(cases[case][0], lock_slave_code))
        return spice.run_deck(body, folder, names, levels=ANALOG_LEVELS, may_fail=slave_names)

    # the two cases are independent, so they run side by side
    with ThreadPoolExecutor(2) as pool:
        found = dict(zip(cases, pool.map(run, cases)))

    for case, (code, expected) in cases.items():
        read = int(found[case]["decision_read"] > vdd / 2)
        print(f"* transistors at code {code}: decision {read}, expected {expected}")
        if read != expected:
            raise model.ModelError(f"decision {read} at code {code}, expected {expected}")
        if abs(found[case]["ref8_period_ns"] - 8 * 2.5) > 0.01 * 8 * 2.5:
            raise model.ModelError(f"ref8 period {found[case]['ref8_period_ns']:.4g} ns is not eight cycles")

    figures = {"power_mw": max(found[case]["power_mw"] for case in cases)}

    # The slave figure stands apart: where the slave loses or merges strobe
    # pulses it is left unprinted, so its row fails while the lock rows stand.
    slave = [found[case][name] * 1e12 for case in cases for name in slave_names if name in found[case]]
    if len(slave) == 2 * len(slave_names) and all(0 < value < 1250 for value in slave):
        figures |= {"slave_delay_ps": sum(slave) / len(slave), "slave_delay_spread_ps": max(slave) - min(slave)}
    else:
        print(f"* slave: strobe pulses in and out of the slave do not pair, no slave delay ({len(slave)} "
              f"of {2 * len(slave_names)} measured)")
        print("joist_bench: the slave did not pass the strobe pulses one for one", file=sys.stderr)
    return figures


def loop_stage(run_dir, vdd):
    figures = model_stage(run_dir, vdd)
    line = model.Line.from_figures(figures)
    offset_ps = model_offset(figures)

    print("* settling run: the RTL in d_cosim around behavioural blocks fitted to this corner")
    settling = settling_run(run_dir, figures, line, offset_ps, vdd)
    show(settling)
    print("* transistor run: joist_analog alone, 26 reference cycles in lock at the settled codes")
    show(transistor_run(run_dir, line, offset_ps, settling["lock_slave_code"], vdd))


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
