"""Measurement of the slice's conversions from one run's waveform table (ramp and swing benches).

The slice samples vin while clk is high and converts while clk is low: conversion i starts at
clk fall F_i (its sample instant). Its arbiters decide during the low half-cycle and later
(the lines are longer than a half-cycle); the encoder captures the fifteen q at the capture
edge (the next clk fall, C_i = F_{i+1}, while the arbiters' latches still hold; or the next clk
rise), registers the code one capture edge later, and the code is read just before the capture
edge after that (latency 2).

Timing (architecture, "Conversion timing"; review item R18). Every arbiter decides at every
conversion, whether or not its q changes: its decision is the fall of its sense node (the lower
of its two precharged sense nodes, `on` and `op`, through VDD/2, with hysteresis: see
sense_falls). The data reaches the encoder's
pin a latch-and-buffer delay later, d_out, measured in the same run from the decisions whose
buffered q does flip (its largest value for the setup, its least for the hold):

    D_i,k    time of arbiter k's decision in conversion i: its first sense-node fall after its
             own ck edge of conversion i (the i-th fast-tap rise after F_0); none (NaN) when the
             arbiter left its sense nodes balanced until precharge: an undecided conversion
    setup_i  = C_i - (max_k D_i,k + d_out_max)          capture margin
    hold_i   = (min_k D_i+1,k + d_out_min) - C_i        hold margin: the next conversion's first
                                                        decision must not reach the pin before C_i
    wrong    a conversion whose code differs from that of the conversion after it at the same
             input level (a swing bench repeats every level once)

Every function raises ValueError on input that it cannot measure (a missing or garbled table,
too few conversions, an arbiter that decided fewer times than there were conversions, no
output flip to time d_out by), so that a figure is never made from it.
"""

import os

import numpy as np


def crossings(t, v, level, rising):
    """Times where v crosses level in the given direction, linearly interpolated."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    above = v > level
    idx = np.nonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))[0]
    frac = (level - v[idx]) / (v[idx + 1] - v[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def read_table(path, columns):
    """A deck's wrdata table, written with wr_singlescale: a time column, then the vectors."""
    if not os.path.exists(path):
        raise ValueError(f"{path}: no such file; the deck did not write its table")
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


def analysis_seconds(text):
    """ngspice's own 'Total analysis time (seconds) = N' from a run's log text (`rusage all`)."""
    found = None
    for line in text.splitlines():
        if line.strip().startswith("Total analysis time (seconds)"):
            found = float(line.split("=")[1])
    if found is None:
        raise ValueError("the log has no 'Total analysis time' line")
    return found


def sample_instants(t, clk, vdd, after):
    """The clk falls after `after`: each starts a conversion."""
    falls = crossings(t, clk, vdd / 2, rising=False)
    return falls[falls > after]


def capture_edge_times(t, clk, vdd, edge):
    """Every clk edge of the kind at which the encoder captures ("fall" or "rise")."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"capture edge {edge!r}: give rise or fall")
    return crossings(t, clk, vdd / 2, rising=(edge == "rise"))


def _after(edges, when, count, what):
    later = edges[edges > when + 1e-12]
    if len(later) < count:
        raise ValueError(f"{what}: the run ends {count - len(later)} capture edge(s) too early")
    return later


def read_codes(t, bits, vdd, samples, edges, latency=2, read_before=0.1e-9):
    """The code of each conversion: bits (n, 4), LSB first, read just before the capture edge
    `latency` edges after the conversion's own capture edge."""
    codes = []
    for i, sample in enumerate(samples):
        read = _after(edges, sample, latency + 1, f"conversion {i}")[latency] - read_before
        level = [np.interp(read, t, bits[:, b]) > vdd / 2 for b in range(bits.shape[1])]
        codes.append(sum(int(bit) << b for b, bit in enumerate(level)))
    return np.array(codes, int)


def input_levels(t, vin, samples, before=10e-12):
    """The input source's level at each sample instant."""
    return np.interp(np.asarray(samples) - before, t, vin)


def sense_falls(t, v, vdd):
    """Decisions on one sense node (the lower of the two): a fall from above 0.75 VDD (precharged,
    armed) to below 0.45 VDD (decided), timed at its last fall through VDD/2 before that. A node
    that hovers near mid-rail at a near-tie, crossing VDD/2 more than once, makes one decision,
    at its final fall. (0.45 VDD, not lower: a sense amplifier's winning node need not reach the
    rail; the arbiter of this design leaves it at 0.25-0.5 V on some q = 0 decisions at tt.)"""
    t, v = np.asarray(t, float), np.asarray(v, float)
    half = crossings(t, v, vdd / 2, rising=False)
    events, armed = [], False
    high, low = v > 0.75 * vdd, v < 0.45 * vdd
    i = 0
    while i < len(v):
        if not armed:
            nxt = np.argmax(high[i:]) if high[i:].any() else None
            if nxt is None:
                break
            i += nxt
            armed = True
        else:
            nxt = np.argmax(low[i:]) if low[i:].any() else None
            if nxt is None:
                break
            i += nxt
            before = half[half <= t[i]]
            if before.size:
                events.append(before[-1])
            armed = False
    return np.array(events)


def decisions(t, sense, ck, vdd, first, count):
    """(count, n_arbiters) decision times: arbiter k's decision in conversion j is its first
    sense-node fall (sense_falls) after its own j-th ck edge (the fast tap rising through VDD/2,
    counted from `first`, the sample instant of conversion 0) and before its next ck edge. A
    conversion in which an arbiter made no decision (its sense nodes balanced until precharge)
    is NaN there; an arbiter that saw fewer ck edges than conversions raises ValueError."""
    sense, ck = np.asarray(sense, float), np.asarray(ck, float)
    out = np.full((count, sense.shape[1]), np.nan)
    for k in range(sense.shape[1]):
        edges = crossings(t, ck[:, k], vdd / 2, rising=True)
        edges = edges[edges > first]
        if len(edges) < count:
            raise ValueError(f"arbiter {k + 1} was clocked {len(edges)} times after {first:g} s, "
                             f"{count} conversions asked for")
        falls = sense_falls(t, sense[:, k], vdd)
        bounds = np.append(edges, np.inf)
        for j in range(count):
            inside = falls[(falls > bounds[j]) & (falls < bounds[j + 1])]
            if inside.size:
                out[j, k] = inside[0]
    return out


def output_delays(t, q, vdd, dec):
    """(least, largest) delay from a decision to its buffered q crossing VDD/2, over the
    decisions after which q flips before that arbiter's next decision."""
    q = np.asarray(q, float)
    delays = []
    for k in range(q.shape[1]):
        edges = np.sort(np.concatenate([crossings(t, q[:, k], vdd / 2, rising) for rising in (True, False)]))
        made = dec[:, k][np.isfinite(dec[:, k])]
        for j, d in enumerate(made):
            end = made[j + 1] if j + 1 < len(made) else np.inf
            flips = edges[(edges > d) & (edges < end)]
            if flips.size:
                delays.append(flips[0] - d)
    if not delays:
        raise ValueError("no arbiter output flipped in the run: the latch-and-buffer delay is not measured")
    return min(delays), max(delays)


def margins(dec, d_out, samples, edges):
    """Per conversion i (all but the last row of dec): the capture margin and the hold margin,
    NaN where conversion i (setup) or i+1 (hold) holds an undecided arbiter.
    dec: (n, 15) decisions of conversions 0..n-1; d_out: (least, largest) output delay."""
    setup, hold = [], []
    for i in range(len(dec) - 1):
        capture = _after(edges, samples[i], 1, f"conversion {i}")[0]
        setup.append(capture - (dec[i].max() + d_out[1]))
        hold.append((dec[i + 1].min() + d_out[0]) - capture)
    return np.array(setup), np.array(hold)


def wrong_codes(levels, codes, tolerance=1e-4):
    """The conversions whose code differs from the next conversion's at the same input level."""
    levels, codes = np.asarray(levels, float), np.asarray(codes, int)
    if levels.shape != codes.shape or levels.ndim != 1:
        raise ValueError(f"{levels.shape} levels against {codes.shape} codes")
    pairs = np.nonzero(np.abs(np.diff(levels)) < tolerance)[0]
    if not pairs.size:
        raise ValueError("no input level is repeated: nothing to compare a code with")
    return [int(i) for i in pairs if codes[i] != codes[i + 1]], int(pairs.size)
