# ------------------------------------------------------------------
# test_fine_post.py : DNL and span of the fine bench
# ------------------------------------------------------------------

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "fine_post.py"
CASES  = ROOT / "tests" / "cases"


def load():
    spec = importlib.util.spec_from_file_location("fine_post", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def fine_figures(sections):
    return load().fine_figures(sections)


def line(first, lsb):
    return [first + lsb * code for code in range(16)]


def ideal(rise_lsb=8.0, fall_lsb=2.5):
    """Rising steps of 8 ps and falling steps of 2.5 ps, as the section's two edges roughly differ."""
    return {(0, "rise"): line(200.0, rise_lsb), (15, "rise"): line(203.0, rise_lsb),
            (0, "fall"): line(150.0, fall_lsb), (15, "fall"): line(152.0, fall_lsb)}


def run_script(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def printed(output):
    return {name: float(value) for name, value in (row.split(" = ") for row in output.splitlines())}


# ------------------------------------------------------------------
# figures
# ------------------------------------------------------------------

def test_ideal_sections():
    figures = fine_figures(ideal())
    assert figures["dnl_worst_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["span_rise_ps"] == pytest.approx(120.0)
    assert figures["span_fall_ps"] == pytest.approx(37.5)
    assert figures["span_ps"] == pytest.approx(37.5)
    assert figures["min_step_ps"] == pytest.approx(2.5)


def test_known_file():
    # coarse 0 rise: code 10 late by 2.4 ps on 8 ps steps, DNL +-0.3;
    # coarse 15 fall: code 6 late by 1.0 ps on 2.5 ps steps, DNL +-0.4
    result = run_script(CASES / "fine_delays.csv")
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert figures["dnl_worst_lsb"] == pytest.approx(0.4, abs=1e-3)
    assert figures["dnl_rise_lsb"] == pytest.approx(0.3, abs=1e-3)
    assert figures["dnl_fall_lsb"] == pytest.approx(0.4, abs=1e-3)
    assert figures["span_rise_ps"] == pytest.approx(120.0)
    assert figures["span_fall_ps"] == pytest.approx(37.5)
    assert figures["span_ps"] == pytest.approx(37.5)
    assert figures["min_step_ps"] == pytest.approx(1.5)


def test_dnl_uses_endpoint_lsb_of_its_own_section():
    # 14 steps of 2 ps and a last one of 5 ps: LSB 33 / 15 = 2.2 ps
    sections = ideal()
    sections[(15, "fall")] = [150.0 + 2.0 * code for code in range(15)] + [150.0 + 28.0 + 5.0]
    figures = fine_figures(sections)
    assert figures["dnl_worst_lsb"] == pytest.approx(5.0 / 2.2 - 1)
    assert figures["dnl_fall_lsb"] == pytest.approx(5.0 / 2.2 - 1)
    assert figures["dnl_rise_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["span_fall_ps"] == pytest.approx(33.0)


def test_negative_dnl_counts_by_magnitude():
    # last step 0.5 ps against 2.5 ps elsewhere: LSB 35.5 / 15 ps
    sections = ideal()
    sections[(0, "fall")] = line(150.0, 2.5)[:15] + [150.0 + 35.0 + 0.5]
    lsb = 35.5 / 15
    figures = fine_figures(sections)
    assert figures["dnl_fall_lsb"] == pytest.approx(1 - 0.5 / lsb)
    assert figures["dnl_worst_lsb"] == pytest.approx(1 - 0.5 / lsb)
    assert figures["min_step_ps"] == pytest.approx(0.5)


def bump(section, code, shift):
    section = list(section)
    section[code] += shift
    return section


@pytest.mark.parametrize("first, second", [(0, 15), (15, 0)])
def test_worst_dnl_found_at_either_coarse_code(first, second):
    sections = ideal()
    sections[(first, "rise")] = bump(sections[(first, "rise")], 5, 2.4)     # DNL +-0.3
    sections[(second, "rise")] = bump(sections[(second, "rise")], 9, -4.8)  # DNL +-0.6
    figures = fine_figures(sections)
    assert figures["dnl_rise_lsb"] == pytest.approx(0.6)
    assert figures["dnl_worst_lsb"] == pytest.approx(0.6)


@pytest.mark.parametrize("larger, smaller", [("rise", "fall"), ("fall", "rise")])
def test_worst_dnl_found_on_either_edge(larger, smaller):
    sections = ideal(rise_lsb=4.0, fall_lsb=4.0)
    sections[(0, larger)] = bump(sections[(0, larger)], 7, 2.8)     # DNL +-0.7
    sections[(15, smaller)] = bump(sections[(15, smaller)], 7, 0.8)  # DNL +-0.2
    figures = fine_figures(sections)
    assert figures["dnl_worst_lsb"] == pytest.approx(0.7)
    assert figures[f"dnl_{larger}_lsb"] == pytest.approx(0.7)
    assert figures[f"dnl_{smaller}_lsb"] == pytest.approx(0.2)


@pytest.mark.parametrize("short_coarse, long_coarse", [(0, 15), (15, 0)])
def test_smallest_span_found_at_either_coarse_code(short_coarse, long_coarse):
    sections = ideal()
    sections[(short_coarse, "fall")] = line(150.0, 2.0)
    sections[(long_coarse, "fall")] = line(150.0, 3.0)
    figures = fine_figures(sections)
    assert figures["span_fall_ps"] == pytest.approx(30.0)
    assert figures["span_ps"] == pytest.approx(30.0)


def test_smallest_span_found_on_either_edge():
    figures = fine_figures(ideal(rise_lsb=2.0, fall_lsb=3.0))
    assert figures["span_ps"] == pytest.approx(30.0)
    assert figures["span_rise_ps"] == pytest.approx(30.0)
    assert figures["span_fall_ps"] == pytest.approx(45.0)


# ------------------------------------------------------------------
# sections that must be refused
# ------------------------------------------------------------------

@pytest.mark.parametrize("section", [[200.0] * 16, line(320.0, -8.0)])
def test_section_with_no_span_raises(section):
    sections = ideal()
    sections[(15, "rise")] = section
    with pytest.raises(ValueError, match="no span"):
        fine_figures(sections)


@pytest.mark.parametrize("section", [line(200.0, 8.0)[:15], line(200.0, 8.0)[:-1] + [float("nan")], []])
def test_garbled_section_raises(section):
    sections = ideal()
    sections[(0, "rise")] = section
    with pytest.raises(ValueError):
        fine_figures(sections)


def test_missing_section_raises():
    sections = ideal()
    del sections[(15, "fall")]
    with pytest.raises(ValueError):
        fine_figures(sections)


# ------------------------------------------------------------------
# delay file
# ------------------------------------------------------------------

def test_read_delays_splits_edges_and_coarse_codes():
    sections = load().read_delays(CASES / "fine_delays.csv")
    assert sections[(0, "rise")][10] == pytest.approx(282.4)
    assert sections[(15, "rise")][0] == pytest.approx(203.0)
    assert sections[(0, "fall")][15] == pytest.approx(187.5)
    assert sections[(15, "fall")][6] == pytest.approx(168.0)


@pytest.mark.parametrize("name", ["fine_delays_short.csv", "fine_delays_garbled.csv", "fine_delays_failed.csv"])
def test_bad_delay_file_fails(name):
    with pytest.raises(ValueError):
        load().read_delays(CASES / name)
    result = run_script(CASES / name)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("row", ["0 4", "0 4 abc 160.0", "zero 4 232.0 160.0", "0 4 232.0 160.0 1", "0 3 232.0 160.0"])
def test_garbled_or_repeated_row_fails(tmp_path, row):
    rows = (CASES / "fine_delays.csv").read_text().splitlines()
    rows[rows.index("0 4 232 160")] = row
    path = tmp_path / "fine.csv"
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(ValueError):
        load().read_delays(path)


def test_missing_delay_file_fails(tmp_path):
    with pytest.raises(OSError):
        load().read_delays(tmp_path / "fine.csv")
    assert run_script(tmp_path / "fine.csv").returncode != 0
