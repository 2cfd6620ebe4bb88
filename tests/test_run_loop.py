# ------------------------------------------------------------------
# test_run_loop.py : loop schedule options and trajectory plot input
# ------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from joist import loop

ROOT = Path(__file__).resolve().parents[1]
REPORT = ROOT / "tests" / "cases" / "loop_report.txt"
VDD = 1.8


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "sim" / "loop" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def run_loop():
    return load("run_loop")


@pytest.fixture(scope="module")
def plot_loop():
    return load("plot_loop")


def write_record(path, codes, period_ns=20.0, step_ns=0.1):
    """ref8 rises every period_ns, and the edge at k periods sees codes[k]."""
    time = np.arange(0.0, period_ns * len(codes), step_ns) * 1e-9
    ref8 = np.where((time * 1e9 % period_ns) / period_ns < 0.5, VDD, 0.0)
    index = np.clip(np.floor(time * 1e9 / period_ns + 0.5).astype(int), 0, len(codes) - 1)
    code = np.asarray(codes, float)[index]
    table = np.column_stack([time, ref8, time, code, time, code, time, np.full_like(time, VDD)])
    np.savetxt(path, table)


# ------------------------------------------------------------------
# schedule options
# ------------------------------------------------------------------

def test_schedule_line_reads_back(run_loop, plot_loop, tmp_path):
    schedule = loop.Schedule(preset_code=37, release_ns=207.0, step_decisions=22, settle_decisions=16)
    report = REPORT.read_text().replace(
        "* schedule: release 187 ns, step after 22 decisions, 16 decisions after it, stop 979.5 ns",
        run_loop.schedule_line(schedule))
    (tmp_path / "report.txt").write_text(report)
    found = plot_loop.read_report(tmp_path / "report.txt")["schedule"]
    assert (found.release_ns, found.step_decisions, found.settle_decisions) == (207.0, 22, 16)
    assert found.step_ns == pytest.approx(647.5)


def test_default_schedule_is_unchanged():
    schedule = loop.Schedule(preset_code=37)
    assert (schedule.release_ns, schedule.step_decisions, schedule.settle_decisions) == (187.0, 24, 16)
    assert schedule.step_ns == pytest.approx(667.5)


@pytest.mark.parametrize("release_ns, step, settle", [(167.0, 22, 16), (190.0, 22, 16), (187.0, 6, 16), (187.0, 22, 7)])
def test_bad_schedule_fails(run_loop, release_ns, step, settle):
    with pytest.raises(SystemExit):
        run_loop.check_schedule(release_ns, step, settle)


def test_good_schedule_passes(run_loop):
    run_loop.check_schedule(187.0, 22, 16)
    run_loop.check_schedule(207.0, 7, 8)


# ------------------------------------------------------------------
# report and record
# ------------------------------------------------------------------

def test_report_is_read(plot_loop):
    found = plot_loop.read_report(REPORT)
    assert found["schedule"].preset_code == 37
    assert found["schedule"].step_ns == pytest.approx(627.5)
    assert found["schedule"].stop_ns == pytest.approx(979.5)
    assert found["modelled"] == [34, 35, 36, 37, 38, 39, 40, 41]
    assert found["run"] == [34, 35, 36, 37, 38, 38, 39, 40]
    assert found["error_pct"] == pytest.approx(3.1)


@pytest.mark.parametrize("cut", ["* schedule:", "* trajectory after", "trajectory_error_pct", "preset code"])
def test_report_without_a_part_fails(plot_loop, tmp_path, cut):
    lines = [line for line in REPORT.read_text().splitlines() if not line.startswith(cut) and cut not in line]
    (tmp_path / "report.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        plot_loop.read_report(tmp_path / "report.txt")


def test_report_with_unequal_trajectories_fails(plot_loop, tmp_path):
    (tmp_path / "report.txt").write_text(REPORT.read_text().replace("* 34 35 36 37 38 38 39 40", "* 34 35 36 37 38 38 39"))
    with pytest.raises(ValueError, match="modelled codes"):
        plot_loop.read_report(tmp_path / "report.txt")


def corner_folder(tmp_path, after):
    # the first ref8 edge after the step at 627.5 ns is the one at 640 ns
    codes = [37] * 32 + after + [40] * 5
    write_record(tmp_path / "loop.csv", codes)
    (tmp_path / "report.txt").write_text(REPORT.read_text())
    return tmp_path


def test_corner_takes_the_codes_after_the_step(plot_loop, tmp_path):
    found = plot_loop.read_corner(corner_folder(tmp_path, [34, 35, 36, 37, 38, 38, 39, 40]), VDD)
    assert found["step_times"][0] == pytest.approx(640.0, abs=0.2)
    assert len(found["step_times"]) == 8


def test_corner_whose_record_differs_fails(plot_loop, tmp_path):
    with pytest.raises(ValueError, match="does not match"):
        plot_loop.read_corner(corner_folder(tmp_path, [35, 34, 36, 37, 38, 38, 39, 40]), VDD)


def test_corner_without_record_fails(plot_loop, tmp_path):
    (tmp_path / "report.txt").write_text(REPORT.read_text())
    with pytest.raises(ValueError, match="missing"):
        plot_loop.read_corner(tmp_path, VDD)


def test_plot_is_written(plot_loop, tmp_path):
    found = plot_loop.read_corner(corner_folder(tmp_path, [34, 35, 36, 37, 38, 38, 39, 40]), VDD)
    plot_loop.plot({"tt": found, "ss": found}, tmp_path / "loop.png")
    assert (tmp_path / "loop.png").stat().st_size > 1000
