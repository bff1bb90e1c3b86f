"""The encoder's supply power on transistors, from the slice's own thermometer sequence.

Used by the ramp bench (benches/slice.py) at the corner of the row power_tt. The encoder runs
in the slice as RTL through ngspice's d_cosim, which draws nothing from the supply, so the
slice's own run meters the analog blocks alone. This module writes a second run for each of
the slice's runs: the encoder as the stock flow routed it (benches/encoder_netlist.py: kit
cells and each net's wiring capacitance), on transistors at the same corner, with

  - clk and rst_n as in the slice's run (the slice's clk pin feeds the encoder, 50 ohm and
    30 ps edges from the bench);
  - each q_k replayed from the slice's run (the arbiter's output node, a PWL of its waveform
    within PWL_TOL_V) into a kit buffer like the slice's own (sg13g2_buf_1), which drives the
    encoder's therm[k-1] pin and its routed wire;
  - the buffers on one 0 V meter and the encoder on another.

Both meters are averaged over the same window as the slice's supply. The whole slice is then

    whole_uw = analog_uw - qbuf_uw + qbuf_enc_uw + encoder_uw

where analog_uw is the slice run's supply power (the q buffers there drive a 2 fF wire
estimate and the d_cosim bridge, qbuf_uw), and the encoder run's buffers (qbuf_enc_uw) drive
the routed encoder's pins and wires instead.
"""

import numpy as np

PWL_TOL_V = 0.005       # the replayed q stays within 5 mV of the slice's waveform
N_ARB = 15


def pwl(t, v, tol=PWL_TOL_V):
    """Points (t_i, v_i) of a piecewise-linear copy of a sampled waveform: every sample lies
    within tol of the straight line between the kept points around it. Raises ValueError on a
    time axis that is not strictly rising or a value that is not finite."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise ValueError("a waveform needs matching time and value arrays of two or more samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("the waveform holds a value that is not a number")
    if np.any(np.diff(t) <= 0):
        raise ValueError("the waveform's time does not rise strictly")
    keep = np.zeros(len(t), bool)
    keep[[0, -1]] = True
    stack = [(0, len(t) - 1)]
    while stack:                      # Ramer-Douglas-Peucker: split at the farthest sample
        a, b = stack.pop()
        if b - a < 2:
            continue
        line = v[a] + (v[b] - v[a]) * (t[a + 1:b] - t[a]) / (t[b] - t[a])
        dev = np.abs(v[a + 1:b] - line)
        i = int(np.argmax(dev))
        if dev[i] > tol:
            m = a + 1 + i
            keep[m] = True
            stack += [(a, m), (m, b)]
    return t[keep], v[keep]


def pwl_text(t, v):
    """An ngspice pwl(...) argument list, four points a line."""
    pts = [f"{a * 1e9:.4f}n {b:.4f}" for a, b in zip(t, v)]
    return "pwl(" + "\n+ ".join(" ".join(pts[i:i + 4]) for i in range(0, len(pts), 4)) + ")"


def deck(title, header, kit, encoder, vdd_expr, clk_line, rst_line, t, q, window):
    """The encoder run's deck. q: the fifteen q_k waveforms (columns k-1) on time axis t;
    window: (from, to) in seconds, the slice run's own averaging window."""
    q = np.asarray(q, float)
    if q.ndim != 2 or q.shape[1] != N_ARB or q.shape[0] != len(t):
        raise ValueError(f"q must be {len(t)} x {N_ARB}, got {q.shape}")
    sources = []
    for k in range(1, N_ARB + 1):
        pt, pv = pwl(t, q[:, k - 1])
        sources.append(f"vq{k} q{k} 0 {pwl_text(pt, pv)}")
        sources.append(f"xqb{k} qb{k} q{k} vdd_qb 0 sg13g2_buf_1")
    therm = " ".join(f"qb{k}" for k in range(1, N_ARB + 1))
    p0, p1 = window
    return f"""* {title}
.include "{header}"
.include "{kit}"
.include "{encoder}"
* reltol 1e-3 as in the slice's own runs (the header's 1e-4 stays for the block benches); steps of
* at most 10 ps for edges of 30-60 ps
.options reltol=1e-3
vdd VDD 0 {vdd_expr}
* the encoder and the replayed q buffers each on their own 0 V meter
venc VDD vdd_enc 0
vqb VDD vdd_qb 0
{clk_line}
{rst_line}
* q_k of the slice's run, replayed (within {PWL_TOL_V * 1e3:g} mV), each into a kit buffer as in the slice
{chr(10).join(sources)}
xenc clk rst_n {therm} code0 code1 code2 code3 vdd_enc 0 silvern_encoder_routed
* the code pins drive the product's next stage: a small load each, as in the slice's run
ccode0 code0 0 5f
ccode1 code1 0 5f
ccode2 code2 0 5f
ccode3 code3 0 5f
.csparam vddc={vdd_expr}
.save i(venc) i(vqb) v(clk) v(code0) v(code1) v(code2) v(code3)
.tran 10p {t[-1] * 1e9:.3f}n
.control
run
meas tran i_enc avg i(venc) from={p0 * 1e9:.4f}n to={p1 * 1e9:.4f}n
meas tran i_qb avg i(vqb) from={p0 * 1e9:.4f}n to={p1 * 1e9:.4f}n
let p_encoder_uw = i_enc*vddc*1e6
let p_qbuf_enc_uw = i_qb*vddc*1e6
echo "p_encoder_uw = $&p_encoder_uw"
echo "p_qbuf_enc_uw = $&p_qbuf_enc_uw"
rusage all
.endc
.end
"""


def whole_uw(analog_uw, qbuf_uw, qbuf_enc_uw, encoder_uw):
    """The whole slice's supply power: the slice run's analog supplies with its q buffers'
    share replaced by the encoder run's buffers, plus the encoder."""
    for name, value in (("analog", analog_uw), ("q buffers", qbuf_uw), ("encoder's q buffers", qbuf_enc_uw),
                        ("encoder", encoder_uw)):
        if not np.isfinite(value) or value < 0:
            raise ValueError(f"{name} power {value} uW is not a power drawn from the supply")
    if qbuf_uw > analog_uw:
        raise ValueError(f"q buffers {qbuf_uw} uW exceed the slice's {analog_uw} uW")
    return analog_uw - qbuf_uw + qbuf_enc_uw + encoder_uw
