# ------------------------------------------------------------------
# test_curve_post.py : curve figures of the 256-code sweep
# ------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "curve_post.py"


def load():
    spec = importlib.util.spec_from_file_location("curve_post", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def curve_figures(delays_ps):
    return load().curve_figures(delays_ps)


def ideal(fine_ps=6.0, coarse_ps=95.0):
    """Fine span 15 x 6 = 90 ps against a 95 ps coarse unit, so the carry step is 5 ps."""
    return [300.0 + coarse_ps * (code >> 4) + fine_ps * (code & 15) for code in range(256)]


def test_ideal_curve():
    figures = curve_figures(ideal())
    assert figures["min_step_ps"] == pytest.approx(5.0)
    assert figures["max_step_ps"] == pytest.approx(6.0)
    assert figures["fine_dnl_max_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["fine_dnl_min_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_curve_dnl_uses_full_span_lsb():
    # span 15 x 95 + 15 x 6 = 1515 ps over 255 codes, so the LSB is 5.941 ps;
    # fine steps of 6 ps and carry steps of 5 ps
    figures = curve_figures(ideal())
    lsb = 1515.0 / 255
    assert figures["dnl_max_lsb"] == pytest.approx(6.0 / lsb - 1)
    assert figures["dnl_min_lsb"] == pytest.approx(5.0 / lsb - 1)


def test_curve_dnl_carry_step_at_either_end():
    # fine span 0.7 of a coarse unit: every carry step is 95 - 15 x 4.4 = 29 ps
    short = ideal(fine_ps=4.4)
    lsb = (short[-1] - short[0]) / 255
    figures = curve_figures(short)
    assert figures["dnl_max_lsb"] == pytest.approx(29.0 / lsb - 1)
    assert figures["dnl_min_lsb"] == pytest.approx(4.4 / lsb - 1)

    # one carry made 20 ps longer, first near the bottom, then near the top
    for carry in (16, 240):
        delays = ideal()
        for code in range(carry, 256):
            delays[code] += 20.0
        lsb = (delays[-1] - delays[0]) / 255
        figures = curve_figures(delays)
        assert figures["dnl_max_lsb"] == pytest.approx(25.0 / lsb - 1)
        assert figures["dnl_min_lsb"] == pytest.approx(5.0 / lsb - 1)


def test_fine_dnl_uses_endpoint_lsb():
    # One inner point of coarse setting 2 moved up 3 ps: steps 9 and 3 ps
    # against an endpoint LSB of 6 ps.
    delays = ideal()
    delays[2 * 16 + 8] += 3.0
    figures = curve_figures(delays)
    assert figures["fine_dnl_max_lsb"] == pytest.approx(0.5)
    assert figures["fine_dnl_min_lsb"] == pytest.approx(-0.5)
    assert figures["max_step_ps"] == pytest.approx(9.0)
    assert figures["min_step_ps"] == pytest.approx(3.0)


def test_dnl_worst_found_in_either_coarse_order():
    low, high = ideal(), ideal()
    low[0 * 16 + 5] -= 1.2      # coarse setting 0: DNL -0.2 and +0.2
    low[15 * 16 + 5] += 2.4     # coarse setting 15: DNL +0.4 and -0.4
    high[0 * 16 + 5] += 2.4
    high[15 * 16 + 5] -= 1.2
    for delays in (low, high):
        figures = curve_figures(delays)
        assert figures["fine_dnl_max_lsb"] == pytest.approx(0.4)
        assert figures["fine_dnl_min_lsb"] == pytest.approx(-0.4)


def test_fine_span_above_coarse_unit_is_not_monotonic():
    figures = curve_figures(ideal(fine_ps=7.0))
    assert figures["min_step_ps"] == pytest.approx(95.0 - 15 * 7.0)
    assert figures["min_step_ps"] < 0


@pytest.mark.parametrize("delays", [ideal()[:255], ideal()[:-1] + [float("nan")], []])
def test_garbled_curve_raises(delays):
    with pytest.raises(ValueError):
        curve_figures(delays)


def write_curve(path, rows):
    path.write_text("code delay_ps\n" + "".join(f"{row}\n" for row in rows))
    return path


def test_read_curve_orders_the_codes(tmp_path):
    delays = ideal()
    rows = [f"{code} {delays[code]}" for code in reversed(range(256))]
    read = load().read_curve(write_curve(tmp_path / "curve.csv", rows))
    assert read[0] == pytest.approx(300.0)
    assert read[17] == pytest.approx(300.0 + 95.0 + 6.0)
    assert read[255] == pytest.approx(300.0 + 15 * 95.0 + 15 * 6.0)


@pytest.mark.parametrize("row", ["12", "12 abc", "twelve 372.0", "12 372.0 5", "-1 372.0"])
def test_read_curve_refuses_a_garbled_row(tmp_path, row):
    delays = ideal()
    rows = [f"{code} {delays[code]}" for code in range(256) if code != 12] + [row]
    with pytest.raises(ValueError):
        load().read_curve(write_curve(tmp_path / "curve.csv", rows))


def test_read_curve_refuses_a_missing_file(tmp_path):
    with pytest.raises(OSError):
        load().read_curve(tmp_path / "curve.csv")


def ends_of(delays):
    return {code: delays[code] for code in range(256) if code % 16 in (0, 15)}


def test_fine_ratio_of_a_known_curve():
    # fine span 90 ps against a 95 ps coarse unit, carry step 5 ps
    figures = load().coarse_figures(ends_of(ideal()))
    assert figures["coarse_unit_ps"] == pytest.approx(95.0)
    assert figures["fine_ratio"] == pytest.approx(90.0 / 95.0)
    assert figures["fine_ratio_min"] == pytest.approx(90.0 / 95.0)
    assert figures["carry_step_min_ps"] == pytest.approx(5.0)
    assert curve_figures(ideal())["fine_ratio"] == pytest.approx(90.0 / 95.0)


def test_fine_ratio_halves_with_the_fine_step():
    figures = load().coarse_figures(ends_of(ideal(fine_ps=3.0)))
    assert figures["fine_ratio"] == pytest.approx(45.0 / 95.0)
    assert figures["carry_step_min_ps"] == pytest.approx(50.0)


def test_short_carry_found_at_either_end():
    # a carry 12 ps short, first low in the curve, then high
    for carry in (16, 240):
        delays = ideal()
        for code in range(carry, 256):
            delays[code] -= 12.0
        figures = load().coarse_figures(ends_of(delays))
        assert figures["carry_step_min_ps"] == pytest.approx(-7.0)
        assert figures["coarse_unit_ps"] == pytest.approx(95.0 - 12.0 / 15)


def test_ratio_extremes_in_either_order():
    low, high = ideal(), ideal()
    for code in range(0 * 16 + 15, 256):
        low[code] -= 9.0
    for code in range(1 * 16, 256):
        low[code] += 9.0
    for code in range(15 * 16 + 15, 256):
        high[code] += 9.0
    figures_low = load().coarse_figures(ends_of(low))
    figures_high = load().coarse_figures(ends_of(high))
    assert figures_low["fine_ratio_min"] == pytest.approx(81.0 / 95.0)
    assert figures_high["fine_ratio_max"] == pytest.approx(99.0 / 95.0)


def test_fine_ratio_refuses_a_missing_end():
    delays = ends_of(ideal())
    del delays[127]
    with pytest.raises(ValueError):
        load().coarse_figures(delays)


def test_read_codes_wants_the_given_codes(tmp_path):
    delays = ideal()
    codes = sorted(ends_of(delays))
    path = write_curve(tmp_path / "ends.csv", [f"{code} {delays[code]}" for code in codes])
    assert load().read_codes(path, codes)[31] == pytest.approx(delays[31])
    with pytest.raises(ValueError):
        load().read_codes(path, codes[:-1])
