#!/usr/bin/env python3
# ------------------------------------------------------------------
# run_loop.py : development closed loop, behavioural or transistor
# ------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from joist import loop, spice  # noqa: E402


MODELS = {"behavioural": "build/devloop/dev_loop.so", "transistor": "build/cosim/joist_logic.so"}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--blocks", choices=["behavioural", "transistor"], default="behavioural")
    parser.add_argument("--preset", type=int, default=37)
    parser.add_argument("--settle", type=int, default=24)
    arguments = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/loop")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))

    schedule = loop.Schedule(preset_code=arguments.preset, settle_decisions=arguments.settle)
    body = folder / "loop_body.sp"
    body.write_text(loop.deck(schedule, ROOT / MODELS[arguments.blocks], arguments.blocks))
    levels = sorted(str(path) for path in (ROOT / "spice").glob("*.spice")) if arguments.blocks == "transistor" else []
    figures = spice.run_deck(body, folder, header=os.environ.get("SIGNOFF_HEADER"),
                             netlist=os.environ.get("SIGNOFF_NETLIST"), levels=levels)
    record = loop.read_record(folder / "loop.csv", vdd)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print("decision  time_ns  code  slave  lock")
    for number, (time, code, slave, lock) in enumerate(zip(record["time_ns"], record["code"], record["slave"], record["lock"])):
        print(f"{number:8d} {time:8.1f} {code:5d} {slave:6d} {int(lock):5d}")


if __name__ == "__main__":
    main()
