# Hand sizing

## Arbiter

The cell is `cells/silvern_arbiter.sp`. It is a sense-amplifier flip-flop. ck goes through two
inverters to cki, which clocks the StrongARM's tail and precharge. d goes through the same first
inverter and then four small ones. dp is the true signal and drives M1. db = not dp drives M2.
A NAND SR latch holds the decision. The figures below were taken at tt, 1.2 V, 27 C, Iref 10 uA,
with the taps of the present line pieces (benches/arbiter.sp).

Kit facts used here come from the model files under `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models`:
- A_Vt is 3.9 mV·um for the NMOS and 2.2 mV·um for the PMOS (`sg13g2_moslv_mismatch.lib`,
  delvto divided by sqrt(W·L)).
- The oxide is 2.24 nm for the NMOS and 1.97 nm for the PMOS, so Cox is about 15 and 17.5 fF/um²
  physical, or roughly 11–12 fF/um² in inversion.
- At 1.2 V and 250 MHz, each fF that switches once per conversion costs 0.36 uW.

### Input load per pin (R25)

Each tap sees only the first inverter: NMOS 0.7/0.18 plus PMOS 0.7/0.18, with 0.126 um² of gate each.
- Gate: 0.252 um² × ~12 fF/um² ≈ 3.0 fF.
- Overlap: about 0.3 fF/um per side, so ≈ 0.4 fF. It is Miller-doubled while the output swings.
- Hand total: **≈ 3.5–4 fF a pin**, equal on d and ck. The two first inverters are identical, and each
  drives an inverter 2 of the same width, so the Miller load is nearly equal as well.

The arbiter's input is part of each line stage's C_L, so it also sets the tap slope. In the bench,
growing the inverter from 0.6/0.6 L 0.18 to 0.8/0.8 L 0.26 (+2 fF) lowered the d tap's 20–80% slope
from 8.2 to 7.0 mV/ps. The pin load is therefore worth only as much matching area as the line's own
C_L (≈ 12 fF here) allows. Because σ_t = σ_V·C_L/I, a larger arbiter input gains less than Pelgrom suggests.

### Offset sigma, by sigma-V over slope

- **First inverters (the larger term).** The trip sigma is about ½·sqrt(σVtn² + σVtp²), with the
  NMOS and PMOS gm about equal at the trip.
  - σVtn = 3.9/sqrt(0.126) = 11.0 mV and σVtp = 2.2/sqrt(0.126) = 6.2 mV, so σ_trip ≈ 6.3 mV per inverter.
  - Over the present taps this gives 6.3/7.9 mV/ps ≈ 0.80 ps on d. The fast line's ck tap is steeper
    (its measured slope sits beside the simulated figures below), so the ck term is smaller.
  - Over the 11–17 mV/ps taps of the redesigned lines, each term is 0.37–0.57 ps, or 0.5–0.8 ps
    for the pair.
- **Chain inverters (sharp edges).** These are the d path's inverter 2, its two delay inverters and
  ck's inverter 2. Each has an NMOS of 0.3/0.13 (19.7 mV) and a PMOS of 0.6/0.13 (7.9 mV), or
  0.2/0.4 for the small ones, so σ_trip ≈ 10–12 mV per inverter. Their input edges are ≈ 30–40 mV/ps,
  giving ≈ 0.3 ps each and ≈ 0.6 ps rss for the four.
- **Input pair.** M1 and M2 are each 0.7/0.13 (12.9 mV), so the pair is 18 mV. Over dp's edge of
  ≈ 35 mV/ps this is ≈ 0.5 ps. The both-high window around a tie spreads it further.
- **Sum.** sqrt(0.80² + 0.53² + 0.6² + 0.5²) ≈ **1.2–1.3 ps** on the present taps, against the 1.0 ps row.
  - The first inverters are not the only large term. The small chain inverters and the pair add about
    as much as they do.
  - What would come next: larger chain inverters (2× area each halves their variance, at about
    +1 fF per node), M1 and M2 at 1.4/0.13, and the line redesign's steeper taps.

### Resolution time (R25)

resolve_ps is measured from the ck pin to q at VDD/2.
- **ck to cki ≈ 80 ps.** The first inverter waits for the slow tap: it sees a 150 ps, 0–100% ramp
  and trips near mid-rail. Inverter 2 at L 0.16 then drives ~4.5 fF.
- **StrongARM ≈ 40 ps** to separate the sense nodes when the inputs have settled.
  - The common-mode fall of on and op by ≈ 0.4 V is I_tail·t/C: ≈ 5 fF · 0.4 V / ~100 uA ≈ 20 ps.
  - Regeneration has τ = C/gm ≈ 5 fF / (0.45 + 0.25 mS) ≈ 7 ps. Going from 50 mV to 0.6 V takes
    ln(12)·7 ≈ 17 ps.
- **NAND latch and q ≈ 50–60 ps** into ≈ 5 fF (a buf_1 input, NAND2, drains).
- **Hand total: ≈ 170 ps with settled inputs.** The bench's clean case, 70 ps of lead, gives 218 ps.
- **At a 1 ps tie the budget is lost.** The inputs are still moving when the tail turns on: both are
  high for one inverter delay, then db falls. The pair leaves the sense nodes close together at the
  end of the common-mode phase, and the regeneration starts from a few mV. With τ ≈ 7 ps that alone
  would cost ~50 ps more. The measured 675 ps says the effective τ near the tie is much larger,
  because the sense nodes sit near the PMOS threshold with little gm. The 200 ps target would need
  a clean-case delay of ≈ 110 ps and a regeneration τ of a few ps. Neither is reachable while the
  first inverter alone costs ~50 ps on a 150 ps tap.

### Power (switched C per conversion, tt, 1.2 V, 250 MHz)

| node | C (hand, fF) | switches |
|---|---|---|
| dn, cn (first inverters' outputs: two 0.7 drains, inverter 2 gates) | 3 + 3 | every conversion |
| dp0, da, dp, db (d chain) | 2 + 1.5 + 2.5 + 1.5 | every conversion |
| cki (tail 2u, four precharge gates, wire) | 4.5 | every conversion |
| on or op (one falls), x1 and x2, tail | 4 + 3 + 1 | every conversion |
| q, qb (latch, buf_1 inputs) | 5 + 5 | only when the decision changes |

- Every conversion switches ≈ 26 fF, or **≈ 9.4 uW**.
- The first inverters add crowbar current on the slow taps: ≈ 3 fC per edge over 4 edges, or ≈ 3 uW.
- The hand sum is **≈ 12–13 uW** with the latch holding and ≈ 16 uW with the latch moving, against
  ≈ 8.7 uW a tap (130 uW for 15).
- The two setup-match inverters cost ≈ 1.4 uW. The rest goes to the slow-tap crowbar and the tail/cki node.

### Simulated (schematic), beside the hand figures

Each row names the command that produced it. tt is 1.2 V, 27 C, Iref 10 uA. The d/ck taps come from
the present line pieces (silvern_dstage nst=4/6).

| figure | hand | simulated | command |
|---|---|---|---|
| offset, nominal, ps | ≈ 0 (setup-matched) | -2.685 tt · +5.78 ss_cold · -3.37 ff_cold | `signoff sim signoff/silvern.toml arbiter --corner tt --samples 0 -j 2`; `... --corner ss_cold,ff_cold --samples 0 -j 2` |
| offset over 30 samples, mean / sigma, ps | ≈ 0 / 1.2–1.3 | **-2.59 / 3.29** (range -10.6 to +4.4) | `signoff sim signoff/silvern.toml arbiter --corner tt --samples 30 -j 2` |
| resolve_ps at a 1 ps tie | ≈ 170 + regeneration | **674.7** tt · 1473 ss_cold · 372 ff_cold; 634–757 over the 30 samples | as above |
| q after ck, 70 ps lead (settled inputs), ps | ≈ 170 | 218 | scratch deck of the bench circuit, fixed skews (build/scratch) |
| arbiter supply power, latch holding / moving, uW | 12–13 / 16 | 12.96 / 17.79 tt · 10.12 / 12.95 ss_cold · 16.31 / 22.60 ff_cold | arb_power_hold_uw, arb_power_flip_uw of the runs above |
| input C, d / ck, fF | 3.5–4 each | 3.52 / 3.52 | scratch deck build/scratch/cin.sp: charge through 0 V ammeters at the pins over one rising edge / 1.2 V, tt |
| tap slope 20–80 %, d / ck, mV/ps | 11–17 (redesigned lines) | 7.86 / 9.68 | the same scratch deck |

The simulated sigma is 2.5 times the hand sum. The sum treats each inverter's trip mismatch as a fixed
time shift. In this cell a near-tie decision is made while dp and db are both high, one inverter
delay long, and while the StrongARM is still listening, about 40 ps after the tail turns on. So the
delays of the d chain and of ck's inverter 2 move the flip point one for one. The 30 fixed-seed
samples measure this, and the hand sum above leaves it out.

Scratch runs turned the mismatch off per device group with `mm_ok=0`. Each group had 10 seeds (2–11),
against 4.34 ps for the full cell on the same seeds:

| mismatch off in | sigma, ps |
|---|---|
| the first inverters | 2.84 |
| the chain inverters | 2.46 |
| the StrongARM and latch | 4.52 |
| every arbiter device | 0.43 (the line pieces and the bench) |

With 10 samples these figures carry about ±25 % each.

What this suggests:
- The first inverters and the chain each carry roughly half of the variance.
- The sense amplifier's own devices carry little.
- Doubling the chain widths moved the mean by 27 ps and gave no clear gain (3.99 ps, 10 seeds).
