Design review cases that held
=============================

Cases found by reading the plan and the specification that the project checked and found to
hold, in its own words, with what now covers each. The project's review table of R1 to R12 is
in ``doc/review.md``.

Arbiter offset was measured nowhere
-----------------------------------

The plan gives each arbiter an offset budget of 1 ps sigma, but no row, bench or model used it.
The stage bench measures only the lines (t1 - t2); the ramp and the DNL sweep run without
mismatch; a model that takes one arbiter's skew sweep moves all fifteen thresholds together.
Yet arbiter offsets add straight to the threshold differences: neighbouring thresholds differ
by sqrt(2) times the offset sigma, so a 6 ps sigma would give 8.5 ps (0.47 LSB) of code-width
spread with every locked row still met.

What covers it now: the ``arbiter`` bench sweeps one arbiter's d-to-ck skew with its real loads
and prints the skew at which its decision flips (``offset_ps``); the project's own row
``arbiter_offset_sigma`` (signoff/silvern.toml) holds its sigma over 30 fixed-seed mismatch runs
to 1 ps. The case held: the first cut gives a sigma of 6.19 ps (mean +10.0 ps; arbiter bench,
30 samples, tt, schematic, in the CI run), so the row fails and stands in the pending list. The
rule for the model, not built yet, stands in its description in the pending list: each of the
model's fifteen arbiters takes its own offset draw, with the sigma of that row.

Passive corners were paired only one way
----------------------------------------

The locked slow corners pair slow transistors with the slow (wcs) capacitor, and the fast
corner with the fast (bcs) one. The MIM capacitor is independent of the transistors on
silicon, so the case of slow transistors with the fast capacitor, which lowers the VTC gain
while the lines are at their slowest, was run by no planned bench, and the plan's span budget
(S of at least 14.5 at every corner) was not derived from it.

What covers it now: ``doc/crossings.md`` records the vtc bench at ss, 85 C, 1.08 V with the
fast capacitor and at ff, -20 C, 1.32 V with the slow one. The slow case gives the lowest span
of all runs, 11.9 LSB (the locked ss_hot gives 12.7): fewer than 14 codes. In this design the
node is only ~25% MIM, so the capacitor corner moves the gain by ~6%; the larger cause is the
LSB, which moves like logic speed. The span budget there is restated from these cases. The
slow corners are open and listed in ``signoff/pending``; the crossing stays a listed item until
the span is rebalanced, and then becomes a row.
