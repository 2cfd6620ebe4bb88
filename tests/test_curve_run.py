# ------------------------------------------------------------------
# test_curve_run.py : parts of the code-delay sweep
# ------------------------------------------------------------------

import importlib.util
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))


def load():
    spec = importlib.util.spec_from_file_location("curve_run", BENCHES / "curve_run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_part(path, codes):
    path.write_text("code delay_ps\n" + "".join(f"{code} {300.0 + 6.0 * code}\n" for code in codes))
    return path


def test_parts_cover_every_code_once():
    bounds = load().BOUNDS
    assert bounds[0][0] == 0 and bounds[-1][1] == 256
    assert all(end == start for (_, end), (start, _) in zip(bounds, bounds[1:]))


def test_part_deck_sets_the_range():
    text = (BENCHES / "curve.sp").read_text()
    deck = load().part_deck(text, 64, 128)
    assert ".param first_code = 64" in deck
    assert ".param end_code = 128" in deck
    assert ".param first_code = 0" not in deck


def test_every_part_starts_on_its_own_first_code():
    text = (BENCHES / "curve.sp").read_text()
    for first, end in load().BOUNDS:
        assert f".param first_code = {first}\n" in load().part_deck(text, first, end)


def test_part_deck_refuses_a_deck_without_the_range():
    with pytest.raises(ValueError):
        load().part_deck("* curve\n.param other = 1\n", 0, 64)


def test_merge_orders_the_parts(tmp_path):
    module = load()
    parts = [write_part(tmp_path / f"part{n}.csv", range(64 * n, 64 * n + 64)) for n in range(4)]
    write_part(parts[2], list(range(129, 192)) + [128])
    delays = module.merge(parts, tmp_path / "curve.csv")
    assert len(delays) == 256
    assert delays[0] == pytest.approx(300.0)
    assert delays[255] == pytest.approx(300.0 + 6.0 * 255)


def test_merge_fails_on_a_missing_part(tmp_path):
    module = load()
    parts = [write_part(tmp_path / f"part{n}.csv", range(64 * n, 64 * n + 64)) for n in range(3)]
    with pytest.raises(ValueError):
        module.merge(parts + [tmp_path / "part3.csv"], tmp_path / "curve.csv")


def test_merge_fails_on_a_code_twice(tmp_path):
    module = load()
    parts = [write_part(tmp_path / f"part{n}.csv", range(64 * n, 64 * n + 64)) for n in range(4)]
    write_part(parts[2], list(range(128, 193)))
    with pytest.raises(ValueError):
        module.merge(parts, tmp_path / "curve.csv")


def test_merge_fails_on_a_failed_measure(tmp_path):
    module = load()
    parts = [write_part(tmp_path / f"part{n}.csv", range(64 * n, 64 * n + 64)) for n in range(4)]
    parts[1].write_text(parts[1].read_text().replace("70 720.0", "70 -1000000000000.0"))
    with pytest.raises(ValueError):
        module.merge(parts, tmp_path / "curve.csv")


def test_ends_parts_hold_both_ends_of_every_fine_section():
    module = load()
    assert len(module.ENDS_CODES) == 32
    assert module.ENDS_BOUNDS[0][0] == 0 and module.ENDS_BOUNDS[-1][1] == 256
    assert all(first % 16 == 0 for first, _ in module.ENDS_BOUNDS)
    text = (BENCHES / "curve.sp").read_text()
    assert ".param fine_ends = 1\n" in module.part_deck(text, 0, 128, ends=True)
    assert ".param fine_ends = 0\n" in module.part_deck(text, 0, 128)


def test_merge_of_the_ends(tmp_path):
    module = load()
    codes = module.ENDS_CODES
    parts = [write_part(tmp_path / "part0.csv", codes[:16]), write_part(tmp_path / "part1.csv", codes[16:])]
    delays = module.merge(parts, tmp_path / "curve.csv", codes)
    assert delays[255] == pytest.approx(300.0 + 6.0 * 255)
    with pytest.raises(ValueError):
        module.merge(parts[:1], tmp_path / "curve.csv", codes)


def test_code_bits_come_through_kit_buffers():
    lines = [line.split() for line in (BENCHES / "curve.sp").read_text().splitlines()]
    buffers = [words for words in lines if words and words[-1] == "sky130_fd_sc_hd__buf_2"]
    assert sorted(words[6] for words in buffers) == [f"b{bit}" for bit in range(8)]
    sources = [words for words in lines if words and words[0].lower().startswith("v")]
    assert not any(net in (f"b{bit}" for bit in range(8)) for words in sources for net in words[1:3])
