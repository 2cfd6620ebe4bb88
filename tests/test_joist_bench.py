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
    "line_end":        {"line_zero_ps": 1000.0, "flip_margin_ps": 1500.0},
    "divider_stop":    {"ref8_edges_stopped_high": 0.0, "ref8_edges_stopped_low": 0.0, "ref8_period_ns": 20.0},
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
        return blocks[Path(body).stem]

    monkeypatch.setattr(spice, "run_deck", canned)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    return module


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


def test_offset_sign(monkeypatch, tmp_path):
    # A detector whose decision falls 20 ps beyond T locks two codes higher.
    module = bench(monkeypatch, tmp_path)
    line = model.Line.from_figures(BLOCKS["cell_weights"])
    offset_ps = module.model_offset({"detector_offset_ps": 20.0})
    assert model.locked_loop(line, offset_ps, 2500.0, release_ps=30000.0).controller.code == 152
    assert model.locked_loop(line, -offset_ps, 2500.0, release_ps=30000.0).controller.code == 148


@pytest.mark.parametrize("change", [{"ref8_edges_stopped_low": 2.0}, {"ref8_period_ns": 10.0}, {"coarse3_ps": 320.0}])
def test_model_stage_fails(monkeypatch, tmp_path, change):
    module = bench(monkeypatch, tmp_path, **change)
    assert module.main(["joist_bench.py", "model"]) == 1


def test_spice_failure_exits_non_zero(monkeypatch, tmp_path):
    module = bench(monkeypatch, tmp_path)

    def broken(*arguments, **options):
        raise spice.SpiceError("measure failed: intrinsic_ps")

    monkeypatch.setattr(spice, "run_deck", broken)
    assert module.main(["joist_bench.py", "model"]) == 1
    assert module.main(["joist_bench.py", "nothing"]) == 2
