# silvern — crossings outside CI

Runs of a block's shortest bench at crossings of the specification's ranges that the locked
corners do not hold (architecture, "Crossings outside CI"; review item R11). Each is run once,
outside CI. All schematic.

## Passives against transistors (VTC gain, span)

The locked slow corners pair slow transistors with the slow (wcs) passives and the fast corner
with the fast (bcs) ones. On silicon the MIM capacitor is independent of the transistors, so
the span S = gain x 400 mV / LSB is also run with the passives swapped.

How it was run: the vtc bench's deck as signoff wrote it for ss_hot and for ff_cold
(`signoff sim signoff/silvern.toml vtc`), with only the capacitor section of the kit changed
(cap_wcs to cap_bcs, and cap_bcs to cap_wcs), run by ngspice with the kit's start-up file. The
LSB has no MIM in its path and is the lsb bench's at the same corner.

| case | gain (ps/mV) | LSB (ps) | span (LSB) |
|---|---|---|---|
| ss, 85 C, 1.08 V, cap wcs (locked ss_hot) | 0.915 | 28.80 | 12.7 |
| ss, 85 C, 1.08 V, cap bcs | 0.857 | 28.80 | 11.9 |
| ss, -20 C, 1.08 V, cap wcs (locked ss_cold) | 0.963 | 32.65 | 11.8 |
| ff, -20 C, 1.32 V, cap bcs (locked ff_cold) | 0.877 | 14.74 | 23.8 |
| ff, -20 C, 1.32 V, cap wcs | 0.928 | 14.74 | 25.2 |
| tt (for reference) | 0.855 | 17.74 | 19.3 |

The slow case with the fast capacitor is the lowest span of all runs, 11.9 LSB: fewer than
the 14 codes that the specification requires at every corner. The locked slow corners are
already below 14 (12.7 and 11.8): in this first cut the LSB moves like logic speed (x1.62 at
ss_hot, x1.84 at ss_cold) while the gain moves little (the node is ~25% MIM, the rest the
detector gate and junctions, which follow the transistors). Span budget from these cases: with
the present tracking, the span at tt must be at least 14.5 / 11.9 x 19.3 = 23.5 LSB for the
slow case to keep 14.5, and the fast case then reaches about 31 LSB (code 15 from ~0.79 V).
The better fix is an LSB that follows the reference current more than the logic speed; both
are open (signoff/pending).

## Not run yet

ss -20 C 1.32 V; ff 85 C 1.08 V; tt with res and cap at bcs and wcs against tt transistors;
the lsb and ramp benches at any crossing. Listed in signoff/pending.
