# silvern — review table

The project's one table of the plan's review items (R1 to R35) and of the two cases found by a
second reading of the plan, each with its test or run and its status: met, missed (with the
figure), or not built. "Full run" is the `signoff run signoff/silvern.toml` of the circuit with
the drawn array, the gate-capacitor dC, the fourth VTC pass and the second stage design (tap
driver at 250 uA; the run that set
`signoff/pending`; CI runs the same circuit): rows marked extracted simulate the drawn array's extracted netlist with the other
blocks as schematics; vtc, offset, stage, arbiter and jitter are schematic block benches.

| id | failing case (short) | test or run | status (figure, run) |
|---|---|---|---|
| R1 | VTC gain counting only the MIM | vtc: gain_ps_per_mv, c_node_ff; ramp: vin_code15_v | met: gain 0.791 ps/mV at tt (vtc, full run; the node's MIM 2.05u since the held well); code 15 from 0.974 V at tt (ramp, extracted, full run) |
| R2 | span below 14 codes at a corner | span bench at every corner (row span_lsb); ramp codes_all | span met: 17.36 / 14.65 / 15.40 / 22.03 LSB at tt / ss_hot / ss_cold / ff_cold, 14.70 and 19.70 at the two crossing corners (span, extracted, full run); codes_all met at ss_hot (15) and ss_cold (14), missed at x_ss_lv_bcs (13 codes), lost to timing (R8), not to the span |
| R3 | LSB not tracking Iref | lsb: iref_exponent (row iref_exponent) | missed: iref_exponent -0.23 to -0.47 over the six corners (lsb, extracted, full run); three recorded attempts (doc/failures.md) |
| R4 | nodes ending low at ss_cold | vtc: err_ref_mv, err_in_mv at 4 inputs | missed by 0.14 mV: -1.77 / -2.14 mV (reference / input) at ss_cold with the sampled well (vtc, full run; the third pass's well on the source met it at -1.71 / -1.82 but coupled a moving input onto the node) |
| R5 | sink kick on vbn_vtc | vtc: vbn_kick_mv, nref_start_v | missed: kick 4.16 mV at tt against 2 (vtc, full run); nref_start 0.610 V at tt, 10.6-17.1 mV above the sampled node over the corners (nref_start_v less the sampled node, 0.6 V plus err_ref_mv; vtc, full run) against 10 mV: missed |
| R6 | weak-PMOS detector edge and trip | vtc: trip_v, headroom_mv, det_delay_ps; offset: det_skew_ps | trip 0.43-0.51 V, headroom >= 104.6 mV (x_ss_hv_wcs): met (vtc, full run); detector delay: see R17 |
| R7 | line ends loaded unlike the interior | lsb: end_dev_t1_pct, end_dev_t2_pct | missed (5 % budget): end stages 4.6-11.7 % off the interior (lsb end_dev, extracted, full run); stage 1's input carries no dC (R24) |
| R8 | capture into the encoder never checked | ramp margins from every arbiter's decision; each q drives a kit buffer | met at tt, ff_cold and x_ss_hv_wcs (654 / 1484 / 760 ps capture, ramp, extracted, full run); missed at ss_hot (every arbiter decides, the last 911 ps after the capture edge) and at ss_cold and x_ss_lv_bcs, where arbiters stay undecided at the capture edge (93 / 97 arbiter-conversions); where the time goes at ss_cold in doc/failures.md |
| R9 | model missing arbiter offset, D loading | lsb launch >= 16 x 27 ps; arbiter bench; model bench | arbiter bench built (offset_ps, resolve_ps); the model is not built |
| R10 | CI time | dnl and slice benches as command benches of <= 4 single-thread runs; sec_per_conversion in every log | built; seconds per conversion in every slice and dnl log (48-53 s a conversion on the extracted array in the full run, the machine loaded); the CI wall time in the landing's note |
| R11 | crossings never run | doc/crossings.md (`make crossings`) | run once (doc/crossings.md): span at eight crossings; vtc, lsb and ramp at ff 85 C 1.08 V (every row met but iref_exponent and det_delay, as everywhere); ss -20 C 1.32 V is a project corner |
| R12 | a VTC-gain slip failing no row | model's fitted span and gain; planted model fault | not built (no model yet); the ramp prints vin_code15_v |
| R13 | starve devices in triode: LSB like logic | lsb: iref_exponent; lsb at every corner; span | the LSB now tracks the VTC gain through the gate-capacitor dC (span met everywhere, R2); the starve devices stay in triode at the trip and iref_exponent is missed (R3) |
| R14 | arbiter offset 6.19 ps | arbiter bench, 30 samples (row arbiter_offset_sigma) | missed: 3.68 ps over 30 samples, mean +7.5 ps (arbiter, tt, full run, schematic with the drawn taps' wire as capacitors; 3.06 ps before the wire entered the bench); three recorded attempts with a split by device group (doc/failures.md) |
| R15 | stage sigma 3.20 ps | stage bench, 30 samples (row stage_sigma) | met: 1.86 ps over 30 samples, 2.15 over 130 (row stage_sigma_130) against 2.5 (stage, tt, full run, drawn taps' wire); the first design's 2.94 over 130 mended by a 250 uA tap driver, longer switches; plan's 1.5 missed |
| R16 | bootstrap cascode at ~1.6 V | vtc: stress_v (row stress_v) | bootstrap removed; stress_v with the list widened to the gates on smp, smp_b and smpd: 1.388 V at ff_cold and 1.398 V at x_ss_hv_wcs (missed: the logic edges' Miller kick past the rails); the switch, steering and cascode pairs alone 1.3106 V at x_ss_hv_wcs (vtc, full run and fourth VTC pass) |
| R17 | detector delay 365 ps | vtc: det_delay_ps (row det_delay) | missed: 235-327 ps over the six corners (vtc, full run); a tracking clamp bias gave 196.5 ps at tt and was not kept (doc/failures.md) |
| R18 | margins on q flips only | ramp: margins from every sense node; swing: wrong_codes | built; wrong_codes 0 at tt, ff_cold, x_ss_lv_bcs and x_ss_hv_wcs with the sampled-well VTC (was 3 at tt and x_ss_hv_wcs: the input's well coupled its steps onto the node), 3 at ss_hot (decisions after the capture edge) and 1 at ss_cold (undecided arbiters) (swing, extracted, full run): missed |
| R19 | power with no margin | ramp: power_mw and p_*_uw; hand sum in doc/sizing.md | missed: the whole slice, encoder included, 1.435 mW at tt on the near-Nyquist sine, 1.122 on the ramp, against 1.0 (ramp, extracted, full run); three recorded attempts (doc/failures.md); hand sum in doc/sizing.md |
| R20 | jitter band undefined | jitter: band 250 kHz to each node's noise bandwidth, printed | built; stretch row missed: 23.7 ps at tt (jitter, estimate, full run) |
| R21 | passive crossings, span at 1.32 V | span at the six {ss, ff} x {1.08, 1.32 V} x {bcs, wcs} cases | run (doc/crossings.md): span 14.99-19.04 at the eight crossings; S(1.32 V)/S(1.08 V) 1.23 (ss) and 1.03 (ff), met; the lowest- and highest-span crossings are project corners |
| R22 | CI time with a serial ramp | ramp in 2 segments, swing 1, side by side; reltol 1e-3 in the slice and dnl runs | missed: CI 4569 s (76.2 min) on a clean clone of commit 90406d2 against 30 (signoff/pending, ci_time); a conversion's cost measured (doc/sizing.md, "CI time of the slice benches"): device evaluation is 82 % of it and the extraction splits each multi-finger device into its fingers (912 devices against 572) |
| R23 | t1, sigma and line power together | sizing note first; stage_sigma; lsb t1/t2; power breakdown | t1 132 ps at tt on the extracted array (110 budget) missed (lsb, full run); sigma met at 1.86 ps; the Vernier array's 583 uW at tt is within a power row that is missed (R19) |
| R24 | dummy stage 0 unequal, offset +1.5 LSB | both dummy stages 0 on the slow bias; ramp vin_code1_v; dnl and lsb ranges | built; code 1 from 0.626 V at tt (ramp, extracted, full run) |
| R25 | tie resolution 370 ps, tap load | arbiter bench: resolve_ps; tap load in C_L | missed: 289-317 ps at tt over 30 samples (arbiter, full run, schematic with the drawn taps' wire); pin load 4.8 fF counted in C_L |
| R26 | span above 16 or offset clips a sine | span_lsb_tt row; vin_code1_v; the sndr bench | met: span 17.36 at tt (span, extracted, full run); the sndr bench is not built |
| R27 | last decision past the capture at ss; no latency budget | ramp decide_last_ps; vtc start_ps, sink_on_ps; lsb t1 at every corner; arbiter resolve_ps at tt and ss_cold; the layout script's tap wire | not built: the capture clock, the redrawn array and the project row decide_last <= 3450 ps (it comes with them); printed: decide_last 3346 ps tt, 4911 ss_hot, 2516 ff_cold, 3240 x_ss_hv_wcs, 4379 / 4669 over the decided conversions at ss_cold / x_ss_lv_bcs (ramp, extracted, full run); the arbiter bench runs at tt only; the layout script prints tap wire lengths, not fF (signoff/pending, conversion_timing) |
| R28 | jitter integrated from a static point | jitter bench: per-edge white and flicker parts and their sum | not built: the bench prints the static-point estimate (23.7 ps) and an edge-band figure (1.12 ps) at tt (jitter, schematic, full run), not the per-edge sum; no model (signoff/pending, jitter) |
| R29 | stress_v on the logic's own Miller kick | vtc stress_v; the kit chain's figure in the pending row | row kept with its list and limit: missed at 1.398 V (vtc, schematic, full run); the switch, steering and cascode pairs alone 1.3106 V (fourth VTC pass); the kit inverter chain's figure is not measured by the project: not built (signoff/pending, stress_v) |
| R30 | VTC node 11 % MIM | vtc: c_node_ff, MIM share, inl_ps | not built: c_node_ff 58.0 fF at tt, ~11 % of it MIM (hand figure); inl_ps 0.44-2.95 ps over the corners (vtc, schematic, full run); the MIM and detector-gate shares are not printed (signoff/pending, vtc_budgets) |
| R31 | a narrower pitch alone leaves the tap wire | the layout's tap wire for a trial column and the array; lsb at ss_cold | not built: no arbiter split by input, no trial column; the array keeps its 17.14 um pitch and 8.3 / 8.0 fF a tap (extracted) (signoff/pending, array_taps) |
| R32 | no stage reaches t1 <= 170 ps at ss | ramp margins at every corner; flow slack against the capture clock | t1 budgets met: 181.9 / 186.7 / 181.9 ps at ss_cold / ss_hot / x_ss_lv_bcs against 190, 132.4 at tt against 135 (lsb, extracted, full run); the delayed capture clock is not built, so the flow times against clk (signoff/pending, conversion_timing) |
| R33 | clk to start below the recorded detector | vtc: start_ps, sink_on_ps, det_delay_ps, headroom_mv | printed at every corner (vtc, schematic, full run); missed: detector 297 / 327 / 301 ps at ss_cold / ss_hot / x_ss_lv_bcs against 250, clk to start 963 / 1011 / 943 ps against 700 and 737 ps at tt against 500; headroom >= 104.6 mV (signoff/pending, vtc_latency) |
| R34 | sink steered in before the input switch cuts off | vtc at tt, ss_cold, ff_cold: gain and inl_ps at five inputs, sampled error | not built: the sink is in 472 ps after the clk fall at ss_cold, 301 at tt (sink_on_ps, vtc, schematic, full run); its order against the input switch's cut-off is not measured; the bench converts four inputs (signoff/pending, vtc_latency) |
| R35 | SNDR stretch row tight at R26's amplitude | sndr bench (10 samples); span rows; the model's SNDR | not built: no model and no sndr bench; span 17.36 at tt (span, extracted, full run) (signoff/pending, sndr) |
| case A | arbiter offset measured nowhere | arbiter bench, project row arbiter_offset_sigma (1 ps sigma, 30 samples) | missed (R14) |
| case B | passives paired with transistors one way | crossings with passives swapped | run (doc/crossings.md): with the gate-capacitor dC the LSB no longer follows the passive corner (18.29-18.31 ps at tt) |

The two cases from the second reading of the plan (formerly a file of their own):

- **A. Arbiter offset was measured nowhere.** The plan gave each arbiter an offset budget of
  1 ps sigma, but no row, bench or model used it, yet arbiter offsets add straight to the
  threshold differences (neighbouring thresholds differ by sqrt(2) times the offset sigma).
  Covered by the arbiter bench and the project's row arbiter_offset_sigma.
- **B. Passive corners were paired only one way.** The locked slow corners pair slow
  transistors with the slow (wcs) capacitor and the fast corner with the fast one; on silicon
  the MIM is independent of the transistors. Covered by the crossings of benches/crossings.toml.
