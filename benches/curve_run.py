#!/usr/bin/env python3
# ------------------------------------------------------------------
# curve_run.py : code-delay curve in four parallel parts
# ------------------------------------------------------------------

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from joist import spice    # noqa: E402
import curve_post          # noqa: E402

DECK   = ROOT / "benches" / "curve.sp"
LEVELS = [ROOT / "spice" / "dcdl_cell.spice"]
# Higher codes take longer runs, so the parts narrow towards code 255.
BOUNDS = [(0, 103), (103, 165), (165, 214), (214, 256)]


# both ends of every fine section only, for the fine ratio while designing
ENDS_BOUNDS = [(0, 128), (128, 256)]
ENDS_CODES = [code for code in range(256) if code % 16 in (0, 15)]


def part_deck(text, first, end, ends=False):
    """The curve deck for codes first to end - 1."""
    for name, value in (("first_code", first), ("end_code", end), ("fine_ends", int(ends))):
        text, count = re.subn(rf"^\.param {name}\s*=.*$", f".param {name} = {value}", text, flags=re.M)
        if count != 1:
            raise ValueError(f"{DECK.name} holds {count} lines '.param {name}', expected one")
    return text


def merge(part_files, path, codes=range(256)):
    """Part curves joined in code order and read back, by code."""
    rows = []
    for part in part_files:
        if not Path(part).is_file():
            raise ValueError(f"curve part {part} is missing")
        rows += [line for line in Path(part).read_text().splitlines() if line.split()[:1] != ["code"]]
    Path(path).write_text("code delay_ps\n" + "\n".join(rows) + "\n")
    return curve_post.read_codes(path, codes)


def main():
    try:
        run_dir = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        print("curve_run: SIGNOFF_DIR must be set", file=sys.stderr)
        return 1

    ends = sys.argv[1:] == ["--ends"]
    if sys.argv[1:] and not ends:
        print("curve_run: the one option is --ends", file=sys.stderr)
        return 1

    text = DECK.read_text()
    folders = []
    for number, (first, end) in enumerate(ENDS_BOUNDS if ends else BOUNDS):
        folder = run_dir / f"part{number}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "curve.sp").write_text(part_deck(text, first, end, ends))
        folders.append(folder)

    def run(folder):
        spice.run_deck(folder / "curve.sp", folder, levels=LEVELS)

    try:
        with ThreadPoolExecutor(len(folders)) as pool:
            list(pool.map(run, folders))
        parts = [folder / "curve.csv" for folder in folders]
        if ends:
            figures = curve_post.coarse_figures(merge(parts, run_dir / "curve.csv", ENDS_CODES))
        else:
            delays = merge(parts, run_dir / "curve.csv")
            figures = curve_post.curve_figures([delays[code] for code in range(256)])
    except (spice.SpiceError, OSError, ValueError) as error:
        print(f"curve_run: {error}", file=sys.stderr)
        return 1

    curve_post.show(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
