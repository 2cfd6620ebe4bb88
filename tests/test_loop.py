# ------------------------------------------------------------------
# test_loop.py : loop record, schedule and stimulus
# ------------------------------------------------------------------

import numpy as np
import pytest

from joist import loop

VDD = 1.8


def write_record(path, codes, period_ns=20.0, step_ns=0.1):
    """A ref8 square wave whose code changes on each falling edge, as wrdata writes it."""
    time = np.arange(0.0, period_ns * len(codes), step_ns) * 1e-9
    phase = (time * 1e9 % period_ns) / period_ns
    ref8 = np.where(phase < 0.5, VDD, 0.0)
    # code k holds from the falling edge of cycle k-1 to that of cycle k
    index = np.clip(np.floor(time * 1e9 / period_ns + 0.5).astype(int), 0, len(codes) - 1)
    code = np.asarray(codes, float)[index]
    lock = np.where(code > 40, VDD, 0.0)
    table = np.column_stack([time, ref8, time, code, time, code - 1, time, lock])
    np.savetxt(path, table)
    return path


# ------------------------------------------------------------------
# record
# ------------------------------------------------------------------

def test_record_samples_the_code_before_each_rising_edge(tmp_path):
    codes = [30, 31, 32, 45, 44, 45, 46, 47, 48, 49, 50, 51]
    record = loop.read_record(write_record(tmp_path / "loop.csv", codes), VDD)

    # edges at 20, 40, ... ns: each sees the code written on the falling edge before it
    assert list(record["code"][:5]) == [31, 32, 45, 44, 45]
    assert list(record["slave"][:3]) == [30, 31, 44]
    assert list(record["lock"][:4]) == [False, False, True, True]
    assert record["time_ns"][0] == pytest.approx(20.0, abs=0.2)
    assert np.diff(record["time_ns"]) == pytest.approx(20.0, abs=0.2)


def test_record_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        loop.read_record(tmp_path / "none.csv", VDD)


def test_record_garbled_file_fails(tmp_path):
    path = tmp_path / "loop.csv"
    path.write_text("0 1 2 3 4 5 6 7\n0 1 x 3 4 5 6 7\n")
    with pytest.raises(ValueError, match="garbled"):
        loop.read_record(path, VDD)


def test_record_with_missing_columns_fails(tmp_path):
    path = tmp_path / "loop.csv"
    np.savetxt(path, np.zeros((20, 6)))
    with pytest.raises(ValueError, match="columns"):
        loop.read_record(path, VDD)


# ------------------------------------------------------------------
# schedule and stimulus
# ------------------------------------------------------------------

def test_step_falls_on_a_reference_edge_after_the_release():
    schedule = loop.Schedule(preset_code=37)
    cycles = schedule.step_ns / schedule.period_ns
    assert cycles == pytest.approx(round(cycles))
    assert schedule.step_ns >= schedule.release_ns + schedule.step_decisions * schedule.decision_ns
    assert schedule.window_ns[1] < schedule.step_ns


def test_preset_outside_the_code_range_fails():
    with pytest.raises(ValueError):
        loop.Schedule(preset_code=256)
    with pytest.raises(ValueError):
        loop.Schedule(preset_code=-1)


def test_bus_write_holds_address_and_data_across_its_edge():
    sources = {line.split()[1]: line for line in loop.bus_sources([(67.0, 3, 0xA5)])}
    # data 0xA5 sets bits 0, 2, 5 and 7; address 3 sets bits 0 and 1
    high = {name for name, line in sources.items() if "{vdd}" in line}
    assert high == {"bus_we_a", "bus_a0_a", "bus_a1_a", "bus_w0_a", "bus_w2_a", "bus_w5_a", "bus_w7_a"}
    assert "57.0000n 0 57.0500n {vdd}" in sources["bus_we_a"]
    assert "72.0000n {vdd} 72.0500n 0" in sources["bus_we_a"]


def test_code_sources_follow_the_bits():
    lines = loop.code_sources("code", 0x21).splitlines()
    assert [line.endswith("{vdd}") for line in lines] == [True, False, False, False, False, True, False, False]
    with pytest.raises(ValueError):
        loop.cycles_deck(300, 0)


# ------------------------------------------------------------------
# model against a run
# ------------------------------------------------------------------

from joist import model  # noqa: E402

# line delay 1000 + 10 * code ps, so T = 2.5 ns falls on code 150
LINE = model.Line(250.0, [40.0, 80.0, 160.0, 320.0], [2.5, 5.0, 10.0, 20.0])


def run_record(schedule, shift=0):
    """A run that follows the model decision for decision, with its codes
    after the period step moved by shift."""
    preset = schedule.preset_code
    held = model.period_step(LINE, 0.0, 2500.0, 2750.0)
    first = next(index for index, code in enumerate(held.codes) if code != preset)
    predicted = model.period_step(LINE, 0.0, 2500.0, 2750.0, step_after=first + 24)
    after = predicted.codes[first:]
    codes = [preset] * 3 + [code + (shift if number >= 24 else 0) for number, code in enumerate(after)]
    times = [schedule.release_ns - 50, schedule.release_ns - 30, schedule.release_ns - 10] + \
            [schedule.release_ns + 10 + 20 * number for number in range(len(after))]
    return {"time_ns": np.array(times, float), "code": np.array(codes)}, predicted


def test_run_that_follows_the_model_has_no_error():
    schedule = loop.Schedule(preset_code=154)
    record, predicted = run_record(schedule)
    comparison = loop.compare(record, schedule, LINE, 0.0)
    assert comparison.error_pct == 0.0
    assert comparison.modelled == comparison.run == predicted.codes[predicted.step_index:][:len(comparison.run)]
    assert len(comparison.run) == 16


@pytest.mark.parametrize("shift", [1, -1])
def test_run_one_code_off_after_the_step(shift):
    schedule = loop.Schedule(preset_code=154)
    record, _ = run_record(schedule, shift)
    comparison = loop.compare(record, schedule, LINE, 0.0)
    change = abs(np.mean(comparison.run[-4:]) - np.mean(comparison.run[:4]))
    assert comparison.error_pct == pytest.approx(100 / change)


def test_run_that_never_leaves_its_preset_fails():
    schedule = loop.Schedule(preset_code=154)
    record = {"time_ns": np.arange(100.0, 1100.0, 20.0), "code": np.full(50, 154)}
    with pytest.raises(model.ModelError, match="preset"):
        loop.compare(record, schedule, LINE, 0.0)


# ------------------------------------------------------------------
# line and divider stand-ins
# ------------------------------------------------------------------

STANDIN_FIGURES = {"intrinsic_ps": 369.0, "line_end_ps": 35.0, "line_rise_ps": 60.0, "line_fall_ps": 50.0,
                   "ref8_delay_ps": 600.0, "ref8_edge_ps": 40.0,
                   "fine0_ps": 7.0, "fine1_ps": 14.0, "fine2_ps": 29.0, "fine3_ps": 57.0,
                   "coarse0_ps": 123.0, "coarse1_ps": 250.0, "coarse2_ps": 497.0, "coarse3_ps": 1005.0}

STANDIN_BENCH = """stand-ins alone
vlaunch launch 0 pulse(0 1.8 1n 20p 20p 10n 20n)
vref    ref    0 pulse(0 1.8 0.5n 20p 20p 1.23n 2.5n)
{codes}
xline launch b0 b1 b2 b3 b4 b5 b6 b7 out 1.8 0 master_line
xdiv  ref ref8 1.8 0 tspc_div8
.subckt cell_load in c3 vdd vss
rload in vss 1meg
.ends
{standins}
.control
tran 1p 30n
meas tran line_rise trig v(launch) val=0.9 rise=1 targ v(out) val=0.9 rise=1
meas tran line_fall trig v(launch) val=0.9 fall=1 targ v(out) val=0.9 fall=1
meas tran ref8_rise trig v(ref) val=0.9 rise=4 targ v(ref8) val=0.9 rise=1
meas tran ref8_fall trig v(ref) val=0.9 rise=8 targ v(ref8) val=0.9 fall=1
quit
.endc
.end
"""


def standin_run(tmp_path, code):
    import subprocess
    codes = "\n".join(f"vb{bit} b{bit} 0 {1.8 if (code >> bit) & 1 else 0}" for bit in range(8))
    deck = tmp_path / "standins.sp"
    text = STANDIN_BENCH.format(codes=codes, standins=loop.STANDINS.format(**loop.standin_delays(STANDIN_FIGURES)))
    deck.write_text(text.replace("{vdd/2}", "0.9").replace("{vdd}", "1.8"))
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    found = {}
    for line in done.stdout.splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[1] == "=" and fields[0] in ("line_rise", "line_fall", "ref8_rise", "ref8_fall"):
            found[fields[0]] = float(fields[2]) * 1e12
    assert len(found) == 4, done.stdout + done.stderr
    return found


@pytest.mark.parametrize("code", [0, 0b10010101, 255])
def test_standin_line_takes_the_fitted_delay(tmp_path, code):
    found = standin_run(tmp_path, code)
    weights = [7.0, 14.0, 29.0, 57.0, 123.0, 250.0, 497.0, 1005.0]
    cell = 369.0 + sum(weight for bit, weight in enumerate(weights) if (code >> bit) & 1)
    expected = 4 * cell + 35.0
    # the output bridge's falling edge is shorter than the rising one it was given room for
    assert found["line_rise"] == pytest.approx(expected, abs=1.5)
    assert found["line_fall"] == pytest.approx(expected - 5.0, abs=1.5)
    assert found["ref8_rise"] == pytest.approx(600.0, abs=1.5)
    assert found["ref8_fall"] == pytest.approx(600.0, abs=1.5)


def test_standin_delays_take_the_slow_corner_weights():
    # coarse3 at ss is about 1278 ps a cell, 5112 ps in the line
    delays = loop.standin_delays(dict(STANDIN_FIGURES, coarse3_ps=1278.0))
    assert delays["w7"] == pytest.approx(5112.0)
    assert delays["intrinsic"] == pytest.approx(4 * 369.0 + 35.0 - 17.0 - 30.0)
    assert delays["ref8"] == pytest.approx(600.0 - 7.0 - 20.0)


def test_standin_delays_refuse_a_missing_edge():
    with pytest.raises(ValueError, match="not an edge"):
        loop.standin_delays(dict(STANDIN_FIGURES, line_rise_ps=0.0))


def test_standin_delays_refuse_a_line_shorter_than_its_gates():
    with pytest.raises(ValueError, match="no room"):
        loop.standin_delays(dict(STANDIN_FIGURES, intrinsic_ps=1.0, line_end_ps=-10.0))


def test_standin_delays_share_the_fitted_gains():
    # fine weights in place 1.1 times the lone cell's, coarse 0.9 times
    delays = loop.standin_delays(dict(STANDIN_FIGURES, line_fine_gain=1.1, line_coarse_gain=0.9))
    assert delays["w0"] == pytest.approx(4 * 1.1 * 7.0)
    assert delays["w3"] == pytest.approx(4 * 1.1 * 57.0)
    assert delays["w4"] == pytest.approx(4 * 0.9 * 123.0)
    assert delays["w7"] == pytest.approx(4 * 0.9 * 1005.0)
    assert delays["intrinsic"] == pytest.approx(4 * 369.0 + 35.0 - 17.0 - 30.0)
    line = model.Line.from_figures(dict(STANDIN_FIGURES, line_fine_gain=1.1, line_coarse_gain=0.9))
    code = 0b10010101
    added = sum(delays[f"w{bit}"] for bit in range(8) if (code >> bit) & 1)
    assert line.line_ps(code) == pytest.approx(delays["intrinsic"] + 17.0 + 30.0 + added)


# ------------------------------------------------------------------
# line in place and transistor decks
# ------------------------------------------------------------------

def test_line_codes_deck_sets_each_code():
    text = loop.line_codes_deck([27, 160])
    run = text[text.index("* code 160"):]
    assert "alter vcode7 dc = $&supply" in run and "alter vcode5 dc = $&supply" in run
    assert "alter vcode0 dc = 0" in run and "alter vcode6 dc = 0" in run
    assert text.count("tran 10p") == 2 and "print line_code27_ps" in text and "print line_code160_ps" in text
    with pytest.raises(ValueError):
        loop.line_codes_deck([256])
    with pytest.raises(ValueError):
        loop.line_codes_deck([])


def test_cycles_deck_stops_after_the_third_ref8_fall():
    text = loop.cycles_deck(27, 28)
    control = text[text.index(".control"):]
    stops = [line for line in control.splitlines() if line.startswith("stop when")]
    assert [line.split()[3] for line in stops] == [">", "<", ">", "<", ">", "<"]
    assert control.index("tran 10p") < control.index("resume") < control.index("fall=3")
    assert "vslave0 slave0 0 0" in text and "vslave2 slave2 0 {vdd}" in text
