#!/usr/bin/env python3
# ------------------------------------------------------------------
# run_loop.py : development closed loop, behavioural or transistor
# ------------------------------------------------------------------

import argparse
import os
import resource
import shutil
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import joist_bench  # noqa: E402
from joist import loop, model, spice  # noqa: E402


MODELS = {"behavioural": "build/devloop/dev_loop.so", "transistor": "build/cosim/joist_logic.so"}


def cpu_minutes():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (children.ru_utime + children.ru_stime) / 60


def private_copies(folder):
    """Header and netlist copied beside the run, so a run of the same
    configuration at another corner cannot empty them under it."""
    copies = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        source = os.environ.get(name)
        if not source or not Path(source).is_file():
            raise spice.SpiceError(f"{name} is not set or names no file")
        target = folder / f"{name.lower()}.spice"
        shutil.copyfile(source, target)
        copies.append(target)
    return copies


class Tee:
    """Copies the printed report into the run folder, since signoff keeps a
    command's output only in a folder that the next run empties."""

    def __init__(self, path):
        self.file = open(path, "w")
        self.stream = sys.stdout

    def write(self, text):
        self.stream.write(text)
        self.file.write(text)
        self.file.flush()

    def flush(self):
        self.stream.flush()


# An earlier release overtakes the override in the command handshake, so
# the preset never reaches the counter and the SAR locks on its own (seen
# with the behavioural blocks at 107 to 167 ns).
EARLIEST_RELEASE_NS = 187.0


def check_schedule(release_ns, step_decisions, settle_decisions):
    edges = (release_ns - loop.BUS_FIRST_EDGE_NS) / loop.BUS_PERIOD_NS
    if release_ns < EARLIEST_RELEASE_NS or abs(edges - round(edges)) > 1e-9:
        raise SystemExit(f"run_loop: release at {release_ns:g} ns is not a bus edge from {EARLIEST_RELEASE_NS:g} ns on")
    window = loop.Schedule(preset_code=0).window_decisions
    if step_decisions <= window:
        raise SystemExit(f"run_loop: {step_decisions} decisions before the step leave no lock window of {window}")
    if settle_decisions < 8:
        raise SystemExit(f"run_loop: {settle_decisions} decisions after the step are fewer than the 8 compared")


def schedule_line(schedule):
    s = schedule
    return (f"* schedule: release {s.release_ns:g} ns, step after {s.step_decisions} decisions, "
            f"{s.settle_decisions} decisions after it, stop {s.stop_ns:g} ns")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--blocks", choices=["behavioural", "transistor"], default="behavioural")
    parser.add_argument("--preset", type=int, help="override code, default the fitted code nearest T plus four")
    parser.add_argument("--settle", type=int, default=24, help="decisions after the period step")
    parser.add_argument("--release", type=float, default=187.0, help="override release (ns), on a bus edge")
    parser.add_argument("--step", type=int, default=24, help="decisions from the release to the period step")
    arguments = parser.parse_args()
    schedule_options = dict(release_ns=arguments.release, step_decisions=arguments.step,
                            settle_decisions=arguments.settle)
    check_schedule(**schedule_options)

    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    folder = (ROOT / "build" / "loop" / f"{arguments.blocks}_{corner}").resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    sys.stdout = Tee(folder / "report.txt")
    header, netlist = private_copies(folder)
    started = time.time()

    # model fitted to this corner's block runs
    line = offset_ps = None
    preset = arguments.preset
    if arguments.blocks == "transistor":
        os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"] = str(header), str(netlist)
        figures = joist_bench.loop_blocks(folder / "blocks")
        line = model.Line.from_figures(figures)
        offset_ps = joist_bench.model_offset(figures)
        if preset is None:
            preset = min(255, line.nearest_code(2500.0) + 4)
    print(f"* corner {corner}, {arguments.blocks} blocks, preset code {preset}", flush=True)

    schedule = loop.Schedule(preset_code=37 if preset is None else preset, **schedule_options)
    print(schedule_line(schedule), flush=True)
    body = folder / "loop_body.sp"
    body.write_text(loop.deck(schedule, ROOT / MODELS[arguments.blocks], arguments.blocks))
    levels = joist_bench.ANALOG_LEVELS if arguments.blocks == "transistor" else []
    figures = spice.run_deck(body, folder, header=header, netlist=netlist, levels=levels, may_fail=["lock_time"])
    record = loop.read_record(folder / "loop.csv", vdd)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print("decision  time_ns  code  slave  lock")
    for number, (when, code, slave, lock) in enumerate(zip(record["time_ns"], record["code"],
                                                           record["slave"], record["lock"])):
        print(f"{number:8d} {when:8.1f} {code:5d} {slave:6d} {int(lock):5d}")

    if line is not None:
        try:
            comparison = loop.compare(record, schedule, line, offset_ps)
        except (model.ModelError, ValueError) as error:
            print(f"* no comparison with the model: {error}")
        else:
            print("* trajectory after the step, model then transistors")
            print("*", " ".join(str(code) for code in comparison.modelled))
            print("*", " ".join(str(code) for code in comparison.run))
            print(f"trajectory_error_pct = {comparison.error_pct:.6g}")

    print(f"* {cpu_minutes():.1f} minutes of ngspice CPU, {(time.time() - started) / 60:.1f} minutes wall clock")
    print(f"* run folder {folder}")


if __name__ == "__main__":
    main()
