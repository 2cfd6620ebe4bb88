# ------------------------------------------------------------------
# test_controller.py : lock, restart and hold rules of the model
# ------------------------------------------------------------------

import random
import subprocess
from pathlib import Path

import pytest

from joist.controller import Controller, stretched


def counting(code, decisions):
    controller = Controller()
    controller.start_counting(code)
    for decision in decisions:
        controller.edge(decision)
    return controller


# ------------------------------------------------------------------
# lock window
# ------------------------------------------------------------------

def test_lock_kept_within_three_steps_of_the_average():
    controller = counting(100, [1, 0])
    assert controller.lock and controller.slave == 100
    for decision in [0, 0, 0]:              # the pair slides, three steps down
        controller.edge(decision)
    assert controller.code == 97 and controller.lock


def test_lock_lost_on_the_fourth_step_away():
    controller = counting(100, [1, 0])
    for decision in [1, 1, 1, 1, 1]:         # one disagreement, four steps up
        controller.edge(decision)
    assert controller.code == 104 and not controller.lock
    controller.edge(0)                       # the next disagreeing pair locks again
    assert controller.lock and controller.average == 101
    controller.edge(1)                       # the window fills one edge later
    assert controller.lock and controller.average == 104 and controller.slave == 104


def test_runs_both_ways_keep_lock():
    # Jitter gives runs of agreeing pairs either way around the lock code,
    # here two steps up, four down and two up, which a rule of four steps
    # one way would take for a loss.
    controller = counting(100, [1, 0])
    codes = []
    for decision in [1, 1, 1, 0, 0, 0, 0, 0, 1, 1, 1, 0] * 20:
        controller.edge(decision)
        codes.append(controller.code)
        assert controller.lock
    assert min(codes) == 98 and max(codes) == 102


# ------------------------------------------------------------------
# restart after a walk far from the lock
# ------------------------------------------------------------------

def test_walk_far_from_the_lock_restarts_the_sar():
    controller = counting(100, [1, 0])
    codes = []
    for _ in range(18):                      # one disagreement, then steps up
        controller.edge(1)
        codes.append(controller.code)
    # lock drops at 104, and the average has moved to 101 by then
    assert codes[-1] == 117 and controller.mode == "count" and controller.average == 101
    controller.edge(1)                       # 118 is 17 from the average
    assert controller.mode == "sar" and controller.code == 0x80 and controller.bit == 7
    assert not controller.lock and not controller.centred


def test_walk_far_down_restarts_the_sar():
    controller = counting(100, [1, 0])
    for _ in range(17):                      # the pair agrees at once
        controller.edge(0)
    assert controller.mode == "count" and controller.code == 83 and controller.average == 99
    controller.edge(0)                       # 82 is 17 from the average
    assert controller.mode == "sar" and controller.code == 0x80


def test_line_shift_of_four_codes_walks():
    # A droop that moves the lock point four codes down drops lock and
    # locks again on the new pair without a restart.
    controller = counting(100, [1, 0])
    modes = set()
    for _ in range(40):
        controller.edge(int(controller.code <= 96))
        modes.add(controller.mode)
    assert modes == {"count"} and controller.lock and controller.code in (96, 97)


def test_walk_from_an_override_never_restarts():
    controller = Controller()
    controller.start_counting(200)
    for _ in range(250):
        controller.edge(int(controller.code <= 60))
        assert controller.mode == "count"
    assert controller.lock and controller.code in (60, 61)


def test_restart_waits_for_a_lock():
    # After a restart the centre is stale until the next lock, so a second
    # walk cannot restart again before it.
    controller = counting(100, [1, 0])
    for _ in range(19):
        controller.edge(1)
    assert controller.mode == "sar"
    for _ in range(8):
        controller.edge(1)                   # SAR ends at 255
    assert controller.mode == "count" and controller.code == 255 and not controller.centred


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_jitter_of_two_codes_never_restarts(seed):
    # The decision point moves by up to two codes either way on each
    # decision, as reference jitter of one line step at each edge gives.
    generator = random.Random(seed)
    controller = counting(100, [1, 0])
    for _ in range(5000):
        controller.edge(int(controller.code + generator.uniform(-2.0, 2.0) < 100.5))
        assert controller.mode == "count"


# ------------------------------------------------------------------
# freeze against the present count
# ------------------------------------------------------------------

def test_freeze_carrying_a_count_already_passed_is_ignored():
    controller = counting(100, [1, 0])
    carried = controller.activity % 8
    controller.edge(1)                       # the reference is back and the count moves
    assert not controller.freeze(carried) and not controller.hold
    controller.edge(1)
    assert controller.lock and controller.code == 101


def test_freeze_before_the_edge_discards_it():
    controller = counting(100, [1, 0])
    assert controller.freeze(controller.activity % 8)
    controller.edge(1)
    assert not controller.lock and controller.code == 100 and controller.previous is None
    controller.edge(1)                       # the next decision counts again
    assert not controller.hold and controller.previous == 1


# ------------------------------------------------------------------
# late decisions
# ------------------------------------------------------------------

def test_late_decision_moves_nothing_in_the_counter():
    controller = counting(100, [1, 0, 0])   # locked, then one step down
    assert controller.code == 99 and controller.previous == 0
    controller.edge(1, late=True)
    assert controller.code == 99 and controller.previous == 0 and controller.lock
    controller.edge(0)                       # pairs with the decision before the late one
    assert controller.code == 98


def test_late_decision_repeats_the_sar_trial():
    controller = Controller()
    controller.rst_n = True
    for decision in [0, 0, 0]:               # two synchroniser edges, then 0x80 low
        controller.edge(decision)
    assert controller.code == 0x40 and controller.bit == 6
    controller.edge(1, late=True)
    assert controller.code == 0x40 and controller.bit == 6
    controller.edge(1)
    assert controller.code == 0x60 and controller.bit == 5


# ------------------------------------------------------------------
# stretched high phase
# ------------------------------------------------------------------

@pytest.mark.parametrize("bus_edge_ps", [0.0, 3000.0, 9999.0, 10000.0, 17000.0])
def test_normal_high_phases_are_never_stretched(bus_edge_ps):
    assert not stretched(100000.0, 110000.0, bus_edge_ps, 20000.0)   # 400 MHz
    assert not stretched(100000.0, 116000.0, bus_edge_ps, 20000.0)   # 250 MHz
    assert not stretched(100000.0, 119900.0, bus_edge_ps, 20000.0)


@pytest.mark.parametrize("bus_edge_ps", [0.0, 3000.0, 9999.0, 10000.0, 17000.0])
def test_high_phase_of_thirty_ns_is_stretched(bus_edge_ps):
    assert stretched(100000.0, 130100.0, bus_edge_ps, 20000.0)


def test_stretch_needs_a_whole_bus_period():
    # rising edges at 102 and 122 ns, falling at 112 and 132 ns
    assert stretched(100000.0, 123000.0, 2000.0, 20000.0)
    assert not stretched(100000.0, 121000.0, 2000.0, 20000.0)
    # rising edges at 105 and 125 ns, falling at 115 and 135 ns
    assert not stretched(100000.0, 124000.0, 5000.0, 20000.0)
    assert stretched(100000.0, 136000.0, 5000.0, 20000.0)


def test_stretch_rejects_a_reversed_phase_or_no_bus_period():
    with pytest.raises(ValueError):
        stretched(110000.0, 100000.0, 0.0, 20000.0)
    with pytest.raises(ValueError):
        stretched(100000.0, 110000.0, 0.0, 0.0)


# ------------------------------------------------------------------
# model against the RTL, decision by decision
# ------------------------------------------------------------------

ROOT = Path(__file__).resolve().parent.parent


def closed_loop(seed, decisions, period_ps, line_min_ps, step_ps, noise_ps, late_share, period_after_ps=None):
    """Decisions and late flags from the model locking to a line model."""
    generator = random.Random(seed)
    controller = Controller()
    controller.rst_n = True
    inputs, trace = [], []
    for index in range(decisions):
        period = period_after_ps if period_after_ps and index >= decisions // 2 else period_ps
        delay = line_min_ps + step_ps * controller.code + generator.gauss(0.0, noise_ps)
        decision = int(delay < period)
        late = int(generator.random() < late_share)
        controller.edge(decision, late=bool(late))
        inputs.append((decision, late))
        trace.append((controller.code, int(controller.lock), controller.average,
                      int(controller.mode == "count"), int(controller.range_high or controller.range_low)))
    return inputs, trace


def rtl_trace(inputs, folder):
    binary = folder / "trace"
    decisions = folder / "decisions.txt"
    decisions.write_text("".join(f"{decision} {late}\n" for decision, late in inputs))
    subprocess.run(["iverilog", "-g2012", "-s", "joist_ctrl_trace_tb", "-o", str(binary),
                    str(ROOT / "rtl" / "joist_ctrl.sv"), str(ROOT / "tb" / "joist_ctrl_trace_tb.sv")],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(binary), f"+decisions={decisions}"],
                         check=True, capture_output=True, text=True)
    lines = run.stdout.splitlines()
    assert "end" in lines, run.stdout[-400:]
    return [tuple(int(field) for field in line.split()[1:]) for line in lines if line.startswith("edge ")]


@pytest.mark.parametrize("name, options", [
    ("jitter",      dict(seed=3, decisions=1500, period_ps=2500, line_min_ps=1000, step_ps=20, noise_ps=20, late_share=0.02)),
    ("noisy",       dict(seed=5, decisions=1500, period_ps=2500, line_min_ps=1000, step_ps=8, noise_ps=40, late_share=0.05)),
    ("period_step", dict(seed=7, decisions=800, period_ps=2500, line_min_ps=1000, step_ps=20, noise_ps=5, late_share=0.0,
                         period_after_ps=2750)),
    ("far_step_up",   dict(seed=13, decisions=800, period_ps=2500, line_min_ps=1000, step_ps=20, noise_ps=5, late_share=0.02,
                           period_after_ps=4000)),
    ("far_step_down", dict(seed=15, decisions=800, period_ps=4000, line_min_ps=1000, step_ps=20, noise_ps=5, late_share=0.02,
                           period_after_ps=2500)),
    ("too_short",   dict(seed=9, decisions=300, period_ps=2500, line_min_ps=500, step_ps=5, noise_ps=2, late_share=0.02)),
    ("too_long",    dict(seed=11, decisions=300, period_ps=2500, line_min_ps=3000, step_ps=10, noise_ps=2, late_share=0.02)),
])
def test_model_follows_the_rtl(name, options, tmp_path):
    inputs, model = closed_loop(**options)
    rtl = rtl_trace(inputs, tmp_path)
    assert len(rtl) == len(model)

    # the run must reach the states it is meant to check
    locks = sum(state[1] for state in model)
    ranges = sum(state[4] for state in model)
    if name.startswith("too_"):
        assert ranges > 100 and locks == 0
    else:
        assert locks > len(model) // 2
    restarts = sum(1 for before, now in zip(model, model[1:]) if before[3] and not now[3])
    assert restarts == (1 if name.startswith("far_") else 0)

    for index, (expected, got) in enumerate(zip(model, rtl)):
        assert got == expected, f"{name}, decision {index}: model (code, lock, average, counting, range) {expected}, RTL {got}"
