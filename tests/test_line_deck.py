# ------------------------------------------------------------------
# test_line_deck.py : line bench search on a stand-in line
# ------------------------------------------------------------------

import math
import re
from pathlib import Path

import pytest

from joist import spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DECK = ROOT / "benches" / "line.sp"

# The stand-in line is one RC section whose resistance grows 40 ohm a code
# into 1 pF, so each code adds about 28 ps. The latch input becomes a
# capacitor and a resistor, so no kit model is needed.
STANDINS = """
.subckt dcdl_cell in b0 b1 b2 b3 b4 b5 b6 b7 out vdd vss
r1 in out 100
c1 out vss 100f
.ends dcdl_cell

.subckt master_line in b0 b1 b2 b3 b4 b5 b6 b7 out vdd vss
bcode code vss v = (v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3) + 16*v(b4) + 32*v(b5) + 64*v(b6) + 128*v(b7))/v(vdd)
rline in out r = '{base} + 40*v(code)'
cline out vss 1p
.ends master_line
"""

STEP_PS = 40 * 1e-12 * 1e12 * math.log(2)


def standin_deck(tmp_path, base_ohm):
    text = DECK.read_text()
    text, count = re.subn(r"^\.include \$ROOT/spice/\S+\n", "", text, flags=re.M)
    assert count == 2
    text, count = re.subn(r"^xlatch_p .*\n", "clatch out 0 2f\n", text, flags=re.M)
    assert count == 1
    text, count = re.subn(r"^xlatch_n .*\n", "rlatch set 0 1k\n", text, flags=re.M)
    assert count == 1
    text = text.replace(".save v(in) v(out)", STANDINS.replace("{base}", str(base_ohm)) + "\n.save v(in) v(out)")
    body = tmp_path / "line.sp"
    body.write_text(text)
    return body


def run_line(tmp_path, base_ohm):
    body = standin_deck(tmp_path, base_ohm)
    names = ["droop_code", "droop_line_ps", "droop_step_ps", "droop_move_ps"]
    figures = spice.run_deck(body, tmp_path, names, header=CASES / "standin_header.spice",
                             netlist=CASES / "standin_cells.spice", may_fail=["search_s"])
    return figures, (tmp_path / "line.log").read_text()


# Base resistances that put 2.5 ns midway between codes 30 and 31, and
# between 31 and 32.
@pytest.mark.parametrize("base_ohm, code, reruns", [(2203, 30, 0), (2163, 31, 1)])
def test_search_feeds_the_droop_pair(tmp_path, base_ohm, code, reruns):
    figures, log = run_line(tmp_path, base_ohm)
    assert figures["droop_code"] == code
    assert figures["droop_step_ps"] == pytest.approx(STEP_PS, rel=0.05)
    assert figures["droop_line_ps"] == pytest.approx(2500 - STEP_PS / 2, abs=STEP_PS / 4)
    assert figures["droop_move_ps"] == pytest.approx(0, abs=0.5)
    # only a code that the search did not run is run again
    assert len(re.findall(r"^line_code_s\s*=", log, re.M)) == reruns
