# silvern

silvern is hard IP for IHP SG13G2: a 4-bit, 250 MS/s time-based ADC slice, the fine quantizer
of a wideband data converter. A matched-crossing voltage-to-time converter (VTC) turns the
sampled input into a start/stop skew, a 15-stage Vernier time-to-digital converter quantizes the
skew, and a SystemVerilog encoder counts the arbiters' ones into a 4-bit code each cycle. Input
0.6 to 1.0 V through 50 ohm, clock 250 MHz with 30 ps edges, a 0.6 V reference and a 10 uA
reference current from the bench; supply 1.08 to 1.32 V, -20 to 85 C.

This is revision 2 of the first cut: every analog block is hand-written transistor-level SPICE
(sg13_lv, cap_cmim, rppd); the Vernier array is drawn (`layout/vernier_array.py`, the kit's
KLayout PCells; `make layout`, picture in `doc/vernier_array.png`) and every bench that uses it
simulates its extracted netlist, while the other blocks still carry estimated wire loads. The Vernier lines run at one current from one bias diode, and the slow line's taps carry a
kit MIM, so the LSB is a capacitance difference over a mirrored current. The slice converts at
tt and ff_cold; at the slow corners it gives 13 codes and decides too late for its capture
edge (see the table and `signoff/pending`).

## Block diagram

```
 clk ──► silvern_clkbuf ──► smp / smp_b                  sample: clk high · convert: clk low
                              │
 vin ─50Ω─► [PMOS switch]──node≈57fF──┴ steered sink 13 units ─► detector ─► stop ──► fast line ─┐
 vref ────► [PMOS switch]──node≈57fF─── steered sink 13 units ─► detector ─► start ─► slow line ─┤
 iref ──► silvern_bias ──► vbn_vtc (sinks) · vbp_det (detectors) · vbn_s vbp_s vbn_f vbp_f (one line current)
                                                                                        ▼
        silvern_vernier: dummy stage 0 ─ 15 × (slow stage + tap MIM, fast stage, arbiter) ─ dummy stage 16
                                      │ q1..q15, each loaded by a kit buffer
 clk, rst_n ───────────────► silvern_encoder (SystemVerilog, ones count) ──► code[3:0]
```

| block | file | what it is |
|---|---|---|
| silvern_clkbuf | cells/silvern_clkbuf.sp | inverters: smp (sample) and smp_b (convert), smp_b one gate after smp |
| silvern_bias | cells/silvern_bias.sp | long-channel mirrors from iref; the two lines from one diode pair, each output decoupled by its own rppd and cap_cmim |
| silvern_vtc | cells/silvern_vtc.sp | two matched halves: PMOS sampling switch with helper and dummy, MIM node, steered cascoded sink, detector; steering logic on quiet rails |
| silvern_dstage | cells/silvern_dstage.sp | one stage, both lines: two inverters, measured edges starved at the rail, reset edges plain |
| silvern_arbiter | cells/silvern_arbiter.sp | sense-amplifier flip-flop: the pair takes the two taps, the tail conducts once both are high; NAND SR latch |
| silvern_vernier | cells/silvern_vernier.sp | the array with dummy end stages and the slow-tap MIMs, typed out by cells/gen_vernier.py |
| silvern (top) | cells/silvern.sp | the slice (silvern_core has one supply pin a block for the benches' meters); the encoder runs as ngspice d_cosim with Icarus |
| silvern_encoder | rtl/silvern_encoder.sv | register the thermometer, count ones, register the code; async active-low reset |

The encoder captures at the clk fall after a conversion, while the arbiters' latches still hold
the decision. Sizes and their hand sums: `doc/sizing.md`; design failures met: `doc/failures.md`;
the review items and their status: `doc/review.md`; crossings: `doc/crossings.md`.

## Results (schematic)

Every figure is schematic (transistor level, estimated wire loads, no extraction), from the
`signoff run` of this circuit (the run that set `signoff/pending`), at the corner in the column.

| figure (bench) | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| codes from the 32-step ramp (ramp) | 16 at tt, 14 at all | **16** | 13 | 13 | 16 |
| reversals (ramp) | 0 | 0 | 0 | 0 | 0 |
| supply power, mW (ramp) | 1.0 at tt | **0.704** | | | |
| capture / hold margin, ps (ramp, every decision) | 150 (project) | 688 / 1249 | -642 / 1786 | -1009 / 1705 | 1368 / 1031 |
| wrong codes (swing) | 0 (project) | 2 | 3 | 3 | 0 |
| TDC LSB, ps (lsb) | 12 to 30 | **17.15** | **26.80** | **27.00** | **12.48** |
| iref exponent (lsb) | -1.1 to -0.9 (project) | -0.59 | -0.37 | -0.47 | -0.66 |
| span, LSB (span) | 14 to 24; 16.3-17.7 at tt (project) | 18.16 | 13.27 | 13.01 | 26.17 |
| detector delay, ps (vtc) | 150 (project) | 294 | 328 | 353 | 273 |
| stress, V (vtc) | 1.32 (project) | 1.204 | 1.088 | 1.120 | 1.32007 |
| DNL, LSB (dnl, 2 ps sweep) | 0.5 at tt | **0.151** | | | |

Mismatch rows (30 fixed-seed samples, tt): stage t1 - t2 sigma **2.36 ps** (limit 2.5, met);
VTC offset sigma 12.43 mV (limit 10, missed; the first cut met it at 9.23 mV); arbiter offset
sigma 3.06 ps (project row 1.0, missed). Jitter (stretch, an estimate from .noise): printed,
unmet. Bold: a binding row met. What is not met or not built is in `signoff/pending` with its
figure and reason; crossings in doc/crossings.md.

## Sign-off

The project needs the machine's sign-off command, `signoff` (`signoff help`). It runs every
bench of `signoff/silvern.toml` at the specification's corners, holds each figure to the locked
limits in `signoff/silvern.limits.toml`, and plants the faults listed in `signoff/silvern.toml`. Its last line is
its verdict: only SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the verdict
is SIGNOFF OPEN at best.

Also needed: ngspice 45 with the kit's OSDI models, Icarus Verilog, the IHP SG13G2 kit under
`$PDK_ROOT`, KLayout (`klayout -zz`, for the kit's PCells), Python 3 with numpy, pytest and the
klayout module (installed by `.ci/run`).

## Commands

Set up (the system and Python packages, the encoder build) and run the main job, the 32-step
ramp through the whole slice at tt, printing its codes:

    bash .ci/run    # set-up and the tests: pytest, signoff run on signoff/, signoff/pending
    make sim        # the main job after set-up: the ramp at tt

`.ci/run` calls `make test`, the test command: it builds the encoder for d_cosim and the
array's layout (`make layout`), checks the co-simulation, runs the measurement tests and
`signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.
