# silvern — crossings outside CI

Runs at crossings of the specification's ranges that the locked corners do not hold
(architecture, "Crossings"; review items R11 and R21). Each is run once, outside CI, by
`make crossings` (benches/crossings.toml adds the corners to the project's configuration).
Each section says whether its runs were schematic or on the extracted array.

## Span at the eight crossings (gate-capacitor dC, extracted array)

`signoff sim benches/crossings.toml span --corner x_ss_lv_bcs,x_ss_hv_wcs,x_ss_hv_bcs,x_ff_lv_bcs,x_ff_lv_wcs,x_ff_hv_wcs,x_tt_bcs,x_tt_wcs -j 8`
on the commit that sets the slow-tap gate capacitor to l=0.44u (the array extracted, Magic "c";
the VTC, bias and clock buffer schematic), before the two cases below became project corners;
the locked corners from `signoff sim signoff/silvern.toml span --corner tt,ss_hot,ss_cold,ff_cold -j 8`
on the same circuit.

| case | gain (ps/mV) | LSB (ps) | span (LSB) |
|---|---|---|---|
| ss, -20 C, 1.08 V, passives bcs (now project corner x_ss_lv_bcs) | 0.8640 | 23.06 | 14.99 |
| ss, -20 C, 1.32 V, passives wcs (R11 crossing; now project corner x_ss_hv_wcs) | 0.8485 | 17.82 | 19.04 |
| ss, -20 C, 1.32 V, passives bcs | 0.8310 | 17.84 | 18.63 |
| ff, 85 C, 1.08 V, passives bcs (R11 crossing) | 0.7324 | 18.43 | 15.90 |
| ff, 85 C, 1.08 V, passives wcs | 0.7602 | 18.42 | 16.51 |
| ff, 85 C, 1.32 V, passives wcs | 0.7316 | 17.14 | 17.08 |
| tt, passives bcs | 0.7825 | 18.31 | 17.10 |
| tt, passives wcs | 0.7990 | 18.29 | 17.48 |
| locked tt | 0.7907 | 18.30 | 17.29 |
| locked ss_hot (ss, 85 C, 1.08 V, wcs) | 0.8806 | 23.34 | 15.09 |
| locked ss_cold (ss, -20 C, 1.08 V, wcs) | 0.8954 | 23.04 | 15.54 |
| locked ff_cold (ff, -20 C, 1.32 V, bcs) | 0.8360 | 16.26 | 20.57 |

What the runs show:
- Every case lies within 14 to 24, and at tt within 16.3 to 17.7 for all three passive corners.
  The lowest of all is the crossing ss, -20 C, 1.08 V with the fast passives (14.99, below the
  locked corners' least, 15.09 at ss_hot); the highest crossing is ss, -20 C, 1.32 V with the
  slow passives (19.04; ff_cold's 20.57 stays the highest overall). These two are project
  corners in signoff/silvern.toml, so every row without a corner list runs there in CI.
- The gate capacitor no longer carries the MIM's corner: the LSB at tt is 18.31 / 18.30 / 18.29
  ps for bcs / typ / wcs passives (the MIM gave 15.3 / 17.1 / 19.1), and the span moves only with
  the VTC's own node capacitor (0.783 / 0.791 / 0.799 ps/mV).
- S(1.32 V)/S(1.08 V): 19.04 / 15.54 = 1.23 at ss, -20 C with wcs passives; 17.08 / 16.51 = 1.03
  at ff, 85 C with wcs; both above the plan's 0.82 floor.

## Vtc, lsb and ramp at the R11 crossing ff, 85 C, 1.08 V (extracted array)

`signoff sim benches/crossings.toml vtc lsb ramp --corner x_ff_lv_bcs -j 1` (the second line of
`make crossings`), the array extracted, the other blocks schematic:

| bench | figure | value | row |
|---|---|---|---|
| ramp | codes, reversals | 16, 0 | met (codes_tt, codes_all, monotonic) |
| ramp | vin_code1_v, vin_code15_v | 0.6258, 1.0 V | |
| ramp | capture / hold margin | 422.4 / 1400.4 ps | met (project rows, 150) |
| ramp | power | 0.697 mW | met (1.0) |
| lsb | LSB, t1 / t2 means | 18.43 ps, 147.0 / 128.6 ps | met (12-30) |
| lsb | iref_exponent | -0.495 | missed (project row -1.1 to -0.9), as at every corner |
| vtc | gain, sampled error (ref / in) | 0.7324 ps/mV, -1.78 / -1.78 mV | |
| vtc | det_delay_ps | 241.8 ps | missed (project row 150), as at every corner |
| vtc | stress_v | 1.087 V | met (1.32) |

At this crossing the slice converts as at the locked corners: every row that the locked
corners meet is met here, and the two that miss (iref_exponent, det_delay) miss everywhere.

The other R11 crossing (ss, -20 C, 1.32 V, wcs) is the project corner x_ss_hv_wcs: every bench
runs there in CI, with its figures in the README's table.

## Span at the eight crossings (revision 2, slow-tap MIM 1.54u, schematic; superseded)


`signoff sim benches/crossings.toml span --corner x_ss_lv_bcs,x_ss_hv_wcs,x_ss_hv_bcs,x_ff_lv_bcs,x_ff_lv_wcs,x_ff_hv_wcs,x_tt_bcs,x_tt_wcs -j 2`
(the span bench: the vtc and lsb decks at the corner). The six {ss, ff} x {1.08, 1.32 V} x
{passives bcs, wcs} cases that no locked corner holds, ss at -20 C and ff at 85 C, and tt
transistors with the passives at both ends; the locked corners from the CI-equivalent
`signoff run` of the same circuit, for comparison.

| case | gain (ps/mV) | LSB (ps) | span (LSB) |
|---|---|---|---|
| ss, -20 C, 1.08 V, passives bcs | 0.8465 | 21.30 | 15.90 |
| ss, -20 C, 1.32 V, passives wcs (R11 crossing) | 0.8313 | 20.23 | 16.44 |
| ss, -20 C, 1.32 V, passives bcs | 0.8158 | 16.29 | 20.03 |
| ff, 85 C, 1.08 V, passives bcs (R11 crossing) | 0.7233 | 13.89 | 20.83 |
| ff, 85 C, 1.08 V, passives wcs | 0.7543 | 17.30 | 17.44 |
| ff, 85 C, 1.32 V, passives wcs | 0.7053 | 15.26 | 18.49 |
| tt, passives bcs | 0.7701 | 15.28 | 20.17 |
| tt, passives wcs | 0.7868 | 19.06 | 16.52 |
| locked tt | 0.7783 | 17.15 | 18.16 |
| locked ss_hot (ss, 85 C, 1.08 V, wcs) | 0.8891 | 26.80 | 13.27 |
| locked ss_cold (ss, -20 C, 1.08 V, wcs) | 0.8786 | 27.00 | 13.01 |
| locked ff_cold (ff, -20 C, 1.32 V, bcs) | 0.8163 | 12.48 | 26.17 |

What the runs show:
- Every crossing lies within 14 to 24; the lowest and highest spans of all runs are the locked
  ss_cold (13.0) and ff_cold (26.2), both outside. The lowest crossing is ss, -20 C, 1.08 V with
  the fast passives (15.9), the highest ff, 85 C, 1.08 V with the fast passives (20.8).
- The LSB falls as VDD rises (ss at -20 C: 21.3 ps at 1.08 V, 16.3 ps at 1.32 V with bcs), so
  S(1.32 V)/S(1.08 V) is above 1 (1.26 at ss with bcs), far from the plan's 0.82 floor: the
  stage's edge current is partly switch current, which grows with VDD.
- The passives move the LSB (a MIM difference, 15.3 / 17.1 / 19.1 ps at tt for bcs / typ / wcs)
  but hardly the VTC gain (0.770 / 0.778 / 0.787 ps/mV: the node is ~10 % MIM), so the span
  follows the MIM corner inversely. The plan's remedy is a node of mostly MIM (R21), which the
  VTC's power budget did not yet allow (doc/sizing.md, VTC).
- The lowest- and highest-span crossings (15.9 and 20.8) are not yet project corners in
  signoff/silvern.toml: the span rows already fail at the locked corners, which are more extreme
  (signoff/pending, "crossings").

## First cut (for the record)

The first cut's vtc bench with only the capacitor section swapped gave a span of 11.9 LSB at ss,
85 C, 1.08 V with the fast capacitor, and 25.2 LSB at ff, -20 C, 1.32 V with the slow one
(schematic, first-cut circuit).
