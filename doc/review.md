# silvern — review table

The project's own table of the plan's review items R1 to R12 (faults found in the plan before
any circuit existed, and the fix that the architecture carries for each). Each row names the
test or run that covers it and the figure that run printed, or says "not yet run" and why.
All figures are schematic (no block is drawn yet) and come from `signoff sim
signoff/silvern.toml BENCH --corner CORNER` or from the CI run of `signoff run`, as named.
Cases from later readings of the plan, and what covers them, are in `doc/design_review.rst`.

| id | failing case (short) | test or run | figure (run, schematic) |
|---|---|---|---|
| R1 | VTC gain counting only the MIM | vtc at tt: gain_ps_per_mv, c_node_ff; ramp: vin_code15_v | gain 0.855 ps/mV, node 55.0 fF (vtc, tt); code 15 from 0.936 V (ramp, tt) |
| R2 | span below 14 codes at a corner | lsb and vtc at all four corners, span = gain x 400 / LSB; ramp codes at all corners | span 19.3 / 12.7 / 11.8 / 23.8 LSB at tt / ss_hot / ss_cold / ff_cold; codes 16 / 12 / 11 / 16 (ramp): unmet at the slow corners, listed |
| R3 | LSB not tracking Iref | lsb at tt with `--at iref_ua=8,10,12.5`: lsb_iref_ps_ua | 159 / 177 / 210 ps uA: not within 10%, listed (lsb_iref_tracking) |
| R4 | nodes ending low at ss_cold, start never re-arming | vtc at ss_cold, 5 conversions, inputs 0.6, 0.65, 0.8, 1.0 V: err_ref_mv, err_in_mv | -1.73 / -1.76 mV at ss_cold (-1.50 / -1.48 at tt): within 2 mV |
| R5 | sink kick on vbn_vtc, node start low | vtc: vbn_kick_mv, nref_start_v | kick 5.08 mV at tt against 2 mV: unmet, listed (vtc_budgets); nref_start 0.615 V (15 mV above 0.6 V) |
| R6 | weak-PMOS detector edge and trip | vtc at every corner: trip_v, headroom_mv, det_delay_ps; offset samples: det_skew_ps | trip 0.351 to 0.438 V, headroom >= 176 mV; detector delay 324 to 446 ps against 80 ps: unmet, listed; det_skew sigma 7.72 ps (offset, 30 samples) |
| R7 | line ends loaded unlike the interior | lsb: t1_k, t2_k, end_dev_t1_pct, end_dev_t2_pct | end stages within 1.8 % (t1) and 2.6 % (t2) of the interior mean at tt; at most 3.0 % at any corner |
| R8 | capture into the encoder never checked | ramp at every corner: capture_margin_ps, hold_margin_ps; each q drives a kit buffer | capture at the next clk fall: margins 231 / 136 / 58 / 1044 ps, hold 1410 / 235 / 422 / 1196 ps (tt / ss_hot / ss_cold / ff_cold); the flow's therm-path slack is not yet run (no flow yet) |
| R9 | model missing arbiter offset and D loading | lsb and stage launch start 600 and 400 ps ahead (all q = 1); arbiter bench; model | arbiter offset +10.0 ps, sigma 6.19 ps (arbiter); the model part is not yet run: no model yet |
| R10 | CI time | dnl as a command bench of 4 single-thread runs; every bench logs conversions and sec_per_conversion | dnl: 161 points, 4 runs, 8.5 min wall at tt, 11.8 s a conversion; the CI run's wall time is in the landing's note |
| R11 | crossings never run | doc/crossings.md | vtc at ss 85 C 1.08 V with the fast capacitor: span 11.9 LSB; ff -20 C 1.32 V with the slow capacitor: 25.2 LSB; the other crossings are not yet run (listed) |
| R12 | a VTC-gain slip failing no row | model prints fitted span and gain; the planted model fault | not yet run: no model yet; the ramp prints vin_code15_v (0.936 V at tt) |
