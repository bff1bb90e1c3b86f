"""Known-answer tests of model/measure.py on ideal staircases.

Samples sit on whole numbers and the ideal transition levels on half-integers, so the midpoint
rule recovers every level exactly and each expected figure is exact."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import measure

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def levels(widths, first=10.5):
    """Transition levels T_1 .. T_15 for inner code widths W_1 .. W_14."""
    return first + np.concatenate(([0.0], np.cumsum(widths)))


def staircase(edges, x=None):
    """Codes of an ideal quantizer with the given transition levels, sampled at x."""
    if x is None:
        x = np.arange(0.0, edges[-1] + 12)
    return x, np.searchsorted(edges, x)  # code = number of levels below x


def widths_with(lsb, changes):
    widths = np.full(14, float(lsb))
    for code, width in changes.items():
        widths[code - 1] = width
    return widths


# --- edges, widths, LSB ------------------------------------------------------------------

def test_uniform_staircase_gives_its_levels_lsb_and_zero_dnl():
    edges = levels(np.full(14, 18.0))
    x, codes = staircase(edges)
    found = measure.code_edges(x, codes)
    assert found.shape == (15,)
    np.testing.assert_array_equal(found, edges)
    assert found[0] == 10.5 and found[-1] == 10.5 + 14 * 18
    np.testing.assert_array_equal(measure.code_widths(found), np.full(14, 18.0))
    assert measure.lsb(found) == 18.0
    np.testing.assert_array_equal(measure.dnl(found), np.zeros(14))
    assert measure.dnl_max(found) == 0.0


def test_uneven_spacing_gives_the_same_levels():
    edges = levels(np.full(14, 18.0))
    fine = np.arange(0.0, 100.0)                 # 1 per unit below 100
    coarse = np.arange(100.0, edges[-1] + 12, 3.0) + 0.0
    x = np.concatenate((fine, coarse))
    x, codes = staircase(edges, x)
    found = measure.code_edges(x, codes)
    # levels below 100 are exact; above, each lies within half a coarse step (1.5)
    below = edges < 99
    np.testing.assert_array_equal(found[below], edges[below])
    assert np.all(np.abs(found[~below] - edges[~below]) <= 1.5)


def test_edge_is_the_midpoint_between_last_below_and_first_at_or_above():
    x = np.array([0.0, 1.0, 3.0, 7.0])
    codes = np.array([0, 1, 1, 2])
    np.testing.assert_array_equal(measure.code_edges(x, codes, n_codes=3), [0.5, 5.0])


@pytest.mark.parametrize("wide, narrow", [(5, 6), (6, 5)])
def test_one_code_wide_and_its_neighbour_narrow(wide, narrow):
    edges = levels(widths_with(18, {wide: 27.0, narrow: 9.0}))
    found = measure.code_edges(*staircase(edges))
    np.testing.assert_array_equal(measure.code_widths(found)[[wide - 1, narrow - 1]], [27.0, 9.0])
    assert measure.lsb(found) == 18.0
    expected = np.zeros(14)
    expected[wide - 1], expected[narrow - 1] = 0.5, -0.5
    np.testing.assert_array_equal(measure.dnl(found), expected)
    assert measure.dnl_max(found) == 0.5


# LSB 20: widths 34, 12, 14, 28, 26, 6 are DNL +0.7, -0.4, -0.3, +0.4, +0.3, -0.7.
@pytest.mark.parametrize("changes, worst", [
    ({3: 34.0, 9: 12.0, 10: 14.0}, (3, 0.7)),
    ({3: 12.0, 9: 34.0, 10: 14.0}, (9, 0.7)),
    ({3: 6.0, 9: 28.0, 10: 26.0}, (3, -0.7)),
    ({3: 28.0, 9: 6.0, 10: 26.0}, (9, -0.7)),
])
def test_the_worst_code_is_found_in_either_order_and_sign(changes, worst):
    found = measure.code_edges(*staircase(levels(widths_with(20, changes))))
    assert measure.lsb(found) == 20.0
    code, value = measure.dnl_worst(found)
    assert code == worst[0]
    assert value == pytest.approx(worst[1], abs=1e-12)
    assert measure.dnl_max(found) == pytest.approx(0.7, abs=1e-12)


def test_end_point_lsb_ignores_the_outer_codes():
    # the codes below T_1 and above T_15 may be any width; LSB is the mean inner width
    edges = levels(np.full(14, 16.0), first=40.5)
    x, codes = staircase(edges, np.arange(0.0, edges[-1] + 60))
    found = measure.code_edges(x, codes)
    assert measure.lsb(found) == 16.0
    assert measure.dnl_max(found) == 0.0


def test_a_missing_inner_code_has_width_zero_and_dnl_minus_one():
    edges = levels(widths_with(18, {7: 0.0, 8: 36.0}))
    found = measure.code_edges(*staircase(edges))
    assert found[6] == found[7]                     # T_7 = T_8
    assert measure.code_widths(found)[6] == 0.0
    assert measure.dnl(found)[6] == -1.0
    assert measure.dnl(found)[7] == 1.0
    assert measure.dnl_max(found) == 1.0


# --- non-monotonic sweeps: the histogram rule --------------------------------------------

def test_a_bubble_moves_its_edge_by_one_step_and_nothing_else():
    edges = levels(np.full(14, 18.0))
    x, codes = staircase(edges)
    inside_code5 = int(np.nonzero(codes == 5)[0][4])
    codes = codes.copy()
    codes[inside_code5] = 4                         # one code-4 reading inside code 5
    assert measure.reversals(codes) == 1
    found = measure.code_edges(x, codes)
    expected = edges.copy()
    expected[4] += 1.0                              # T_5: one more sample below 5
    np.testing.assert_array_equal(found, expected)


def test_a_swapped_pair_at_an_edge_keeps_the_edge():
    edges = levels(np.full(14, 18.0))
    x, codes = staircase(edges)
    first5 = int(np.nonzero(codes == 5)[0][0])
    codes = codes.copy()
    codes[first5 - 1], codes[first5] = 5, 4         # ... 4 5 4 5 ... at T_5
    np.testing.assert_array_equal(measure.code_edges(x, codes), edges)


# --- what must fail ----------------------------------------------------------------------

def test_a_sweep_that_never_reaches_the_top_code_fails():
    x, codes = staircase(levels(np.full(14, 18.0)))
    keep = codes < 15
    with pytest.raises(ValueError, match="T_15"):
        measure.code_edges(x[keep], codes[keep])


def test_a_sweep_that_starts_above_code_zero_fails():
    x, codes = staircase(levels(np.full(14, 18.0)))
    keep = codes > 0
    with pytest.raises(ValueError, match="T_1\\b"):
        measure.code_edges(x[keep], codes[keep])


@pytest.mark.parametrize("x, codes", [
    ([0.0, 2.0, 1.0, 3.0], [0, 0, 1, 1]),           # not sorted
    ([0.0, 1.0, 1.0, 3.0], [0, 0, 1, 1]),           # the same x twice
    ([0.0, 1.0, np.nan, 3.0], [0, 0, 1, 1]),        # NaN input
    ([0.0, 1.0, 2.0, 3.0], [0, 0, np.nan, 1]),      # NaN code
    ([0.0, 1.0, 2.0], [0, 0, 1, 1]),                # length mismatch
    ([0.0, 1.0, 2.0, 3.0], [0, 0, 1.5, 1]),         # fractional code
    ([0.0, 1.0, 2.0, 3.0], [0, 0, 1, 2]),           # code above n_codes - 1
    ([0.0, 1.0, 2.0, 3.0], [-1, 0, 1, 1]),          # negative code
    ([], []),                                        # empty
])
def test_garbled_sweeps_fail(x, codes):
    with pytest.raises(ValueError):
        measure.code_edges(x, codes, n_codes=2)


@pytest.mark.parametrize("edges", [[1.0, 2.0], [1.0, 3.0, 2.0, 4.0], [2.0, 2.0, 2.0], [1.0, np.nan, 3.0], []])
def test_edges_that_give_no_dnl_fail(edges):
    with pytest.raises(ValueError):
        measure.dnl(edges)


# --- merging interleaved runs ------------------------------------------------------------

def test_interleaved_runs_merge_into_the_whole_sweep():
    edges = levels(np.full(14, 18.0))
    x, codes = staircase(edges)
    parts = [(x[i::4], codes[i::4]) for i in (2, 0, 3, 1)]
    mx, mc = measure.merge_sweeps(parts)
    np.testing.assert_array_equal(mx, x)
    np.testing.assert_array_equal(mc, codes)
    np.testing.assert_array_equal(measure.code_edges(mx, mc), edges)


@pytest.mark.parametrize("parts", [
    [],
    [([0.0, 1.0], [0, 1]), ([], [])],
    [([0.0, 1.0], [0, 1]), ([2.0, 3.0], [1])],
    [([0.0, 1.0], [0, 1]), ([2.0, np.nan], [1, 1])],
    [([0.0, 1.0], [0, 1]), ([1.0, 2.0], [1, 1])],
    [([0.0, 1.0], [0, 1]), "garbled"],
])
def test_bad_parts_fail_to_merge(parts):
    with pytest.raises(ValueError):
        measure.merge_sweeps(parts)


# --- ramp figures ------------------------------------------------------------------------

def test_count_codes_and_reversals():
    codes = [0, 1, 1, 3, 2, 2, 5, 4, 4, 6]
    assert measure.count_codes(codes) == 7
    assert measure.reversals(codes) == 2
    assert measure.reversals(list(range(16))) == 0
    assert measure.reversals([3, 3, 3]) == 0


def test_first_input_for_code_takes_the_first_at_or_above():
    x = [0.60, 0.61, 0.62, 0.63, 0.64]
    codes = [0, 0, 2, 1, 15]
    assert measure.first_input_for_code(x, codes, 1) == 0.62   # code 1 skipped: 2 counts
    assert measure.first_input_for_code(x, codes, 2) == 0.62
    assert measure.first_input_for_code(x, codes, 15) == 0.64
    with pytest.raises(ValueError):
        measure.first_input_for_code(x, [0, 0, 2, 1, 14], 15)


def test_figures_fail_on_missing_input():
    for call in (lambda: measure.count_codes([]), lambda: measure.reversals([]),
                 lambda: measure.first_input_for_code([], [], 1), lambda: measure.reversals("abc")):
        with pytest.raises(ValueError):
            call()


# --- command line ------------------------------------------------------------------------

def figures(text):
    return {name.strip(): value.strip() for name, value in
            (line.split("=", 1) for line in text.splitlines() if "=" in line)}


def write_sweep(path, x, codes):
    path.write_text("# x code\n" + "".join(f"{a:g} {int(c)}\n" for a, c in zip(x, codes)))
    return path


def test_cli_dnl_prints_the_worst_and_each_width(tmp_path, capsys):
    x, codes = staircase(levels(widths_with(18, {5: 9.0, 6: 27.0})))
    path = write_sweep(tmp_path / "sweep.txt", x, codes)
    assert measure.main(["dnl", str(path)]) == 0
    out = figures(capsys.readouterr().out)
    assert float(out["dnl_max_lsb"]) == 0.5
    assert out["dnl_worst_code"] == "5"
    assert float(out["code_width_5"]) == 9.0 and float(out["code_width_6"]) == 27.0
    assert float(out["code_width_1"]) == 18.0 and float(out["code_width_14"]) == 18.0
    assert "code_width_15" not in out and "code_width_0" not in out


def test_cli_dnl_merges_interleaved_files(tmp_path, capsys):
    x, codes = staircase(levels(widths_with(18, {5: 27.0, 6: 9.0})))
    paths = [str(write_sweep(tmp_path / f"part{i}.txt", x[i::2], codes[i::2])) for i in (0, 1)]
    assert measure.main(["dnl", *paths]) == 0
    out = figures(capsys.readouterr().out)
    assert float(out["dnl_max_lsb"]) == 0.5 and out["dnl_worst_code"] == "5"


def test_cli_ramp_on_the_project_case(capsys):
    # 32 steps 0.6 -> 1.0 V, codes 0 0 1 2 ... 15 15 with no reversal
    assert measure.main(["ramp", str(CASES / "ramp_32steps.txt")]) == 0
    out = figures(capsys.readouterr().out)
    assert out["codes"] == "16"
    assert out["reversals"] == "0"
    assert float(out["vin_code1_v"]) == pytest.approx(0.6 + 2 * 0.4 / 31, abs=1e-4)
    assert float(out["vin_code15_v"]) == pytest.approx(0.6 + 29 * 0.4 / 31, abs=1e-4)


@pytest.mark.parametrize("text", [
    "",                                  # empty
    "# nothing but a comment\n",
    "0.1 0\n0.2\n",                      # one column
    "0.1 0 7\n",                         # three columns
    "0.1 zero\n",                        # not a number
    "0.1 0\n0.2 nan\n",                  # NaN
])
def test_cli_fails_on_garbled_files(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    assert measure.main(["ramp", str(path)]) != 0
    assert measure.main(["dnl", str(path)]) != 0


def test_cli_fails_on_a_missing_file_or_a_bad_command(tmp_path):
    assert measure.main(["dnl", str(tmp_path / "none.txt")]) != 0
    assert measure.main(["ramp", str(tmp_path / "none.txt")]) != 0
    assert measure.main(["inl", str(CASES / "ramp_32steps.txt")]) != 0
    assert measure.main(["dnl"]) != 0


def test_module_entry_point_exits_non_zero_with_a_message(tmp_path):
    run = subprocess.run([sys.executable, "-m", "model.measure", "dnl", str(tmp_path / "none.txt")],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert "none.txt" in run.stderr
    run = subprocess.run([sys.executable, "-m", "model.measure", "ramp", str(CASES / "ramp_32steps.txt")],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0 and "codes = 16" in run.stdout
