# ------------------------------------------------------------------
# test_slave_pulse_post.py : slave figures of synthetic pulse trains
# ------------------------------------------------------------------

import importlib.util
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "sim" / "dcdl" / "slave_pulse_post.py"
DECK = ROOT / "sim" / "dcdl" / "slave_pulse.sp"

VDD  = 1.8
EDGE = 20e-12

LONE_RISE  = 610.0
LONE_FALL  = 720.0
SHIFTS     = [-3.0, -10.0, -1.0, -7.0, -12.0, -5.0, -2.0, -8.0]
TRAIN_FALL = [730.0, 700.0, 745.0, 710.0, 690.0, 725.0, 740.0, 705.0]


def load():
    spec = importlib.util.spec_from_file_location("slave_pulse_post", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


post = load()


# ------------------------------------------------------------------
# synthetic runs
# ------------------------------------------------------------------

def train(time, rises, falls):
    """Pulses from 0 to VDD crossing VDD / 2 at the given times. Overlapping pulses merge."""
    value = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        ramp = np.minimum((time - rise) / EDGE, (fall - time) / EDGE) + 0.5
        value = np.maximum(value, np.clip(ramp, 0.0, 1.0))
    return VDD * value


def signals(rise_ps, fall_ps, width_ps=250, step=1e-12, lost=()):
    """Long pulse, lone pulse and a burst of eight as the deck drives them."""
    in_rise = np.array([0.55e-9, 7.05e-9] + [11.05e-9 + n * 1.25e-9 for n in range(8)])
    in_fall = in_rise + np.array([3.0e-9] + [width_ps * 1e-12] * 9)
    out_rise = in_rise + np.array(rise_ps) * 1e-12
    out_fall = in_fall + np.array(fall_ps) * 1e-12
    kept = [n for n in range(10) if n not in lost]

    # 5 mA ahead of the burst window, 1 mA drawn through the burst
    time = np.arange(0.0, 24e-9, step)
    current = -np.where((time >= 11e-9) & (time < 21e-9), 1e-3, 0.0)
    current -= np.where((time >= 1e-9) & (time < 2e-9), 5e-3, 0.0)
    return time, train(time, in_rise, in_fall), train(time, out_rise[kept], out_fall[kept]), current


def delays(shifts=SHIFTS, train_fall=TRAIN_FALL):
    rise = [600.0, LONE_RISE] + [LONE_RISE + shift for shift in shifts]
    fall = [700.0, LONE_FALL] + list(train_fall)
    return rise, fall


def write_run(folder, step=5e-12, changes=None):
    changes = changes or {}
    for width in post.WIDTHS_PS:
        for code in post.CODES:
            rise, fall = changes.get((code, width), delays())
            columns = np.column_stack(signals(rise, fall, width, step))
            np.savetxt(folder / f"pulse.c{code}.w{width}p.txt", columns, fmt="%.8e",
                       header="time v(slave_in) v(slave_out) i(vcell)", comments=" ")


@pytest.fixture
def run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    write_run(tmp_path)
    return tmp_path


# ------------------------------------------------------------------
# figures
# ------------------------------------------------------------------

def test_deck_runs_the_expected_set():
    text = DECK.read_text()
    widths = re.search(r"foreach pulse_width (.+)", text).group(1).split()
    codes = re.search(r"foreach code (.+)", text).group(1).split()
    assert tuple(int(width.rstrip("p")) for width in widths) == post.WIDTHS_PS
    assert tuple(int(code) for code in codes) == post.CODES
    assert re.search(r"wrdata \S+ v\(slave_in\) v\(slave_out\) i\(vcell\)", text)
    assert "set wr_singlescale" in text


def test_known_delays_and_widths():
    rise, fall = delays()
    figures = post.pulse_figures(*signals(rise, fall), VDD)
    assert figures["pulses_in"] == figures["pulses_out"] == 10
    assert figures["edge_rise_ps"] == pytest.approx(600.0, abs=0.1)
    assert figures["edge_fall_ps"] == pytest.approx(700.0, abs=0.1)
    assert figures["lone_rise_ps"] == pytest.approx(610.0, abs=0.1)
    assert figures["lone_fall_ps"] == pytest.approx(720.0, abs=0.1)
    assert figures["lone_width_in_ps"] == pytest.approx(250.0, abs=0.1)
    assert figures["lone_width_out_ps"] == pytest.approx(360.0, abs=0.1)

    # burst delays fall short of the lone pulse, so the shift is negative
    assert figures["train_shift_min_ps"] == pytest.approx(-12.0, abs=0.1)
    assert figures["train_shift_max_ps"] == pytest.approx(-1.0, abs=0.1)
    assert figures["train_rise_ps"] == pytest.approx([LONE_RISE + shift for shift in SHIFTS], abs=0.1)
    widths = [250.0 + out_fall - out_rise for out_rise, out_fall in zip(rise[2:], fall[2:])]
    assert figures["train_width_ps"] == pytest.approx(widths, abs=0.1)
    assert figures["train_width_out_min_ps"] == pytest.approx(min(widths), abs=0.1)
    assert figures["train_width_out_max_ps"] == pytest.approx(max(widths), abs=0.1)


def test_power_counts_the_burst_window_only():
    # 1 mA for 10 ns at 1.8 V over eight pulses 1.25 ns apart
    figures = post.pulse_figures(*signals(*delays()), VDD)
    assert figures["cell_power_uw"] == pytest.approx(1800.0, rel=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_burst_extremes_in_either_order(order):
    figures = post.pulse_figures(*signals(*delays(SHIFTS[::order], TRAIN_FALL[::order])), VDD)
    assert figures["train_shift_min_ps"] == pytest.approx(-12.0, abs=0.1)
    assert figures["train_shift_max_ps"] == pytest.approx(-1.0, abs=0.1)
    widths = [250.0 + fall - LONE_RISE - shift for shift, fall in zip(SHIFTS, TRAIN_FALL)]
    assert figures["train_width_out_min_ps"] == pytest.approx(min(widths), abs=0.1)
    assert figures["train_width_out_max_ps"] == pytest.approx(max(widths), abs=0.1)


def test_pulses_in_flight_pair_by_order():
    # delays beyond the 1.25 ns burst spacing
    rise = [1500.0, 1510.0] + [1500.0] * 8
    fall = [1550.0, 1560.0] + [1540.0] * 8
    figures = post.pulse_figures(*signals(rise, fall), VDD)
    assert figures["train_shift_min_ps"] == pytest.approx(-10.0, abs=0.1)
    assert figures["train_width_out_max_ps"] == pytest.approx(290.0, abs=0.1)


def test_merged_pulses_are_reported():
    rise, fall = delays()
    fall[4] = 2000.0
    figures = post.pulse_figures(*signals(rise, fall), VDD)
    assert (figures["pulses_in"], figures["pulses_out"]) == (10, 9)
    assert "edge_rise_ps" not in figures
    assert post.report("c14_w550", figures)[-1] == "c14_w550: pulses merged or lost, 9 out for 10 in"


def test_lost_pulse_is_reported():
    figures = post.pulse_figures(*signals(*delays(), lost=(6,)), VDD)
    assert (figures["pulses_in"], figures["pulses_out"]) == (10, 9)
    assert "train_shift_min_ps" not in figures


# ------------------------------------------------------------------
# whole run
# ------------------------------------------------------------------

def test_run_prints_every_case(run, capsys):
    merged = delays()
    merged[1][5] = 2000.0
    write_run(run, changes={(255, 550): merged})
    assert post.main() == 0

    lines = capsys.readouterr().out.splitlines()
    assert sum(line.endswith("_pulses_in = 10") for line in lines) == 10
    assert "c0_w250_edge_rise_ps = 600.0" in lines
    assert "c255_w550: pulses merged or lost, 9 out for 10 in" in lines
    assert not any(line.startswith("c255_w550_edge") for line in lines)


@pytest.mark.parametrize("name, value", [("SIGNOFF_DIR", None), ("SIGNOFF_VDD", None),
                                         ("SIGNOFF_VDD", "1.8V"), ("SIGNOFF_VDD", "nan"),
                                         ("SIGNOFF_DIR", "/nonexistent/run")])
def test_bad_environment_fails(run, monkeypatch, capsys, name, value):
    if value is None:
        monkeypatch.delenv(name)
    else:
        monkeypatch.setenv(name, value)
    assert post.main() == 1
    assert "SIGNOFF" in capsys.readouterr().err


def test_no_pulse_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert post.main() == 1
    assert "no pulse files" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["pulse.c142.w550p.txt", "pulse.c0.w250p.txt"])
def test_incomplete_run_fails(run, capsys, name):
    (run / name).unlink()
    assert post.main() == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("name", ["pulse.c52.w550p.txt", "pulse.c14.w550.txt"])
def test_file_outside_the_set_fails(run, name):
    shutil.copy(run / "pulse.c14.w550p.txt", run / name)
    assert post.main() == 1


@pytest.mark.parametrize("edit", [
    lambda lines: lines[:100] + [" ".join(lines[100].split()[:3])] + lines[101:],
    lambda lines: lines[:100] + [lines[100].replace("e-", "x-", 1)] + lines[101:],
    lambda lines: lines[:100] + [lines[100] + " 0.0"] + lines[101:],
    lambda lines: lines[:100] + [lines[100].rsplit(None, 1)[0] + " nan"] + lines[101:],
    lambda lines: lines[1:],
    lambda lines: lines[:2],
])
def test_garbled_file_fails(run, capsys, edit):
    path = run / "pulse.c31.w250p.txt"
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    assert post.main() == 1
    assert "pulse.c31.w250p.txt" in capsys.readouterr().err


def test_repeated_time_columns_fail(run):
    # wrdata without wr_singlescale writes time ahead of every vector
    path = run / "pulse.c31.w250p.txt"
    data = np.loadtxt(path, skiprows=1)
    columns = np.column_stack([data[:, 0], data[:, 1], data[:, 0], data[:, 2], data[:, 0], data[:, 3]])
    np.savetxt(path, columns, fmt="%.8e", header="time v(slave_in) time v(slave_out) time i(vcell)", comments=" ")
    assert post.main() == 1
