# ------------------------------------------------------------------
# test_model.py : loop model cycle counts worked by hand
# ------------------------------------------------------------------

import itertools

import pytest

from joist import model
from joist.controller import Controller, Watchdog
from test_controller import counting

# Line delay 1000 + 10 * code ps exactly, so decision = 1 below code 150 at
# T = 2500 ps and below code 175 at T = 2750 ps.
LINEAR = model.Line(250.0, [40.0, 80.0, 160.0, 320.0], [2.5, 5.0, 10.0, 20.0])


def test_line_weights():
    assert LINEAR.line_ps(0) == 1000.0
    assert LINEAR.line_ps(0x9A) == 1000.0 + 10 * 0x9A
    assert LINEAR.line_ps(255) == 3550.0
    assert LINEAR.nearest_code(2500.0) == 150
    with pytest.raises(model.ModelError, match="fine2_ps"):
        model.Line.from_figures({"intrinsic_ps": 1, "coarse0_ps": 1, "coarse1_ps": 1, "coarse2_ps": 1,
                                 "coarse3_ps": 1, "fine0_ps": 1, "fine1_ps": 1, "fine3_ps": 1})


# ------------------------------------------------------------------
# lock from reset
# ------------------------------------------------------------------

def test_sar_then_agree_step_disagree():
    loop = model.locked_loop(LINEAR, 0.0, 2500.0, release_ps=12 * 2500.0)
    codes = [record.code for record in itertools.dropwhile(lambda record: record.code == 0x80, loop.records)]
    assert codes == [192, 160, 144, 152, 148, 150, 149, 149, 149, 150, 150]
    assert loop.records[-1].lock and loop.controller.slave == 150


def test_lock_count_by_hand():
    # Release at 14 T: first ref8 falling edge at 20 T, synchroniser to 28 T,
    # eight SAR decisions at 36 T to 92 T, then agree, step and disagree with
    # lock at 116 T. 116 - 14 = 102 cycles. Release at 10 T gives 98.
    assert model.lock_cycles(LINEAR, 0.0, 2500.0, releases=[0.75]) == 102
    assert model.lock_cycles(LINEAR, 0.0, 2500.0, releases=[0.25]) == 98
    assert model.lock_cycles(LINEAR, 0.0, 2500.0, releases=[0.25, 0.75]) == 102
    assert model.lock_cycles(LINEAR, 0.0, 2500.0, releases=[0.75, 0.25]) == 102
    assert model.lock_cycles(LINEAR, 0.0, 2500.0) == 104


def test_offset_moves_lock_code():
    # An offset of +20 ps makes the line look two codes longer.
    loop = model.locked_loop(LINEAR, 20.0, 2500.0, release_ps=12 * 2500.0)
    assert loop.controller.code == 148


def test_curve_short_of_period_cannot_lock():
    with pytest.raises(model.ModelError, match="does not reach"):
        model.lock_cycles(LINEAR, 0.0, 4000.0)
    loop = model.Loop(LINEAR, 0.0, 4000.0, release_ps=1.0)
    loop.run(20)
    assert loop.controller.range_high and not loop.controller.lock
    assert loop.controller.code == 255


# ------------------------------------------------------------------
# relock after a reference gap
# ------------------------------------------------------------------

def test_relock_by_hand():
    # A 120 ns gap right after a ref8 falling edge is caught by the watchdog.
    # ref returns 7 T before the next ref8 falling edge, whose decision is
    # discarded, then agree, step and disagree take 24 T: 31 cycles.
    assert model.relock_cycles(LINEAR, 0.0, gaps_ps=[120000.0]) == 31
    # A 40 ns gap ends before the watchdog fires, so lock is never dropped.
    assert model.relock_cycles(LINEAR, 0.0, gaps_ps=[40000.0]) == 0
    assert model.relock_cycles(LINEAR, 0.0, gaps_ps=[40000.0, 120000.0]) == 31
    assert model.relock_cycles(LINEAR, 0.0, gaps_ps=[120000.0, 40000.0]) == 31


# ------------------------------------------------------------------
# period step
# ------------------------------------------------------------------

def test_period_step_trajectory():
    trajectory = model.period_step(LINEAR, 0.0)
    codes = trajectory.codes
    assert codes[:9] == [154, 153, 152, 151, 150, 149, 149, 150, 150]
    before, after = codes[:trajectory.step_index], codes[trajectory.step_index:]
    assert set(before[-8:]) == {149, 150}
    assert set(after[-8:]) == {174, 175}
    assert after[:4] == [149, 150, 151, 152]


# ------------------------------------------------------------------
# slave code under ripple
# ------------------------------------------------------------------

def test_ripple_swing():
    assert model.code_swing_lsb(LINEAR, 0.0, 1.8, sensitivity=0.0) == 0
    # 20 mV p-p at sensitivity 20 moves the line by 2.8 LSB p-p.
    assert model.code_swing_lsb(LINEAR, 0.0, 1.8, sensitivity=20.0) >= 2


def test_slave_hysteresis():
    controller = Controller()
    controller.lock, controller.slave, controller.average = True, 100, 100
    controller.window = [100] * 8
    controller.shift_pending = True
    for _ in range(5):
        controller.follow(101)
    assert controller.slave == 100        # average 100.625
    controller.follow(101)
    assert controller.slave == 101        # average 100.75, at 3/4


# ------------------------------------------------------------------
# controller rules
# ------------------------------------------------------------------

def test_hold_discards_one_decision():
    controller = counting(100, [1, 0])
    assert controller.freeze(controller.activity % 8)
    assert controller.hold
    controller.edge(1)
    assert not controller.hold and not controller.lock
    assert controller.code == 100 and controller.previous is None
    assert not counting(100, [1, 0]).freeze((controller.activity + 1) % 8)


def test_loss_in_sar_restarts_search():
    controller = Controller()
    controller.rst_n = True
    for decision in [0, 0, 0, 1]:      # two synchroniser edges, then 0x80 low, 0x40 high
        controller.edge(decision)
    assert controller.code == 0x60
    assert controller.freeze(controller.activity % 8)
    controller.edge(0)
    assert controller.code == 0x80 and controller.bit == 7
    controller.edge(0)
    assert controller.code == 0x40


def test_range_flag_and_no_lock_at_top():
    controller = counting(255, [1, 1, 1])
    assert controller.range_high and not controller.lock and controller.code == 255
    controller.edge(0)
    assert not controller.range_high and controller.lock


def test_watchdog_fires_once_after_four_quiet_cycles():
    watchdog = Watchdog()
    assert [watchdog.edge(0) for _ in range(8)] == [None] * 8     # not armed
    fired = [watchdog.edge(activity) for activity in [1, 2, 3, 3, 3, 3, 3, 3, 3, 3, 3]]
    assert fired.count(3) == 1 and fired.index(3) == 8


def test_period_step_after_a_fixed_count():
    held = model.period_step(LINEAR, 0.0)
    fixed = model.period_step(LINEAR, 0.0, step_after=held.step_index + 1)
    assert fixed.step_index == held.step_index + 1
    assert fixed.codes[:fixed.step_index] == held.codes[:held.step_index] + [held.codes[held.step_index]]
    with pytest.raises(model.ModelError):
        model.period_step(LINEAR, 0.0, step_after=0)


def test_line_end_adds_once_to_the_line():
    plain = model.Line.from_figures({"intrinsic_ps": 250.0, **{f"coarse{b}_ps": 40.0 * 2 ** b for b in range(4)},
                                     **{f"fine{b}_ps": 2.5 * 2 ** b for b in range(4)}})
    placed = model.Line.from_figures({"intrinsic_ps": 250.0, "line_end_ps": 47.0,
                                      **{f"coarse{b}_ps": 40.0 * 2 ** b for b in range(4)},
                                      **{f"fine{b}_ps": 2.5 * 2 ** b for b in range(4)}})
    assert plain.line_ps(0x21) == pytest.approx(4 * (250.0 + 80.0 + 2.5))
    assert placed.line_ps(0x21) - plain.line_ps(0x21) == pytest.approx(47.0)
    assert placed.cell_ps(0x21) == plain.cell_ps(0x21)


# ------------------------------------------------------------------
# line fitted in place
# ------------------------------------------------------------------

def in_place(end_ps, fine_gain, coarse_gain, codes):
    return {code: 4 * (250.0 + fine_gain * 2.5 * (code & 15) + coarse_gain * 40.0 * (code >> 4)) + end_ps
            for code in codes}


def test_fit_in_place_recovers_end_and_gains():
    # 30 ps of end, fine weights 1.2 and coarse weights 0.95 of the lone cell's
    fitted, residual = model.fit_in_place(LINEAR, in_place(30.0, 1.2, 0.95, [148, 149, 173, 174]))
    assert fitted.end_ps == pytest.approx(30.0)
    assert (fitted.fine_gain, fitted.coarse_gain) == pytest.approx((1.2, 0.95))
    assert residual == pytest.approx(0.0, abs=1e-9)
    assert fitted.line_ps(0) == pytest.approx(1030.0)
    assert fitted.line_ps(0x21) == pytest.approx(1030.0 + 4 * (1.2 * 2.5 + 0.95 * 80.0))
    assert fitted.cell_ps(0x21) == LINEAR.cell_ps(0x21)


def test_fit_in_place_moves_the_pair():
    # 20 ps longer in place puts T = 2.5 ns two codes lower
    assert model.pair_low(LINEAR, 0.0, 2500.0) == 149
    fitted, _ = model.fit_in_place(LINEAR, in_place(20.0, 1.0, 1.0, [148, 149, 173, 174]))
    assert model.pair_low(fitted, 0.0, 2500.0) == 147
    assert model.pair_low(fitted, 0.0, 2750.0) == 172


def test_fit_in_place_keeps_a_group_that_does_not_change():
    # Codes 148 to 150 share their coarse bits, so the coarse weights stay
    # the lone cell's. 6 ps more at the middle code of three equally spaced
    # ones: the fit rises 2 ps and falls 4 ps short there.
    delays = in_place(0.0, 1.0, 1.0, [148, 149, 150])
    delays[149] += 6.0
    fitted, residual = model.fit_in_place(LINEAR, delays)
    assert (fitted.fine_gain, fitted.coarse_gain) == pytest.approx((1.0, 1.0))
    assert fitted.end_ps == pytest.approx(2.0)
    assert residual == pytest.approx(-4.0)


@pytest.mark.parametrize("delays", [{150: 2500.0}, {150: 2500.0, 151: 2510.0, 152: float("nan")},
                                    {150: 2500.0, 151: -1.0}, {}, {148: 2480.0, 173: 2730.0},
                                    {150: 2500.0, 150 + 256: 2600.0}])
def test_fit_in_place_refuses_too_few_or_bad_delays(delays):
    with pytest.raises(model.ModelError):
        model.fit_in_place(LINEAR, delays)


def test_pair_low_held_to_the_code_range():
    assert model.pair_low(LINEAR, 0.0, 900.0) == 0
    assert model.pair_low(LINEAR, 0.0, 9000.0) == 255
