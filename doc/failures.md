## measure (model/measure.py, rtl/silvern_encoder.sv, encoder co-simulation)

- **Two Icarus encoders in one ngspice run.** A deck with two d_cosim instances (one per
  capture edge) stopped with "This VVP simulation has already run and can not be reused":
  libvvp holds one simulation per process. Fix: one encoder instance per ngspice run;
  tests/cases/cosim_check.sp (capture at clk rise) and cosim_check_negedge.sp (at clk fall)
  share their stimulus and read-back in cosim_check.inc.
- **Read-back by `meas` in .control.** A read loop built on `meas ... at=` printed codes from
  stale values where a measure failed (a failed measure keeps the old value), and string tests
  on a `foreach` variable (`if $edge eq rise`, `${edge}`) were not expanded. Fix: linearize the
  four code nodes onto a 10 ps grid and read each bit by index, with a guard that the grid
  time matches the read time; one deck per capture edge, so no string test is needed.
- **An unknown encoder output passed the check.** A planted variant whose thermometer register
  is not reset gave unknown code bits (the dac bridge's mid-supply level), which read as 0 and
  so matched the expected code 0 after reset: failures = 0, only unknown_bits = 4. Fix: a read
  with any unknown bit counts as a failure.

## Vernier lines (silvern_dstage, silvern_bias line section)

- **Starve on the measured edge only pumped the line bias.** A first stage starved only the
  edge that is measured (mid falling, out rising). Each edge's starve gate took channel charge
  from vbn_l or vbp_l and nothing gave it back: ~7 uA out of the 10 uA line bias, and vbn_l sagged
  by ~130 mV over a conversion (lsb bench, tt, schematic). Fix: both pull-up and pull-down of
  both inverters are starved with equal devices, so the starve device that turns on in one
  inverter is matched by the one that turns off in the other.
- **Stages four times slower than planned.** The first sizes (starve devices L = 0.26u, 5 and 10
  fingers; line diodes giving vbn_l 0.90 V) gave t1 = 216 ps and t2 = 195 ps a stage (lsb bench,
  tt, schematic), against the plan's 55 and 37 ps: the fast line alone then took 3.1 ns, longer
  than a clock period. Cause: in this kit a stacked (switch plus starve) inverter is ~2.5x
  slower than a kit inverter of the same load (scratch runs at tt: plain inverter 22 ps, stack
  with both devices fully on 59 ps), and the delay is set mostly by self-loading, so widening
  every device together changes little. Fix: starve devices at L = 0.13u, switches equal on both
  edges, the line diodes lengthened (NMOS l = 6u) so the starve gates sit ~0.1-0.15 V inside the
  rails, and the finger counts 4 (slow) and 6 (fast): t1 = 170 ps, t2 = 151 ps, LSB 18.2 ps (lsb
  bench, tt, schematic). The plan's 55 ps stage is out of reach with starved stacks here; the
  conversion timing below follows from it.
- **Last decision after the conversion half-cycle.** With stop at up to ~1.07 ns after clk fall
  (VTC start at 0.72 ns plus 0.34 ns of full-scale skew, vtc bench, tt) and 16 fast stages of
  ~151 ps, the last arbiter decides ~3.5 ns after clk fall, past the clk rise at 2.0 ns that
  would capture it. Fix: the encoder captures at the next clk fall (CAPTURE_NEGEDGE = 1), while
  the arbiters' latches still hold the decision; the lines are pipelined (equal set and reset
  edges, so every tap is low again before the next conversion's edge reaches it). The ramp
  prints capture_margin_ps and hold_margin_ps; at the slow corners the margin runs out (see
  signoff/pending).

## VTC (silvern_vtc)

- **Bootstrapped gate overstresses its pull-down.** The bootstrapped NMOS gate of the sampling
  switch rises to about vin + VDD in sampling (up to ~2.2 V at 1.0 V input). A single NMOS
  pulling that gate down in conversion sees all of it across its drain. Fix so far: a cascode
  (Mb3, gate at VDD) in the pull-down, so the switch Mb4 sees at most ~0.6 V; Mb3 itself still
  sees ~1.6 V drain to source at 1.0 V input, above the supply range. Open: listed in
  signoff/pending until the pull-down is split so that no device sees more than the supply.

## Vernier array (silvern_vernier, silvern_arbiter)

- **The TDC transfer sits about 6 LSB low, so the DNL sweep misses its first codes.** The dnl
  bench (skew -20 to 300 ps in 2 ps steps, 4 interleaved runs, tt, schematic) read code 5
  already at its first point (applied skew -20.2 ps at the array's pins) and code 15 from
  152 ps on, with no reversal; scratch runs of the same deck from -200 to -20 ps in 20 ps steps
  (tt, schematic) read code 0 up to -100 ps, code 1 at -80 ps and code 3 at -60 ps. So T_1 lies
  near -90 ps, where the plan puts it near +18 ps, and T_1 .. T_5 are outside the sweep: the
  bench exits non-zero and dnl_tt is not measured. The edges it did bracket, T_6 .. T_15, lie
  16 to 20 ps apart (mean 17.4 ps): a partial reading, not the row's figure. Cause: not found
  yet. Arbiter k reads 1 from a skew of about k x 17.4 ps - 110 ps on, for every k: an offset
  common to all arbiters (their decision or the taps ahead of it), not the lines' t1 - t2.
  Fix: open; the arbiter bench's offset_ps measures one arbiter, and the sweep keeps the
  plan's range until the offset is mended.

## Arbiter (silvern_arbiter)

- **A d edge up to ~120 ps late still read 1.** The first arbiter's sense amplifier compared dp
  (d through two inverters) with dn (d through one inverter), clocked by cki (ck through two
  inverters). dn fell one inverter after d, before the tail turned on; with dn low and dp not
  yet high neither side discharged, and the amplifier waited for dp: the decision went to d
  for any d edge before roughly ck + 120 ps. Scratch bisection of one arbiter with 140 ps
  input ramps (tt, schematic) put the flip at d lagging ck by 138 ps; the dnl bench saw the
  whole transfer ~6 LSB low (arbiter k read 1 from k x 17.4 ps - 110 ps). Fix: the input pair
  compares the two edges themselves, dp on M1 and cki on M2 (cki also clocks the tail), with
  equal inverters and loads on both sides: the same bisection puts the flip at d lagging ck by
  2.8 ps.

## Benches

- **The ramp ran its transient twice.** A `.meas` line in the netlist of a deck whose `.control`
  block calls `run` makes batch ngspice run the analysis again after the block: the ramp took
  twice its time, and the second run's encoder failed ("This VVP simulation has already run and
  can not be reused"), voiding the figures. Fix: the ramp's measures sit in `.control`.

## Arbiter with its real load (benches/arbiter.sp)

- **The symmetric arbiter misses its offset and resolution budgets with line-tap inputs.** The
  arbiter bench (stage-1 line pieces on d and ck, kit buffers on q and qb, bias at 10 uA;
  flip point by bisection to 0.05 ps at the pins, q read after ck falls) gave, tt, schematic:
  offset_ps = +10.0 (d must lead ck by 10 ps for q = 1) and resolve_ps = 370 ps at 1 ps from
  the flip; with `--samples 30` the offset spread from -7.2 to +20.5 ps, mean 10.0 ps, sigma
  6.2 ps, and resolve_ps from 350 to 392 ps. The plan's budgets are sigma <= 1 ps and 1 ps
  resolved within 200 ps. The first cut (dp against dn) gave offset_ps = -126 ps, sigma 4.6 ps
  over the same 30 samples, resolve_ps = 1060 ps, in the same bench. Cause: not found yet. The
  slow resolution (a scratch run of the first cut: 1.9 ns at 0.1 ps, 0.25 ns at 100 ps from
  the flip) suggests that the decision is made over a long evaluation window, while the edges
  still move, rather than at the tail's turn-on. Fix: open.

## Stage mismatch (row stage_sigma, 2.5 ps)

- **One stage's t1 - t2 spreads 2.66 ps over 30 samples.** stage bench, `--samples 30`, tt,
  schematic, with the stages as built (switches 1.5u/3u, starve fingers 0.2u/0.4u, all L = 0.13u):
  sigma 2.66 ps against 2.5 ps; t1 alone 2.62 ps, t2 alone 2.55 ps. Recorded attempts:
  1. as built: 2.66 ps.
  2. every width of the stage x1.25 (switches 1.9u/3.8u, fingers 0.25u/0.5u), a scratch copy of
     the project: 2.54 ps. Pelgrom scaling promised 2.38 ps; the fixed loads (arbiter input,
     wires) and the neighbouring stages do not scale with it.
  3. the stages as built with the line-bias diodes 16x (PMOS) and 4x (NMOS) larger, scratch
     copy: 2.67 ps; vbn_l and vbp_l spread only 2.1 and 5.2 mV. The bias is common to both lines
     and hardly enters t1 - t2: the local mismatch of the stage devices dominates.
  Analysis: with the loads fixed, meeting 2.5 ps needs roughly x1.4 area on every stage and a
  matching rise in line power: the array alone draws ~705 uW in the lsb bench at tt, and the
  whole slice 0.973 mW in the ramp at tt, against power_tt's 1.0 mW. The row stays unmet in signoff/pending until the lines are redesigned.
  Cause and fix: open.
- **The stage spread read 3.20 ps after the arbiter's redesign.** The same stage bench in the CI
  run of `signoff run` (30 samples, tt, schematic), after the symmetric arbiter replaced the
  first one on every tap, gave 3.20 ps against the 2.66 ps above. A scratch copy with the new
  arbiter's second inverters halved (less load behind the tap's inverter) gave 3.21 ps, so that
  load is not the cause. Not yet shown: whether the new arbiter's devices change the tap edges,
  or only which draws of the fixed seeds fall on the stage devices; a sigma from 30 samples
  carries a standard error of about 13%. Open, with the row.

## Stage mismatch over 130 seeds (rows stage_sigma, stage_sigma_130)

- **The stage's sigma read 2.45 ps over the locked row's 30 seeds, and 2.94 ps over 130.** The
  stage bench unchanged (benches/stage.sp, tt, schematic, the drawn taps' wire as capacitors)
  gave 2.45 ps over seeds 1-30, and 2.935 ps over seeds 1-130 (`signoff sim
  signoff/silvern.toml stage130 --corner tt --samples 130`, the first stage; the project's row
  stage_sigma_130 failed). A sigma from 30 samples carries a standard error of ~13 %: the locked
  row read 2 % under the limit on a stage whose sigma is ~20 % over it.
- **Cause: the switches' threshold over the slope of the node on their gate, and the PMOS
  switch's length.** Scratch copies of the stage deck (build outside the project, seeds 1-40,
  every device mismatched but one group at a time): NMOS switch XMN1s 1.96 ps, PMOS switch XMP2s
  1.33, PMOS starve 0.71, NMOS starve 0.37, reset devices 0.19 / 0.18, dC 0.15, bias, arbiters
  and kit cells 0.78 (2.50 ps with all). By the kit's mismatch parameters one at a time (a
  scratch copy of the model's mismatch file with the others at zero, seeds 1-60): threshold
  2.47 ps, the absolute 2 nm sigma of L 1.75, mobility 0.50, width 0.20; of the switches, XMN1s
  is threshold-bound (2.05 ps against 0.36 from L) and XMP2s length-bound (1.33 against 0.62).
  A DC scratch run of the kit's models: 2 nm of L moves a 0.13u PMOS's current 2.2 %, a 0.15u one
  1.4 %, a 0.18u one 0.9 %; the NMOS is reverse-short-channel (more current at 0.18u than 0.13u
  near the trip).
- **Attempts (scratch stage runs, seeds 1-40 or 1-60, sigma of dt; the first design 2.50 /
  2.75 ps; line power from the deck's own supply, the first design 424 uW):**
  1. wider switches at 0.13u: XMN1s 2.7u 2.36 ps (+36 uW), 3.6u 2.35 ps (+71 uW); XMP2s
     2.7u/0.18u 2.49 ps, 3.6u/0.18u 2.58 ps (the mid node slower, t1 +27 ps). Wider devices
     load the node that drives them as much as they gain.
  2. the NMOS switch at 0.18u: 1.8u 2.35 ps (+12 uW), 2.4u 2.29 ps (+40 uW); with the tap wire
     cut to 4 fF (as if redrawn) 2.08 ps. Iref 12.5 uA (every current x1.25) 2.28 ps.
  3. the tap driver's current raised with the dC (LSB kept): inverter 2 at 10-12 fingers,
     inverter 1 at 8-10, the dC 1.5-1.8u: 1.87-2.23 ps over 1-40, t1 123-137 ps at tt (166
     before), +37 to +78 uW. Kept (below) with XMN1s 1.8u/0.18u and XMP2s 3.4u/0.15u (1.98 ps
     over 1-60, 2.00 with the reset fix below, against 2.75; t1 135 ps at tt, 185 ps at ss_cold against 228).
  Not kept: the dC on mid as a PMOS gate capacitor behind a strong second inverter (2.67 ps over
  1-40: the mid node's slower ramp into the wider PMOS switch).
- **The kept stage first failed the lsb bench at ss_hot: the slow line stuck high by tap 15.**
  The tap driver's 250 uA held the tap up against the 0.7u reset NMOS while mid rose, so each
  tap's reset edge took 312 ps a stage against the measured edge's 188 at ss_hot (scratch stage
  deck, nominal): the pulse grew ~2.1 ns over 17 stages into the next conversion (t1_15 114 ps,
  and a failed measure, in the span bench's lsb run at ss_hot, ss_cold and x_ss_lv_bcs). XMN2r
  1.0u brought the growth to +58 ps a stage (the first design about +44).
- **With XMN2r 1.0u the ramp at ss_hot lost two codes: 12 against 14.** `signoff sim
  signoff/silvern.toml ramp --corner ss_hot` (extracted array): 143 arbiter-conversions
  undecided, arbiters 10-15. Cause, read in the run's table: the fast taps' pulses grew from
  1.95 ns at tap 1 to 2.75 ns at tap 15, so the arbiters' precharge window (both taps low) fell
  to ~1.25 ns, and the 0.15u series precharge PMOS left the sense nodes at ~0.57 V, never armed
  (the first design already lost 54 arbiter-conversions this way there). Scratch copies, the
  same ramp at ss_hot: the arbiter's four precharge PMOS at 0.3u, 14 codes and 41 undecided;
  with XMN2r 1.2u as well (+33 ps a stage), 15 codes and none undecided (capture margin over the
  decided conversions -817 ps, the first design's -1656). Kept: XMN2r 1.2u and the precharge at
  0.3u.
- **Result, schematic stage bench (the cell as landed, dC 1.5u/0.43u):** 1.86 ps over seeds
  1-30 (stage_sigma, met) and 2.15 ps over 1-130 (stage_sigma_130, met), `signoff sim
  signoff/silvern.toml stage --samples 30` and `stage130 --samples 130`, tt; the planted width
  slip on XMN1t gave 11.24 ps with XMN2r 1.0u (caught). The lines draw 512 uW against 424 (stage
  bench, sample 1), against the row power_tt's budget: doc/sizing.md, "Stage mismatch, second
  design".

## Arbiter offset sigma: three recorded attempts (row arbiter_offset_sigma, 1.0 ps)

All in the arbiter bench (benches/arbiter.sp: stage-1 line pieces on d and ck, kit buffers on
q and qb; offset at the pins by bisection), tt, schematic.
1. First arbiter with buffers (d through six inverters, ck through two, a symmetric StrongARM):
   6.19 ps sigma over 30 samples. Every buffer inverter's delay mismatch is a one-for-one
   offset term.
2. Second pass, the pair on the taps (no buffers; tail on both taps; NAND latch): 3.06 ps over
   30 samples (integration run); doubling the pair's area alone gave 16 % less.
3. The second pass's spread split by device group: mismatch switched off (the kit's mm_ok=0)
   on every arbiter device but one group, 10 samples each, the same seeds (scratch clone,
   `signoff sim signoff/silvern.toml arbiter --corner tt --samples 10 -j 2`): input pair
   M1/M2 1.8 ps; cross-coupled M3-M6 1.8 ps; tail stacks 0.41 ps; series precharge 0.5 ps;
   NAND latch 0.46 ps (root sum 2.6 ps against 3.06 over 30 samples; one sample of the ten,
   the same in every group, lost its fine bracket and is left out: a bench fault of its
   bisection with that sample's line skew of 39.8 ps). The pair and the regeneration pair share
   the spread equally.
Analysis: sigma goes as one over the root of the area, so 1.0 ps needs about 9x the area of
both the pair and the regeneration devices (3.06^2 / 1.0^2). The pair's gates are the tap's
load: 4.8 fF a pin now, ~20 fF then, about as much as the stage's own C_L, which would slow
both lines by ~1.6x (t2 past the 170 ps that ss_cold allows) and multiply the line power. A
flip-flop behind equal buffers (the plan's form) moves the same problem into the buffers' first
inverters, whose threshold mismatch over the ~8-10 mV/ps tap slope is ~1 ps each at the sizes
that keep the tap load. The row stays in signoff/pending with 3.06 ps; the model (R9) gives
each of the 15 arbiters its own offset draw with that sigma.

## Revision 2: current-defined lines, first attempt (scratch clone, not merged)

Runs of a scratch clone at the revision-2 targets, schematic, `signoff sim signoff/silvern.toml
lsb|stage` at the corners named. None of this design landed; it is kept here because each
failure shaped the second attempt.

- **Per-line bias from one-finger diode replicas: sigma(t1 - t2) = 96 ps.** Slow and fast lines
  biased from separate mirror outputs, each a one-finger (0.02 um2) diode replica of a 16-finger
  starve device: over 30 samples at tt t1 - t2 spread from -220 to +189 ps. Cause: a line's bias
  error (eps ~10-20 % from ~28 mV of diode Vt spread) multiplies the whole stage delay (~330 ps),
  not only the 18 ps LSB. Fix taken: one current for both lines from one large diode, the LSB
  from a capacitance difference (the architecture's alternative), so a bias error scales only
  the LSB.
- **Saturated starving at the bias budget made 340 ps stages.** With the starve devices
  saturated at ~42 uA/um, t1 = 342 ps and t2 = 324 ps at tt (446 ps at ss_cold), 3x the hand
  sum: the starve current during the edge was ~68 uA, not the 100 uA mirror value, and ~80 ps an
  inverter went to emptying the inner node (resting at vbn - Vt) under a slow input ramp. Fix
  taken: a stage sized for speed first (t2 <= 170 ps at ss_cold), see the second attempt.
- **Small reset-edge devices stuck the lines high.** Reset starve devices of 0.3u (and reset
  switches of 0.5u) left the reset edge ~560 ps a stage against 275 ps measured: the next
  conversion caught it at tap 5 and vbn_s drifted 100 mV. Fix: reset devices equal to the
  measured edge's.
- **Long-L starve devices were slow.** L = 0.5u (or 0.25u) starve devices gave ~1 ns (530 ps)
  stages: the reset starve device sits in triode with its inner node following the output and
  loads it. Fix: minimum L.

## VTC, revision 2 first pass (scratch clone)

Runs of a scratch clone, schematic, `signoff sim signoff/silvern.toml vtc|offset`:
- A cascoded detector was slow (its drain had to charge ~0.3 V first); a common-gate detector
  pushed its drain charge back into the sampled node (~650 ps); a PMOS-pair comparator gave
  ~200 ps: all dropped for a common-source detector with a switched current-source load.
- A regeneration PMOS fed from VDD held the detector's drain high through sampling, so start
  stuck high: fed from the switched rail instead.
- A CMOS TG of 1.5u/1.5u: the NMOS on smp injected before the end of sampling (-14 mV at tt)
  and at ss_cold the node settled 65 mV low. A bootstrapped NMOS has gate-to-bulk vin + VDD (up to
  2.3 V) and can never meet stress_v (R16). Replaced by a PMOS switch with a helper and a dummy;
  a dummy NMOS on smp_b had the wrong polarity (+60 mV).
- Sink units of 2u/2u gave 13.7 mV offset and 5.6 mV kick; a 4u cascode left the sinks near
  triode (its Vt reached the sink current); a 4u clamp cut the kick to 1.8 mV but raised the
  offset to 11.3 mV.

## VTC, third pass (scratch clone)

Detector runs: a copy of benches/vtc.sp with dn and o1 saved (build/scratch, not committed), tt,
schematic, det_delay_ps as the bench computes it; on the second pass's circuit (56 uA source, 294 ps)
unless marked [112 uA] (the kept source, 232 ps):
- Detector source and NMOS both doubled (112 uA, 12u ng=8): 316 ps (294 before): dn's
  capacitance grows with the current, and the node's with the gate.
- Stronger first inverter (NMOS 3u/0.13u, PMOS 0.6u): 331 ps; stronger regeneration PMOS 1.5u:
  321 ps; [112 uA] first inverter with a current-source pull-up from vbp_det: 232 / 219 ps; [112 uA]
  o1 buffered by two inverters so it drives one small gate: 269 ps. Each moves the cost onto dn.
- NMOS clamp on dn with its gate on o1 (1u / 2u / 3u with a 6u rail switch): 200 / 206 / 201 ps.
  It holds dn near 0.4 V but acts as a follower: o1 then falls with the node at ~0.8 V/V until the
  clamp's current is gone. It also emptied pg in sampling.
- Clamp on dn from a fixed gate: vclamp (0.74 V) 265 ps; ideal sources 0.85 / 0.95 V: 243 / 217 ps;
  [112 uA] 0.9 / 1.0 V: 182 / 163 ps. At 1.0 V dn rests within ~50 mV of the first inverter's
  threshold, and the clamp supplies the detector NMOS's excess current, ~0.3-0.4 mA through the
  ramp (~50 uW). A bias that tracks that threshold at every corner was not built.
- Cascode under dn (gate vclamp) with the 0.95 V clamp: 204 ps (its source sat at 0.12 V: the
  NMOS was in triode at the trip).
- [112 uA] A 2 / 4 fF MIM from o1 back to the node (regeneration through the node): 237 / 245 ps: it
  adds node capacitance, so the ramp is slower, and acts only once o1 already moves.
- Kept: the source alone doubled (w=2.8u -> 5.6u, 112 uA): 232 ps tt, 319 ps ss_hot (row 150: not
  met); 3x (8.4u, NMOS 8u) gave 244 ps and moves the trip past 0.5 V at ss_cold.

Offset runs: `signoff sim signoff/silvern.toml offset --corner tt --samples 30 -j 2`, schematic:
- Source doubled: 12.43 -> 10.75 mV (kept).
- Then clamp XMcl 2u -> 1u: 10.65 mV, but vbn_kick 4.0 -> 5.75 mV: not kept.
- Sink units 2u/2u (same W/L): 11.48 mV; they carry ~25 % more current, so the gain moved.
- Detector NMOS 6u -> 8u with a 14th sink unit per half (gain 0.849, delay 269 ps): 11.56 mV (the
  added units also reshuffle the draws).
- First inverter's NMOS 1.5u/0.18u -> 2u/0.25u: 10.46 mV, 237 ps (kept); -> 3u/0.25u: 10.37 mV,
  245 ps.
- Cascode 8u -> 16u (ng=4): 11.84 mV.
- Dummy drain XMdm 1u/0.13u -> 2u/0.5u: 14.08 mV (with the first inverter's NMOS 2.5u/0.3u as
  well: 13.73 mV, delay 247 ps); -> 2u/0.13u: 11.41 mV. Its sensitivity at tt is 0.27 mV/mV
  (10.8 mV sigma_Vt at 1u/0.13u), yet a larger one makes the offset worse: it sets the steering
  node's rest voltage, and the first-order table (doc/sizing.md, VTC) does not hold there.
  With the kept first inverter, smaller ones: 0.6u/0.13u 10.36 mV, 0.3u/0.13u 10.92 mV (kept 1u:
  10.46 mV). Not understood yet.

Stress: stress_v 1.32007 V at ff_cold was the input node at 0.044 V against smp_b's overshoot to
1.364 V at the start of sampling (not the quiet rail). A 3.4 fF MIM on smp_b: 1.3200 V (the
supply; largest device pair 1.3193 V), err at ss_cold -1.74 mV, clk->smp unchanged.

## VTC, fourth pass: stress_v at x_ss_hv_wcs (scratch clone)

- **en_b overshot VDD at the first conversion after rest.** stress_v 1.331 V at x_ss_hv_wcs (ss,
  -20 C, 1.32 V, wcs), vtc bench, schematic. A copy of the bench deck that echoes every terminal
  pair it checks (build/scratch, not committed) named the pair: en_b (enbr and enbi alike) to VSS,
  i.e. the gate of the dummy drain XMdm to its bulk (and the drain of XMebn to its bulk), 1.3310 V
  at 2.28 ns, the first conversion. Mechanism: at rest vddq sits only the bleed's drop across XRq below
  VDD (13 mV: 1.3066 V), and en's rise couples into en_b through the en_b
  inverter's gate-drain capacitance before its NMOS takes over: en_b rose +24 mV over its rest
  (+17 mV at tt, +13.5 mV at ff_cold). In steady conversions the logic's current holds vddq
  ~0.1 V lower and en_b peaks at 1.272 V; the same start-up edge reached 1.2036 V at tt (above
  that corner's 1.2 V supply) and 1.3193 V at ff_cold. Tried (one run each of the bench deck at
  x_ss_hv_wcs, schematic; largest listed pair, det_delay, vtc_uw; offset where run:
  `signoff sim signoff/silvern.toml offset --corner tt --samples 30 -j 2`, 10.48 mV before):
  - bleed XMqb 0.15u -> 0.2u / 0.3u: 1.3261 / 1.3161 V; 0.3u costs +2.3 uW at tt, offset 10.60 mV.
  - en_b MIM 1.5u -> 2.1u (to VSS): 1.3239 V, +2.2 uW at x_ss_hv_wcs.
  - en_b inverter NMOS 0.3u -> 0.6u: 1.3353 V (more Cgd); -> 0.15u: 1.3265 V.
  - en_b inverter PMOS 0.6u -> 0.4u / 0.3u: 1.3296 / 1.3289 V.
  - both minimum (0.15u / 0.15u): 1.3154 V, -2.0 uW at tt, det_delay within 0.9 ps; with the
    bleed at 0.2u: 1.3104 V, but offset 11.28 mV (the minimum inverter's mismatch moves when
    the dummy lets go of the sink).
  - en_b's MIM from en_b to vddq instead of VSS: 1.3167 V, offset 10.16 mV (seed 1). As en
    rises the NOR draws vddq down ~45 mV (the first edge), and the MIM takes en_b down with it,
    against the inverter's Cgd kick. With the NMOS at 0.15u as well: 1.3126 V, offset 11.61 mV;
    with the bleed at 0.2u: 1.3120 V, offset 10.20 mV; with en's MIM to vddq as well: 1.3202 V
    (en then draws less from vddq at its rise, so the cancelling sag is gone).
  Fix (kept): en_b's MIM to vddq and the en_b PMOS 0.6u -> 0.3u: largest listed pair 1.3106 V at
  x_ss_hv_wcs, 1.3064 V at ff_cold, 1.1886 V at tt (stress_v now reads the supply, 1.3200 V);
  offset 9.82 mV (seed 1; 10.11 mV against 10.18 mV before with `--seed 2`, so the gain is mostly
  the draw); vtc_uw 205.8 uW at tt (207.1 before). Cost: det_delay +1.4 ps at ss_hot (325.7 ps):
  the MIM's draw on vddq as en_b falls lowers en by ~13 mV through the ramp (the MIM alone,
  ss_hot), where ds sits at ~0.26 V, near the clamp's turn-on (vclamp 0.78 V), so the node likely
  gets less of the sink (not measured apart); gain 0.881 -> 0.906 ps/mV at
  ss_hot; vbn kick 4.04 -> 4.16 mV at tt. Not fixed here: smpd (not smp_b, XMdp/XMdn in the VTC)
  and smp_b overshoot to 1.395 / 1.376 V at x_ss_hv_wcs at every conversion; NMOS gates on them
  (XMe1n, XMh1n, XMdn: gate to bulk) are not in the row's device list.

## VTC, fourth pass: a tracking clamp bias for the detector (scratch clone; not kept)

One attempt at det_delay (row 150 ps; 236.6 tt .. 325.7 ps ss_hot on the kept circuit). Form: an
NMOS clamp per half from the switched rail pg onto dn (w=6u l=0.13u, rail switch XMg 2u -> 6u to
carry its current), its gate on a shared bias vcd = V_M + Vgs, where V_M is a shorted copy of the
first inverter (0.3u/0.13u PMOS, 2u/0.25u NMOS, in = out) and Vgs a diode copy of the clamp
(6u/0.13u) fed 5 uA from vbp_det, the same 5 uA taken back out of V_M by a 0.3u/3u NMOS on
vclamp, 96 fF MIM on vcd. The clamp holds dn at V_M less the clamp's extra Vgs at its larger
current, so dn should sit within ~0.1 V of the first inverter's threshold before the trip.
Runs: copies of the vtc bench deck (build/scratch, not committed), schematic; in these copies the
bench's replica detector got the same clamp on vcd, so trip_v and det_delay_ps read the clamped
detector (without it the bench reads the old trip: 168.6 ps at tt for the first form below, of
which ~50 ps was the trip moving up).

| corner | det_delay_ps | trip_v | headroom_mv | vtc_uw | err_in_mv | gain ps/mV |
|---|---|---|---|---|---|---|
| tt | 196.5 (236.6) | 0.466 (0.431) | 151.7 | 292.0 (205.8) | -4.77 (-1.89) | 0.765 (0.794) |
| ss_hot | 254.9 (325.7) | 0.489 | 124.1 | 242.1 (178.5) | -4.44 (-1.47) | 0.886 (0.906) |
| ss_cold | 230.5 (295.9) | 0.510 | 106.8 | 225.0 (159.8) | -6.39 (-1.81) | 0.899 (0.911) |
| ff_cold | 154.3 (234.4) | 0.430 | 194.2 | 368.9 (235.6) | -4.33 (-2.48) | 0.786 (0.839) |
| x_ss_lv_bcs | 230.1 (300.4) | 0.505 | 112.9 | 222.6 (159.0) | -6.19 (-1.74) | 0.866 (0.878) |
| x_ss_hv_wcs | 196.1 (253.3) | 0.540 (0.508) | 83.9 (93.7) | 311.3 (222.3) | -6.68 (-2.05) | 0.813 (0.853) |

(kept circuit in brackets). stress_v still met (largest pair 1.3108 V at x_ss_hv_wcs, 1.3106 V kept). Offset with
the clamp in the cell (`signoff sim signoff/silvern.toml offset --corner tt --samples 30 -j 2`,
then reverted): 11.22 mV against 9.82 mV. The bias alone (no clamp) costs 19.9 uW at tt, the
replica inverter's through current at its threshold.
Earlier forms in the same attempt: a 2u clamp on a quarter-size replica (0.15u/0.26u, 1u/0.5u)
with a 0.5u diode and no take-back: 219.7 ps tt, 290.5 ss_hot, trip +57 mV at tt, +57 uW; the
6u clamp with a 3u diode (smaller margin; either replica): 178-181 ps at tt, but at x_ss_hv_wcs the clamp alone
lifted dn past the threshold (the replica detector read trip 0.6 V, det_delay 524-528 ps).
Why not kept: 105 ps still above the row at ss_hot; +86 uW at tt (+42 %), +133 uW at ff_cold
(the clamp feeds the detector NMOS's current beyond the source's through the ramp; not split
out by device); the sampled error grows 1.7-3.6x (likely dn's jump to the clamp level as pg turns on at the
end of sampling, through the detector's Cgd: the node steps +20 mV there; nref_start +17 mV); the gain falls 3.6 % at tt
(likely the detector NMOS in saturation with dn high, i.e. less gate capacitance on the node); the
offset misses its row. The inverters after dn (o1 ~40 ps, start ~45 ps at tt) stay; with an
ideal clamp the third pass reached 163 ps at tt. Next: a detector whose excess current above the
trip is bounded (a current-limited clamp), or a faster first stage; not tried here.

## Revision 2: integration (cells as landed)

Runs on the integrated circuit, schematic, `signoff sim signoff/silvern.toml BENCH --corner ...`.

- **The first-pass arbiter left a conversion undecided.** In the ramp at tt, arbiter 7's sense
  nodes sat balanced at ~0.56 V from its ck edge until precharge in one conversion, and other
  arbiters hovered near mid-rail for 0.2-0.7 ns; on q = 0 decisions its winning sense node
  stopped at 0.25-0.5 V. Cause: its StrongARM decided while both inputs were high and kept
  listening after the tail turned on. Fix: the second-pass arbiter (pair on the taps, tail on
  both taps); the timing bench now takes each decision after its own ck edge, with hysteresis,
  and names an undecided conversion, which fails both margins.
- **The slow line's pulses grew into the next conversion at the slow corners.** With the
  second-pass arbiter's heavier tap (4.8 fF a pin) and a larger slow-tap MIM, the reset edge took
  ~303 ps a stage at ss_cold against 180 ps for the measured edge: each high pulse grew ~123 ps a
  stage until the next conversion's rise met the previous fall at tap 15 (lsb bench at ss_hot
  and ss_cold stopped: "measure tsx ... out of interval"). Fix: both reset devices 1.4x (PMOS
  0.75u -> 1.05u, NMOS 0.5u -> 0.7u).
- **No slow-tap MIM meets the span rows at every corner.** The LSB is dC V_sw / I_edge with an
  edge current set partly by the switches (logic speed): with MIM 1.45 / 1.50 / 1.54 / 1.62 um
  squares the LSB moved 2.0-2.2x from ff_cold to ss_cold while the VTC gain moved 1.08x (span
  bench): MIM 1.62u gave span 16.2 at tt but 11.7 at ss_cold; 1.50u gave an LSB of 11.78 ps at
  ff_cold (below the lsb row's 12). Chosen: 1.54u, the size that keeps the locked lsb row at every
  corner (12.48-27.0 ps); span 18.2 at tt, 13.0-26.2 over the corners (span rows missed).
  Open: a stage whose measured edge is current-limited at the trip.
- **vtc_offset_sigma fails after the revision (three recorded attempts).** The locked row was
  met at 9.23 mV by the first cut. On the revision-2 lines and bias (offset bench, 30 samples, tt,
  schematic):
  1. first-pass VTC (PMOS switch, faster detector, 13-unit sink): 9.90 mV at the row's seed,
     10.26 mV with `--seed 2` (a scratch clone, old lines);
  2. second-pass VTC (quiet steering rails, 8u switch): 11.30 mV at the seed, 10.17 mV with
     `--seed 2` (old lines); 12.43 mV on the integrated circuit;
  3. the first cut's VTC and clock buffer on the integrated lines and bias: 11.00 mV (scratch
     clone).
  Analysis: the sinks' units sit in weak inversion (vbn_vtc ~0.42 V, ~12 % current spread a
  unit) and their drains near the cascode's limit, and the ~300 ps detector delay doubles the
  sink-mismatch lever; the line section now shares vbn_vtc. The second-pass VTC stays because it
  alone meets stress_v (the first cut's bootstrap reaches ~1.6 V across one device) and the
  sampled error at ss_cold. Next: a dedicated strong-inversion sink unit on its own branch and
  a faster detector. The row stands in signoff/pending with this figure.
- **The segmented slice runs could not open the encoder build in a temporary clone.** The CI
  run on a clean clone (a mktemp folder, with capitals in its name) failed every ramp and swing
  run: "silvern_encoder_negedge.vvp: Unable to open input file". Cause: ngspice lowers the case
  of a path in d_cosim's sim_args (the Makefile already said so), and the command bench wrote the
  absolute path. Fix: the slice decks name the build by a path relative to the run's folder;
  checked with the swing at tt from a clone in a folder with capitals.

## Vernier array layout (layout/vernier_array.py, signoff/silvern_vernier.toml)

Each attempt below was checked with `signoff run signoff/silvern_vernier.toml --only drc,lvs`
(the leaf cells alone first, in a scratch configuration of kind analog listing only them).
- **LVS refused the leaf schematics at once**: "the schematic holds ideal elements, which can't
  be drawn: C1, C2, C3 (, C4)". The wire estimates of silvern_dstage and silvern_arbiter, and the
  array's Cs/Cf tap estimates and Cq16, are ideal capacitors. Fix: removed; the extracted
  netlist carries the drawn wires.
- **pSD.b, 8 places (0.31 um notch)**: one pSD over the PMOS row, 0.18 um beyond the actives in y,
  left notches against the PCells' own pSD, 0.30 um beyond in y. Fix: the row's pSD 0.30 um
  beyond, one pSD for each run of PMOS between well ties (a tie must stay out of pSD).
- **NBL.a (nBuLay under 1 um wide)**: the deck generates nBuLay under NWell wider than 3 um
  (NWell shrunk by 1.5 um, grown by 0.5 um); the stage's 3.5 um well's generated piece and the
  ntap1 PCell's own nBuLay left slivers 0.49 um wide. Fix: one nBuLay rectangle under the whole
  well. Drawn under the arbiter's 2 um well too, it made Magic take a PMOS over nBuLay for a
  pnpMPA (LVS: "pnpmpa: 1 in the layout, sg13_lv_pmos: 0"): only wells over 3 um get it.
- **Least areas and end caps** (M1.d, M2.d, M4.d, V1.c1) on gate pads and single-point tracks,
  and M2.b where a 0.29 um via pad stood on a 0.21 um track: gate pads 0.36 x 0.26 um with the
  Via1 end-capped along x, tracks at least 0.70 um long, no Metal2/Metal3 pad under a via on a
  track, Metal4 pads 0.40 um. M3.b / M5.b (0.20 um) between the supply straps and between the
  bias lines' Metal5 risers: spread to 0.30 um.
- **The arbiter's taps coupled unequally to its sense nodes** (extracted, first full layout,
  commit 682a52a): the fast tap (ck) ran beside the on gate track over the whole arbiter, 2.54 fF
  to on against the slow tap's 0.44 fF. Fix: gate tracks on, d, ck, op from each row outwards,
  so d lies beside on and ck beside op: 2.44 / 2.84 fF. Also out one track clear of p2 over the
  PMOS starve device (out-p2 1.33 -> 0.65 fF) and the stage's input jumper moved over its tie,
  away from the mid jumper (in-mid 1.08 -> 0.28 fF).
- **The locked lsb row failed at ss on the extracted array with the 1.54u MIM.** The MIM was
  chosen on the schematic with 1 fF tap estimates; the drawn taps carry ~12.1-12.6 fF each
  (extracted, Magic "c"), and `signoff sim signoff/silvern_vernier.toml lsb -j 2` gave 25.66 ps
  at tt, 33.51 ss_hot, 34.17 ss_cold, 18.18 ff_cold (row 12-30 ps). Fix: 1.28u (cells/gen_vernier.py),
  13.13-26.96 ps, 18.09 at tt: within 2 % of the schematic-era LSB at every corner.
- **Open: the drawn taps carry ~12 fF each, not the 1 fF estimate.** The column pitch is the
  arbiter's (18.94 um, 12 NMOS in one row), so each stage's output runs ~10 um to the next
  stage's input, and the arbiter's inputs span its full height. On the extracted array at tt the
  stages are ~35 % slower than the schematic (t1 168.1 against 123.8 ps; doc/sizing.md, "Vernier
  array layout"). Next: a narrower arbiter (its latch in a row of its own) to shorten the pitch.

## Revision 2: lines, third attempt (a scratch clone; the saturated-starve candidate not merged, the gate-capacitor dC merged)

Runs of a scratch clone, schematic. "Bench" figures come from `signoff sim signoff/silvern.toml
BENCH --corner ...`; "scratch" figures from copies of benches/stage.sp (the same deck, nominal
corner models) with the stage or bias sizes varied, in build/ (not committed).

- **Saturated starve devices at low current density: the LSB spread stayed, and the mismatch
  doubled** (a scratch clone, not merged). Starve devices of 24
  (NMOS 1u/0.4u) and 32 (PMOS 1u/0.26u) fingers at 2.5 uA a finger (60 / 80 uA), one-unit line
  diodes fed by two-unit stacks of the VTC sink unit, PMOS switch 3.2u, slow-tap MIM 1.40u.
  Stage bench, `--samples 0`: sat_margin_n/p_mv +9.1 / +55.3 tt, -1.4 / +14.6 ss_cold,
  -42.5 / -21.9 ss_hot, +70.8 / +131.0 ff_cold (the old stage: -123 / -80 at tt). But lsb bench:
  LSB 16.94 / 23.99 / 27.41 / 11.72 ps (tt / ss_hot / ss_cold / ff_cold; the lsb row fails at
  ff_cold), the same 1.6x / 0.7x spread as before; t2 ~126 ps tt, ~190 ps ss_cold (170 target);
  iref_exponent -0.76 / -0.78 / -0.82 / -0.67; stage bench `--samples 30` at tt: stage_sigma
  **4.37 ps** (row 2.5). Cause of the mismatch: at 2.5 uA a finger the starve devices sit near
  weak inversion, where gm/I ~ 25/V turns even 1.3 mV of sigma_Vt into ~3 % of current, and that
  current sets the whole ~130 ps stage, not only the LSB. Saturation at low density and
  matching pull against each other at a fixed switched capacitance (R23).
- **Saturation was not what spread the LSB over the corners.** Scratch runs of the stage deck on
  the candidate above, one corner parameter at a time (stage 8's t1 - t2, MIM 1.40u):
  tt 17.49 ps; tt at 1.08 V 19.45 (x1.11); ss models at 1.2 V, 27 C 20.99 (x1.20); tt at -20 C
  18.71 (x1.07); ss_cold with cap typ 24.88, with cap wcs 27.72 (the MIM's +10 %: x1.11);
  ff models at 1.2 V 15.01; tt at 1.32 V 16.48; ff_cold 13.40. With ideal current sources into
  the line diodes the spread was still x1.42-1.46 at ss_cold (old stage and two candidates), and
  a stage whose first inverter was a plain NMOS pull-down (scratch, the PMOS starve saturated by
  +121 to +400 mV at the trip) still gave x1.54-1.75. Cause: the next stage trips when its input
  (the slow tap) reaches V_eff, and with its switch over a saturated starve device
  V_eff >= Vt_n + Vov_switch + Vdsat; with a linear dC the LSB is dC V_eff / I, so it carries the
  NMOS threshold (process, temperature), the supply (headroom) and the MIM's cap corner, while
  the VTC gain moves only x1.13. Fix (merged): dC as a kit NMOS gate capacitor, which
  takes its charge above the NMOS threshold; LSB x1.26 / x0.89 at ss_cold / ff_cold, span rows met
  (doc/sizing.md, "Third attempt").
- **The line mirrors drift over the corners** (scratch .op of silvern_bias). The line master
  (one 1u/1u VTC sink unit, drain at the PMOS diode's ~0.5-0.85 V against the master diode's
  ~0.42 V) gave 5.44 / 5.06 / 5.80 uA for 5 uA at tt / ss_cold / ff_cold (DIBL), and the PMOS
  diode's copy chain 6.65 / 5.88 / 7.38 uA for 6.25 uA; the starve copy's Iref exponent was
  0.69-0.83. Two-unit series stacks from vbn_vtc and one-unit diodes (candidate above) gave an
  exponent of 0.93-0.97 and -9 % / +4 % at ss_cold / ff_cold. Not taken alone: the present
  stage needs 25 uA a finger from its diodes, and the exponent of the LSB is set mostly by the
  stage (the next item's -0.35 to -0.63 on the old bias).

- **The drawn taps carried ~12 fF each, not the 1 fF estimate** (12.56 / 12.08 fF on slow /
  fast tap 5, extracted; t1 168.1 against 123.8 ps on the schematic at tt). Cause: the column
  pitch was the arbiter's (18.94 um, 12 NMOS in one row), so each stage's output ran ~12 um to
  the next stage's input, and over the arbiter the d and ck gate tracks lay side by side and
  beside on and op at the least pitch (tap-to-on 2.44 fF, tap-to-tap 1.63 fF). Fix, in three
  steps checked each with `make layout` and `signoff run signoff/silvern_vernier.toml --only
  drc,lvs,pex,faults -v`: the arbiter's gate tracks one empty track apart, each tap jumper only
  as far as its farthest gate track (10.33 / 9.55 fF); the d-gated and ck-gated devices each side
  by side (9.26 / 8.47 fF); the device gap in the rows 0.45 -> 0.30 um, pitch 17.14 um (8.92 /
  8.12 fF; `signoff sim signoff/silvern_vernier.toml lsb --corner tt -j 2`: t1 152.5, t2 135.3,
  lsb 17.25 ps; the slice's ramp at tt, `signoff sim signoff/silvern.toml ramp --corner tt -j 2`:
  16 codes, capture_margin 299.4 ps, against 15 codes and 76 ps before). doc/sizing.md, "Vernier
  array layout".
- **A device gap of 0.22 um failed LVS** (pitch 16.18 um, DRC clean): Magic found a pnpMPA in the
  layout ("pnpmpa: 1 in the layout, 0 in the schematic") and 32 PMOS fewer; 0.26 um passed DRC and
  LVS (pitch 16.66, taps 8.84 / 8.03 fF). The cause was not traced; 0.30 um is kept as the margin
  (0.08 fF a tap more than 0.26).
- **The arbiter's first device 1.40 um from its left edge** (1.70 in the stage, which has its
  input jumper there) failed DRC: Act.b (32), pSD.e (16) and Cnt.g1 (48) at the PMOS row, where
  the well tie is 1.0 um wide, and LVS (a pnpMPA). A right margin of 0.70 um instead of 1.2 failed
  the same way against the next cell's tie. Both left as they were.
- **Open: the taps still carry ~8.1-8.9 fF** and t1 is 152.5 ps against 123.8 on the schematic
  (tt). The pitch is still the arbiter's (17.14 um; the stage alone ~10.7). A narrower arbiter
  with its latch or precharge in rows of their own does not pay by hand (each added row lengthens
  both tap jumpers about as much as the shorter pitch saves: doc/sizing.md); one split by input
  (d-gated half over ck-gated half) might, and was not tried. The tail and precharge series
  nodes are now unequal (ta / tb 1.87 / 1.47 fF, pn / pp 1.74 / 1.26 fF): the arbiter's offset on
  the extracted array was not rerun.

## Integration of the drawn array with the gate-capacitor dC

Runs on the integrated circuit: the full `signoff run signoff/silvern.toml` (the run that set
signoff/pending), the array extracted (Magic "c"), the other blocks schematic.

- **At ss and 1.08 V the slice loses codes to timing, not to its span.** The span is 15.5 LSB at
  ss_cold and 15.0 at x_ss_lv_bcs (span bench), but the ramp gives 12 codes at both and 14 at
  ss_hot, with 189 / 193 / 53 arbiter-conversions undecided when the capture edge comes; the
  last decisions fall 4.7-4.9 ns after the clk fall, past the next fall at 4 ns. Cause: the slow
  line's t1 is ~213 ps at ss_cold on the extracted array (153 at tt), 16 stages after a VTC
  whose detector alone takes ~300 ps there, and the second-pass arbiter decides at d's arrival
  when ck leads. Recorded attempts on capture_margin: the MIM lines, -1009 ps at ss_cold
  (schematic); the gate-capacitor dC, -599 ps over the decided conversions (schematic); the
  drawn array, whose ~8 fF of tap wire slows both lines ~30 % (extracted: undecided). Fix: open
  (a faster line at ss, a detector within its 150 ps, or an arbiter that decides at ck).
- **A larger line current does not buy the slow corners their time.** Third recorded attempt on
  the slow-corner timing (rows capture_margin, hold_margin and codes_all, whose lost codes are
  the undecided arbiters): raise the one line current by the bias's mirror ratio (no change to
  the drawn array) and re-size the gate-capacitor dC for the span. Run as the lsb bench with
  Iref 15 uA in place of 10 uA, which scales the line current alike (extracted array;
  `signoff sim signoff/silvern_vernier.toml lsb --corner ss_cold --at iref_ua=10,15,20 -j 2`
  and `signoff sim signoff/silvern.toml lsb --corner tt,ss_hot,ff_cold,x_ss_lv_bcs,x_ss_hv_wcs
  --at iref_ua=15 -j 2`): t2 at ss_cold 191.3 -> 171.0 -> 162.8 ps at 1 / 1.5 / 2x (t1 214.7 ->
  191.7 -> 182.2): the switches, not the starve devices, set the edge, so 1.5x the current buys
  11 %, about 320 ps over 16 stages against the ~1 ns that the last decisions lack. It also
  breaks the span's tracking: at 1.5x the LSB falls to 0.83 of itself at tt, 0.79 at ff_cold,
  but only 0.89 at ss_hot, 0.87 at ss_cold and 0.86 at x_ss_lv_bcs (15.13 / 20.80 / 20.0 /
  12.84 / 19.88 / 14.51 ps at tt / ss_hot / ss_cold / ff_cold / x_ss_lv_bcs / x_ss_hv_wcs), so
  a dC that brings the tt span back to 17.0 (x1.23) leaves ss_hot at 13.8 LSB, below the span
  row's 14, and only a tt span at the row's top (17.7) keeps ss_hot at 14.3. Wider switches
  instead (1.8u / 2.7u -> 2.4u / 3.6u, stage bench, 2 samples, schematic with the drawn taps'
  wire, `signoff sim signoff/silvern.toml stage --corner tt,ss_cold --samples 2 -j 2`): t2
  200.5 -> 202.5 ps at ss_cold, since each switch is the previous tap's load. Not merged. The
  slow-corner timing needs the three budgets of the plan's conversion timing together: the
  line's t2 <= 170 ps at ss_cold (191 ps extracted), the detector within 150 ps (~300 ps) and
  a 1 ps tie resolved within 200 ps (306 ps at tt), i.e. a redesign of the stage's load (the
  tap's ~8 fF of wire and the arbiter's ~3.5 fF of gates), not a bias setting.
  Where the time goes at ss_cold, from the clk fall (vtc bench, schematic, `signoff sim
  signoff/silvern.toml vtc --corner ss_cold,tt -j 2`; lsb bench, extracted, above):

  | step | ss_cold | tt |
  |---|---|---|
  | clk fall -> smp (clk_smp_ps) | 114 ps | 75 ps |
  | clk fall -> smp_b rises (the switches open; a scratch copy of the ss_cold vtc deck with measures added) | 235 ps | |
  | clk fall -> smpd falls (the dummies' gate, one inverter later; same) | 328 ps | |
  | clk fall -> sink steered into the node (sink_on_ps: en at VDD/2) | 463 ps | 295 ps |
  | clk fall -> start edge (start_ps; the detector's delay det_delay_ps in it) | 957 ps (296) | 728 ps (237) |
  | start -> stop at vin = 1.0 V (dt_1000_ps) | 359 ps | 316 ps |
  | stop -> fast tap 15: 16 stages of t2 (lsb t2_mean_ps, extracted) | 16 x 191 = 3.06 ns | 16 x 135 = 2.16 ns |
  | sum before the last arbiter decides | ~4.38 ns | ~3.20 ns |

  The capture edge is the next clk fall at 4.0 ns, and the row wants 150 ps before it. Even with
  the plan's budgets (t2 170 ps, detector 150 ps) ss_cold would sum to ~4.1 ns before the
  arbiter's own decision: the clock buffer and the VTC's steering logic (clk -> smp -> smp_b,
  smp_b -> smpd, smpd -> en through the NOR from the quiet rail with a 3.4 fF MIM on en for
  stress_v) take 463 ps at ss_cold before the node starts to fall (smp_b alone 235 ps, against
  the clock buffer's 80 ps budget for smp), a latency that the plan does not budget; en to the
  start edge takes another 494 ps (the node's ~100 mV of headroom to the trip, then the
  detector's 296 ps). A redesign needs a budget for each.
- **The layout script could not read the sources in an empty environment.** A CI run started
  with no locale variables stopped in `make layout`: KLayout's Python read cells/gen_vernier.py
  (which holds an em dash) as ASCII. Fix: every source read or written by the layout script and
  the command benches names UTF-8, and `.ci/run` sets a UTF-8 locale.
- **One arbiter sample lost its fine bracket.** In the full sign-off run and CI (arbiter bench,
  30 samples, tt, schematic, with the drawn taps' wire) sample 20 printed "the fine bracket's q = 1
  end was not run at 2 ps steps", so arbiter_offset_sigma has no value there (the device-group
  split met the same fault in one sample of ten). Cause: the bisection's coarse steps skip past
  one end of the fine bracket for some line skews. Fix: both ends of the fine bracket are run at
  2 ps steps before it is halved, each moved out by 2 ps until it reads its own side (at most 10
  times, else the figure fails). With it all 30 samples give a figure (`signoff sim
  signoff/silvern.toml arbiter --corner tt --samples 30 -j 2`, schematic, the drawn taps' wire as
  capacitors): sigma 4.64 ps, mean +7.5 ps (-3.2 to +18.2), resolve_ps 309-341 ps. The 3.06 ps of
  the second pass was measured before the tap wire entered the bench: ~8 fF more on each tap
  slows the edge at the pins, and the same threshold spread becomes more time.

## Stress on the clock and steering gates (row stress_v)

- **The logic that drives smp, smp_b and smpd swings past both rails.** The vtc bench's stress
  list held the switch, dummy, helper, cascode, steering and clamp devices, but not the gates
  that the clock buffer's outputs (smp, smp_b) and the dummies' inverter (smpd) drive with a
  source on a rail (XMg, XMh1n, XMh2p, XMdp, XMdn, XMe1n, XMe2p). Once added, each of those
  nodes against both rails (`signoff sim signoff/silvern.toml vtc --corner x_ss_hv_wcs,ff_cold,tt
  -j 2`, schematic): stress_v 1.397 V at x_ss_hv_wcs, 1.386 V at ff_cold, 1.265 V at tt; at
  x_ss_hv_wcs smp peaks at 1.397 V, smpd 1.396 V, smp_b 1.376 V, and VDD minus each node's low
  1.370 / 1.387 / 1.352 V (a scratch copy of that run's deck printing each node). Cause: the
  Miller kick of a CMOS edge, ~C_gd / C_out x VDD before the output moves (~0.9 fF of overlap
  against ~17 fF on smpd: ~70 mV). Fix: open. A capacitor on each node halves the kick for
  twice its C, and the sink's turn-on after the clk fall already takes 463 ps at ss_cold (the
  slow-corner timing above); the lines, arbiters and kit cells are not in the list and were not
  checked for the same kick. What would keep such a node inside 1.32 V (hand analysis, not run):
  a plain CMOS edge always kicks its output past the rail it rests on, by C_gd / C_out x VDD at
  fast input edges and by about C_gd x (input slope) x R_hold at slow ones, so the node must rest
  on a rail that sits inside VDD and VSS by more than the kick (~80 mV here), as en, en_b and hg
  already do from vddq and vssq; vddq rests only ~13 mV below VDD before the logic switches
  (fourth VTC pass), and smp_b must stay above the 1.0 V input to hold the PMOS switch off at
  1.08 V, so the clock buffer cannot run from it as it stands.

  one end of the fine bracket for some line skews. Fix: open (the row already misses; listed).

## Swing wrong_codes: the input's sampling well (scratch clone)

Runs: `signoff sim signoff/silvern.toml swing --corner tt -j 2` (the array extracted, the other
blocks schematic), and a copy of its deck with the VTC's nodes, the start and stop edges, the
biases and every tap saved (build/diag, not committed); `signoff sim signoff/silvern.toml vtc
--corner ...` (schematic).

- **The repeat, not the first conversion, read the wrong code.** wrong_codes 3 at tt (codes 15 13,
  0 0, 7 7, 4 5, 11 10, 7 7). The bench applies level n 0.5 ns into conversion n-1, so every repeat
  converts while the input steps to the next level. The VTC's start-stop skew of the first
  conversion against the repeat: 1.0 V 318.7 / 273.3 ps (step to 0.6 V during the repeat),
  0.8 V 156.1 / 146.4 (to 0.71), 0.71 V 86.1 / 103.9 (to 0.89), 0.89 V 225.0 / 215.6 (to 0.8),
  0.8 V 155.31 / 155.32 (no step). The sampled node is the same at the sample instant (0.7083 V
  both for 0.71 V) and the same until the step; 60 ps later it is 55 mV lower for the 0.4 V step
  down (13.8 %) and 22 mV higher for the 0.18 V step up (12 %). Cause: the switch and its dummy
  had their well on the source (vin), so the node's p+ junctions (switch drain, both dummy
  diffusions, the dummy's channel, ~7 fF of ~57 fF) coupled any move of vin in conversion onto
  the node. The lines, arbiters and biases were ruled out by the same run: the skew already
  differs at the VTC's outputs, and the 0.8 V repeat after no step converts to 0.01 ps alike.
  A step that comes after the node's trip (0.6 -> 0.8 V) still lifted the node above the trip
  while the detector fired: 11 ps later stop, code unchanged.
- **Well on VDD (switch and dummy).** Swing at tt: wrong_codes 0 (15 15 0 0 7 7 4 4 11 11 7 7).
  vtc at ss_cold: the 0.6 V sample stops at 0.52 V (err -79 mV, headroom 27 mV): the body effect
  (0.48 V source-to-well at 1.08 V) leaves the PMOS off at 0.6 V, and the helper only reaches the
  trip. Not kept.
- **Sampled well, well switch 2u, well capacitor 60 fF.** The well wi follows vin through its
  own PMOS on smp_b and is held in conversion. Swing at tt: 0. vtc at ss_cold: err_in -3.07 mV
  (err_ref -1.73): after a 1.0 -> 0.6 V step the well starts ~0.93 V and is still 17 mV above
  vin at the sample instant, so the switch runs with a reverse body bias. Not kept.
- **Sampled well, well switch 6u, 30 fF.** vtc: err_in -2.03 mV at ss_cold, gain 0.767 ps/mV at
  tt; swing at tt 0, first against repeat 309.0 / 303.6 ps at 1.0 V (the wider switch's source
  junction couples vin more), and the start edge ~7 ps later than with 4u (smp_b carries 2 x 2u
  more gate). Not kept.
- **Kept: well switch 4u, 30 fF** (figures in doc/sizing.md, VTC, fourth pass). Swing: wrong_codes
  0 at tt, ff_cold and x_ss_hv_wcs (3, 0 and 3 before); 1 at ss_hot and ss_cold, where the 1.0 V pair reads
  10 / 13 and 10 / 12 with 24 / 79 arbiter-conversions undecided before the capture edge (the
  lines' timing, row capture_margin); the VTC's own first-against-repeat skew at ss_cold is
  6.5 ps for the 0.4 V step (53.4 ps before). Left: ~1.4 % of a move in conversion still reaches
  the node through the well (0.29 LSB for a 0.4 V step at tt); err_in -2.12 mV at ss_cold.

## CI time (slice benches on the extracted array, review item R22)

Scratch runs at tt, then ss_cold, the array extracted (doc/sizing.md, CI time, has the table and
the commands). None was kept; benches/slice.py only gains a comment on its step.

- **KLU.** `.options klu` in the slice decks: 14.8 s a conversion, as SPARSE; figures within
  1.8 ps. Cause: the factor time falls 2.5x (11.6 to 4.6 s on a 28 ns deck), but the device
  load is 82 % of a segment's time and KLU's solution needs ~7 % more iterations. Fix: none
  (SPARSE kept).
- **A larger step.** `.tran 5p` is also the largest step, and every step sits at it. 10 ps and
  20 ps (with KLU) ran 1.7x and 2.3x faster with codes, inputs and power equal and hold within
  5.3 ps, but moved capture_margin by -38 and -51 ps, and 10 ps stopped at ss_cold ("timestep
  too small" at 74.03 ns). 20 ps with reltol 1e-4 was slower (16.9 s) and still moved it by -47
  ps. Cause: the latch-to-q delays of near-balanced latches follow sub-ps changes of the
  decisions (which 2.5 ps moved by 0.3 ps, 10 ps by ~2 ps). Fix: keep 5 ps.
- **One settle conversion.** SETTLE 1: capture_margin 329.4 ps against 204.6. Cause: the
  margin takes the largest latch-to-q delay over every decision, and at tt it comes from the
  first settle conversion, where q leaves its start-up state (465.8 ps against 285.2 ps at most
  in the measured conversions). Fix: keep 2; whether a settle conversion should count in the
  margin is for the bench's owner.
- **The swing in 2 segments.** Same figures at tt (12.9 s a conversion, 2 min 42 s), but at
  ss_cold the second half read 7 7 9 9 9 9 where the serial run reads 12 12 12 12 12 12
  (wrong_codes 1 both). Cause: undecided arbiters keep their state from earlier conversions, so
  two settle conversions do not rebuild the serial history. It also costs 22 conversions
  against 17. Fix: keep 1 segment. The ramp stays at 2: 4 segments would cost 56 conversions
  against 44 while CI is CPU-bound, and its runs are not the last to end.

- **Kept: well switch 4u, 30 fF** (figures in doc/sizing.md, VTC, fourth pass). Swing: wrong_codes 0
  at tt, ff_cold and x_ss_hv_wcs (3, 0 and 3 before); 1 at ss_hot, ss_cold and x_ss_lv_bcs, where
  the 1.0 V pair reads 10 / 13 and 10 / 12 at ss_hot and ss_cold with 24 / 79 arbiter-conversions
  undecided before the capture edge (the lines' timing, row capture_margin); the VTC's own
  first-against-repeat skew at ss_cold is 6.5 ps for the 0.4 V step (53.4 ps before). Left: ~1.4 %
  of a move in conversion still reaches the node through the well (0.29 LSB for a 0.4 V step at tt);
  err_in -2.12 mV at ss_cold.

## Encoder flow (flow/run.py, flow/sta.tcl)

- **A slack read in seconds passed as zero.** The first per-corner timing script printed
  `sta::worst_slack_cmd`, which returns OpenSTA's internal unit (seconds): -1.68e-9 was formatted
  as `slack_slow_ns = -0.0000` and the slow row would have read as met at 0. Fix: the Tcl
  `worst_slack -max/-min` (user units, ns), printed beside OpenSTA's own `report_worst_slack`,
  and flow/run.py fails unless the two agree to 1 ps.
- **Slow-corner slack -1.677 ns (row slack_slow).** Not a flaw of the logic: the therm capture's
  setup at slow_1p08V_125C with therm arriving 5.656 ns after the clk fall (the slice's last
  decision at ss_hot, ramp bench, extracted array) against the next clk fall at 4.0 ns plus the
  tree's 0.30 ns. The ones count has +0.88 ns between its registers. The arrival is the measured
  one, as the brief requires; the fix is the analog's (capture_margin: the last decision must
  come by ~3.98 ns at ss). Open.

## Benches and the flow in a folder whose path holds a space

- **Every ramp, span and dnl deck stopped at its first .include.** A CI run on a clean clone in a
  folder named with a space ("Silvern CI") failed: ngspice read `.include /tmp/.../Silvern` and
  stopped ("Could not find include file"), so codes_tt, codes_all, monotonic, power_tt, dnl_tt
  and the span rows had no value. Cause: the command benches (benches/slice.py, span.py, dnl.py)
  wrote the header, netlist and kit paths unquoted. Fix: each path is quoted; the same four
  benches at tt from a clone in such a folder gave the full run's figures (`signoff sim
  signoff/silvern.toml span ramp swing dnl --corner tt -j 8`).
- **The encoder's flow stopped at its first step in the same folder.** ORFS is driven by make,
  which splits a path at a space ("PLATFORM variable not set": the design's config.mk was never
  read), and its synthesis script resolves symlinks, so a space-free symlink to the project
  failed too ("ambiguous redirect"). Fix: flow/run.py runs the flow on copies of flow/ and rtl/
  in a temporary folder when the project's path holds a space, and copies the outputs to
  build/flow; from a clone in such a folder under an empty environment, `signoff sim
  signoff/silvern.toml flow` gave the same figures (route violations 0, slack -1.6769 / 0.2139 ns).

## Supply power with the encoder counted (row power_tt)

- **The slice draws 1.454 mW at tt on a near-Nyquist sine once the encoder is counted.** The
  ramp bench metered only the analog supplies (the encoder runs there through d_cosim, which
  draws nothing): 0.808 mW with the first stage design. With the routed encoder on transistors
  and the slice's own thermometer sequences (`signoff sim signoff/silvern.toml ramp --corner
  tt`, the second stage design): the analog supplies 0.890 / 0.951 mW (ramp / sine), the encoder
  250 / 497 uW, the q buffers driving it 1.2 / 22.6 uW; the whole slice 1.141 / 1.454 mW.
- **Where the encoder's power goes** (scratch runs of the same routed netlist on transistors,
  tt, each cell group on its own meter, the sine's codes as 40 ps-edge thermometer steps): with
  no data moving 224 uW, of it the clock network 130 uW (five sg13g2_buf_4 and one sg13g2_inv_1
  cloned in front of each of the 19 flip-flops by the flow's repair_clock_inverters, for the
  falling-edge capture) and the flip-flops 94 uW; on the sine 520 uW: flip-flops 205, clock
  130, the ones count 186.
- **Attempts on the encoder (the same scratch set-up, the sine):**
  1. the tree's buffers from sg13g2_buf_1 and sg13g2_buf_2 (flow/config.mk): 501 uW against
     520, slack and route unchanged (slow setup -1.63 ns, fast hold +0.213 ns, 0 violations):
     kept. Rising-edge flip-flops behind one kit inverter in the top (no clone a flip-flop) as
     well: 499 uW (164 uW with no data, against 224): not kept, for 2 uW more it needs the top,
     the co-simulation, the constraints and the ramp's capture edge changed.
  2. the ones count written as a balanced tree (five groups of three, then pairs): the same
     netlist after synthesis (Yosys and ABC restructure it), 499 uW; a denser floorplan (60 %
     instead of 30 %, less wire): the platform's power grid does not fit (PDN-0185).
  3. no code register (the code straight from the count of the captured thermometer): 573 uW,
     worse: the count's glitches reach the outputs and their loads.
- **Analysis.** The encoder's floor in this flow is ~500 uW on the sine: 19 flip-flops at
  ~33 fJ a clock edge pair and ~46 fJ a data toggle (the Liberty and the runs above), and a
  ones count that every thermometer change ripples through. With the analog supplies at
  0.951 mW on the sine, the row needs both parts near halved: the lines' tap wire (~100 uW at
  8.3 fF a tap), the VTC's always-on sinks (~170 uW, steered into a dummy drain outside the
  conversion, review item R5) and the encoder's thermometer register are the levers left; none
  was tried. The row stands unmet in signoff/pending with its figure: 1.435 mW on the sine
  and 1.122 mW on the ramp in the full sign-off run of this circuit, with the tree's buffers of
  attempt 1 (encoder 478 / 231 uW).


## VTC node at conversion start (review item R5)

- **nref_start_v sits 10.6-17.1 mV above the sampled node** over the six corners (12.1 mV at
  tt), against R5's 10 mV (vtc bench, schematic, the full sign-off run of the current circuit:
  nref_start_v less 0.6 V plus err_ref_mv). The review table had it met at 0.597 V, a figure
  from a VTC before the sampled and held well. Cause: the held well lifts the node at
  conversion start (~11 mV of it at tt, the cell's comment on XMsdr). Fix: none made; listed
  in signoff/pending (vtc_budgets).
