# silvern

silvern is hard IP for IHP SG13G2: a 4-bit, 250 MS/s time-based ADC slice, the fine quantizer
of a wideband data converter. A matched-crossing voltage-to-time converter (VTC) turns the
sampled input into a start/stop skew, a 15-stage Vernier time-to-digital converter quantizes the
skew, and a SystemVerilog encoder counts the arbiters' ones into a 4-bit code each cycle. Input
0.6 to 1.0 V through 50 ohm, clock 250 MHz with 30 ps edges, a 0.6 V reference and a 10 uA
reference current from the bench; supply 1.08 to 1.32 V, -20 to 85 C.

This is revision 2 of the first cut: every analog block is hand-written transistor-level SPICE
(sg13_lv, cap_cmim, rppd), and the Vernier array is drawn (`layout/vernier_array.py`, the kit's
KLayout PCells, `make layout`; picture in `doc/vernier_array.png`). Every bench that uses the
array simulates its extracted netlist (capacitance only); the clock buffer, bias and VTC are
still schematics. The Vernier lines run at one current from one bias diode, and each slow tap
carries a small kit NMOS used as a gate capacitor (dC), which takes charge only above its
threshold, as the next stage's switching does: the LSB is a capacitance difference over a
mirrored current, and it tracks the VTC gain closely enough that the span holds 14.7-22.0 LSB
at every corner (span bench, extracted array, full sign-off run). The slice converts at tt, ff_cold and ss -20 C 1.32 V; at ss with 1.08 V the
lines are too slow for the 2 ns conversion phase, the last decisions come after the capture
edge (ss_hot) or arbiters are left undecided at it (ss_cold, x_ss_lv_bcs), and 13-15 codes
appear (see the table and `signoff/pending`).

## Block diagram

```
 clk ──► silvern_clkbuf ──► smp / smp_b                  sample: clk high · convert: clk low
                              │
 vin ─50Ω─► [PMOS switch]──node≈58fF──┴ steered sink 13 units ─► detector ─► stop ──► fast line ─┐
 vref ────► [PMOS switch]──node≈58fF─── steered sink 13 units ─► detector ─► start ─► slow line ─┤
 iref ──► silvern_bias ──► vbn_vtc (sinks) · vbp_det (detectors) · vbn_s vbp_s vbn_f vbp_f (one line current)
                                                                                        ▼
        silvern_vernier: dummy stage 0 ─ 15 × (slow stage + tap dC, fast stage, arbiter) ─ dummy stage 16
                                      │ q1..q15, each loaded by a kit buffer
 clk, rst_n ───────────────► silvern_encoder (SystemVerilog, ones count) ──► code[3:0]
```

| block | file | what it is |
|---|---|---|
| silvern_clkbuf | cells/silvern_clkbuf.sp | inverters: smp (sample) and smp_b (convert), smp_b one gate after smp |
| silvern_bias | cells/silvern_bias.sp | long-channel mirrors from iref; the two lines from one diode pair, each output decoupled by its own rppd and cap_cmim |
| silvern_vtc | cells/silvern_vtc.sp | two matched halves: PMOS sampling switch with helper and dummy, its well sampled with the source and held in conversion; MIM node, steered cascoded sink, detector; steering logic on quiet rails |
| silvern_dstage | cells/silvern_dstage.sp | one stage, both lines: two inverters, measured edges starved at the rail, reset edges plain |
| silvern_arbiter | cells/silvern_arbiter.sp | sense-amplifier flip-flop: the pair takes the two taps, the tail conducts once both are high; NAND SR latch |
| silvern_vernier | cells/silvern_vernier.sp, layout/vernier_array.py | the array with dummy end stages and the slow-tap gate capacitors, typed out by cells/gen_vernier.py; drawn (17 columns: slow line row, arbiter row, fast line row mirrored) |
| silvern (top) | cells/silvern.sp | the slice (silvern_core has one supply pin a block for the benches' meters); the encoder runs as ngspice d_cosim with Icarus |
| silvern_encoder | rtl/silvern_encoder.sv | register the thermometer, count ones, register the code; async active-low reset |

The encoder captures at the clk fall after a conversion, while the arbiters' latches still hold
the decision. cells/silvern.sp loads the encoder's d_cosim build (`make cosim`) from
`$ROOT/build/cosim/silvern_encoder_negedge.vvp`: a deck that includes cells/silvern.sp must
replace $ROOT with the project's root, which ngspice does not expand (the project's benches do
this). Sizes and their hand sums: `doc/sizing.md`; design failures met: `doc/failures.md`;
the review items and their status: `doc/review.md`; crossings: `doc/crossings.md`.

After power-up the codes are not valid until the line bias (vbp_s, vbp_f) has settled: its
filter capacitors rise with the supply and only the bias branch's few microamps pull them down,
which takes several hundred nanoseconds at tt and longer at ss_cold. A fast supply ramp with the
clock running was seen to give wrong codes for that time; with the clock held high until the
bias has settled, the slice is correct from the second conversion. The project has no bench of
its own for the start-up time yet, so no figure of its own is given here.

## Results

From the full `signoff run signoff/silvern.toml` of this circuit (the run that set
`signoff/pending`), at the corner in the column.
"Extracted" rows simulate the drawn Vernier array's extracted netlist (Magic, capacitance only)
with the clock buffer, bias and VTC as schematics; "schematic" rows simulate block benches on
schematics (the stage, arbiter and jitter benches carry the drawn taps' extracted wire as 8.3 /
8.0 fF capacitors). x_ss_lv_bcs (ss, -20 C, 1.08 V, fast passives) and x_ss_hv_wcs (ss, -20 C,
1.32 V, slow passives) are the project's crossing corners (doc/crossings.md). Bold: a locked row
met.

| figure (bench) | limit | tt | ss_hot | ss_cold | ff_cold | x_ss_lv_bcs | x_ss_hv_wcs | netlist |
|---|---|---|---|---|---|---|---|---|
| codes from the 32-step ramp (ramp) | 16 at tt, 14 at all | **16** | **15** | **14** | **16** | 13 | **16** | extracted |
| reversals (ramp) | 0 | **0** | **0** | **0** | **0** | **0** | **0** | extracted |
| supply power of the whole slice, encoder included, mW (ramp: the near-Nyquist sine / the 32-step ramp) | 1.0 at tt | 1.435 / 1.122: not met (`signoff/pending`, power_tt) | | | | | | extracted |
| analog supply power on the ramp, mW (ramp) | | 0.890 | 0.718 | 0.687 | 1.087 | 0.686 | 1.030 | extracted |
| capture / hold margin, ps (ramp, every decision) | 150 (project) | 654 / 1268 | -911 / 1836 | undecided | 1484 / 1013 | undecided | 760 / 1169 | extracted |
| last decision after the clk fall, ps (ramp) | | 3346 | 4911 | 4379 | 2516 | 4669 | 3240 | extracted |
| wrong codes (swing) | 0 (project) | 0 | 3 | 1 | 0 | 0 | 0 | extracted |
| TDC LSB, ps (lsb) | 12 to 30 | **18.21** | **24.54** | **23.58** | **15.21** | **23.59** | **17.32** | extracted |
| t1 / t2 means, ps (lsb) | | 132.4 / 114.2 | 186.7 / 162.2 | 181.9 / 158.3 | 101.0 / 85.8 | 181.9 / 158.3 | 130.1 / 112.8 | extracted |
| iref exponent (lsb) | -1.1 to -0.9 (project) | -0.36 | -0.23 | -0.29 | -0.47 | -0.29 | -0.41 | extracted |
| VTC gain, ps/mV (span) | | 0.791 | 0.899 | 0.908 | 0.837 | 0.867 | 0.853 | schematic |
| span, LSB (span) | 14 to 24; 16.3-17.7 at tt (project) | 17.36 | 14.65 | 15.40 | 22.03 | 14.70 | 19.70 | extracted |
| DNL, LSB (dnl, 2 ps sweep) | 0.5 at tt | **0.127** | | | | | | extracted |
| clk fall to start edge, ps (vtc) | | 737 | 1011 | 963 | 651 | 943 | 695 | schematic |
| detector delay, ps (vtc) | 150 (project) | 237 | 327 | 297 | 235 | 301 | 254 | schematic |
| stress, V (vtc) | 1.32 (project) | 1.268 | 1.146 | 1.175 | 1.388 | 1.176 | 1.398 | schematic |

"Undecided": some arbiters had not decided when the capture edge came (93 / 97
arbiter-conversions at ss_cold / x_ss_lv_bcs), so neither margin has a value; over the decided
conversions the capture margin there is -379 / -669 ps. At ss_hot every arbiter decides, the
last at the encoder's pins 911 ps after the capture edge. The stress figure reads every
terminal pair of the VTC's switch, steering and cascode devices and the gates on smp, smp_b and
smpd against both rails; at 1.32 V it is the logic edges' overshoot past the rails.

Analog power by block at tt (ramp, extracted array, each block on its own meter): clock buffer 52.3 uW, bias 28.5,
VTC 213.3, Vernier array 583.3 (lines and arbiters), q buffers 0.7, Iref 12 uW; the encoder's
power is in its section below.

Mismatch rows (fixed-seed samples, tt, schematic): stage t1 - t2 sigma **1.86 ps** over 30
samples (limit 2.5, met) and 2.15 ps over 130 (project row stage_sigma_130, 2.5, met); VTC
offset sigma **9.74 mV** (limit 10, met); arbiter offset sigma 3.68 ps, mean +7.5 ps (project
row 1.0, missed). Jitter (stretch, an estimate from .noise): 23.7 ps, unmet.
What is not met or not built is in `signoff/pending` with its figure and reason.

## Layout (the Vernier array)

`layout/vernier_array.py` places the kit's SG13_dev PCells one at a time (sizes read from the
cells' schematics), 17 columns of one unit (slow stage with its gate capacitor, arbiter, fast
stage mirrored), and writes `build/gds/silvern_vernier.gds` (`make layout`; not committed).
`signoff/silvern_vernier.toml` (kind analog) runs the kit's KLayout DRC, Magic/netgen LVS and
extraction, and holds the LSB on the extracted array (its full `signoff run` on this circuit:
SIGNOFF PASS):

| figure | value | source |
|---|---|---|
| size, area | 299.58 x 34.53 um, 10344.5 um2 (`silvern_vernier.area_um2`) | drawn |
| devices | 572 (34 stages x 6, 16 arbiters x 22, 16 gate capacitors) | LVS |
| DRC errors (kit deck) / LVS | 0 / match | drawn |
| wiring capacitance, all nets | 1351.3 fF (`silvern_vernier.wiring_fF`) | extracted |
| wire on each tap, slow / fast | 8.3 / 8.0 fF | extracted |
| LSB tt / ss_hot / ss_cold / ff_cold | 18.22 / 24.53 / 23.57 / 15.21 ps (row 12 to 30, met) | extracted |
| LU.b: farthest N+ from a substrate tie | 6.68 um (project row 12, kit rule 20) | rules bench |
| spaces beside wide Metal1-5 lines below the rule | 0 (project row 0) | rules bench |
| planted fault array_taps_exchanged (taps led to the wrong arbiter inputs) | caught by LVS | faults |

![the drawn Vernier array](doc/vernier_array.png)

CI wall time: 4569 s (76.2 min) for `.ci/run` on a clean clone of commit 90406d2, against the
plan's 30 min (signoff/pending, ci_time). In the full sign-off run above the longest bench run
was the ramp at tt (37 min: the ramp, the near-Nyquist sine, the encoder's flow and the routed
encoder on transistors), then the ramp at each other corner (18-19 min) and the dnl (18 min).

## The encoder's flow

`flow/run.py` (`make flow`; the bench `flow` of `signoff/silvern.toml`) takes
`rtl/silvern_encoder.sv` with CAPTURE_NEGEDGE = 1 through the stock OpenROAD flow on
sg13g2_stdcell (`flow/config.mk`, `flow/silvern_encoder.sdc`: clk 4 ns, therm arrivals from the
first stage design's measured decision window), CORNERS slow fast, 2 threads, into `build/flow`
(not committed), then times the routed design with the flow's extracted SPEF one corner a session
(`flow/sta.tcl`, 5 % derate). From the bench `flow` in the full sign-off run of this circuit:

| figure | value | limit |
|---|---|---|
| detailed-route violations | **0** | 0 |
| worst slack, slow_1p08V_125C (setup, therm[13] at 5.656 ns, the first stage design's last decision at ss_hot) | -1.630 ns | 0 |
| worst slack, fast_1p32V_m40C (hold, therm_q to code[0]) | **0.213 ns** | 0 |
| setup slack of the ones count, register to register, slow (an OpenSTA session on that run's routed design) | 0.88 ns | |
| cell area (fill excluded) / die | 2081.1 / 12435.6 um2 | |
| power at typ_1p20V_25C, OpenSTA's default activity (inputs 0.1 a period) | 512.0 uW | |
| flow time (ORFS and three timing sessions, 2 threads; the machine loaded by the other benches) | 111 s wall, 68 s CPU | |

The slow slack is the analog's late decisions (signoff/pending, slack_slow and
capture_margin), not the logic. The power in the table is OpenSTA's estimate; the ramp bench
runs the routed encoder on transistors at tt with each run's own thermometer sequence
(`benches/encoder_power.py`): 478 uW on the near-Nyquist full-scale sine (15/32 of the sample
rate) and 231 uW on the 32-step ramp, and the q buffers driving it 22.6 / 1.2 uW. With the
analog's 0.951 / 0.890 mW the whole slice draws 1.435 mW at tt on the sine and 1.122 mW on the
ramp (ramp bench, extracted array, full sign-off run), against 1.0 mW: the row power_tt is not
met, and `signoff/pending` carries it.

![the routed encoder](doc/encoder_layout.png)

The encoder's RTL bench (`benches/encoder.py`, the bench `encoder`; Icarus, `make encoder`) runs
all 32768 thermometer patterns through both registers, with the real latency, for both capture
edges, against the ones count and a bubble rule (a pattern d bits from its nearest thermometer
patterns reads within d LSB of one of them), and a reset test at time 0 and at four instants in
operation. From `signoff sim signoff/silvern.toml encoder`: failures **0**, patterns **32768**,
unknown bits after reset **0** (the locked logic rows, met). The planted fault
encoder_ones_skips_q1 (the ones count starts at therm[1]) gave 32776 failures in a scratch run.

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
