"""Short cases for model/conversions.py on a synthetic slice waveform with known answers.

The waveform: clk held high until F_0 = 10 ns, then falls every 4 ns (low 2 ns: conversion);
arbiter k's sense node falls at a chosen decision time in each conversion and is precharged
1 ns later; its buffered q moves to (k < code) a chosen delay after the decision; the code
bits show conversion i's code from F_{i+2} to F_{i+3} (capture at the next fall, latency 2).
"""

import numpy as np
import pytest

from model import conversions as cv

VDD = 1.2
TPER = 4e-9
F0 = 10e-9
DT = 2e-12


def synthetic(codes, dec, delay=None, levels=None):
    """codes: per conversion; dec: (n, 15) decision times after each F_i (seconds from F_i);
    delay: (n, 15) decision-to-q delays (default 150 ps)."""
    n = len(codes)
    dec = np.asarray(dec, float)
    delay = np.full((n, 15), 150e-12) if delay is None else np.asarray(delay, float)
    t = np.arange(0, F0 + (n + 3) * TPER + 1e-9, DT)
    phase = np.mod(t - F0, TPER)
    clk = np.where((t < F0) | (phase >= TPER / 2), VDD, 0.0)
    samples = F0 + TPER * np.arange(n)
    levels = np.linspace(0.6, 1.0, n) if levels is None else np.asarray(levels, float)
    vin = np.full_like(t, levels[0])
    sense = np.full((len(t), 15), VDD)
    ck = np.zeros((len(t), 15))
    q = np.zeros((len(t), 15))
    bits = np.zeros((len(t), 4))
    for i in range(n):
        vin[t >= samples[i] - TPER + 0.5e-9] = levels[i]
        for k in range(15):
            at = samples[i] + dec[i, k]
            sense[(t >= at) & (t < at + 1e-9), k] = 0.0
            ck[(t >= at - 50e-12) & (t < at + 1e-9), k] = VDD     # the fast tap, 50 ps before
            q[t >= at + delay[i, k], k] = VDD if k < codes[i] else 0.0
        shown = (t >= samples[i] + 2 * TPER) & (t < samples[i] + 3 * TPER)
        for b in range(4):
            bits[shown, b] = VDD * ((codes[i] >> b) & 1)
    return t, clk, vin, sense, ck, q, bits, samples


def uniform(n, first=0.6e-9, step=0.1e-9):
    """Decisions of arbiter k at first + k*step after each sample instant."""
    return np.tile(first + step * np.arange(15), (n, 1))


def measure(codes, dec, delay=None, levels=None):
    t, clk, vin, sense, ck, q, bits, _ = synthetic(codes, dec, delay, levels)
    samples = cv.sample_instants(t, clk, VDD, 5e-9)[:len(codes)]
    edges = cv.capture_edge_times(t, clk, VDD, "fall")
    d = cv.decisions(t, sense, ck, VDD, samples[0] - 1e-12, len(codes))
    d_out = cv.output_delays(t, q, VDD, d)
    setup, hold = cv.margins(d, d_out, samples, edges)
    got = cv.read_codes(t, bits, VDD, samples, edges)
    return got, d, d_out, setup, hold, cv.input_levels(t, vin, samples)


def test_codes_and_levels_come_back_in_order():
    codes = [0, 3, 1, 15, 7, 8]
    levels = [0.6, 0.7, 0.65, 1.0, 0.8, 0.82]
    got, _, _, _, _, lv = measure(codes, uniform(6), levels=levels)
    assert list(got) == codes
    assert lv == pytest.approx(levels, abs=1e-9)


def test_margins_known_answer():
    # last decision 0.6 + 1.4 = 2.0 ns after F_i, plus 150 ps: 1.85 ns before F_{i+1};
    # first decision of the next conversion 0.6 ns after F_{i+1}, plus 150 ps
    _, _, d_out, setup, hold, _ = measure([1, 5, 9, 12], uniform(4))
    assert d_out == pytest.approx((150e-12, 150e-12), abs=3e-12)
    assert setup.min() == pytest.approx(1.85e-9, abs=5e-12)
    assert hold.min() == pytest.approx(0.75e-9, abs=5e-12)


def test_a_late_decision_that_does_not_flip_q_still_counts():
    # arbiter 15 reads 0 at every conversion (codes < 15): its q never moves, yet its decision
    # 3.7 ns after F_i leaves 4.0 - 3.7 - 0.15 = 0.15 ns of capture margin
    dec = uniform(5)
    dec[:, 14] = 3.7e-9
    _, _, _, setup, _, _ = measure([2, 4, 6, 8, 10], dec)
    assert setup.min() == pytest.approx(0.15e-9, abs=5e-12)
    # and later still, past the capture edge: a negative margin, not a pass
    dec[:, 14] = 4.2e-9
    _, _, _, setup, _, _ = measure([2, 4, 6, 8, 10], dec)
    assert setup.min() == pytest.approx(-0.35e-9, abs=5e-12)


def test_output_delay_least_and_largest_in_both_orders():
    codes = [0, 15, 0, 15]
    for first, second in ((100e-12, 300e-12), (300e-12, 100e-12)):
        delay = np.full((4, 15), 200e-12)
        delay[1, 3] = first
        delay[3, 7] = second
        _, _, d_out, setup, hold, _ = measure(codes, uniform(4), delay)
        assert d_out == pytest.approx((100e-12, 300e-12), abs=3e-12)
        # setup takes the largest delay, hold the least
        assert setup.min() == pytest.approx(4e-9 - 2.0e-9 - 300e-12, abs=5e-12)
        assert hold.min() == pytest.approx(0.6e-9 + 100e-12, abs=5e-12)


def test_a_hovering_sense_node_makes_one_late_decision():
    # arbiter 6 in conversion 1: its sense node falls to ~0.6 V, wobbles across VDD/2 for 0.5 ns
    # (a near-tie) and only then falls; one decision, at the final fall, 0.5 ns late
    t, clk, vin, sense, ck, q, bits, samples = synthetic([1, 6, 3], uniform(3))
    at = samples[1] + 0.6e-9 + 5 * 0.1e-9
    hover = (t >= at) & (t < at + 0.5e-9)
    sense[hover, 5] = VDD / 2 + 0.02 * np.sin(2 * np.pi * (t[hover] - at) / 0.1e-9)
    sense[(t >= at + 0.45e-9) & (t < at + 0.5e-9), 5] = VDD / 2 + 0.05    # last above mid-rail
    sense[(t >= at + 0.5e-9) & (t < at + 1e-9), 5] = 0.0
    d = cv.decisions(t, sense, ck, VDD, samples[0] - 1e-12, 3)
    assert d[1, 5] - samples[1] == pytest.approx(0.6e-9 + 0.5e-9 + 0.5e-9, abs=5e-12)
    assert d[2, 5] - samples[2] == pytest.approx(1.1e-9, abs=5e-12)


def test_an_undecided_conversion_is_marked_and_the_rest_stay_in_place():
    t, clk, vin, sense, ck, q, bits, samples = synthetic([1, 2, 3, 4], uniform(4))
    one = (t > samples[1]) & (t < samples[2])
    sense[one, 9] = np.where(sense[one, 9] < VDD / 2, 0.56, sense[one, 9])   # balanced at 0.56 V
    d = cv.decisions(t, sense, ck, VDD, samples[0] - 1e-12, 4)
    assert np.isnan(d[1, 9])
    assert d[2, 9] - samples[2] == pytest.approx(0.6e-9 + 0.9e-9, abs=5e-12)   # not shifted
    setup, hold = cv.margins(d, (150e-12, 150e-12), samples, cv.capture_edge_times(t, clk, VDD, "fall"))
    assert np.isnan(setup[1]) and np.isnan(hold[0]) and np.isfinite(setup[2])


def test_missing_clock_raises():
    t, clk, vin, sense, ck, q, bits, samples = synthetic([1, 2, 3], uniform(3))
    ck[t > samples[2], 9] = 0.0             # arbiter 10 is not clocked in conversion 2
    with pytest.raises(ValueError, match="arbiter 10"):
        cv.decisions(t, sense, ck, VDD, samples[0] - 1e-12, 3)


def test_no_flip_raises():
    t, clk, vin, sense, ck, q, bits, samples = synthetic([4, 4, 4], uniform(3))
    d = cv.decisions(t, sense, ck, VDD, samples[0] - 1e-12, 3)
    with pytest.raises(ValueError, match="no arbiter output flipped"):
        cv.output_delays(t, np.zeros_like(q), VDD, d)


def test_too_short_a_run_raises():
    t, clk, vin, sense, ck, q, bits, samples = synthetic([1, 2, 3], uniform(3))
    edges = cv.capture_edge_times(t, clk, VDD, "fall")
    with pytest.raises(ValueError):
        cv.read_codes(t, bits, VDD, np.append(samples, samples[-1] + np.arange(1, 4) * TPER), edges)
    with pytest.raises(ValueError):
        cv.capture_edge_times(t, clk, VDD, "both")


def test_wrong_codes():
    levels = [1.0, 1.0, 0.6, 0.6, 0.8, 0.8]
    assert cv.wrong_codes(levels, [15, 15, 0, 0, 8, 8]) == ([], 3)
    # the first conversion at zero still carries full-scale bits: one wrong code, at index 2
    assert cv.wrong_codes(levels, [15, 15, 3, 0, 8, 8]) == ([2], 3)
    # the second of a pair wrong is a miss too
    assert cv.wrong_codes(levels, [15, 15, 0, 0, 8, 9]) == ([4], 3)
    with pytest.raises(ValueError):
        cv.wrong_codes([0.6, 0.7, 0.8], [0, 4, 8])            # nothing repeated
    with pytest.raises(ValueError):
        cv.wrong_codes([0.6, 0.6], [0, 0, 1])                 # garbled: lengths differ


def test_table_checks(tmp_path):
    good = tmp_path / "good.txt"
    np.savetxt(good, np.column_stack([np.arange(4) * 1e-9, np.ones((4, 3))]))
    t, cols = cv.read_table(good, 3)
    assert cols.shape == (4, 3)
    with pytest.raises(ValueError):
        cv.read_table(good, 21)                       # wrong column count
    with pytest.raises(ValueError):
        cv.read_table(tmp_path / "absent.txt", 3)     # missing file
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 2 3\n1e-9 x 2 3\n")
    with pytest.raises(ValueError):
        cv.read_table(garbled, 3)
    backwards = tmp_path / "backwards.txt"
    np.savetxt(backwards, np.column_stack([[0, 2e-9, 1e-9], np.ones((3, 3))]))
    with pytest.raises(ValueError):
        cv.read_table(backwards, 3)


def test_analysis_seconds():
    assert cv.analysis_seconds("noise\nTotal analysis time (seconds) = 12.5\n") == 12.5
    with pytest.raises(ValueError):
        cv.analysis_seconds("nothing here\n")
