"""Reads the ramp bench's waveforms and prints the slice's conversion figures.

The ramp deck writes one table (`wrdata`) of time, the source voltage of vin, the clock at the
slice's pin, the four code bits and the fifteen buffered arbiter outputs. This post-processor
finds the conversions in it, by the clock, and prints, as `name = number`:

    codes, reversals, vin_code1_v, vin_code15_v   the transfer (via model.measure)
    capture_margin_ps   least time from a conversion's last arbiter decision to the clk edge
                        that captures it (the encoder's capture edge, --capture); the flop's
                        setup is not subtracted here
    hold_margin_ps      least time from a capture edge to the next conversion's first decision

Timing of one conversion (architecture, "Conversion timing"): vin is held at clk fall F_i,
converted while clk is low, captured into the encoder at the next capture edge (the next clk
rise, or with --capture fall the next clk fall, as the next conversion starts), and its code is
registered one capture edge later: it is read just before the capture edge after that
(latency 2).
"""

import argparse
import os
import sys

import numpy as np

from model import measure


def crossings(t, v, level, rising):
    """Times where v crosses level in the given direction, linearly interpolated."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    above = v > level
    idx = np.nonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))[0]
    frac = (level - v[idx]) / (v[idx + 1] - v[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def value_at(t, v, when):
    return np.interp(when, t, v)


def read_table(path, columns):
    """The deck's wrdata table, written with wr_singlescale: a time column, then the vectors."""
    if not os.path.exists(path):
        raise ValueError(f"{path}: no such file; the ramp deck did not write its table")
    try:
        raw = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: not a table of numbers ({error})") from None
    if raw.shape[1] != 1 + columns or len(raw) < 2:
        raise ValueError(f"{path}: {raw.shape[1]} columns in {len(raw)} rows, expected 1 + {columns}")
    if not np.all(np.isfinite(raw)):
        raise ValueError(f"{path}: the table holds a value that is not a number")
    if np.any(np.diff(raw[:, 0]) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return raw[:, 0], raw[:, 1:]


def analysis_seconds(log):
    """ngspice's own 'Total analysis time (seconds) = N' from the run's log (the deck's `rusage all`)."""
    found = None
    with open(log, errors="replace") as stream:
        for line in stream:
            if line.strip().startswith("Total analysis time (seconds)"):
                found = float(line.split("=")[1])
    if found is None:
        raise ValueError(f"{log}: no 'Total analysis time' line")
    return found


def conversions(t, clk, vdd, start_after):
    """The clk falls after start_after (sample instants) and every rise, at half supply."""
    falls = crossings(t, clk, vdd / 2, rising=False)
    rises = crossings(t, clk, vdd / 2, rising=True)
    return falls[falls > start_after], rises


def analyse(t, vin, clk, bits, q, vdd, steps, start_after, latency=2, read_before=0.1e-9,
            capture_edge="rise"):
    """Per-step (vin, code) and the capture margins. bits: (n, 4) LSB first; q: (n, 15).
    capture_edge: "rise" or "fall", the clk edge at which the encoder registers."""
    if capture_edge not in ("rise", "fall"):
        raise ValueError(f"capture edge {capture_edge!r}: give rise or fall")
    falls, rises = conversions(t, clk, vdd, start_after)
    edges = rises if capture_edge == "rise" else crossings(t, clk, vdd / 2, rising=False)
    if len(falls) < steps:
        raise ValueError(f"only {len(falls)} conversions after {start_after:g} s, {steps} asked for")
    vins, codes, setup, hold = [], [], [], []
    for i in range(steps):
        fall = falls[i]
        after = edges[edges > fall + 1e-12]
        if len(after) < latency + 1:
            raise ValueError(f"step {i}: the run ends before its code is registered")
        capture, read = after[0], after[latency] - read_before
        vins.append(value_at(t, vin, fall - 10e-12))
        level = [value_at(t, bits[:, b], read) > vdd / 2 for b in range(bits.shape[1])]
        codes.append(sum(int(bit) << b for b, bit in enumerate(level)))
        # decisions of this conversion: q edges between its sample instant and its capture edge
        window = (t > fall) & (t < capture)
        last, first_next = None, None
        for k in range(q.shape[1]):
            for rising in (True, False):
                for edge in crossings(t[window], q[window, k], vdd / 2, rising):
                    last = edge if last is None else max(last, edge)
            nxt = (t > capture) & (t < after[1])   # up to the capture edge of the next conversion
            for rising in (True, False):
                for edge in crossings(t[nxt], q[nxt, k], vdd / 2, rising):
                    first_next = edge if first_next is None else min(first_next, edge)
        if last is not None:
            setup.append(capture - last)
        if first_next is not None:
            hold.append(first_next - capture)
    return np.array(vins), np.array(codes), setup, hold


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("table", help="the deck's wrdata file: vin clk code0..code3 q1..q15")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--steps", type=int, default=32)
    parser.add_argument("--start-after", type=float, required=True, help="seconds of settling before the first sample")
    parser.add_argument("--conversions", type=int, required=True, help="conversions that the deck simulates in all")
    parser.add_argument("--log", help="the run's ngspice log, for seconds per conversion")
    parser.add_argument("--capture", choices=("rise", "fall"), default="rise",
                        help="the clk edge at which the encoder registers (its CAPTURE_NEGEDGE)")
    args = parser.parse_args(argv)
    if not np.isfinite(args.vdd):
        parser.error("give --vdd (or run under signoff, which sets SIGNOFF_VDD)")
    try:
        t, cols = read_table(args.table, 2 + 4 + 15)
        vin, codes, setup, hold = analyse(t, cols[:, 0], cols[:, 1], cols[:, 2:6], cols[:, 6:21], args.vdd,
                                          args.steps, args.start_after, capture_edge=args.capture)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("ramp codes by step: " + " ".join(map(str, codes)))
    print(f"codes = {measure.count_codes(codes)}")
    print(f"reversals = {measure.reversals(codes)}")
    for k, name in ((1, "vin_code1_v"), (15, "vin_code15_v")):
        try:
            print(f"{name} = {measure.first_input_for_code(vin, codes, k):.4f}")
        except ValueError:
            print(f"{name} = failed")
    print(f"capture_margin_ps = {min(setup) * 1e12:.1f}" if setup else "capture_margin_ps = failed")
    print(f"hold_margin_ps = {min(hold) * 1e12:.1f}" if hold else "hold_margin_ps = failed")
    print(f"conversions = {args.conversions}")
    if args.log:
        try:
            print(f"sec_per_conversion = {analysis_seconds(args.log) / args.conversions:.3g}")
        except (OSError, ValueError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
