# silvern — review table

The project's one table of the plan's review items (R1 to R26) and of the two cases found by a
second reading of the plan, each with its test or run and its status: met, missed (with the
figure), or not built. All figures are schematic (nothing is drawn yet). "Integration runs" are
`signoff sim signoff/silvern.toml BENCH --corner ...` on the integrated revision-2 circuit
(the commit that adds this table); "CI" is the `signoff run` of `.ci/run`.

| id | failing case (short) | test or run | status (figure, run) |
|---|---|---|---|
| R1 | VTC gain counting only the MIM | vtc: gain_ps_per_mv, c_node_ff; ramp: vin_code15_v | met: gain 0.778 ps/mV, node 56.5 fF at tt (vtc); code 15 from 0.974 V at tt (ramp) |
| R2 | span below 14 codes at a corner | span bench at every corner (row span_lsb); ramp codes_all | missed: span 18.2 / 13.3 / 13.0 / 26.2 LSB at tt / ss_hot / ss_cold / ff_cold (span, integration runs); 13 codes at ss_hot and ss_cold (ramp) |
| R3 | LSB not tracking Iref | lsb: iref_exponent (row iref_exponent) | missed: the stage is switch-limited, the exponent stays near -0.5 (lsb; figures in signoff/pending) |
| R4 | nodes ending low at ss_cold | vtc: err_ref_mv, err_in_mv at 4 inputs | met: -1.71 / -1.75 mV at ss_cold (vtc, second VTC pass) |
| R5 | sink kick on vbn_vtc | vtc: vbn_kick_mv, nref_start_v | missed: kick 4.0 mV at tt against 2 (vtc); nref_start 0.597 V, within 10 mV: met |
| R6 | weak-PMOS detector edge and trip | vtc: trip_v, headroom_mv, det_delay_ps; offset: det_skew_ps | trip 0.40-0.49 V, headroom >= 106 mV: met; detector delay: see R17 |
| R7 | line ends loaded unlike the interior | lsb: end_dev_t1_pct, end_dev_t2_pct | missed (5 % budget): stage 1's input (dummy stage 0's tap) carries no MIM (R24), 5.5-8.9 % on t1 (lsb, second stage attempt) |
| R8 | capture into the encoder never checked | ramp margins from every arbiter's decision; each q drives a kit buffer | at tt met (688 / 1249 ps); at ss_hot / ss_cold the capture margin is -642 / -1009 ps (ramp): missed; the flow's therm-path slack is not built |
| R9 | model missing arbiter offset, D loading | lsb launch >= 16 x 27 ps; arbiter bench; model bench | arbiter bench built (offset_ps, resolve_ps); the model is not built |
| R10 | CI time | dnl and slice benches as command benches of <= 4 single-thread runs; sec_per_conversion in every log | built; the CI run's wall time is in the landing's note |
| R11 | crossings never run | doc/crossings.md (`make crossings`) | span at the eight crossings run once (doc/crossings.md); vtc, lsb and ramp at the two R11 crossings not run yet |
| R12 | a VTC-gain slip failing no row | model's fitted span and gain; planted model fault | not built (no model yet); the ramp prints vin_code15_v |
| R13 | starve devices in triode: LSB like logic | lsb: iref_exponent; lsb at every corner; span | lsb met at every corner (12.48-27.0 ps, span bench's lsb runs); iref_exponent and span missed (R2, R3) |
| R14 | arbiter offset 6.19 ps | arbiter bench, 30 samples (row arbiter_offset_sigma) | missed: 3.06 ps (tt, 30 samples, integration run), mean within 0.5 LSB |
| R15 | stage sigma 3.20 ps | stage bench, 30 samples (row stage_sigma) | met: 2.36 ps against 2.5 (tt, 30 samples, integration run); the plan's 1.5 ps missed |
| R16 | bootstrap cascode at ~1.6 V | vtc: stress_v (row stress_v) | bootstrap removed (PMOS switch); stress_v 1.320 V at ff_cold, 1.204 V at tt (vtc, second VTC pass): met at the limit |
| R17 | detector delay 365 ps | vtc: det_delay_ps (row det_delay) | missed: ~300 ps at tt, 360 ps at ss_cold (vtc) |
| R18 | margins on q flips only | ramp: margins from every sense node; swing: wrong_codes | built; an undecided arbiter is named and fails the margins; swing wrong_codes 0 at tt (swing); ss margins missed (R8) |
| R19 | power with no margin | ramp: power_mw and p_*_uw; hand sum in doc/sizing.md | met: 0.704 mW at tt (ramp), hand sum ~0.59 mW |
| R20 | jitter band undefined | jitter: band 250 kHz to each node's noise bandwidth, printed | built; stretch row missed (jitter, estimate) |
| R21 | passive crossings, span at 1.32 V | span at the six {ss, ff} x {1.08, 1.32 V} x {bcs, wcs} cases | run once (doc/crossings.md); S(1.32)/S(1.08) >= 0.82 met (the LSB falls with VDD); project corners not added yet |
| R22 | CI time with a serial ramp | ramp in 2 segments, swing 1, side by side; reltol 1e-3 in the slice and dnl runs | built; CI wall time in the landing's note |
| R23 | t1, sigma and line power together | sizing note first; stage_sigma; lsb t1/t2; power breakdown | t1 123 ps at tt (110 budget) missed; sigma met at 2.36; lines 285 uW (300) met |
| R24 | dummy stage 0 unequal, offset +1.5 LSB | both dummy stages 0 on the slow bias; ramp vin_code1_v; dnl and lsb ranges | built; code 1 from 0.626 V at tt (ramp) |
| R25 | tie resolution 370 ps, tap load | arbiter bench: resolve_ps; tap load in C_L | missed: 306 ps at tt (arbiter); pin load 4.8 fF counted in C_L |
| R26 | span above 16 or offset clips a sine | span_lsb_tt row; vin_code1_v; the sndr bench | missed: span 18.2 at tt (span); the sndr bench is not built |
| case A | arbiter offset measured nowhere | arbiter bench, project row arbiter_offset_sigma (1 ps sigma, 30 samples) | missed (R14) |
| case B | passives paired with transistors one way | crossings with passives swapped | run once for the span (doc/crossings.md) |

The two cases from the second reading of the plan (formerly a file of their own):

- **A. Arbiter offset was measured nowhere.** The plan gave each arbiter an offset budget of
  1 ps sigma, but no row, bench or model used it, yet arbiter offsets add straight to the
  threshold differences (neighbouring thresholds differ by sqrt(2) times the offset sigma).
  Covered by the arbiter bench and the project's row arbiter_offset_sigma.
- **B. Passive corners were paired only one way.** The locked slow corners pair slow
  transistors with the slow (wcs) capacitor and the fast corner with the fast one; on silicon
  the MIM is independent of the transistors. Covered by the crossings of benches/crossings.toml.
