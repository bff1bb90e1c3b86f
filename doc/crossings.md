# silvern — crossings outside CI

Runs at crossings of the specification's ranges that the locked corners do not hold
(architecture, "Crossings"; review items R11 and R21). Each is run once, outside CI, by
`make crossings` (benches/crossings.toml adds the corners to the project's configuration).
All schematic.

## Span at the eight crossings (revision 2, slow-tap MIM 1.54u)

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

## Not run yet

vtc, lsb and ramp at the two R11 crossings (ss -20 C 1.32 V, ff 85 C 1.08 V) as whole benches;
their span figures are above. Listed in signoff/pending.

## First cut (for the record)

The first cut's vtc bench with only the capacitor section swapped gave a span of 11.9 LSB at ss,
85 C, 1.08 V with the fast capacitor, and 25.2 LSB at ff, -20 C, 1.32 V with the slow one
(schematic, first-cut circuit).
