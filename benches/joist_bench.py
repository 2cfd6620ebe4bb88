#!/usr/bin/env python3
# ------------------------------------------------------------------
# joist_bench.py : block characterisation and phase-domain model
# ------------------------------------------------------------------

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "flow"))

from joist import loop, model, spice             # noqa: E402
from joist.controller import Controller           # noqa: E402
import logic_power                                # noqa: E402

BLOCKS = ROOT / "benches" / "blocks"
LEVELS = [ROOT / "spice" / "dcdl_cell.spice"]
ANALOG_LEVELS = [ROOT / "spice" / name for name in ("dcdl_cell.spice", "master_line.spice", "strobe_path.spice", "joist_analog.spice")]

WEIGHTS = ["intrinsic_ps", *(f"coarse{bit}_ps" for bit in range(4)), *(f"fine{bit}_ps" for bit in range(4))]
DIVIDER = ["ref8_edges_stopped_high", "ref8_edges_stopped_low", "ref8_period_ns", "ref8_delay_ps", "ref8_edge_ps"]
LINE_END = ["line_zero_ps", "line_rise_ps", "line_fall_ps"]
LATCH    = ["latch_time", "replica_time", "flip_margin_ps"]

DIVIDER_REF_NS  = 2.5                # the divider deck runs ref at 400 MHz
MARGIN_CODES    = 4                  # correction-sign codes beyond the dither pair
LOCK_PERIOD_PS  = 2500.0             # the line_end deck runs ref at 400 MHz
LOCK_PERIODS_PS = (2500.0, 2750.0)   # both sides of the 10 % period step
LAUNCH_PS       = 2 * LOCK_PERIOD_PS
SENSITIVITY     = 2.0                # relative delay per relative supply, ss
LOGIC_POWER     = ROOT / "flow" / "logic_power.txt"

# Decks that go side by side: the block decks, then the settling run beside
# the two decks of each trial of the transistor run. The line in place runs
# alone between them. A shared machine can ask for fewer through
# JOIST_PARALLEL_RUNS.
PARALLEL_RUNS   = int(os.environ.get("JOIST_PARALLEL_RUNS", "4"))


def show(figures):
    for name, value in figures.items():
        text = str(value) if isinstance(value, int) else f"{value:.6g}"
        print(f"{name} = {text}", flush=True)


# ------------------------------------------------------------------
# block decks
# ------------------------------------------------------------------

# deck: figures it must print, levels it needs, measures that may fail
BLOCK_DECKS = {
    "divider_stop":    (DIVIDER, [], []),
    "detector_offset": (["detector_offset_ps"], [], []),
    "cell_weights":    (WEIGHTS, LEVELS, []),
    "line_end":        (LINE_END, ANALOG_LEVELS, LATCH),
}


def block_deck(run_dir, deck):
    names, levels, may_fail = BLOCK_DECKS[deck]
    return spice.run_deck(BLOCKS / f"{deck}.sp", run_dir / deck, names, levels=levels, may_fail=may_fail)


def blocks(run_dir, decks=tuple(BLOCK_DECKS)):
    # The decks share nothing, so they run side by side and print in their
    # own order once all are done.
    with ThreadPoolExecutor(max(1, min(PARALLEL_RUNS, len(decks)))) as pool:
        results = list(pool.map(lambda deck: block_deck(run_dir, deck), decks))

    figures = {}
    for deck, found in zip(decks, results):
        names, _, may_fail = BLOCK_DECKS[deck]
        show({name: found[name] for name in [*names, *may_fail] if name in found and not name.endswith("_time")})
        figures |= found

    if "line_zero_ps" not in figures:
        return figures

    # The line in place is slower than four lone cells: its first cell is
    # driven by the launch and its last one carries the detector and route.
    if not figures["line_zero_ps"] > 0:
        raise model.ModelError(f"line delay in place {figures['line_zero_ps']:.4g} ps is not positive")
    figures["line_end_zero_ps"] = figures["line_zero_ps"] - model.CELLS * figures["intrinsic_ps"]
    show({"line_end_zero_ps": figures["line_end_zero_ps"]})

    # The offset deck drives line_out with a sharp edge. In place the last
    # cell drives it slowly, so the loop locks where the latch meets its
    # replica with the line as it really is.
    if "flip_margin_ps" in figures:
        figures["detector_offset_in_place_ps"] = figures["line_zero_ps"] + figures["flip_margin_ps"] - LOCK_PERIOD_PS
        show({"detector_offset_in_place_ps": figures["detector_offset_in_place_ps"]})
    else:
        print(f"* the latch never set after a launch, line at code 0 {figures['line_zero_ps']:.0f} ps, "
              f"so the offset in place is not measured")

    if "intrinsic_ps" in figures:
        figures |= line_in_place(run_dir, figures)
    return figures


def in_place_codes(line, offset_ps):
    """Codes at the dither pairs of both periods of the period step, as the
    line corrected at code 0 puts them. Near lock the line in place has run
    up to one code longer than that line, so each pair's lower code is taken
    with the code below it, and the pair before the step, which the
    transistor run starts from, with its upper code too."""
    codes = set()
    for period_ps, steps in zip(LOCK_PERIODS_PS, ((-1, 0, 1), (-1, 0))):
        low = model.pair_low(line, offset_ps, period_ps)
        codes |= {low + step for step in steps if 0 <= low + step <= 255}
    if len(codes) < 2:
        codes.add(1)
    return sorted(codes)


def line_in_place(run_dir, figures):
    """End and gains of the model's line, fitted to the master line in
    place at the codes around both lock points."""
    line = model.Line.from_figures(figures | {"line_end_ps": figures["line_end_zero_ps"]})
    offset_ps = model_offset(figures)
    codes = in_place_codes(line, offset_ps)
    folder = run_dir / "line_codes"
    folder.mkdir(parents=True, exist_ok=True)
    body = folder / "line_codes.sp"
    body.write_text(loop.line_codes_deck(codes))
    found = spice.run_deck(body, folder, [loop.line_name(code) for code in codes], levels=ANALOG_LEVELS)
    delays = {code: found[loop.line_name(code)] for code in codes}

    fitted, residual = model.fit_in_place(line, delays)
    print("* line in place by code, measured and fitted (ps):",
          ", ".join(f"{code}: {delays[code]:.1f}/{fitted.line_ps(code):.1f}" for code in codes))
    result = {"line_end_ps": fitted.end_ps, "line_fine_gain": fitted.fine_gain,
              "line_coarse_gain": fitted.coarse_gain, "line_fit_residual_ps": residual}
    show(result)
    return result | {"line_in_place": delays}


def measured_pair(delays, offset_ps, period_ps=LOCK_PERIOD_PS):
    """Lower code of a pair of adjacent codes measured in place whose
    decisions turn over at the period, or None."""
    pairs = [code for code in sorted(delays) if code + 1 in delays
             and delays[code] + offset_ps < period_ps <= delays[code + 1] + offset_ps]
    return pairs[0] if pairs else None


LOCK_FIGURES = ("lock_cycles_250", "lock_cycles_400", "relock_cycles")


def design_failures(figures):
    """Block failures that the model cannot run through, each with the lock
    figures that then print the cycle cap."""
    failures = {}
    if abs(figures["ref8_period_ns"] - 8 * DIVIDER_REF_NS) > 0.01 * 8 * DIVIDER_REF_NS:
        failures |= dict.fromkeys(LOCK_FIGURES, f"ref8 period {figures['ref8_period_ns']:.4g} ns is not 8 ref cycles")

    # A line that outlasts the launch never sets the latch, and the model
    # shows that as a line longer than T. A latch that stays clear after a
    # shorter line is a detector that never decides.
    if "flip_margin_ps" not in figures and figures["line_zero_ps"] <= LAUNCH_PS:
        reason = f"the latch never set, though the line at code 0 ({figures['line_zero_ps']:.0f} ps) ends within the launch"
        failures |= {name: failures.get(name, reason) for name in LOCK_FIGURES}

    # The relock figure rests on a divider that stands still while ref is stopped.
    if max(figures["ref8_edges_stopped_high"], figures["ref8_edges_stopped_low"]) >= 0.5:
        failures.setdefault("relock_cycles", "ref8 moved while ref was stopped, so the held code is not kept")
    return failures


# ------------------------------------------------------------------
# stages
# ------------------------------------------------------------------

def model_offset(figures):
    # The detector figures give the line delay beyond T at which decision
    # falls, while the model adds its offset to the line, so the sign turns
    # over. The offset in place is taken where it was measured.
    for name in ("detector_offset_in_place_ps", "detector_offset_ps"):
        if name in figures:
            return -figures[name]
    raise model.ModelError("the detector offset was measured neither in place nor on its own deck")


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
    failures = design_failures(figures)

    # Every figure is tried so the log shows all that failed, then the bench
    # fails. A loop that does not lock is a design failure, not a failed run,
    # so its lock figures print the cycle cap.
    failed = []
    for name, run in runs.items():
        try:
            if name in failures:
                raise model.NoLock(failures[name])
            figures[name] = run()
        except model.NoLock as error:
            print(f"joist_bench: {name}: {error}", file=sys.stderr)
            if name in LOCK_FIGURES:
                figures[name] = model.CAP_CYCLES
                print(f"* {name}: no lock, the cycle cap is printed")
                show({name: figures[name]})
            else:
                print(f"* {name}: no lock, so no figure")
            continue
        except model.ModelError as error:
            print(f"joist_bench: {name}: {error}", file=sys.stderr)
            failed.append(name)
            continue
        show({name: figures[name]})

    if failed:
        raise model.ModelError(f"no value for {', '.join(failed)}")
    return figures


def lock_400_stage(run_dir, vdd):
    """The model's lock at 400 MHz from the cell weights alone, the line's
    ends and the detector offset left out. It fails where the model does not
    lock, so that a planted fault in the cell shows in a few minutes."""
    figures = blocks(run_dir, ("cell_weights",))
    line = model.Line.from_figures(figures)
    try:
        cycles = model.lock_cycles(line, 0.0, 2500.0)
    except model.NoLock as error:
        print("* lock_cycles_400: no lock, the cycle cap is printed")
        show({"lock_cycles_400": model.CAP_CYCLES})
        raise model.ModelError(f"lock_cycles_400: no lock: {error}") from None
    show({"lock_cycles_400": cycles})


# ------------------------------------------------------------------
# loop: settling run with line and divider stand-ins, then transistors alone
# ------------------------------------------------------------------

LOGIC_MODEL = ROOT / "build" / "cosim" / "joist_logic.so"
STANDIN_LEVELS = [ROOT / "spice" / name for name in ("dcdl_cell.spice", "strobe_path.spice", "joist_analog.spice")]
BEHAVIOURAL_SOURCES = [ROOT / "rtl" / name for name in ("joist_ctrl.sv", "joist_regs.sv", "joist_logic.sv")] + \
                      [ROOT / "sim" / "loop" / name for name in ("beh_blocks.v", "dev_loop.v")]
DETECTORS = ("transistor", "behavioural")
SETTLING_DETECTOR = "transistor"


def verilate(folder, top, sources, values):
    """One Verilated model of the given sources, its real parameters set."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{top}.v").write_text("".join(f'`include "{path}"\n' for path in sources))
    arguments = [f"-G{name}={value:.4f}" for name, value in values.items()]
    done = subprocess.run(["ngspice", "vlnggen", "--", "--timing", "--no-sched-zero-delay", "-Wno-TIMESCALEMOD",
                           "--timescale", "1ps/1fs", "--top-module", top, *arguments, f"{top}.v"],
                          cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "vlnggen.log").write_text(done.stdout)
    target = folder / f"{top}.so"
    if not target.is_file():
        raise model.ModelError(f"vlnggen made no {target} (log {folder / 'vlnggen.log'})")
    return target


def fitted_model(folder, figures, offset_ps):
    """The RTL with behavioural divider, detector and line, fitted to this corner's block runs."""
    fine_gain, coarse_gain = figures.get("line_fine_gain", 1.0), figures.get("line_coarse_gain", 1.0)
    values = {"INTRINSIC_PS": figures["intrinsic_ps"], "OFFSET_PS": figures["line_end_ps"] + offset_ps,
              **{f"COARSE{bit}_PS": coarse_gain * figures[f"coarse{bit}_ps"] for bit in range(4)},
              **{f"FINE{bit}_PS": fine_gain * figures[f"fine{bit}_ps"] for bit in range(4)}}
    return verilate(folder, "dev_loop", BEHAVIOURAL_SOURCES, values)


def settling_deck(folder, schedule, figures, offset_ps, detector):
    """Deck of the settling run and the options of its run. With the
    transistor detector only the line and divider are stand-ins, and every
    decision comes from the circuit."""
    body = folder / "settling.sp"
    if detector == "behavioural":
        body.write_text(loop.deck(schedule, fitted_model(folder, figures, offset_ps), "behavioural"))
        return body, {}

    netlist = Path(os.environ.get("SIGNOFF_NETLIST", ""))
    if not netlist.is_file():
        raise spice.SpiceError(f"netlist file missing: {netlist}")
    standin_netlist = folder / "cells_without_divider.spice"
    standin_netlist.write_text(spice.without_subcircuits(netlist.read_text(), ["tspc_div8"]))
    if not LOGIC_MODEL.is_file():
        raise model.ModelError(f"logic model {LOGIC_MODEL} is missing (make cosim)")
    try:
        delays = loop.standin_delays(figures)
    except ValueError as error:
        raise model.ModelError(str(error)) from None
    body.write_text(loop.deck(schedule, LOGIC_MODEL, "standins", standins=delays))
    return body, {"netlist": standin_netlist, "levels": STANDIN_LEVELS}


def settling_run(run_dir, figures, line, offset_ps, vdd, detector="transistor"):
    folder = run_dir / "settling"
    folder.mkdir(parents=True, exist_ok=True)
    schedule = loop.Schedule(preset_code=min(255, line.nearest_code(2500.0) + 4), strobe=False)
    body, options = settling_deck(folder, schedule, figures, offset_ps, detector)
    found = spice.run_deck(body, folder, ["lock_window"], may_fail=["lock_time"], **options)

    # A loop that never locks, or drops lock before the step, prints the cycle cap.
    if "lock_time" not in found:
        print("* settling run: no lock after the release, so the cycle cap is printed")
        cycles = model.CAP_CYCLES
    elif found["lock_window"] < vdd / 2:
        print("* settling run: lock not held through the window before the step, so the cycle cap is printed")
        cycles = model.CAP_CYCLES
    else:
        cycles = lock_cycles(found["lock_time"], schedule)

    try:
        record = loop.read_record(folder / "loop.csv", vdd)
        comparison = loop.compare(record, schedule, line, offset_ps)
    except ValueError as error:
        raise model.ModelError(str(error)) from None

    print("* trajectory after the step, model then settling run")
    print("*", " ".join(str(code) for code in comparison.modelled))
    print("*", " ".join(str(code) for code in comparison.run))

    window = (record["time_ns"] > schedule.window_ns[0]) & (record["time_ns"] < schedule.window_ns[1])
    return {"lock_cycles": cycles, "trajectory_error_pct": comparison.error_pct,
            "lock_code": int(record["code"][window].min()), "lock_slave_code": int(record["slave"][window][-1])}


def lock_cycles(lock_time_s, schedule):
    """Reference cycles from the bus edge that releases the override to lock,
    so the crossing into the ref8 domain is counted too."""
    cycles = (lock_time_s * 1e9 - schedule.release_ns) / schedule.period_ns
    if not cycles > 0:
        raise model.ModelError(f"lock at {lock_time_s * 1e9:.4g} ns is not after the release")
    return cycles


def dither_pair(decide, start, limit=8, width=2):
    """Lower code of the adjacent pair where the decision turns from 1 (line
    short of T) to 0, found by trials of width codes from start. decide
    takes a list of codes and returns their decisions. None where no code of
    0 to 255 brings the line across T."""
    decisions = {}
    low = start - (width - 2)
    for _ in range(limit):
        trial = [code for code in range(low, low + width) if 0 <= code <= 255 and code not in decisions]
        decisions |= dict(zip(trial, decide(trial)))

        wrong = sorted(code for code in decisions if decisions[code] == 0 and decisions.get(code + 1) == 1)
        if wrong:
            raise model.ModelError(f"decision 0 at code {wrong[0]} and 1 at code {wrong[0] + 1}: "
                                   f"the correction has the wrong sign")
        pairs = [code for code in decisions if decisions[code] == 1 and decisions.get(code + 1) == 0]
        if pairs:
            return pairs[0], decisions

        ones = [code for code in decisions if decisions[code] == 1]
        zeros = [code for code in decisions if decisions[code] == 0]
        if ones and zeros:
            low = max(ones)
        elif ones:
            low = max(ones) + 1
        else:
            low = min(zeros) - width
        if max(ones, default=-1) == 255 or min(zeros, default=256) == 0:
            return None, decisions
    raise model.ModelError(f"no dither pair within {limit} trials: {decisions}")


def slave_code(pair_low, approach=MARGIN_CODES, decisions=48):
    """The slave code that the controller's averaging rule gives for a line
    whose decision turns over between pair_low and pair_low + 1, reached
    from approach codes above the pair, or from reset where approach is None."""
    controller = Controller()
    if approach is None:
        controller.rst_n = True
    else:
        controller.start_counting(min(255, max(0, pair_low + 1 + approach)))
    for _ in range(decisions):
        controller.edge(int(controller.code <= pair_low))
    if not controller.lock or controller.slave is None:
        raise model.ModelError(f"the controller did not lock on the pair at code {pair_low}")
    return controller.slave


def worse_slave(delays_ps, target_ps=625.0):
    """The slave delay further from T/4 of those given."""
    if not delays_ps:
        raise model.ModelError("no slave delay to judge")
    return max(delays_ps, key=lambda delay: abs(delay - target_ps))


def read_logic_power(path):
    """logic_power_mw from the figure file that the flow writes, read by the
    flow's own reader."""
    path = Path(path)
    if not path.is_file():
        raise model.ModelError(f"logic power file {path} is missing")
    try:
        return logic_power.written(path.read_text())
    except logic_power.PowerError as error:
        raise model.ModelError(f"logic power file {path} is garbled: {error}") from None


def block_power(found, meters):
    """Analog power by block from the leaf meters of one run, which must add
    up to the supply's own figure."""
    blocks = dict.fromkeys(loop.POWER_BLOCKS, 0.0)
    for number, (path, chain) in enumerate(meters):
        blocks[loop.power_block(path, chain)] += found[loop.meter_name(number)]
    total = sum(blocks.values())
    if abs(total - found["power_mw"]) > 0.01 * abs(found["power_mw"]) + 1e-3:
        raise model.ModelError(f"the blocks draw {total:.4g} mW and the supply {found['power_mw']:.4g} mW")
    if min(blocks.values()) < -1e-3:
        raise model.ModelError(f"a block gives power back to the supply: {blocks}")
    return blocks


def transistor_run(run_dir, line, offset_ps, vdd, logic_power_path=None, side_by_side=PARALLEL_RUNS, in_place=None):
    """Transistors alone at fixed codes: the dither pair is found by stepping
    the master code, each deck with the slave on its own master code, so the
    pair's two decks give the slave at both codes it takes in lock."""
    netlist = Path(os.environ.get("SIGNOFF_NETLIST", ""))
    if not netlist.is_file():
        raise spice.SpiceError(f"netlist file missing: {netlist}")
    run_dir.mkdir(parents=True, exist_ok=True)
    metered = run_dir / "cells_metered.spice"
    metered.write_text(spice.metered(netlist.read_text()))
    meters = spice.leaf_paths("joist_analog", [path.read_text() for path in ANALOG_LEVELS],
                              spice.subcircuits(netlist.read_text()))
    slave_names = [f"slave_delay_{n}" for n in loop.CYCLES_SLAVE_EDGES]
    runs = {}

    def run(code):
        if code not in runs:
            folder = run_dir / f"code{code}"
            folder.mkdir(parents=True, exist_ok=True)
            body = folder / "cycles.sp"
            body.write_text(loop.cycles_deck(code, code, meters=[path for path, _ in meters]))
            names = ["ref8_period_ns", "decision_read", "line_delay", "power_mw",
                     *(loop.meter_name(n) for n in range(len(meters)))]
            found = spice.run_deck(body, folder, names, netlist=metered, levels=ANALOG_LEVELS, may_fail=slave_names)
            if abs(found["ref8_period_ns"] - 8 * 2.5) > 0.01 * 8 * 2.5:
                raise model.ModelError(f"ref8 period {found['ref8_period_ns']:.4g} ns at code {code} "
                                       f"is not eight cycles")
            if not found["power_mw"] > 0:
                raise model.ModelError(f"supply power {found['power_mw']:.4g} mW at code {code} is not positive")
            found["decision"] = int(found["decision_read"] > vdd / 2)
            found["line_delay_ps"] = found["line_delay"] * 1e12
            if not 0 < found["line_delay_ps"] < 20000:
                raise model.ModelError(f"line delay {found['line_delay_ps']:.4g} ps at code {code} is no delay")
            print(f"* transistors at code {code}, slave on the same code, strobe running: "
                  f"decision {found['decision']}, line {found['line_delay_ps']:.1f} ps "
                  f"(model {line.line_ps(code) + offset_ps:.1f} ps with the offset)")
            runs[code] = found
        return runs[code]

    # the trials are independent, so they run side by side
    def batch(codes):
        with ThreadPoolExecutor(max(1, min(side_by_side, len(codes)))) as pool:
            return list(pool.map(run, codes))

    # Every trial runs with the strobe on, since at ff and a 50 ps step a
    # code next to the pair read long with the strobe idle and short with it
    # running. The first trials are the pair of the line in place where its
    # deck measured both codes, else the model's pair, since at ff T falls
    # within a picosecond of a code and the fit misses it by more. Where they
    # do not hold the pair, the line delays they measure shift the model's
    # line, and the search starts at the code that the shifted line puts at T.
    model_low = model.pair_low(line, offset_ps, LOCK_PERIOD_PS)
    placed_low = measured_pair(in_place or {}, offset_ps)
    first_low = model_low if placed_low is None else placed_low
    first = batch([first_low, first_low + 1])
    start = first_low
    if [found["decision"] for found in first] != [1, 0]:
        shift = sum(found["line_delay_ps"] - line.line_ps(code) for code, found in enumerate(first, first_low)) / 2
        start = max((code for code in range(256) if line.line_ps(code) + shift + offset_ps < LOCK_PERIOD_PS),
                    default=0)
        print(f"* line in place {shift:+.1f} ps from the model at codes {first_low} and {first_low + 1}, "
              f"search from code {start}")

    low, decisions = dither_pair(lambda codes: [found["decision"] for found in batch(codes)], start)
    print("* decisions by master code:", ", ".join(f"{code}: {decisions[code]}" for code in sorted(decisions)))
    if low is None:
        print("joist_bench: no master code brings the line across T, so there is no slave figure", file=sys.stderr)
        return {}

    # Lock from reset loads the slave with the upper code of the pair, a
    # relock from above with the lower, and each deck of the pair already
    # holds the slave on its own master code.
    reset, relock = slave_code(low, approach=None), slave_code(low)
    for name, code in (("lock from reset", reset), ("relock from above", relock)):
        if code not in (low, low + 1):
            raise model.ModelError(f"{name} puts the slave on code {code}, outside the pair {low} and {low + 1}")
    placed = "not measured" if placed_low is None else f"{placed_low} and {placed_low + 1}"
    print(f"* dither pair {low} and {low + 1}, model pair {model_low} and {model_low + 1}, "
          f"line in place {placed}, slave code {reset} from reset and {relock} on a relock from above")
    pair = [runs[low], runs[low + 1]]

    worst = max(pair, key=lambda found: found["power_mw"])
    blocks = block_power(worst, meters)
    figures = {"dither_code": low, "slave_code_reset": reset, "slave_code_relock": relock,
               "power_analog_mw": worst["power_mw"], **{f"power_{name}_mw": value for name, value in blocks.items()}}

    # The slave figure stands apart: where the slave loses or merges strobe
    # pulses it is left unprinted, so its row fails while the lock rows stand.
    delays = [[found[name] * 1e12 for name in slave_names if name in found] for found in pair]
    if all(len(values) == len(slave_names) and all(0 < value < 1250 for value in values) for values in delays):
        means = [sum(values) / len(values) for values in delays]
        every = delays[0] + delays[1]
        figures |= {"slave_delay_low_ps": means[0], "slave_delay_high_ps": means[1],
                    "slave_delay_ps": worse_slave(means), "slave_delay_spread_ps": max(every) - min(every)}
    else:
        print(f"* slave: strobe pulses in and out of the slave do not pair, no slave delay "
              f"({len(delays[0])} and {len(delays[1])} of {len(slave_names)} measured)")
        print("joist_bench: the slave did not pass the strobe pulses one for one", file=sys.stderr)

    # Every other figure is printed before a bad logic power file fails the bench.
    try:
        logic_mw = read_logic_power(logic_power_path or LOGIC_POWER)
    except model.ModelError:
        show(figures)
        raise
    figures |= {"power_logic_mw": logic_mw, "power_mw": worst["power_mw"] + logic_mw}
    return figures


# The loop takes its offset from the line in place, so it needs no offset deck.
LOOP_DECKS = ("divider_stop", "cell_weights", "line_end")


def loop_blocks(run_dir):
    # The runs below show a failed block as they meet it, so its failure is
    # only noted here.
    figures = blocks(run_dir, LOOP_DECKS)
    for reason in sorted(set(design_failures(figures).values())):
        print(f"* {reason}")
    return figures


SETTLING_TITLES = {
    "transistor":  "joist_analog on transistors, stand-ins for the line and divider, the RTL in d_cosim",
    "behavioural": "the RTL in d_cosim around a behavioural line, detector and divider fitted to this corner",
}


def settling_stage(run_dir, vdd, detector):
    figures = loop_blocks(run_dir)
    line = model.Line.from_figures(figures)
    offset_ps = model_offset(figures)
    print(f"* settling run: {SETTLING_TITLES[detector]}")
    show(settling_run(run_dir, figures, line, offset_ps, vdd, detector))


def loop_stage(run_dir, vdd, detector):
    figures = loop_blocks(run_dir)
    line = model.Line.from_figures(figures)
    offset_ps = model_offset(figures)

    # The transistor run takes its codes from the model, not from the
    # settling run, so the two go side by side and print their figures in
    # turn. Their comment lines may interleave.
    print(f"* settling run: {SETTLING_TITLES[detector]}")
    print("* transistor run: joist_analog alone at fixed codes, each to the third ref8 falling edge")
    errors = []
    with ThreadPoolExecutor(2) as pool:
        runs = [pool.submit(settling_run, run_dir, figures, line, offset_ps, vdd, detector),
                pool.submit(transistor_run, run_dir / "transistor", line, offset_ps, vdd,
                            side_by_side=max(1, PARALLEL_RUNS - 1), in_place=figures.get("line_in_place"))]
        for run in runs:
            try:
                show(run.result())
            except (spice.SpiceError, model.ModelError) as error:
                errors.append(error)
    if errors:
        raise errors[0]


STAGES = {"model": model_stage, "lock_400": lock_400_stage}
SETTLING_STAGES = {"loop": loop_stage, "settling": settling_stage}


def main(argv):
    stage, options = (argv[1], argv[2:]) if len(argv) > 1 else (None, [])
    detector = SETTLING_DETECTOR
    if stage in SETTLING_STAGES and len(options) == 2 and options[0] == "--detector" and options[1] in DETECTORS:
        detector = options[1]
    elif stage not in {**STAGES, **SETTLING_STAGES} or options:
        print(f"usage: joist_bench.py {'|'.join(STAGES)} | {'|'.join(SETTLING_STAGES)} "
              f"[--detector {'|'.join(DETECTORS)}]", file=sys.stderr)
        return 2

    try:
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"joist_bench: SIGNOFF_DIR and SIGNOFF_VDD must be set ({error})", file=sys.stderr)
        return 1

    print(f"* corner {os.environ.get('SIGNOFF_CORNER', '?')}, stage {stage}, model figures from schematic block runs")
    try:
        if stage in SETTLING_STAGES:
            SETTLING_STAGES[stage](run_dir, vdd, detector)
        else:
            STAGES[stage](run_dir, vdd)
    except (spice.SpiceError, model.ModelError) as error:
        print(f"joist_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
