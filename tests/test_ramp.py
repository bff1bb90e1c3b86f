"""Short cases for model/ramp.py: a synthetic slice waveform with known codes and margins."""

import numpy as np
import pytest

from model import ramp

VDD = 1.2
TPER = 4e-9


def square(t, period, first_rise, high):
    """An ideal clock sampled on t (edges are steps between samples)."""
    phase = np.mod(t - first_rise, period)
    return np.where((t >= first_rise) & (phase < high), VDD, 0.0)


def synthetic(codes_in, decision_delay=1.2e-9, start=40e-9, nflush=3, capture="rise"):
    """vin steps applied 0.5 ns into a conversion; code out two capture edges after the sample
    (capture at clk rise, or at clk fall); q edges decision_delay after the fall that starts
    each conversion."""
    n = len(codes_in)
    t = np.arange(0, start + (n + nflush + 1) * TPER, 5e-12)
    clk = square(t, TPER, 2e-9, 2e-9)
    vin = np.full_like(t, 0.6)
    bits = np.zeros((len(t), 4))
    q = np.zeros((len(t), 15))
    for i, code in enumerate(codes_in):
        vin[t >= start + i * TPER + 0.5e-9] = 0.6 + 0.01 * i
        fall = start + (i + 1) * TPER            # the sample instant of step i
        decided = fall + decision_delay
        for k in range(15):
            q[t >= decided, k] = VDD if k < code else 0.0
        # second capture edge after the sample: a rise, or with capture at fall two falls on
        registered = fall + 2e-9 + TPER if capture == "rise" else fall + 2 * TPER
        for b in range(4):
            bits[t >= registered, b] = VDD * ((code >> b) & 1)
    return t, vin, clk, bits, q


def test_codes_and_inputs_come_back_in_order():
    codes_in = [0, 0, 1, 3, 2, 5, 15]
    t, vin, clk, bits, q = synthetic(codes_in)
    vins, codes, setup, hold = ramp.analyse(t, vin, clk, bits, q, VDD, len(codes_in), 41e-9)
    assert list(codes) == codes_in
    assert vins == pytest.approx([0.6 + 0.01 * i for i in range(len(codes_in))], abs=1e-9)


def test_margins_follow_the_decision_time():
    # decisions 1.2 ns after the fall: 0.8 ns before the capture rise, 2.0 + 1.2 ns after it
    t, vin, clk, bits, q = synthetic([0, 4, 9, 2, 7], decision_delay=1.2e-9)
    _, _, setup, hold = ramp.analyse(t, vin, clk, bits, q, VDD, 5, 41e-9)
    assert min(setup) == pytest.approx(0.8e-9, abs=20e-12)
    assert min(hold) == pytest.approx(3.2e-9, abs=20e-12)
    # a later decision gives a smaller capture margin, not a larger one
    t, vin, clk, bits, q = synthetic([0, 4, 9, 2, 7], decision_delay=1.7e-9)
    _, _, setup, _ = ramp.analyse(t, vin, clk, bits, q, VDD, 5, 41e-9)
    assert min(setup) == pytest.approx(0.3e-9, abs=20e-12)


def test_capture_at_fall():
    # codes registered at falls; decisions 2.6 ns after the fall: 1.4 ns before the next fall
    codes_in = [0, 4, 9, 2, 7, 15]
    t, vin, clk, bits, q = synthetic(codes_in, decision_delay=2.6e-9, capture="fall")
    _, codes, setup, hold = ramp.analyse(t, vin, clk, bits, q, VDD, len(codes_in), 41e-9,
                                         capture_edge="fall")
    assert list(codes) == codes_in
    assert min(setup) == pytest.approx(1.4e-9, abs=20e-12)
    assert min(hold) == pytest.approx(2.6e-9, abs=20e-12)
    # timed against the clk rise instead, no decision lies before its capture edge
    _, _, setup, _ = ramp.analyse(t, vin, clk, bits, q, VDD, len(codes_in), 41e-9)
    assert setup == []
    with pytest.raises(ValueError):
        ramp.analyse(t, vin, clk, bits, q, VDD, len(codes_in), 41e-9, capture_edge="both")


def test_too_short_a_run_raises():
    t, vin, clk, bits, q = synthetic([1, 2, 3])
    with pytest.raises(ValueError):
        ramp.analyse(t, vin, clk, bits, q, VDD, 10, 41e-9)


def test_table_checks(tmp_path):
    good = tmp_path / "good.txt"
    np.savetxt(good, np.column_stack([np.arange(4) * 1e-9, np.ones((4, 3))]))
    t, cols = ramp.read_table(good, 3)
    assert cols.shape == (4, 3)
    with pytest.raises(ValueError):
        ramp.read_table(good, 21)                       # wrong column count
    with pytest.raises(ValueError):
        ramp.read_table(tmp_path / "absent.txt", 3)     # missing file
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 2 3\n1e-9 x 2 3\n")
    with pytest.raises(ValueError):
        ramp.read_table(garbled, 3)


def test_analysis_seconds(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("noise\nTotal analysis time (seconds) = 12.5\n")
    assert ramp.analysis_seconds(log) == 12.5
    log.write_text("nothing here\n")
    with pytest.raises(ValueError):
        ramp.analysis_seconds(log)
