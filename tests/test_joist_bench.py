# ------------------------------------------------------------------
# test_joist_bench.py : model stage on canned block figures
# ------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

from joist import model, spice

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "joist_bench.py"

# Line delay 1000 + 10 * code ps, as in the model tests.
BLOCKS = {
    "cell_weights":    {"intrinsic_ps": 250.0, "coarse0_ps": 40.0, "coarse1_ps": 80.0, "coarse2_ps": 160.0,
                        "coarse3_ps": 320.0, "fine0_ps": 2.5, "fine1_ps": 5.0, "fine2_ps": 10.0, "fine3_ps": 20.0},
    "detector_offset": {"detector_offset_ps": 0.0},
    "line_end":        {"line_zero_ps": 1000.0, "flip_margin_ps": 1500.0, "line_rise_ps": 120.0, "line_fall_ps": 90.0},
    "divider_stop":    {"ref8_edges_stopped_high": 0.0, "ref8_edges_stopped_low": 0.0, "ref8_period_ns": 20.0,
                        "ref8_delay_ps": 600.0, "ref8_edge_ps": 80.0},
}


def bench(monkeypatch, tmp_path, **changes):
    spec = importlib.util.spec_from_file_location("joist_bench", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)

    blocks = {name: dict(figures) for name, figures in BLOCKS.items()}
    for name, value in changes.items():
        for figures in blocks.values():
            if name in figures:
                figures[name] = value

    def canned(body, run_dir, figures=(), **options):
        if Path(body).stem == "line_codes":
            return in_place_delays(Path(body).read_text(), blocks, module.in_place)
        return blocks[Path(body).stem]

    monkeypatch.setattr(spice, "run_deck", canned)
    module.canned_blocks = blocks
    module.in_place = (None, 1.0, 1.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    return module


def in_place_delays(text, blocks, fit=(None, 1.0, 1.0)):
    """Figures of a line_codes deck for the codes written into it: the lone
    cells with the end and the fine and coarse gains given, the end by
    default as at code 0."""
    import re

    cells = blocks["cell_weights"]
    end_ps, fine_gain, coarse_gain = fit
    if end_ps is None:
        end_ps = blocks["line_end"]["line_zero_ps"] - 4 * cells["intrinsic_ps"]
    line = model.Line.from_figures(cells | {"line_end_ps": end_ps, "line_fine_gain": fine_gain,
                                            "line_coarse_gain": coarse_gain})
    return {f"line_code{code}_ps": line.line_ps(code)
            for code in map(int, re.findall(r"^\* code (\d+)$", text, re.M))}


def printed(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


def test_model_stage_prints_figures(monkeypatch, tmp_path, capsys):
    # The 250 MHz case needs the line to reach 4 ns, so the coarse unit grows.
    module = bench(monkeypatch, tmp_path, coarse3_ps=450.0)
    assert module.main(["joist_bench.py", "model"]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["lock_cycles_400"] == "104" and figures["lock_cycles_250"] == "104"
    assert figures["relock_cycles"] == "31"
    assert "rj_rms_ps" not in figures
    assert float(figures["detector_offset_ps"]) == 0.0


def test_model_stage_fits_the_line_in_place(monkeypatch, tmp_path, capsys):
    # In place 30 ps of end, fine weights 1.2 and coarse weights 0.95 of the
    # lone cell's, measured at the codes around 2.5 and 2.75 ns that the
    # line corrected at code 0 (1000 + 10 * code ps) gives.
    module = bench(monkeypatch, tmp_path)
    module.in_place = (30.0, 1.2, 0.95)
    assert module.main(["joist_bench.py", "model"]) == 0
    out = capsys.readouterr().out
    figures = printed(out)
    assert float(figures["line_end_zero_ps"]) == 0.0
    assert float(figures["line_end_ps"]) == pytest.approx(30.0)
    assert float(figures["line_fine_gain"]) == pytest.approx(1.2)
    assert float(figures["line_coarse_gain"]) == pytest.approx(0.95)
    assert abs(float(figures["line_fit_residual_ps"])) < 1e-6
    listed = out[out.index("line in place by code"):].splitlines()[0]
    assert [int(item.split(":")[0]) for item in listed.split("(ps): ")[1].split(", ")] == [148, 149, 150, 173, 174]
    assert "149: 2458.0/2458.0" in listed


def test_offset_sign(monkeypatch, tmp_path):
    # A detector whose decision falls 20 ps beyond T locks two codes higher.
    module = bench(monkeypatch, tmp_path)
    line = model.Line.from_figures(BLOCKS["cell_weights"])
    offset_ps = module.model_offset({"detector_offset_ps": 20.0})
    assert model.locked_loop(line, offset_ps, 2500.0, release_ps=30000.0).controller.code == 152
    assert model.locked_loop(line, -offset_ps, 2500.0, release_ps=30000.0).controller.code == 148


def test_line_short_of_t_prints_the_cycle_cap(monkeypatch, tmp_path, capsys):
    # The line reaches 4 ns only with coarse3 at 450 ps, so 250 MHz cannot lock.
    module = bench(monkeypatch, tmp_path, coarse3_ps=320.0)
    assert module.main(["joist_bench.py", "model"]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["lock_cycles_250"] == str(model.CAP_CYCLES) == "512"
    assert figures["lock_cycles_400"] == "104"


@pytest.mark.parametrize("change, capped", [
    ({"ref8_edges_stopped_low": 2.0}, {"relock_cycles"}),
    ({"ref8_edges_stopped_high": 1.0}, {"relock_cycles"}),
    ({"ref8_period_ns": 10.0}, {"lock_cycles_250", "lock_cycles_400", "relock_cycles"}),
])
def test_failed_divider_prints_the_cycle_cap(monkeypatch, tmp_path, capsys, change, capped):
    module = bench(monkeypatch, tmp_path, coarse3_ps=450.0, **change)
    assert module.main(["joist_bench.py", "model"]) == 0
    captured = capsys.readouterr()
    figures = printed(captured.out)
    for name in ("lock_cycles_250", "lock_cycles_400", "relock_cycles"):
        assert figures[name] == ("512" if name in capped else {"relock_cycles": "31"}.get(name, "104"))
    assert "ref8" in captured.err


def test_spice_failure_exits_non_zero(monkeypatch, tmp_path):
    module = bench(monkeypatch, tmp_path)

    def broken(*arguments, **options):
        raise spice.SpiceError("measure failed: intrinsic_ps")

    monkeypatch.setattr(spice, "run_deck", broken)
    assert module.main(["joist_bench.py", "model"]) == 1
    assert module.main(["joist_bench.py", "nothing"]) == 2


# ------------------------------------------------------------------
# loop stage: dither pair, slave code, power, lock count
# ------------------------------------------------------------------

CASES = Path(__file__).resolve().parent / "cases"


def short_below(pair_low):
    """Decisions of a line that is short of T up to pair_low, tracing each trial."""
    trials = []

    def decide(codes):
        trials.append(list(codes))
        return [int(code <= pair_low) for code in codes]

    return decide, trials


@pytest.mark.parametrize("start", [36, 40, 44])
def test_dither_pair_found_from_either_side(monkeypatch, tmp_path, start):
    module = bench(monkeypatch, tmp_path)
    decide, trials = short_below(40)
    low, decisions = module.dither_pair(decide, start)
    assert low == 40
    assert decisions[40] == 1 and decisions[41] == 0
    assert trials[0] == [start, start + 1]
    assert len(trials) <= 3


def test_dither_pair_steps_two_codes_at_a_time(monkeypatch, tmp_path):
    module = bench(monkeypatch, tmp_path)
    decide, trials = short_below(40)
    module.dither_pair(decide, 45)
    assert trials == [[45, 46], [43, 44], [41, 42], [39, 40]]
    decide, trials = short_below(40)
    module.dither_pair(decide, 33)
    assert trials == [[33, 34], [35, 36], [37, 38], [39, 40], [41, 42]]


def test_dither_pair_four_codes_at_a_time(monkeypatch, tmp_path):
    module = bench(monkeypatch, tmp_path)
    decide, trials = short_below(40)
    assert module.dither_pair(decide, 45, width=4)[0] == 40
    assert trials == [[43, 44, 45, 46], [39, 40, 41, 42]]
    decide, trials = short_below(40)
    assert module.dither_pair(decide, 33, width=4)[0] == 40
    assert trials == [[31, 32, 33, 34], [35, 36, 37, 38], [39, 40, 41, 42]]


def test_dither_pair_with_the_wrong_sign_fails(monkeypatch, tmp_path):
    module = bench(monkeypatch, tmp_path)
    with pytest.raises(model.ModelError, match="wrong sign"):
        module.dither_pair(lambda codes: [int(code > 40) for code in codes], 40)


@pytest.mark.parametrize("decision, end", [(1, 255), (0, 0)])
def test_dither_pair_beyond_the_range_is_none(monkeypatch, tmp_path, decision, end):
    module = bench(monkeypatch, tmp_path)
    low, decisions = module.dither_pair(lambda codes: [decision] * len(codes), 254 if end else 1, limit=4)
    assert low is None and decisions[end] == decision


def test_dither_pair_that_does_not_end_fails(monkeypatch, tmp_path):
    module = bench(monkeypatch, tmp_path)
    with pytest.raises(model.ModelError, match="no dither pair"):
        module.dither_pair(lambda codes: [1] * len(codes), 100, limit=3)


def test_slave_code_follows_the_controller(monkeypatch, tmp_path):
    # From above, the counter locks on the lower code of the pair and the
    # average of the dither (pair + 0.5) stays within the hysteresis.
    module = bench(monkeypatch, tmp_path)
    assert module.slave_code(40) == 40
    assert module.slave_code(41) == 41
    assert module.slave_code(40, approach=-5) == 41


def test_logic_power_is_read(monkeypatch, tmp_path):
    module = bench(monkeypatch, tmp_path)
    assert module.read_logic_power(CASES / "logic_power.txt") == pytest.approx(0.214)


@pytest.mark.parametrize("text", [None, "# only comments\n", "logic_power_mw = 0.2\nlogic_power_mw = 0.3\n",
                                  "logic_mw = 0.2\n", "logic_power_mw = -0.2\n", "logic_power_mw =\n"])
def test_missing_or_garbled_logic_power_fails(monkeypatch, tmp_path, text):
    module = bench(monkeypatch, tmp_path)
    path = tmp_path / "logic_power.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(model.ModelError):
        module.read_logic_power(path)
    with pytest.raises(model.ModelError, match="garbled"):
        module.read_logic_power(CASES / "logic_power_garbled.txt")


def test_lock_cycles_count_from_the_release(monkeypatch, tmp_path):
    module = bench(monkeypatch, tmp_path)
    schedule = module.loop.Schedule(preset_code=40)
    assert schedule.release_ns == 187.0
    assert module.lock_cycles(457e-9, schedule) == pytest.approx(108.0)
    with pytest.raises(model.ModelError):
        module.lock_cycles(180e-9, schedule)


def canned_cycles(short_up_to, power, slave_ps=625.0, broken=None, slave_step=1.0):
    """A run_deck for cycles decks: the decision, power and meters follow the
    codes written into the deck."""
    import re

    # the fitted line shifted so that T falls midway between short_up_to and the code above
    line = model.Line.from_figures(BLOCKS["cell_weights"])
    middle = (line.line_ps(short_up_to) + line.line_ps(short_up_to + 1)) / 2

    def line_delay(code):
        return line.line_ps(code) - middle + 2500.0

    def run_deck(body, run_dir, figures=(), **options):
        text = Path(body).read_text()
        code = sum(1 << bit for bit in range(8) if re.search(rf"^vcode{bit} \S+ 0 {{vdd}}", text, re.M))
        meters = len(re.findall(r"^meas tran meter\d+ ", text, re.M))
        strobe = "pulse(0.4 1.4" in text
        found = {"ref8_period_ns": 20.0, "decision_read": 1.8 if code <= short_up_to else 0.0,
                 "line_delay": line_delay(code) * 1e-12, "power_mw": power(code)}
        found |= {f"meter{number}_mw": power(code) / meters for number in range(meters)}
        if strobe:
            found |= {f"slave_delay_{edge}": (slave_ps + slave_step * (code - 146)) * 1e-12 for edge in range(9, 17)}
        if broken and broken(code, strobe):
            raise spice.SpiceError("measure failed: decision_read")
        return found

    return run_deck


def loop_bench(monkeypatch, tmp_path, run_deck):
    module = bench(monkeypatch, tmp_path)
    monkeypatch.setattr(spice, "run_deck", run_deck)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "leaf_cells.spice"))
    line = model.Line.from_figures(BLOCKS["cell_weights"])
    return module, line


@pytest.mark.parametrize("power, worst", [(lambda code: 1.5 + 0.01 * code, 2.97), (lambda code: 4.5 - 0.01 * code, 3.04)])
def test_transistor_run_finds_its_pair_and_takes_the_worse_power(monkeypatch, tmp_path, capsys, power, worst):
    module, line = loop_bench(monkeypatch, tmp_path, canned_cycles(146, power))
    figures = module.transistor_run(tmp_path / "transistor", line, 0.0, 1.8, CASES / "logic_power.txt")
    assert figures["dither_code"] == 146
    assert (figures["slave_code_reset"], figures["slave_code_relock"]) == (147, 146)
    assert figures["power_analog_mw"] == pytest.approx(worst)
    assert figures["power_mw"] == pytest.approx(worst + 0.214)
    assert sum(figures[f"power_{name}_mw"] for name in module.loop.POWER_BLOCKS) == pytest.approx(worst)
    assert (figures["slave_delay_low_ps"], figures["slave_delay_high_ps"]) == pytest.approx((625.0, 626.0))
    assert figures["slave_delay_ps"] == pytest.approx(626.0)
    assert figures["slave_delay_spread_ps"] == pytest.approx(1.0)
    # the model's pair, then the pair that its line delays predict, at its own slave code
    out = capsys.readouterr().out
    assert "from the model at codes 149 and 150, search from code 146" in out
    assert "decisions by master code: 146: 1, 147: 0\n" in out
    assert out.count("strobe running") == 4
    # every deck runs once, its slave on its own master code
    assert sorted(path.name for path in (tmp_path / "transistor").iterdir() if path.is_dir()) == \
        ["code146", "code147", "code149", "code150"]
    assert "slave code 147 from reset and 146 on a relock from above" in out


@pytest.mark.parametrize("slave_step, low, high, worse", [(-20.0, 640.0, 620.0, 640.0), (20.0, 620.0, 640.0, 640.0),
                                                          (-10.0, 625.0, 615.0, 615.0), (10.0, 615.0, 625.0, 615.0)])
def test_transistor_run_judges_the_slave_on_the_worse_code(monkeypatch, tmp_path, slave_step, low, high, worse):
    module, line = loop_bench(monkeypatch, tmp_path, canned_cycles(146, lambda code: 2.0, slave_ps=low,
                                                                    slave_step=slave_step))
    figures = module.transistor_run(tmp_path / "transistor", line, 0.0, 1.8, CASES / "logic_power.txt")
    assert (figures["slave_delay_low_ps"], figures["slave_delay_high_ps"]) == pytest.approx((low, high))
    assert figures["slave_delay_ps"] == pytest.approx(worse)


@pytest.mark.parametrize("delays, worse", [([610.0, 630.0], 610.0), ([630.0, 610.0], 610.0),
                                           ([620.0, 632.0], 632.0), ([632.0, 620.0], 632.0)])
def test_worse_slave_is_the_further_from_a_quarter_period(monkeypatch, tmp_path, delays, worse):
    module = bench(monkeypatch, tmp_path)
    assert module.worse_slave(delays) == worse
    with pytest.raises(model.ModelError):
        module.worse_slave([])


def test_transistor_run_starts_at_the_pair_of_the_line_in_place(monkeypatch, tmp_path, capsys):
    # The model puts T between 149 and 150, the line in place between 146
    # and 147, as the transistors do, so only the pair's two decks run.
    module, line = loop_bench(monkeypatch, tmp_path, canned_cycles(146, lambda code: 2.0))
    in_place = {146: 2495.0, 147: 2505.0, 171: 2745.0, 172: 2755.0}
    figures = module.transistor_run(tmp_path / "transistor", line, 0.0, 1.8, CASES / "logic_power.txt",
                                    in_place=in_place)
    assert figures["dither_code"] == 146
    out = capsys.readouterr().out
    assert out.count("strobe running") == 2 and "search from" not in out
    assert "dither pair 146 and 147, model pair 149 and 150, line in place 146 and 147" in out


@pytest.mark.parametrize("delays, offset_ps, low", [
    ({145: 2480.0, 146: 2499.0, 147: 2501.0}, 0.0, 146),
    ({145: 2480.0, 146: 2499.0, 147: 2501.0}, 2.0, 145),
    ({145: 2480.0, 146: 2499.0, 147: 2501.0}, -2.0, None),
    ({146: 2499.0, 148: 2520.0}, 0.0, None),
    ({147: 2501.0, 146: 2499.0}, 0.0, 146),
    ({}, 0.0, None),
])
def test_measured_pair_needs_both_codes_either_side_of_t(monkeypatch, tmp_path, delays, offset_ps, low):
    module = bench(monkeypatch, tmp_path)
    assert module.measured_pair(delays, offset_ps) == low


def test_transistor_run_on_the_model_pair_runs_two_decks(monkeypatch, tmp_path, capsys):
    # the line in place as the model has it: T between 149 and 150
    module, line = loop_bench(monkeypatch, tmp_path, canned_cycles(149, lambda code: 2.0))
    figures = module.transistor_run(tmp_path / "transistor", line, 0.0, 1.8, CASES / "logic_power.txt")
    assert figures["dither_code"] == 149
    out = capsys.readouterr().out
    assert out.count("strobe running") == 2 and "search from" not in out


def test_transistor_run_searches_on_where_the_line_delays_mislead(monkeypatch, tmp_path, capsys):
    # The line delays put T between 148 and 149, the decisions between 146 and 147.
    decisions = canned_cycles(146, lambda code: 2.0)
    delays = canned_cycles(148, lambda code: 2.0)

    def run_deck(body, run_dir, figures=(), **options):
        found = decisions(body, run_dir, figures, **options)
        return found | {"line_delay": delays(body, run_dir, figures, **options)["line_delay"]}

    module, line = loop_bench(monkeypatch, tmp_path, run_deck)
    figures = module.transistor_run(tmp_path / "transistor", line, 0.0, 1.8, CASES / "logic_power.txt")
    assert figures["dither_code"] == 146 and figures["slave_code_relock"] == 146
    assert "search from code 148" in capsys.readouterr().out


@pytest.mark.parametrize("delay_s", [-1e-9, 0.0, 1.0])
def test_transistor_run_refuses_a_line_delay_that_is_no_delay(monkeypatch, tmp_path, delay_s):
    cycles = canned_cycles(146, lambda code: 2.0)
    module, line = loop_bench(monkeypatch, tmp_path, lambda *args, **options: cycles(*args, **options) |
                              {"line_delay": delay_s})
    with pytest.raises(model.ModelError, match="no delay"):
        module.transistor_run(tmp_path / "transistor", line, 0.0, 1.8, CASES / "logic_power.txt")


def test_transistor_run_without_a_line_delay_fails(monkeypatch, tmp_path):
    text = (CASES / "cycles_short.log").read_text()
    lines = [line for line in text.splitlines(keepends=True) if not line.startswith("line_delay")]
    module, line = loop_bench(monkeypatch, tmp_path, lambda body, run_dir, figures=(), may_fail=(), **options:
                              spice.parse_log("".join(lines), figures, may_fail))
    with pytest.raises(spice.SpiceError, match="line_delay"):
        module.transistor_run(tmp_path / "transistor", line, 0.0, 1.8, CASES / "logic_power.txt")


def test_transistor_run_power_by_block(monkeypatch, tmp_path):
    module, line = loop_bench(monkeypatch, tmp_path, canned_cycles(149, lambda code: 2.1))
    figures = module.transistor_run(tmp_path / "transistor", line, 0.0, 1.8, CASES / "logic_power.txt")
    # 21 metered leaves of 0.1 mW each: nine in the master line with its
    # dummy load, the detector and its replica load, three in the slave with
    # its load, and the compensation stage with its bias
    assert figures["power_master_line_mw"] == pytest.approx(0.9)
    assert figures["power_detector_mw"] == pytest.approx(0.2)
    assert figures["power_slave_mw"] == pytest.approx(0.3)
    assert figures["power_rx_mw"] == pytest.approx(0.1)
    assert figures["power_divider_mw"] == pytest.approx(0.1)
    assert figures["power_compensation_mw"] == pytest.approx(0.2)
    assert figures["power_strobe_buffer_mw"] == pytest.approx(0.1)


def test_transistor_run_fails_on_a_failed_measure(monkeypatch, tmp_path):
    module, line = loop_bench(monkeypatch, tmp_path, canned_cycles(146, lambda code: 2.0,
                                                                    broken=lambda code, strobe: code == 147))
    with pytest.raises(spice.SpiceError):
        module.transistor_run(tmp_path / "transistor", line, 0.0, 1.8, CASES / "logic_power.txt")


def test_transistor_run_without_logic_power_fails(monkeypatch, tmp_path, capsys):
    module, line = loop_bench(monkeypatch, tmp_path, canned_cycles(149, lambda code: 2.0))
    with pytest.raises(model.ModelError, match="missing"):
        module.transistor_run(tmp_path / "transistor", line, 0.0, 1.8, tmp_path / "none.txt")
    out = capsys.readouterr().out
    assert "power_analog_mw = 2" in out and "slave_delay_ps = " in out and "power_mw = " not in out


def test_transistor_run_leaves_out_a_slave_that_loses_pulses(monkeypatch, tmp_path):
    module, line = loop_bench(monkeypatch, tmp_path, canned_cycles(149, lambda code: 2.0, slave_ps=-700.0))
    figures = module.transistor_run(tmp_path / "transistor", line, 0.0, 1.8, CASES / "logic_power.txt")
    assert "slave_delay_ps" not in figures and figures["power_mw"] == pytest.approx(2.214)


def test_blocks_that_do_not_add_up_fail(monkeypatch, tmp_path):
    module = bench(monkeypatch, tmp_path)
    meters = [("xrx", ["rx"]), ("xmaster.xcell1.xcoarse", ["master_line", "dcdl_cell", "coarse_delay"])]
    found = {"power_mw": 1.0, "meter0_mw": 0.3, "meter1_mw": 0.7}
    assert module.block_power(found, meters)["master_line"] == pytest.approx(0.7)
    with pytest.raises(model.ModelError, match="draw"):
        module.block_power(found | {"meter1_mw": 0.5}, meters)
    with pytest.raises(model.ModelError, match="back"):
        module.block_power({"power_mw": 1.0, "meter0_mw": 1.2, "meter1_mw": -0.2}, meters)


# ------------------------------------------------------------------
# loop stage on canned ngspice logs
# ------------------------------------------------------------------

def logged_cycles(short_up_to, short="cycles_short.log", long="cycles_long.log", swap_power=False):
    """A run_deck that answers each cycles deck with a canned log, the short
    or long one by the master code written into the deck."""
    import re

    texts = {name: (CASES / name).read_text() for name in (short, long)}
    if swap_power:
        powers = {name: re.findall(r"^(?:power_mw|meter\d+_mw) = .*$", text, re.M) for name, text in texts.items()}
        for name, other in ((short, long), (long, short)):
            lines = iter(powers[other])
            texts[name] = re.sub(r"^(?:power_mw|meter\d+_mw) = .*$", lambda match: next(lines), texts[name], flags=re.M)

    def run_deck(body, run_dir, figures=(), may_fail=(), **options):
        text = Path(body).read_text()
        code = sum(1 << bit for bit in range(8) if re.search(rf"^vcode{bit} \S+ 0 {{vdd}}", text, re.M))
        return spice.parse_log(texts[short if code <= short_up_to else long], figures, may_fail)

    return run_deck


@pytest.mark.parametrize("swap_power, worst, master_line", [(False, 2.31, 0.99), (True, 2.31, 0.99)])
def test_canned_logs_give_known_figures(monkeypatch, tmp_path, swap_power, worst, master_line):
    module, line = loop_bench(monkeypatch, tmp_path, logged_cycles(146, swap_power=swap_power))
    figures = module.transistor_run(tmp_path / "transistor", line, 0.0, 1.8, CASES / "logic_power.txt")

    # pair 146 and 147 from the model's pair at 149, the slave on each code of the pair
    assert (figures["dither_code"], figures["slave_code_reset"], figures["slave_code_relock"]) == (146, 147, 146)

    # worse of the pair's two supplies, whichever code draws it, plus the logic
    assert figures["power_analog_mw"] == pytest.approx(worst)
    assert figures["power_mw"] == pytest.approx(worst + 0.214)
    assert figures["power_master_line_mw"] == pytest.approx(master_line)
    assert figures["power_slave_mw"] == pytest.approx(0.33)

    # eight strobe pulses at each code, 618 to 625 ps at the lower and 630 to
    # 637 at the upper, which is further from 625
    assert figures["slave_delay_low_ps"] == pytest.approx(621.5, abs=1e-6)
    assert figures["slave_delay_high_ps"] == pytest.approx(633.5, abs=1e-6)
    assert figures["slave_delay_ps"] == pytest.approx(633.5, abs=1e-6)
    assert figures["slave_delay_spread_ps"] == pytest.approx(19.0, abs=1e-6)


def test_canned_logs_with_the_decisions_swapped_fail(monkeypatch, tmp_path):
    # a line that reads short above its pair and long below has the wrong sign
    run_deck = logged_cycles(149, short="cycles_long.log", long="cycles_short.log")
    module, line = loop_bench(monkeypatch, tmp_path, run_deck)
    with pytest.raises(model.ModelError, match="wrong sign"):
        module.transistor_run(tmp_path / "transistor", line, 0.0, 1.8, CASES / "logic_power.txt")


@pytest.mark.parametrize("name, error, match", [
    ("cycles_garbled.log", spice.SpiceError, "garbled"),
    ("cycles_failed.log", spice.SpiceError, "decision_read"),
    ("cycles_negative_power.log", model.ModelError, "not positive"),
])
def test_bad_canned_logs_fail(monkeypatch, tmp_path, name, error, match):
    module, line = loop_bench(monkeypatch, tmp_path, logged_cycles(146, short=name))
    with pytest.raises(error, match=match):
        module.transistor_run(tmp_path / "transistor", line, 0.0, 1.8, CASES / "logic_power.txt")


def test_canned_log_without_power_fails(monkeypatch, tmp_path):
    text = (CASES / "cycles_long.log").read_text()
    broken = "\n".join(line for line in text.splitlines() if not line.startswith("power_mw"))
    with pytest.raises(spice.SpiceError, match="power_mw"):
        spice.parse_log(broken, ["ref8_period_ns", "decision_read", "power_mw"])


def test_lock_cycles_from_a_canned_settling_log(monkeypatch, tmp_path):
    # lock at 457 ns, release at 187 ns, 2.5 ns a cycle: 108 cycles
    module = bench(monkeypatch, tmp_path)
    found = spice.parse_log((CASES / "settling.log").read_text(), ["lock_time", "lock_window"])
    assert module.lock_cycles(found["lock_time"], module.loop.Schedule(preset_code=150)) == pytest.approx(108.0)
    assert module.lock_cycles(found["lock_time"], module.loop.Schedule(preset_code=150, period_ns=1.25)) == \
        pytest.approx(216.0)


def test_line_outlasting_the_launch_prints_the_cycle_cap(monkeypatch, tmp_path, capsys):
    # Four cells of 1500 ps at code 0 run past the 5 ns launch, so the latch never sets.
    module = bench(monkeypatch, tmp_path, intrinsic_ps=1500.0, line_zero_ps=6200.0)
    del module.canned_blocks["line_end"]["flip_margin_ps"]
    assert module.main(["joist_bench.py", "model"]) == 0
    out = capsys.readouterr().out
    figures = printed(out)
    assert figures["lock_cycles_400"] == figures["lock_cycles_250"] == figures["relock_cycles"] == "512"
    assert "latch never set after a launch" in out and "detector_offset_in_place_ps" not in figures


def test_latch_that_never_sets_on_a_short_line_prints_the_cycle_cap(monkeypatch, tmp_path, capsys):
    module = bench(monkeypatch, tmp_path, coarse3_ps=450.0)
    del module.canned_blocks["line_end"]["flip_margin_ps"]
    assert module.main(["joist_bench.py", "model"]) == 0
    captured = capsys.readouterr()
    figures = printed(captured.out)
    assert figures["lock_cycles_400"] == figures["lock_cycles_250"] == figures["relock_cycles"] == "512"
    assert "ends within the launch" in captured.err


# ------------------------------------------------------------------
# settling run on a canned log and record
# ------------------------------------------------------------------

def write_record(path, times_ns, codes, vdd=1.8):
    """A wrdata file whose ref8 rises at each time, with the code of that
    decision held from the falling edge before it."""
    import numpy as np

    grid = np.arange(times_ns[0] - 15.0, times_ns[-1] + 15.0, 0.5)
    ref8 = np.zeros_like(grid)
    code = np.full_like(grid, codes[0], dtype=float)
    for when, value in zip(times_ns, codes):
        ref8[(grid >= when) & (grid < when + 10.0)] = vdd
        code[grid >= when - 10.0] = value
    lock = np.full_like(grid, vdd)
    seconds = grid * 1e-9
    np.savetxt(path, np.column_stack([seconds, ref8, seconds, code * vdd / vdd, seconds, code, seconds, lock]))


def followed_record(module, line, shift=0):
    """Times and codes of a settling run that follows the model decision for
    decision, its codes after the step moved by shift."""
    schedule = module.loop.Schedule(preset_code=line.nearest_code(2500.0) + 4)
    held = model.period_step(line, 0.0, 2500.0, 2750.0)
    first = next(index for index, code in enumerate(held.codes) if code != schedule.preset_code)
    predicted = model.period_step(line, 0.0, 2500.0, 2750.0, step_after=first + 24)
    after = predicted.codes[first:]
    codes = [schedule.preset_code] * 3 + [code + (shift if number >= 24 else 0) for number, code in enumerate(after)]
    release = schedule.release_ns
    times = [release - 50, release - 30, release - 10] + [release + 10 + 20 * number for number in range(len(after))]
    return times, codes


def settling_bench(monkeypatch, tmp_path, log, shift=0, detector="transistor", decks=None):
    """The settling run with a canned log, and a record that follows the model
    decision for decision, its codes after the step moved by shift."""
    module = bench(monkeypatch, tmp_path)
    line = model.Line.from_figures(BLOCKS["cell_weights"])
    times, codes = followed_record(module, line, shift)

    def run_deck(body, run_dir, figures=(), may_fail=(), **options):
        if decks is not None:
            decks.append((Path(body).read_text(), options))
        write_record(Path(run_dir) / "loop.csv", times, codes)
        return spice.parse_log((CASES / log).read_text(), figures, may_fail)

    monkeypatch.setattr(spice, "run_deck", run_deck)
    monkeypatch.setattr(module, "fitted_model", lambda folder, figures, offset_ps: tmp_path / "dev_loop.so")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "leaf_cells.spice"))
    figures = dict(BLOCKS["cell_weights"], **BLOCKS["line_end"], **BLOCKS["divider_stop"], line_end_ps=0.0)
    return module.settling_run(tmp_path, figures, line, 0.0, 1.8, detector)


@pytest.mark.parametrize("detector, model_file, divider_in_netlist", [("transistor", None, False),
                                                                       ("behavioural", "dev_loop.so", True)])
def test_settling_run_that_follows_the_model(monkeypatch, tmp_path, detector, model_file, divider_in_netlist):
    decks = []
    figures = settling_bench(monkeypatch, tmp_path, "settling.log", detector=detector, decks=decks)
    assert figures["lock_cycles"] == pytest.approx(108.0)
    assert figures["trajectory_error_pct"] == 0.0

    # the transistor detector runs with the divider taken out of the netlist
    (text, options), = decks
    if model_file is None:
        assert "build/cosim/joist_logic.so" in text
    else:
        assert str(tmp_path / model_file) in text
    assert ("xjoist " in text) != divider_in_netlist
    if divider_in_netlist:
        assert "netlist" not in options
    else:
        assert ".subckt tspc_div8" not in options["netlist"].read_text().lower()


@pytest.mark.parametrize("argv", [["loop", "--detector", "none"], ["loop", "--detector"], ["model", "--detector",
                                  "transistor"], ["settling", "behavioural"], []])
def test_bad_stage_options_give_usage(monkeypatch, tmp_path, argv):
    module = bench(monkeypatch, tmp_path)
    assert module.main(["joist_bench.py", *argv]) == 2


def test_settling_run_one_code_high_after_the_step(monkeypatch, tmp_path):
    # Every code after the step is one high. Over the 16 decisions compared,
    # the four-decision averages of the code move by 12.
    figures = settling_bench(monkeypatch, tmp_path, "settling.log", shift=1)
    assert figures["trajectory_error_pct"] == pytest.approx(100 / 12)


def test_settling_run_without_lock_prints_the_cap(monkeypatch, tmp_path, capsys):
    figures = settling_bench(monkeypatch, tmp_path, "settling_no_lock.log")
    assert figures["lock_cycles"] == model.CAP_CYCLES
    assert "cycle cap" in capsys.readouterr().out


def test_settling_run_with_a_garbled_log_fails(monkeypatch, tmp_path):
    with pytest.raises(spice.SpiceError, match="lock_window"):
        settling_bench(monkeypatch, tmp_path, "settling_garbled.log")


# ------------------------------------------------------------------
# lock at 400 MHz from the cell weights alone
# ------------------------------------------------------------------

def test_lock_400_from_the_cell_weights(monkeypatch, tmp_path, capsys):
    module = bench(monkeypatch, tmp_path)
    assert module.main(["joist_bench.py", "lock_400"]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["lock_cycles_400"] == "104"
    assert "line_end_ps" not in figures and "ref8_period_ns" not in figures


def test_lock_400_with_the_coarse_bus_shifted_fails(monkeypatch, tmp_path, capsys):
    # The 8-unit group held on: 4 x (250 + 450) ps at code 0 is past T.
    module = bench(monkeypatch, tmp_path, intrinsic_ps=700.0, coarse0_ps=0.0, coarse1_ps=40.0,
                   coarse2_ps=80.0, coarse3_ps=160.0)
    assert module.main(["joist_bench.py", "lock_400"]) == 1
    captured = capsys.readouterr()
    assert printed(captured.out)["lock_cycles_400"] == "512"
    assert "lock_cycles_400: no lock" in captured.err and "not shorter than T" in captured.err


# ------------------------------------------------------------------
# model stage on canned block logs
# ------------------------------------------------------------------

BLOCK_LOGS = CASES / "blocks"


def logged_blocks(monkeypatch, tmp_path, **replaced):
    """The model stage with each block deck answered by its canned log, or by
    the text given for it."""
    module = bench(monkeypatch, tmp_path)
    texts = {deck: (BLOCK_LOGS / f"{deck}.log").read_text() for deck in [*BLOCKS, "line_codes"]}
    texts |= replaced

    def run_deck(body, run_dir, figures=(), may_fail=(), **options):
        return spice.parse_log(texts[Path(body).stem], figures, may_fail)

    monkeypatch.setattr(spice, "run_deck", run_deck)
    return module


def test_model_from_canned_block_logs(monkeypatch, tmp_path, capsys):
    # line 1000 + 10 * code ps, latch 1500 ps ahead of its replica at code 0:
    # no offset in place
    module = logged_blocks(monkeypatch, tmp_path)
    assert module.main(["joist_bench.py", "model"]) == 0
    figures = printed(capsys.readouterr().out)
    assert float(figures["line_end_zero_ps"]) == 0.0
    assert abs(float(figures["line_end_ps"])) < 1e-6 and float(figures["line_fine_gain"]) == pytest.approx(1.0)
    assert float(figures["detector_offset_in_place_ps"]) == 0.0
    assert (figures["lock_cycles_250"], figures["lock_cycles_400"], figures["relock_cycles"]) == ("104", "104", "31")


def test_model_from_canned_logs_with_the_coarse_bus_shifted(monkeypatch, tmp_path, capsys):
    # The 8-unit group always on puts the line at code 0 past 2.5 and 4 ns.
    # The latch then sets 4.4 ns after the launch, 1.9 ns after its replica.
    text = (BLOCK_LOGS / "cell_weights.log").read_text()
    shifted = text.replace("intrinsic_ps = 250", "intrinsic_ps = 1100").replace("coarse0_ps = 40", "coarse0_ps = 0.2")
    line_end = (BLOCK_LOGS / "line_end.log").read_text().replace("line_zero_ps = 1.000000e+03", "line_zero_ps = 4.4e+03")
    line_end = line_end.replace("flip_margin_ps = 1.500000e+03", "flip_margin_ps = -1.9e+03")
    line_codes = "line_code0_ps = 4.4e+03\nline_code1_ps = 4.4101e+03\n"
    module = logged_blocks(monkeypatch, tmp_path, cell_weights=shifted, line_end=line_end, line_codes=line_codes)
    assert module.main(["joist_bench.py", "model"]) == 0
    captured = capsys.readouterr()
    figures = printed(captured.out)
    assert (figures["lock_cycles_250"], figures["lock_cycles_400"], figures["relock_cycles"]) == ("512",) * 3
    assert "lock_cycles_400: no lock, the cycle cap is printed" in captured.out

    module = logged_blocks(monkeypatch, tmp_path, cell_weights=shifted)
    assert module.main(["joist_bench.py", "lock_400"]) == 1
    assert "lock_cycles_400: no lock" in capsys.readouterr().err


@pytest.mark.parametrize("deck, old, new", [
    ("cell_weights", "fine3_ps = 20\n", ""),
    ("cell_weights", "coarse2_ps = 160", "coarse2_ps = 1.6O"),
    ("divider_stop", "ref8_edges_stopped_low = 0.000000e+00\n", ""),
    ("line_end", "line_zero_ps = 1.000000e+03", "line_zero_ps = failed"),
    ("detector_offset", "detector_offset_ps = 0.000000e+00", "detector_offset_ps = nan"),
])
def test_model_with_a_missing_or_garbled_block_log_fails(monkeypatch, tmp_path, deck, old, new):
    text = (BLOCK_LOGS / f"{deck}.log").read_text()
    assert old in text
    module = logged_blocks(monkeypatch, tmp_path, **{deck: text.replace(old, new)})
    assert module.main(["joist_bench.py", "model"]) == 1


# ------------------------------------------------------------------
# whole loop stage on canned logs
# ------------------------------------------------------------------

def loop_stage(monkeypatch, tmp_path, settling_log="settling.log", short="cycles_short.log"):
    """The loop stage with every deck answered by a canned log: block decks,
    the settling run and the cycles decks, the line short of T up to code 146."""
    module = bench(monkeypatch, tmp_path)
    line = model.Line.from_figures(BLOCKS["cell_weights"])
    times, codes = followed_record(module, line)
    cycles = logged_cycles(146, short=short)

    def run_deck(body, run_dir, figures=(), may_fail=(), **options):
        stem = Path(body).stem
        if stem == "settling":
            write_record(Path(run_dir) / "loop.csv", times, codes)
            return spice.parse_log((CASES / settling_log).read_text(), figures, may_fail)
        if stem == "cycles":
            return cycles(body, run_dir, figures, may_fail)
        if stem == "line_codes":
            return in_place_delays(Path(body).read_text(), BLOCKS)
        # the line of the other loop tests, 1000 + 10 * code ps
        text = (BLOCK_LOGS / f"{stem}.log").read_text().replace("coarse3_ps = 450", "coarse3_ps = 320")
        return spice.parse_log(text, figures, may_fail)

    monkeypatch.setattr(spice, "run_deck", run_deck)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "leaf_cells.spice"))
    monkeypatch.setattr(module, "LOGIC_POWER", CASES / "logic_power.txt")
    return module


@pytest.mark.parametrize("side_by_side", ["1", "2", "4"])
def test_loop_stage_on_canned_logs(monkeypatch, tmp_path, capsys, side_by_side):
    monkeypatch.setenv("JOIST_PARALLEL_RUNS", side_by_side)
    module = loop_stage(monkeypatch, tmp_path)
    monkeypatch.setattr(module, "PARALLEL_RUNS", int(side_by_side))
    assert module.main(["joist_bench.py", "loop"]) == 0
    out = capsys.readouterr().out
    figures = printed(out)
    assert float(figures["lock_cycles"]) == pytest.approx(108.0)
    assert float(figures["trajectory_error_pct"]) == 0.0
    assert (figures["dither_code"], figures["slave_code_reset"], figures["slave_code_relock"]) == ("146", "147", "146")
    assert float(figures["power_mw"]) == pytest.approx(2.31 + 0.214)
    assert float(figures["slave_delay_ps"]) == pytest.approx(633.5)
    assert float(figures["slave_delay_low_ps"]) == pytest.approx(621.5)

    # the settling figures print before the transistor figures
    names = [line.split(" = ")[0] for line in out.splitlines() if " = " in line]
    assert names.index("lock_slave_code") < names.index("dither_code")


def test_loop_stage_prints_the_transistor_figures_when_the_settling_run_fails(monkeypatch, tmp_path, capsys):
    module = loop_stage(monkeypatch, tmp_path, settling_log="settling_garbled.log")
    assert module.main(["joist_bench.py", "loop"]) == 1
    captured = capsys.readouterr()
    figures = printed(captured.out)
    assert "lock_cycles" not in figures and float(figures["power_mw"]) == pytest.approx(2.31 + 0.214)
    assert "lock_window" in captured.err


def test_loop_stage_with_a_failed_cycles_deck_fails(monkeypatch, tmp_path, capsys):
    module = loop_stage(monkeypatch, tmp_path, short="cycles_failed.log")
    assert module.main(["joist_bench.py", "loop"]) == 1
    captured = capsys.readouterr()
    assert "lock_cycles" in printed(captured.out) and "decision_read" in captured.err
