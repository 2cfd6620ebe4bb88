# ------------------------------------------------------------------
# test_spice.py : deck runs and log parsing
# ------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from joist import spice

CASES = Path(__file__).resolve().parent / "cases"
HEADER = CASES / "standin_header.spice"
CELLS = CASES / "standin_cells.spice"

GOOD_LOG = """
Circuit: * block deck
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1032
tpd                 =  6.935673e-10 targ=  1.743567e-09 trig=  1.050000e-09
vmax                =  1.580639e+00 at=  8.115000e-09
ratio               =  1.38713e-09
x = 3.500000e+00
myfig = 12.5
Total elapsed time (seconds) = 0.018
Stack = 0 bytes.
"""


def run(body, tmp_path, **options):
    return spice.run_deck(CASES / body, tmp_path, header=HEADER, netlist=CELLS, **options)


# ------------------------------------------------------------------
# parser
# ------------------------------------------------------------------

def test_parser_reads_meas_print_and_echo():
    values = spice.parse_log(GOOD_LOG, ["tpd", "myfig"])
    assert values["tpd"] == pytest.approx(6.935673e-10)
    assert values["vmax"] == pytest.approx(1.580639)
    assert values["x"] == 3.5
    assert values["myfig"] == 12.5
    assert "stack" not in values and "doing" not in values


def test_parser_rejects_failed_measure():
    log = GOOD_LOG + "Error: measure  late  when(WHEN) : out of interval\n meas tran late when v(b)=5 rise=1 failed!\n"
    with pytest.raises(spice.SpiceError, match="late"):
        spice.parse_log(log)
    assert "late" not in spice.parse_log(log, may_fail=["late"])


def test_parser_rejects_failed_value():
    with pytest.raises(spice.SpiceError, match="ratio"):
        spice.parse_log("ratio               =   failed\n")


def test_parser_rejects_garbled_value():
    with pytest.raises(spice.SpiceError, match="garbled"):
        spice.parse_log("detector_offset_ps = 1.2.3\n")
    with pytest.raises(spice.SpiceError, match="not finite"):
        spice.parse_log("detector_offset_ps = nan\n")


def test_parser_rejects_error_line():
    with pytest.raises(spice.SpiceError, match="Timestep too small"):
        spice.parse_log(GOOD_LOG + "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")


def test_parser_rejects_missing_figure():
    with pytest.raises(spice.SpiceError, match="intrinsic_ps"):
        spice.parse_log(GOOD_LOG, ["tpd", "intrinsic_ps"])


# ------------------------------------------------------------------
# ngspice runs with stand-in decks
# ------------------------------------------------------------------

def test_run_known_rc_delay(tmp_path):
    values = run("standin_delay.sp", tmp_path, figures=["rc_delay_ps"])
    assert values["rc_delay_ps"] == pytest.approx(1e3 * math.log(2), rel=0.01)
    # header vdd overrides the body default
    assert values["supply_v"] == pytest.approx(1.8, rel=1e-3)
    assert (tmp_path / ".spiceinit").read_text().count("num_threads=1") == 1


def test_run_includes_level_once(tmp_path):
    level = CASES / "standin_level.spice"
    values = run("standin_pair.sp", tmp_path, figures=["pair_delay_s"], levels=[level])
    # two equal RC sections of 1 ns, the second loading the first: 50 % at 2.225 tau
    assert values["pair_delay_s"] == pytest.approx(2.225e-9, rel=0.01)
    assert (tmp_path / "standin_pair.cir").read_text().count("standin_level.spice") == 1


def test_run_failed_measure_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match="measure failed"):
        run("standin_failing.sp", tmp_path)


def test_run_unknown_subcircuit_raises(tmp_path):
    with pytest.raises(spice.SpiceError):
        run("standin_broken.sp", tmp_path)


def test_run_missing_header_raises(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SpiceError, match="header"):
        spice.run_deck(CASES / "standin_delay.sp", tmp_path, netlist=CELLS)


def test_run_missing_figure_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match="fine0_ps"):
        run("standin_delay.sp", tmp_path, figures=["fine0_ps"])


# ------------------------------------------------------------------
# CPU of each run
# ------------------------------------------------------------------

def test_cpu_is_counted_for_the_child_alone(tmp_path):
    busy = "i=0; while [ $i -lt 200000 ]; do i=$((i+1)); done; echo done; exit 3"
    output, status, cpu_s = spice.run_counted(["sh", "-c", busy], tmp_path, None)
    assert output == "done\n" and status == 3 and cpu_s > 0.05
    output, status, idle_s = spice.run_counted(["sh", "-c", "sleep 0.3; echo out; echo err >&2"], tmp_path, None)
    assert output == "out\nerr\n" and status == 0 and idle_s < 0.05


def test_deck_log_ends_with_its_cpu(tmp_path, capsys):
    run("standin_delay.sp", tmp_path)
    log = next(tmp_path.glob("*.log")).read_text()
    assert log.splitlines()[-1].startswith("* ngspice CPU ") and log.rstrip().endswith(" s")
    assert "s of ngspice CPU" in capsys.readouterr().out
