"""Measurement of a swept transfer: code edges, code widths, DNL, code count and monotonicity.

A sweep is a list of inputs x (volts for the ramp, picoseconds of start-stop skew for the TDC)
and the code read at each. The figures follow their usual definitions:

    T_k      transition level k (k = 1 .. n_codes-1): the input at which the code steps
             from below k to k or above
    W_k      width of inner code k (k = 1 .. n_codes-2):  W_k = T_{k+1} - T_k
    LSB      end-point LSB:  LSB = (T_last - T_first) / (number of inner codes) = mean W_k
    DNL_k    W_k / LSB - 1   (a missing code has W_k = 0, DNL_k = -1)

Rule for T_k (the "histogram" edge). Let n_k be the number of samples whose code is below k.
Then T_k is the midpoint between the n_k-th and the (n_k+1)-th input of the sorted sweep:

    T_k = (x[n_k - 1] + x[n_k]) / 2        (0-based indices)

For a monotonic sweep the samples below k are exactly the first n_k, so T_k is the midpoint
between the last input whose code is below k and the first whose code is k or above. For a
non-monotonic sweep (a bubble, a code that comes back) each code is credited with its count of
samples, as a code-density (histogram) test does, so that the widths still add up to the span
and a reversal moves the edges by what it costs. Evenly or unevenly spaced sweeps are both
allowed; the sweep must be sorted.

A transition level that the sweep does not bracket (no sample below k, or none at k or above)
cannot be measured: code_edges raises ValueError naming it. An inner code that the sweep steps
over is not an error: it is a missing code, width 0, DNL -1, which is what the DNL row must see.

Command line (FILE: two columns, x and code, whitespace or comma separated, # comments):

    python3 -m model.measure dnl FILE [FILE ...]   prints dnl_max_lsb, dnl_worst_code, code_width_K
                                                   (K = 1 .. 14, in the unit of x); several FILEs
                                                   are interleaved runs, merged by merge_sweeps
    python3 -m model.measure ramp FILE             prints codes, reversals, vin_code1_v, vin_code15_v

A missing, empty or garbled file exits with status 2 and a message on standard error.
"""

import sys

import numpy as np

N_CODES = 16


def _vector(values, what):
    """A 1-D float array with at least one element and no NaN or infinity."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{what}: not a list of numbers ({error})") from None
    if array.ndim != 1:
        raise ValueError(f"{what}: expected one dimension, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{what}: empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{what}: holds NaN or infinity")
    return array


def _codes(values, what="codes", n_codes=None):
    """Integer codes; a fractional code or one outside 0 .. n_codes-1 is an error."""
    array = _vector(values, what)
    if not np.all(array == np.round(array)):
        raise ValueError(f"{what}: a code is not a whole number")
    codes = array.astype(int)
    if n_codes is not None and (codes.min() < 0 or codes.max() > n_codes - 1):
        raise ValueError(f"{what}: codes must lie in 0 .. {n_codes - 1}, found {codes.min()} .. {codes.max()}")
    return codes


def _sweep(x, codes, n_codes=None):
    x = _vector(x, "x")
    codes = _codes(codes, "codes", n_codes)
    if x.size != codes.size:
        raise ValueError(f"x has {x.size} values and codes {codes.size}")
    return x, codes


def merge_sweeps(parts):
    """Merge (x, codes) pairs of interleaved runs into one sweep sorted by x.

    Raises ValueError on no parts, an empty part, a length mismatch, NaN, or an x that
    appears twice (two runs that overlap)."""
    parts = list(parts)
    if not parts:
        raise ValueError("no sweeps to merge")
    xs, cs = [], []
    for i, part in enumerate(parts):
        try:
            x, codes = part
        except (TypeError, ValueError):
            raise ValueError(f"part {i}: expected a pair (x, codes)") from None
        x, codes = _sweep(x, codes)
        xs.append(x)
        cs.append(codes)
    x, codes = np.concatenate(xs), np.concatenate(cs)
    order = np.argsort(x, kind="stable")
    x, codes = x[order], codes[order]
    same = np.nonzero(np.diff(x) == 0)[0]
    if same.size:
        raise ValueError(f"x = {x[same[0]]:g} appears twice")
    return x, codes


def code_edges(x, codes, n_codes=N_CODES):
    """Transition levels T_1 .. T_{n_codes-1} of a sorted sweep (module doc: the histogram rule).

    Returns an array of n_codes-1 values; element k-1 is T_k."""
    x, codes = _sweep(x, codes, n_codes)
    if np.any(np.diff(x) <= 0):
        raise ValueError("x must be sorted, strictly increasing")
    edges = np.empty(n_codes - 1)
    for k in range(1, n_codes):
        below = int(np.count_nonzero(codes < k))
        if below == 0:
            raise ValueError(f"edge T_{k}: no sample has a code below {k} (the sweep starts too high)")
        if below == x.size:
            raise ValueError(f"edge T_{k}: no sample reaches code {k} (the sweep ends too low)")
        edges[k - 1] = 0.5 * (x[below - 1] + x[below])
    return edges


def _edges(edges):
    edges = _vector(edges, "edges")
    if edges.size < 3:
        raise ValueError("edges: at least three transition levels are needed for one inner code width")
    if np.any(np.diff(edges) < 0):
        raise ValueError("edges: a transition level lies below the one before")
    return edges


def code_widths(edges):
    """Widths of the inner codes 1 .. n-2 (element k-1 is W_k = T_{k+1} - T_k), in the unit of x."""
    return np.diff(_edges(edges))


def lsb(edges):
    """End-point LSB: (T_last - T_first) / number of inner codes."""
    edges = _edges(edges)
    value = (edges[-1] - edges[0]) / (edges.size - 1)
    if value <= 0:
        raise ValueError("edges: all transition levels coincide, the LSB is zero")
    return value


def dnl(edges):
    """DNL of the inner codes in LSB; element k-1 is the DNL of code k."""
    return code_widths(edges) / lsb(edges) - 1.0


def dnl_worst(edges):
    """(code, signed DNL) of the inner code with the largest DNL magnitude (the first if tied)."""
    values = dnl(edges)
    i = int(np.argmax(np.abs(values)))
    return i + 1, float(values[i])


def dnl_max(edges):
    """Largest DNL magnitude of the inner codes, in LSB."""
    return abs(dnl_worst(edges)[1])


def count_codes(codes):
    """Number of distinct codes."""
    return int(np.unique(_codes(codes)).size)


def reversals(codes):
    """Number of steps whose code is below the one before (0 for a monotonic sweep)."""
    return int(np.count_nonzero(np.diff(_codes(codes)) < 0))


def first_input_for_code(x, codes, k):
    """The first x, in sweep order, whose code is k or above; ValueError if none is."""
    x, codes = _sweep(x, codes)
    hits = np.nonzero(codes >= k)[0]
    if hits.size == 0:
        raise ValueError(f"no sample reaches code {k}")
    return float(x[hits[0]])


def read_sweep(path):
    """Two columns, x and code, from a text file (whitespace or commas; # starts a comment)."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise ValueError(f"{path}: not a text file") from None
    x, codes = [], []
    for number, line in enumerate(lines, 1):
        text = line.split("#", 1)[0].replace(",", " ").split()
        if not text:
            continue
        if len(text) != 2:
            raise ValueError(f"{path}:{number}: expected two columns (x code), found {len(text)}")
        try:
            x.append(float(text[0]))
            codes.append(float(text[1]))
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number: {line.strip()!r}") from None
    if not x:
        raise ValueError(f"{path}: no data")
    try:
        return _sweep(x, codes)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


def _print_dnl(paths):
    x, codes = merge_sweeps([read_sweep(path) for path in paths])
    edges = code_edges(x, codes)
    code, worst = dnl_worst(edges)
    print(f"dnl_max_lsb = {abs(worst):.4f}")
    print(f"dnl_worst_code = {code}")
    for k, width in enumerate(code_widths(edges), 1):
        print(f"code_width_{k} = {width:.4g}")


def _print_ramp(paths):
    if len(paths) != 1:
        raise ValueError("ramp takes one file")
    x, codes = read_sweep(paths[0])
    print(f"codes = {count_codes(codes)}")
    print(f"reversals = {reversals(codes)}")
    print(f"vin_code1_v = {first_input_for_code(x, codes, 1):.4f}")
    print(f"vin_code15_v = {first_input_for_code(x, codes, 15):.4f}")


COMMANDS = {"dnl": _print_dnl, "ramp": _print_ramp}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2 or argv[0] not in COMMANDS:
        print("usage: python3 -m model.measure {dnl|ramp} FILE [FILE ...]", file=sys.stderr)
        return 2
    try:
        COMMANDS[argv[0]](argv[1:])
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
