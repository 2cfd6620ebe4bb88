# ------------------------------------------------------------------
# test_idle_post.py : edges and swing of the idle code steps
# ------------------------------------------------------------------

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "idle_post.py"
HEADER = "time v(dqs_out) v(xpath.slave_out) v(xpath.xslave.coarse_out)"
STEPS  = [(63, 64, 6e-9, 10e-9, 0.9), (64, 63, 10e-9, 14e-9, 0.9)]
POINT  = 50e-12


def load():
    spec = importlib.util.spec_from_file_location("idle_post", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def wave(pulses, rest=(0.0, 0.0, 0.0), stop=14e-9):
    """Rows of the three nets at rest, with (net index, start, stop, level) pulses laid on."""
    rows = []
    for index in range(round(stop / POINT) + 1):
        time = index * POINT
        levels = list(rest)
        for net, start, end, level in pulses:
            if start <= time < end:
                levels[net] = level
        rows.append([time] + levels)
    return rows


def write(folder, rows, steps=STEPS, header=HEADER):
    folder.mkdir(exist_ok=True)
    (folder / "idle_wave.dat").write_text(header + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")
    (folder / "idle_steps.csv").write_text("from to start_s stop_s threshold_v\n" + "\n".join(" ".join(str(value) for value in step) for step in steps) + "\n")
    return folder


def figures_of(rows, steps=STEPS):
    module = load()
    times = [row[0] for row in rows]
    columns = {net: [row[1 + index] for row in rows] for index, net in enumerate(module.NETS)}
    return module.idle_figures(steps, times, columns)[0]


def run_script(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


# ------------------------------------------------------------------
# figures
# ------------------------------------------------------------------

def test_quiet_steps_give_no_edge():
    figures = figures_of(wave([]))
    assert figures["dqs_out_edges"] == 0
    assert figures["slave_out_edges"] == 0
    assert figures["dqs_out_swing_v"] == pytest.approx(0.0)


def test_pulse_counts_two_edges_and_its_height():
    # 600 ps pulse to 1.2 V on dqs_out in the first window
    figures = figures_of(wave([(0, 7.0e-9, 7.6e-9, 1.2)]))
    assert figures["dqs_out_edges"] == 2
    assert figures["dqs_out_swing_v"] == pytest.approx(1.2)
    assert figures["slave_out_edges"] == 0


def test_bump_below_threshold_is_swing_not_edge():
    figures = figures_of(wave([(1, 11.0e-9, 11.2e-9, 0.6)]))
    assert figures["slave_out_edges"] == 0
    assert figures["slave_out_swing_v"] == pytest.approx(0.6)


def test_dip_from_a_high_rest_counts_by_magnitude():
    # coarse_out resting high with a dip through the threshold
    figures = figures_of(wave([(2, 7.0e-9, 7.3e-9, 0.3)], rest=(0.0, 0.0, 1.8)))
    assert figures["coarse_out_edges"] == 2
    assert figures["coarse_out_swing_v"] == pytest.approx(1.5)


@pytest.mark.parametrize("first, second", [(0.4, 1.3), (1.3, 0.4)])
def test_largest_swing_taken_over_steps_in_either_order(first, second):
    rows = wave([(0, 7.0e-9, 7.5e-9, first), (0, 11.0e-9, 11.5e-9, second)])
    figures = figures_of(rows)
    assert figures["dqs_out_swing_v"] == pytest.approx(1.3)
    assert figures["dqs_out_edges"] == 2


def test_edges_add_over_steps():
    figures = figures_of(wave([(0, 7.0e-9, 7.5e-9, 1.5), (0, 11.0e-9, 11.5e-9, 1.5)]))
    assert figures["dqs_out_edges"] == 4


def test_pulse_outside_every_window_is_not_counted():
    figures = figures_of(wave([(0, 2.0e-9, 3.0e-9, 1.8)]))
    assert figures["dqs_out_edges"] == 0


def test_script_prints_figures_and_steps(tmp_path):
    folder = write(tmp_path / "run", wave([(0, 7.0e-9, 7.6e-9, 1.2)]))
    result = run_script(folder)
    assert result.returncode == 0, result.stderr
    assert "step 63 to 64: dqs_out 2 edges" in result.stdout
    printed = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(printed["dqs_out_edges"]) == 2
    assert float(printed["dqs_out_swing_v"]) == pytest.approx(1.2)


# ------------------------------------------------------------------
# inputs that must be refused
# ------------------------------------------------------------------

def test_missing_files_fail(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_wave_that_ends_early_fails(tmp_path):
    folder = write(tmp_path / "run", wave([], stop=12e-9))
    assert run_script(folder).returncode != 0


@pytest.mark.parametrize("header", ["time v(dqs_out) v(xpath.slave_out)", "time v(slave_out) v(dqs_out) v(coarse_out)"])
def test_wrong_columns_fail(tmp_path, header):
    folder = write(tmp_path / "run", wave([]), header=header)
    assert run_script(folder).returncode != 0


@pytest.mark.parametrize("line", ["1e-9 0 0", "1e-9 0 zero 0", "1e-9 0 nan 0"])
def test_garbled_wave_line_fails(tmp_path, line):
    folder = write(tmp_path / "run", wave([]))
    rows = (folder / "idle_wave.dat").read_text().splitlines()
    rows[20] = line
    (folder / "idle_wave.dat").write_text("\n".join(rows) + "\n")
    assert run_script(folder).returncode != 0


@pytest.mark.parametrize("step", [(63, 64, 6e-9), (63, 64, 10e-9, 6e-9, 0.9), ("x", 64, 6e-9, 10e-9, 0.9)])
def test_garbled_step_fails(tmp_path, step):
    folder = write(tmp_path / "run", wave([]), steps=[step])
    assert run_script(folder).returncode != 0


def test_no_step_fails(tmp_path):
    folder = write(tmp_path / "run", wave([]), steps=[])
    assert run_script(folder).returncode != 0
