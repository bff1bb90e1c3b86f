# silvern — hand sizing

Each block sized by hand before it was simulated: loads, currents, areas, power, each figure
with its equation; the simulated figures (schematic, with the command that made each) beside
them. The power sum of the whole slice (review item R19) is the last section.

## Delay stage and line bias

Block: `cells/silvern_dstage.sp` (one stage, the same cell in both lines), the slow taps' dC (kit NMOS gate capacitors; MIMs before the third attempt)
(typed by `cells/gen_vernier.py` into `cells/silvern_vernier.sp`) and the line section of
`cells/silvern_bias.sp`. Operating point: tt, 1.2 V, 27 C, Iref 10 uA. Second attempt: both lines
at ONE current, the LSB from a capacitance difference (architecture: "a capacitance difference at
one current meets the same figures"). Hand figures first, each with its equation; simulated
figures (schematic) beside them with their commands.

### Principle

    t1 = t0 + (C_L + dC) V_sw / I      t2 = t0 + C_L V_sw / I      LSB = t1 - t2 = dC V_sw / I

t0 and C_L cancel as before; now the bias current is common too, so a bias error eps_b moves the
LSB by eps_b * LSB (~0.5 ps at 3 %), not each line's whole stage delay (the first attempt's
separate one-finger diodes gave sigma(t1 - t2) = 96 ps this way).

### Devices

| device | size | role |
|---|---|---|
| XMN1s | 1.8u / 0.13u | NMOS switch of inverter 1 (measured edge: mid falling), at the output |
| XMN1t | 6 x (1u / 0.4u), 2.4 um2 | NMOS starve at the rail, gate vbn |
| XMP2s | 2.7u / 0.13u | PMOS switch of inverter 2 (measured edge: out rising), at the output |
| XMP2t | 6 x (1u / 0.26u), 1.56 um2 | PMOS starve at the rail, gate vbp |
| XMP1r, XMN2r | 0.75u, 0.5u / 0.13u | reset edge, plain (unstarved) |
| dC (slow taps 1..16) | cap_cmim 1.45u x 1.45u | ~3.4 fF: 2.1 um2 x 1.5 fF/um2 + 5.8 um x 0.04 fF/um edge |
| line diodes | 4-unit series stacks of the starve units | NMOS 1u/0.4u x 4, PMOS 1u/0.26u x 4, 6.25 uA each |

Starve at the rail, switch at the output: the starve device's gate area lies between two DC
nodes, so matching area costs no switched capacitance (at the output its Cgs sits on the inner
node, which the first attempt had to empty: ~80 ps an inverter). R3's condition C_vr <= 0.2 C_L
is not met (below); with one current the charge share is common to both lines and cancels in
t1 - t2, which is what R3 protects.

Currents: I = 6 fingers / (1/4 of a unit) = 24 x 6.25 uA = 150 uA (DC mirror value). Bias line
section: 5 uA (master) + 6.25 + 6.25 = 17.5 uA -> 21 uW (hand; not simulated apart); with the VTC
section's 15 uA the bias block draws 32.5 uA, 39 uW (hand).

### C of each node (estimates: gate ~1.5 fF/um at L = 0.13u incl. overlaps, drain ~0.6 fF/um)

    C_mid = XMN1s drain 1.1 + XMP1r drain 0.5 + XMP2s gate 4.1 + XMN2r gate 0.75 + wire 0.3 = 6.7 fF
    C_out = XMP2s drain 1.6 + XMN2r drain 0.3 + next XMN1s gate 2.7 + next XMP1r gate 1.1
          + arbiter input 1.5 + tap wire 1.0 + stage wire 0.5 = 8.7 fF (fast tap), + dC 3.4 = 12.1 fF (slow)
    C_n1  = XMN1t drain ~2 + overlap ~1.8 + XMN1s source 1.1 + wire 0.2 ~ 5 fF  (0.75 C_mid: R3's 0.2 not met)

### Delays, LSB (V_sw = 0.6 V)

    current part t = C V_sw / I at 150 uA: mid 27 ps + out 35 ps = 62 ps; t0 ~ 2 x 15 ps -> t2 ~ 92 ps
    LSB = dC V_sw / I = 3.4 fF x 0.6 V / 150 uA = 13.6 ps

Simulated (`signoff sim signoff/silvern.toml lsb --corner tt,ss_hot,ss_cold,ff_cold -j 2`, schematic):

| corner | LSB ps | t1 ps | t2 ps | iref_exponent | end dev t1 / t2 % | array power uW | ones |
|---|---|---|---|---|---|---|---|
| tt | 17.63 | 115.5 | 97.8 | -0.49 | 5.5 / 3.1 | 559 | 15 |
| ss_hot | 25.62 | 160.2 | 134.6 | -0.52 | 7.6 / 3.9 | 440 | 15 |
| ss_cold | 26.44 | 162.9 | 136.4 | -0.58 | 8.9 / 4.6 | 442 | 15 |
| ff_cold | 13.07 | 89.7 | 76.6 | -0.61 | 3.4 / 1.4 | 702 | 15 |

The hand LSB errs low by 1.3x at tt: the edge current at the trip is ~115 uA, not 150 uA, because
the switches, not the starve devices, limit the edge there. The stage bench reads the starve
devices' Vds at the trip: NMOS n1 = 0.12-0.13 V against vdsat 0.25 V, PMOS VDD - p2 = 0.25-0.29 V
against 0.33-0.37 V (sat_margin_n_mv -142..-108, sat_margin_p_mv -115..-34 at tt, 30 samples; ss_cold
-141..-129 / -157..-144, 2 samples): in triode at the trip. The input of each inverter is still
ramping when its output crosses VDD/2, so the switch drop is 0.3-0.45 V. The stage is part logic:
iref_exponent -0.49..-0.61 (target -1.1..-0.9, missed) and the LSB spreads 2.0x from ff_cold to
ss_cold (logic speed), so ff_cold sits at 13.07 ps, below the 13.5 ps target (the locked row's
12 ps holds). The speed and mismatch rows forced this: 4 fingers (100 uA) with 1.5u/2.25u
switches gave 125 / 105 ps a stage; the starve devices saturate only when the switch is strong
against the starve current, which costs the previous node's C (2.25u/3.4u switches: t1 128 ps).

Bias drift over a conversion (lsb bench, vbn_s/vbp_s at 13 ns against 1 ns): below 0.5 mV at
every corner.

### Mismatch

    per stage: switch Vt over the input slope (NMOS 1.8u/0.13u: sigma_Vt = 3.9/sqrt(0.234) = 8 mV,
    tap slope ~ 10 mV/ps -> ~0.8 ps), starve current (NMOS 2.4 um2: 2.5 mV, PMOS 1.56 um2: 1.8 mV),
    reset devices' fight (0.5u NMOS: 15 mV); sigma(t1 - t2) = sqrt(2) x sigma(stage)

A scratch split on an earlier size set (switches 1.5u/2.25u, 100 uA; mismatch turned off with
mm_ok=0 on all stage devices but one group, 8 seeds, build/scratch): switches alone 1.87 ps,
starve devices alone 1.28 ps, reset devices alone 0.81 ps (each with the bias and arbiters
drawn): the switches dominate. Simulated, final sizes
(`signoff sim signoff/silvern.toml stage --corner tt --samples 30 -j 2`, schematic):
sigma(t1 - t2) = 2.11 ps (dt 13.96..22.21 ps, mean 18.4), against 2.5 ps locked, 1.5 ps plan.
t1 (stage 8) 109.8..124.8 ps, mean 116.2; t2 91.2..102.7 ps, mean 97.7 (the bias error moves
both lines together: sigma(t1) 3.7 ps, sigma(t1 - t2) 2.1 ps).

### Power: N C VDD^2 f (0.36 uW per fF at 1.2 V, 250 MHz)

    34 x (6.7 + 8.7) fF + 16 x 3.4 fF = 578 fF -> 208 uW (hand), plus crowbar while each reset
    device fights its switch on the input ramp

Simulated: line_power_uw = 284.2..285.5 uW at tt (stage bench, 30 samples; the line stages on
their own supply, scaled from 20 stages to 34), 226.5 uW at ss_cold (2 samples). The whole array
with arbiters (lsb bench power_vernier_uw): 559 uW at tt.

### Supply: S(1.32 V)/S(1.08 V) ~ LSB(1.08 V)/LSB(1.32 V)

`signoff sim signoff/silvern.toml lsb --corner ss_cold,ff_cold --at vdd=1.08,1.32 -j 2` (schematic):
ss_cold LSB 26.44 ps (1.08 V) / 20.14 ps (1.32 V), ratio 1.31; ff_cold 15.40 / 13.07 ps, ratio 1.18
(target >= 0.82: met). The LSB falls with VDD (the edge current at the trip is switch-limited,
logic speed), where the equation alone (V_sw ~ VDD/2 at a fixed current) would make it rise. The
span then rises with VDD by up to 1.31x at ss: the lowest span moves to 1.08 V at ss (LSB 26.4 ps),
which doc/crossings.md (R21) should take up. iref_exponent -0.58 / -0.54 (ss 1.08 / 1.32 V),
-0.48 / -0.61 (ff). All 15 q read 1 in every run.

### Third attempt: a gate capacitor for dC

Why (doc/failures.md, "third attempt"): the next stage trips when the slow tap reaches V_eff, and
with its switch over a saturated starve device V_eff >= Vt_n + Vov_switch + Vdsat. A linear dC
(the MIM) makes LSB = dC V_eff / I, which carries Vt_n, the supply and the MIM's +-10 % cap corner:
x1.57 from tt to ss_cold, x0.73 to ff_cold, against the VTC gain's x1.13 / x1.05. A kit NMOS with
its gate on the slow tap and drain, source and body on VSS takes its charge mostly above its own
threshold:

    Q_dC(V) ~ C_ov V + Cox W L (V - Vt_n)       (V > Vt_n)
    LSB = [C_ov V_eff + Cox W L (V_eff - Vt_n)] / I

V_eff - Vt_n ~ Vov_switch + Vdsat is set by the currents, not by the threshold, so the threshold
(process, temperature) largely cancels and the cap corner drops out; the overlap part C_ov keeps
a little of the old dependence.

Hand sum (tt): charge of w=1u l=0.47u against its gate voltage (scratch transient, tt,
build/x/runs/cv): 0.64 / 2.16 / 3.96 / 5.84 fC at 0.3 / 0.6 / 0.9 / 1.2 V, i.e. ~2 fF below
Vt (overlap, depletion) and ~6 fF above it (Cox ~13 fF/um2 x 0.47 um2); the MIM 1.54u holds
4.56 fC at 1.2 V (3.8 fF). Its gate area loads the tap like the MIM did (~4-6 fF), so t1, t2
and the line power barely move. With V_eff ~0.85 V at tt (stage bench scratch, the input at the
next mid's trip) and ~115 uA at the trip: LSB ~ (2.7 fC + the share of the edge before the trip)
/ 115 uA ~ 20 ps; size by bench: w=1u l=0.47u puts the LSB at 18.5 ps at tt (span 17).
Mismatch of dC: sigma_Vt = 3.9 mV um / sqrt(0.47 um2) = 5.7 mV over V_eff - Vt ~0.4 V: ~1.4 % of
the LSB, ~0.3 ps, small beside the stage's 2 ps.

Simulated (schematic; before the array was drawn; the stage, the bias and the line currents as in the
second attempt, only dC changed; the five benches that carry the slow-tap dC changed with it):

| figure | tt | ss_hot | ss_cold | ff_cold | target / row | command |
|---|---|---|---|---|---|---|
| lsb_ps | 18.46 | 24.09 | 23.33 | 16.47 | 13.5-27 / 12-30 | `signoff sim signoff/silvern.toml lsb --corner tt,ss_hot,ss_cold,ff_cold -j 2` |
| LSB / LSB(tt) | 1 | 1.31 | 1.26 | 0.89 | VTC gain: 1.14 / 1.13 / 1.05 | same |
| t1 / t2 mean, ps | 133.7 / 115.2 | 180.4 / 156.3 | 182.2 / 158.9 | 108.2 / 91.7 | t2 <= 170 at ss_cold | same |
| iref_exponent | -0.53 | -0.35 | -0.45 | -0.63 | -1.1 to -0.9 (missed) | same |
| power_vernier_uw | 420 | 323 | 320 | 537 | | same |
| span_lsb (gain ps/mV) | **16.87** (0.778) | **14.76** (0.889) | **15.06** (0.879) | **19.83** (0.816) | 14-24; 16.3-17.7 at tt | `signoff sim signoff/silvern.toml span --corner tt,ss_hot,ss_cold,ff_cold -j 2` |
| stage_sigma, 30 samples | **2.08 ps** (dt 14.2-23.3) | | | | 2.5 locked, 1.5 target (missed) | `signoff sim signoff/silvern.toml stage --corner tt --samples 30 -j 2` |
| sat_margin_n / p, mV (30 samples) | -150..-119 / -108..-35 | | | | > 0 (missed) | same |
| line_power_uw (30 samples) | 353.3-354.8 | | | | (second attempt: 347-349 in the same bench) | same |
| dnl_max_lsb | 0.119 (16 codes, LSB 20.1 ps from the sweep) | | | | 0.5 | `signoff sim signoff/silvern.toml dnl --corner tt -j 2` |
| jitter_ps (estimate, stretch) | 19.6 (edge band: vn 1.7 / 1.8 mV) | | | | 1 (stretch, missed as before) | `signoff sim signoff/silvern.toml jitter --corner tt -j 2` |

Ramp (`signoff sim signoff/silvern.toml ramp --corner ss_hot -j 1`, then `--corner ss_cold`,
schematic): codes 14 at ss_hot and at ss_cold (codes_all met; the MIM gave 13), reversals 0,
vin_code1_v 0.6258 V at both; capture_margin -624.8 ps at ss_hot, and at ss_cold no value with
7 undecided conversions (-599.3 ps over the decided ones), missed as before; power 0.570 /
0.552 mW. At tt (`... ramp --corner tt -j 1`): codes 16, reversals 0, vin_code1_v 0.6387 V,
capture / hold margin 736.5 / 1257.8 ps, power_mw 0.7095 (the MIM: 0.704), p_vernier_uw 419.8.
The ff_cold ramp, the swing, arbiter, vtc and offset benches were not rerun with the new dC
(the last three carry it as a load).

The span rows are met at every locked corner (least 14.76 at ss_hot). The starve devices are
still in triode at the trip (the six-device stage at 150 uA), so the LSB's Iref exponent is
still ~-0.5: a reference-current error moves the span. The lowest supply and hottest corner
(ss_hot) leaves 0.76 LSB of margin; the crossings of R21 (1.08 / 1.32 V with cap bcs / wcs)
were not run here, but the gate capacitor has no cap corner, so the cap-corner crossings should
fold onto the locked corners (to be shown by the span bench with `--at vdd=...`).

### Stage mismatch, second design (rows stage_sigma and stage_sigma_130)

Why (doc/failures.md, "Stage mismatch over 130 seeds"): the first design's sigma(t1 - t2) was
2.94 ps over 130 seeds, set by the switches: XMN1s's threshold over the slope of the tap on its
gate, XMP2s's length (the kit's absolute 2 nm sigma of L). Each crossing of a switch threshold
on a ramp costs

    dt = sigma_Vt / (I / C_node)        and, for a switch-limited edge, dI/I from L over its share of t

so the levers are the tap's slope (its driver's current over its capacitance), the NMOS
switch's area, and the PMOS switch's length. Wider switches alone load the node that drives
them as much as they gain (recorded attempts).

Devices (cells/silvern_dstage.sp; the dC in cells/gen_vernier.py):

| device | first design | second design | why |
|---|---|---|---|
| XMN1s | 1.8u / 0.13u | 1.8u / 0.18u | 1.38x area; this NMOS gives more current at 0.18u than at 0.13u near the trip |
| XMN1t | 6 x 1u/0.4u, 150 uA | 10 x 1u/0.4u, 250 uA | mid falls faster: XMP2s's crossing shortens |
| XMP2s | 2.7u / 0.13u | 3.4u / 0.15u | L error 1.4 % of current instead of 2.2 %; passes 250 uA |
| XMP2t | 6 x 1u/0.26u, 150 uA | 10 x 1u/0.26u, 250 uA | the tap ramps faster past the next XMN1s's threshold |
| XMN2r | 0.7u / 0.13u | 1.2u / 0.13u | outpulls the 250 uA tap driver while mid rises (reset): each tap's pulse grows less |
| arbiter XPN1, XPN2, XPP1, XPP2 | 0.15u | 0.3u | precharge within the ~1.2 ns both taps stay low at the lines' end at ss_hot |
| dC | 1u / 0.44u | 1.5u / 0.44u | LSB = dC V / I kept at ~18.5 ps with the larger current |

Hand sums (tt; gate ~1.5 fF/um at 0.13u and ~1.9 fF/um at 0.18u including overlaps, drain
~0.6 fF/um, wire from the extraction; the edge current at the trip ~0.75 of the mirror value,
as the first design showed, so ~190 uA):

    C_mid  = XMN1s drain 1.1 + XMP1r drain 0.6 + XMP2s gate 5.4 + XMN2r gate 1.8 + wire 3.9 = 12.8 fF
    C_tap  = XMP2s drain 2.0 + XMN2r drain 0.7 + next XMN1s gate 3.4 + next XMP1r gate 1.6
             + arbiter input 4.9 + wire 8.0 = 20.6 fF (fast tap); + dC ~8.6 fF in inversion (slow)
    t2 ~ (12.8 + 20.6) fF x 0.6 V / 190 uA + t0 (~15 ps) = 120 ps; t1 - t2 = LSB ~18.5 ps (dC set by bench)
    XMN1s: sigma_Vt = 3.9 mV um / sqrt(1.8 x 0.18 um2) = 6.9 mV over the tap slope 190 uA / 20 fF
           = 9.5 mV/ps (fast tap), 7 mV/ps (slow): 0.7 / 1.0 ps
    XMP2s: 2.2 / sqrt(3.4 x 0.15) = 3.1 mV over 190 uA / 12.5 fF = 15 mV/ps: 0.2 ps; its L error
           1.4 % over its ~40 ps share: 0.6 ps
    starve devices: 4 um2 (1.95 mV) and 2.6 um2 (1.4 mV) at ~0.3 V overdrive: ~1 % over ~50 ps: 0.5 ps
    a stage: sqrt(0.85^2 + 0.2^2 + 0.6^2 + 0.5^2) ~ 1.2 ps; t1 - t2: x sqrt(2), with the bias and
           arbiters' ~0.5 ps: ~1.8 ps (first design by the same sums ~2.4 ps)
    line power: 34 x (12.8 + 20.6) fF + 16 x 8.6 fF = 1.27 pF a conversion x 0.36 uW/fF = 460 uW
           (first design's sum ~345 uW), plus the reset devices' fight

Simulated (schematic stage bench, tt, the drawn taps' 8.3 / 8.0 fF as capacitors, the cell as
landed): `signoff sim signoff/silvern.toml stage --corner tt --samples 30` 1.86 ps (first design
2.45); `signoff sim signoff/silvern.toml stage130 --corner tt --samples 130` 2.15 ps (first
design 2.94); t1 / t2 of stage 8 142.1 / 124.2 ps and line power 511.6 uW (sample 1; the lines
alone, 20 stages scaled to 34; first design 424 uW).
On the extracted array (`signoff sim signoff/silvern.toml span --corner tt,ss_hot,x_ss_lv_bcs,ff_cold -j 4`,
the dC 1.5u/0.43u; the first design's full run beside it):

| corner | LSB ps | span LSB | first design: LSB / span |
|---|---|---|---|
| tt | 18.21 | 17.36 | 18.30 / 17.28 |
| ss_hot | 24.54 | 14.65 | 23.34 / 15.41 |
| x_ss_lv_bcs | 23.59 | 14.70 | 23.06 / 15.04 |
| ff_cold | 15.21 | 22.03 | 16.26 / 20.60 |

With the dC at 1.5u/0.44u the same bench at all six corners gave t1 / t2 129.8 / 111.2 ps at tt
(first design 153.5 / 135.2), 178.3 / 154.4 at ss_cold (213.0 / 190.0), 98.8 / 83.3 at
ff_cold, and iref_exponent -0.24 to -0.46 (first design -0.37 to -0.63). The stage is faster
(t2 at ss_cold 154 ps: the plan's 170 ps budget is met) and the span's margin at the slow
corners is smaller (14.65 against 15.0-15.4, with the tt span moved up to 17.36 for it); the
larger current leaves the switches still more in charge at the trip, so iref_exponent falls
further from its row. The full sign-off run's figures are in the README.

### Earlier attempts (cause, fix)

- Separate one-finger diode replicas per line (first attempt): sigma(t1 - t2) 96 ps, since a
  line's bias error scales its whole stage delay. Fix: one current, dC on the slow taps.
- Starve at the output (first attempt): the inner node holds the starve device's Cgs and rests at
  vbn - Vt; t ~330 ps a stage. Fix: starve at the rail, switch at the output.
- Small plain reset devices (0.3u/0.2u; 0.6u/0.4u beside 2.25u/3.4u switches): the reset edge
  took ~350 ps a stage at ss_cold against the switch's fight, tap 7 was still high when the next
  conversion came (stage bench measures failed). Fix: 0.75u/0.5u with 1.8u/2.7u switches.

## Arbiter

The cell is `cells/silvern_arbiter.sp` (second pass). It is a StrongARM whose input pair sees
the two taps themselves: M1's gate is d, M2's gate is ck. Its tail is two swapped series stacks
(d over ck, ck over d), so it conducts only once both taps are high, and the series precharge
PMOS hold on and op high while both taps are low. If d leads ck by dt, d is higher by about
slope x dt all through the overlap of the two ramps, and on falls first. There are no buffers:
in the first pass (commit 9bae41d, kept below) d went through six inverters and ck through two
before the sampler, and each inverter's delay mismatch became offset one for one. A NAND SR
latch holds q, as before. M3 (1.0u) is wider than M4 (0.6u): this is the setup trim of the mean.
Figures: tt, 1.2 V, 27 C, Iref 10 uA, taps from the present line pieces (benches/arbiter.sp,
silvern_dstage nst=4/6).

### Hand sums (second pass)

- **Pin load.** Each tap drives one input device, 1.0/0.2: 0.2 um² x ~11.5 fF/um² ≈ 2.3 fF in
  inversion, less while it is below threshold. It also drives two tail gates, 2 x 0.6/0.13:
  0.16 um², ≈ 1.8 fF. Add two precharge PMOS of 0.15/0.13, ≈ 0.4 fF with overlap.
  The hand total is **≈ 4.5 fF**. d and ck carry the same devices, with the stack order mirrored.
- **Offset sigma.** To first order, only the pair counts. σVt = 3.9/sqrt(0.2) = 8.7 mV, so the
  pair's σΔVt is 12.3 mV. Over the mean tap slope (8.2 and 10.0 mV/ps, so ≈ 9.1) that gives
  **≈ 1.35 ps**. The tail is common to both sides, so its mismatch is common-mode.
  The cross-coupled pairs enter divided by the pair's gain, and that gain is small while the inputs
  still move. They were not in the hand sum, and the runs show that they are not small (below).
- **Resolution.** The first pass's ck -> cki delay (~80 ps of buffer) is gone. The tail starts
  below mid-rail, once both taps pass about one Vt above the stack. After that the time is
  regeneration plus the NAND latch (~50-60 ps into ~5 fF), from a start that is small at a tie.
  No tau sum was redone. The simulated figure is below.
- **Power (switched C per conversion).** On or op is ≈ 3 fF (one falls). x1, x2, t, ta, tb and the
  precharge mid nodes are ≈ 3-4 fF. That is ≈ 6-7 fF, or **≈ 2.5 uW** at 0.36 uW/fF. The latch
  moving adds q, qb and two buf_1 inputs, ≈ 10 fF, or ≈ +3.6 uW. There are no buffers on the slow
  taps, so no crowbar current.

### Simulated (schematic), second pass

| figure | hand | simulated | command |
|---|---|---|---|
| offset over 30 samples, mean / sigma, ps (tt) | ≈ 0 (trimmed) / ≈ 1.35 | **+4.38 / 2.26** over 30 (range +0.66 to +8.76). Sample 19 lost one transient (timestep too small at 7 ns), so signoff marks the row not measured. Over the 29 clean samples: +4.29 / 2.25 | `signoff sim signoff/silvern.toml arbiter --corner tt --samples 30 -j 2` |
| resolve_ps at a 1 ps tie, over the 30 samples (tt) | - | 275.0-303.8 | as above |
| offset, nominal, ps | ≈ 0 | +4.25 tt · +3.62 ss_cold · +4.89 ff_cold | `signoff sim signoff/silvern.toml arbiter --corner tt --samples 0 -j 2`; `... --corner ss_cold,ff_cold --samples 0 -j 2` |
| resolve_ps at a 1 ps tie, nominal | ≤ 200 (target) | 292.2 tt · 679.3 ss_cold · 183.1 ff_cold | as above |
| arbiter supply power, latch holding / moving, uW | ≈ 2.5 / ≈ 6 | 3.60 / 7.45 tt · 2.65 / 5.43 ss_cold · 4.53 / 9.44 ff_cold | arb_power_hold_uw, arb_power_flip_uw of the runs above |
| input C, d / ck, fF; tap slope 20-80 %, d / ck, mV/ps | ≈ 4.5 each | 4.77 / 4.82 fF; 8.26 / 10.04 mV/ps | scratch deck (build/scratch/mkcin.sh): charge through 0 V ammeters at the pins over one rising edge / 1.2 V, tt nominal |
| ck pin to on (q = 1 side), ck pin to q, at the 1 ps tie, ps | - | at a pin skew of offset + 1.2 ps: on falls (VDD/2) 163 ps after ck, q 281 ps after ck. At a 66 ps lead: on 93 ps, q 155 ps | scratch deck of the bench circuit at one fixed skew (build/scratch/mkfix.sh), tt nominal |

Scratch runs of the bench deck (build/scratch, ngspice -b, seeds 1-8 with `mos_tt_mismatch`,
the same seeds as signoff's samples 1-8) compared the variants. The first two rows are before the
M3 trim:

| variant | pin C, fF | sigma over 8 seeds, ps | mean, ps | resolve_ps |
|---|---|---|---|---|
| pair 1.0/0.2, M3 = M4 0.6, M5 = M6 0.4 | 4.77 / 4.83 | 2.15 | +8.07 | 281-292 |
| pair 2.0/0.2, M3 = M4 1.0, M5 = M6 0.6 | 7.34 / 7.41 | 1.80 | +8.65 | 303-312 |
| pair 1.0/0.2, M3 1.0 / M4 0.6 (the cell), nominal only | - | - | +4.40 nominal | 294.5 |

- Doubling the pair's area took the pair's term from 1.35 to 0.95 ps by hand.
- The sigma itself moved only from 2.15 to 1.80 ps. Outside the pair this leaves ≈ 1.5-1.7 ps rss.
- That rest is most likely the cross-coupled devices (M3/M4 at 0.6/0.13 is 14 mV each, M5/M6 9.6 mV):
  the decision is taken while the inputs still move, so the pair's gain ahead of them is small.
- This was not split by device group (no time). It is the next run to make, with `mm_ok=0` per
  group as in the first pass.
- The larger variant was not taken: it pays +2.5 fF a tap (the tap slope falls from 8.2 to 7.9 mV/ps),
  it is 20 ps slower, and it gains only 0.35 ps.

### What is not met, and what to try next

- Offset sigma: 2.26 ps over 30 samples at tt (first pass 3.29 ps) against 1.0 ps.
  - Next: split the mismatch by device group.
  - If the cross-coupled pairs dominate, give them area (M3/M4 at L 0.2-0.26). Alternatively,
    delay their action behind a short integration phase, with on/op precharge held a few ps
    longer so that the pair alone builds the first difference.
  - A PMOS input pair would cut the pair term in half for the same area (A_Vt 2.2 against
    3.9 mV·um). It needs an active-low tail, though, and it moves the sense nodes to the
    other polarity.
- resolve_ps is 292.2 ps at tt (target 200) and 679 ps at ss_cold. It meets the target only at
  ff_cold.
  - The tail is two series stacks of 0.6u, and it starts below mid-rail.
  - The fixed-skew runs split it: at a tie, ck -> on takes 163 ps, and on -> q takes a further
    118 ps. The NAND latch, driven by a slowly falling on into its buf_1 load, costs as much as
    the sense amplifier. Even a 66 ps lead needs 62 ps from on to q.
  - Next: a sharp stage between on/op and the latch (a small inverter each, or a set-dominant
    latch with small input gates), then a stronger tail and a lighter sense node.
- Tap load: 4.8 fF against ~4. By hand the two tail gates are ~40 % of it. A smaller tail
  would save load, at a cost in speed.

### First pass (commit 9bae41d), kept for its analysis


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

#### Input load per pin (R25)

Each tap sees only the first inverter: NMOS 0.7/0.18 plus PMOS 0.7/0.18, with 0.126 um² of gate each.
- Gate: 0.252 um² × ~12 fF/um² ≈ 3.0 fF.
- Overlap: about 0.3 fF/um per side, so ≈ 0.4 fF. It is Miller-doubled while the output swings.
- Hand total: **≈ 3.5–4 fF a pin**, equal on d and ck. The two first inverters are identical, and each
  drives an inverter 2 of the same width, so the Miller load is nearly equal as well.

The arbiter's input is part of each line stage's C_L, so it also sets the tap slope. In the bench,
growing the inverter from 0.6/0.6 L 0.18 to 0.8/0.8 L 0.26 (+2 fF) lowered the d tap's 20–80% slope
from 8.2 to 7.0 mV/ps. The pin load is therefore worth only as much matching area as the line's own
C_L (≈ 12 fF here) allows. Because σ_t = σ_V·C_L/I, a larger arbiter input gains less than Pelgrom suggests.

#### Offset sigma, by sigma-V over slope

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

#### Resolution time (R25)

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

#### Power (switched C per conversion, tt, 1.2 V, 250 MHz)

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

#### Simulated (schematic), beside the hand figures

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

## VTC

**Fourth pass as landed: the sampled well, en_b's MIM to vddq and the node's MIM 2.05u.** The two
fixes below were made apart (the held well for wrong_codes, en_b for stress_v) and put together.
The held well puts the node's p+ junctions in series with the well's ~30 fF, so the node lost
~1.5 fF and the gain fell to 0.772 ps/mV at tt (0.791 before); hand sum: gain ~ C_node / I_sink,
so +2.5 % of gain asks ~+1.4 fF of the ~56 fF node. The node's MIM went 1.9u -> 2.15u (~+1.6 fF at
~1.5 fF/um2): 0.804 ps/mV and span 17.57 LSB at tt, near the row's 17.7; then 2.05u (~+0.9 fF).
Figures of the circuit as landed (full `signoff run signoff/silvern.toml`, schematic VTC; span on
the extracted array):

| figure | tt | ss_hot | ss_cold | ff_cold | x_ss_lv_bcs | x_ss_hv_wcs |
|---|---|---|---|---|---|---|
| gain_ps_per_mv | 0.791 | 0.899 | 0.908 | 0.837 | 0.867 | 0.853 |
| span_lsb (span) | 17.28 | 15.41 | 15.76 | 20.60 | 15.04 | 19.14 |
| c_node_ff | 58.0 | 68.2 | 66.2 | 61.5 | 63.1 | 60.5 |
| err_ref / err_in, mV | -1.85 / -1.84 | -1.46 / -1.45 | -1.77 / -2.14 | -2.39 / -2.38 | -1.77 / -1.95 | -2.02 / -2.04 |
| det_delay_ps | 236.2 | 325.5 | 295.7 | 234.1 | 300.1 | 253.5 |
| start_ps (clk fall to start) | 736 | 1010 | 962 | 650 | 942 | 694 |
| vbn_kick_mv | 4.16 | 3.54 | 4.34 | 4.87 | 5.48 | 4.13 |
| vtc_uw | 206.0 | 178.9 | 160.1 | 235.7 | 159.4 | 222.6 |
| stress_v (widened list) | 1.268 | 1.146 | 1.175 | 1.388 | 1.176 | 1.398 |

Offset sigma 9.73 mV over 30 samples (offset bench, tt; the locked 10 mV met, the plan's 7
missed); the planted vtc_detector_width_slip now fails that row (faults, full run).


**Fourth pass (en_b at the first conversion, x_ss_hv_wcs).** Commands, run in a scratch clone
(schematic): `signoff sim signoff/silvern.toml vtc --corner x_ss_hv_wcs -j 1`, then
`signoff sim signoff/silvern.toml vtc --corner tt,ss_hot,ss_cold,ff_cold,x_ss_lv_bcs,x_ss_hv_wcs -j 2`,
`signoff sim signoff/silvern.toml offset --corner tt --samples 30 -j 2` (and `--seed 2`).

Hand sum (en_b at the first en edge after rest; cause and attempts in doc/failures.md):
- C_enb ~ 3.4 fF MIM + XMdm gate (1u x 0.13u, ~1.5 fF) + drains ~0.5 fF ~ 5.4 fF.
- Kick from en through the inverter's Cgd (~0.3 fF/um): 0.6u + 0.3u -> ~0.27 fF; en rises ~0.6 V
  before the NMOS wins: 0.27 / 5.4 x 0.6 V ~ +30 mV (bench: +24 mV at x_ss_hv_wcs). The rest
  level is vddq = VDD - 13 mV (bleed only), so en_b passes VDD by ~11 mV.
- vddq sags as both en nodes charge from it: 2 x ~8 fF (MIM, XMen gate, drains) x 1.1 V ~ 18 fC
  on Cq's 0.34 pF ~ 50 mV (bench: 44 mV by en_b's first peak). With en_b's MIM on vddq instead of VSS, en_b follows
  that sag by 3.4 / 5.4: ~ -28 mV; the PMOS at 0.3u leaves ~0.18 fF of Cgd, ~ +20 mV. Net ~ -8 mV
  by hand; bench +4 mV over the rest (1.3106 V). No DC current is added.

| figure (fourth pass) | tt | ss_hot | ss_cold | ff_cold | x_ss_lv_bcs | x_ss_hv_wcs | third pass (tt / worst) |
|---|---|---|---|---|---|---|---|
| stress_v, V | 1.2000 | 1.0865 | 1.1083 | 1.3200 | 1.1197 | 1.3200 | 1.204 / 1.331 x_ss_hv_wcs |
| largest listed device pair, V | 1.1886 (en_b) | 1.0865 | 1.1083 | 1.3064 (en_b) | 1.1197 | 1.3106 (en_b) | |
| det_delay_ps | 236.55 | 325.74 | 295.91 | 234.41 | 300.35 | 253.33 | 236.83 / 324.33 ss_hot |
| vtc_uw | 205.8 | 178.5 | 159.8 | 235.6 | 159.0 | 222.3 | 207.1 / 236.9 ff_cold |
| gain_ps_per_mv | 0.794 | 0.906 | 0.911 | 0.839 | 0.878 | 0.853 | 0.791 / 0.895 ss_cold |
| inl_ps | 0.48 | 2.89 | 1.78 | 0.87 | 1.90 | 0.61 | 0.35 / 2.55 ss_hot |
| vbn_kick_mv | 4.16 | 3.53 | 4.34 | 4.87 | 5.47 | 4.13 | 4.04 / 5.47 x_ss_lv_bcs |
| err_in_mv | -1.89 | -1.47 | -1.81 | -2.48 | -1.74 | -2.05 | within 0.02 mV |
| headroom_mv | 168.4 | 112.3 | 100.5 | 173.0 | 101.4 | 93.7 | 167.9 / 93.6 x_ss_hv_wcs |

Offset (30 samples, tt): **9.82 mV** at the row's seed (row 10 mV: met, little margin), 10.11 mV
with `--seed 2` (10.18 mV before): the change moves the offset little; the gain at seed 1 is
mostly the draw. The planted fault (tests/faults/vtc_detector_width_slip.patch, applied to the
clone and reverted) makes the row fail: 14.01 mV. Not changed: smpd and smp_b overshoot VDD
(1.395 / 1.376 V at x_ss_hv_wcs) on gates that the row does not list (doc/failures.md).
Span with the fourth pass (`make layout`, then `signoff sim signoff/silvern.toml span --corner
tt,ss_hot -j 2`: VTC schematic, array from the drawn layout's extraction): 17.36 LSB tt, 15.53
ss_hot (README's CI run before: 17.29 / 15.09), the gain's +0.4 % / +2.9 %; rows met.
Slice (`signoff sim signoff/silvern.toml ramp --corner tt -j 2`, then `--corner
ff_cold,x_ss_hv_wcs -j 2`; array extracted): 16 codes and 0 reversals at all three; capture /
hold margin 170.8 / 1296.6 ps tt (the third-pass cell in the same clone and command: 204.6 /
1304.9), 1119.5 / 1041.7 ff_cold, 408.8 / 1213.7 x_ss_hv_wcs (CI run before: 1114.6 / 1047.4,
308.8 / 1223.1); power 0.8035 mW tt (0.8049). At tt decide_last moved 3795.4 -> 3829.2 ps while
decide_first moved 8 ps earlier (the VTC's start): the last decision is an arbiter's, whose
resolution time depends on how near its tie the edges fall; not traced further.

Detector delay, the fourth pass's attempt (not kept; figures in doc/failures.md): a clamp from
pg onto dn whose gate tracks the first inverter's threshold (shorted copy of the inverter plus a
diode copy of the clamp). Hand sum, tt: with dn held ~0.1 V below V_M ~0.45 V, dn's last swing
is 20 fF x 0.1 V / 112 uA ~ 18 ps instead of ~89 ps, so ~57 + 18 + 85 ~ 160 ps; the bench gave
196.5 ps (trip +35 mV). dn still starts low while the detector NMOS carries far more than its
trip current (seen on the 2u clamp's waveforms: dn 0.13-0.22 V with the node near 0.6 V), and the
replica's through current (19.9 uW) and the clamp's (~66 uW) add 42 % to the VTC's power. 150 ps at ss_hot would need ~110 ps at tt: the two
inverters after dn alone take ~85 ps.

**Fourth pass (the sampled well; swing wrong_codes).** Commands, run in a scratch clone:
`signoff sim signoff/silvern.toml swing --corner tt -j 2` (and ss_cold; the array extracted, the
other blocks schematic), `signoff sim signoff/silvern.toml vtc --corner tt,ss_cold,ff_cold -j 2`
(schematic), and a copy of the swing deck with the VTC's nodes, the edges, the biases and the taps
saved (build/diag, not committed). Cause and attempts: doc/failures.md, "Swing wrong_codes".

Hand sums (tt, 1.2 V):
- Well on the source: the node's p+ junctions in the input's well are the switch's drain
  (8u x 0.34u = 2.7 um2), the dummy's two diffusions (3.5 um2) and the dummy's channel, on in
  conversion (0.66 um2): ~7 fF of the ~57 fF node, ~12 % of any move of vin in conversion.
  A 0.4 V step before the trip: ~50 mV x 0.79 ps/mV ~ 40 ps, 2.2 LSB. Swing deck: 55 mV (13.8 %),
  the stop edge 45.4 ps early (318.7 -> 273.3 ps); wrong_codes 3.
- Sampled well: the well switch (PMOS 4u, gate smp_b, body on its own drain, the well w) joins
  the well to the source in sampling only. In conversion vin reaches the well through the source
  junctions of the switch (2.7 um2) and of the well switch (1.4 um2), ~4 fF, against C_w = 30 fF
  MIM + the well to substrate (~10 fF) + the node's junctions (~7 fF) ~ 47 fF: ~9 %; the node gets
  ~12 % of that, ~1.1 %. Swing deck: the well 37 mV (9.3 %), the node 5.5 mV (1.4 %) for the
  0.4 V step; the stop edge 5.2 ps early (310.0 -> 304.9 ps, 0.29 LSB at 18 ps); wrong_codes 0.
  First against repeat at tt, well on the source / sampled: 1.0 V 45.4 / 5.2 ps, 0.8 V 9.7 / 1.1,
  0.71 V -17.8 / -1.7, 0.89 V 9.4 / 0.9, 0.6 V (step after the trip) -11.0 / -1.1. The same deck
  at ss_cold: 53.4 / 6.5, 11.2 / 0.9, -22.0 / -2.1, 10.9 / 0.8, -26.4 / -2.7 ps (LSB ~23 ps there).
- Gain: the node's p+ junctions now see the held well (~40 fF) in series, not the source: ~-1 fF.
  Bench c_node_ff 57.1 -> 56.0 fF, gain 0.791 -> 0.769 ps/mV at tt (-2.8 %), 0.836 -> 0.817 at
  ff_cold, 0.895 -> 0.870 at ss_cold. Span at tt by ratio: 17.29 x 0.769 / 0.791 ~ 16.8 (row
  16.3-17.7); span bench at tt (`signoff sim signoff/silvern.toml span --corner tt -j 2`, array
  extracted): 16.82 LSB (gain 0.7692 ps/mV, LSB 18.296 ps); at x_ss_lv_bcs, the least before
  (14.99): 14.48 LSB (gain 0.8351, LSB 23.063 ps; row 14). The other corners were not rerun. Ramp at tt (`signoff sim
  signoff/silvern.toml ramp --corner tt -j 2`, array extracted): 16 codes, 0 reversals, 0.8086 mW,
  capture / hold margin 268.6 / 1315.1 ps, vin_code1_v 0.6258 V, vin_code15_v 1.0 V (0.987 V
  before: code 15 now first at the ramp's last step). A node MIM ~1.6 fF larger (1.9u -> ~2.15u
  square) would bring the gain back to ~0.79 ps/mV; not tried.
- Well in sampling: after a 1.0 -> 0.6 V step the well starts ~0.35 V above the source and the
  switch runs with a reverse body bias until the well switch has brought it down. ss_cold,
  err_in / err_ref: 2u with 60 fF -3.07 / -1.73 mV, 4u with 30 fF -2.12 / -1.77 mV, 6u with 30 fF
  -2.03 / -1.76 mV. The part the well adds to the difference of the halves is -0.35 mV (4u),
  0.3 ps; R4's 2 mV a node is missed by 0.12 mV on the input half.
- The well in conversion: the node's fall (~0.85 V at 1.0 V input) pulls the well down by
  ~7/47 of it (the well 1.07 -> 1.01 V over a 1.0 V conversion at tt), and smp_b's rise lifts it
  ~70 mV at conversion start (the switches' gate-to-well capacitance): nref_start 0.599 ->
  0.610 V, headroom 168 -> 179 mV. A step up of vin in conversion forward-biases the source
  junction by at most the step (0.4 V), below its turn-on.
- Clock: the two well switches' gates add ~10 fF to smp_b: clkbuf 48.5 -> 52.0 uW at tt
  (60.4 -> 64.8 uW at ff_cold), smp_edge_ps 38.7 ps at tt; the start edge ~14 ps later at tt
  (the node starts 11 mV higher), capture margin on the swing 334.3 -> 330.9 ps. 6u: 7 ps later
  still, 5.45 ps of the 0.4 V step: not kept.
- Area: two 4.5 x 4.5 um MIM and two 4u PMOS; stress_v 1.3200 V at ff_cold (the supply; the
  pairs to the well are listed in the bench), 1.3309 V at x_ss_hv_wcs (1.331 before; which pair
  sets it was not looked at).

| figure (fourth pass) | tt | ss_cold | ff_cold | third pass tt / ss_cold / ff_cold |
|---|---|---|---|---|
| gain_ps_per_mv | 0.769 | 0.870 | 0.817 | 0.791 / 0.895 / 0.836 |
| err_ref_mv / err_in_mv | -1.88 / -1.88 | -1.77 / -2.12 | -2.42 / -2.42 | -1.89 / -1.71 / -2.48 (in: -1.82 ss_cold) |
| nref_start_v / headroom_mv | 0.610 / 179 | 0.609 / 109 | 0.614 / 185 | 0.599 / 0.600 / 0.602; 168 / 100.4 / 172 |
| det_delay_ps | 236.4 | 295.6 | 233.7 | 236.8 / 295.6 / 234.6 |
| vbn_kick_mv | 4.07 | 4.36 | 4.64 | 4.0 / 4.3 / 4.6 |
| stress_v | 1.2035 | 1.0991 | 1.3200 | 1.204 / 1.108 / 1.3200 |
| vtc_uw / clkbuf_uw | 207.4 / 52.0 | 162.0 / 41.4 | 237.1 / 64.8 | 207.1 / 161.7 / 236.9; clkbuf 48.5 / 38.6 / 60.4 |

Offset (`signoff sim signoff/silvern.toml offset --corner tt --samples 30 -j 1`, schematic):
10.16 mV (third pass 10.46; row 10 mV, missed). The added devices reshuffle the draws; the well
switch's mismatch acts only on the well in sampling.

**Third pass (detector current, smp_b overshoot).** Commands, run in a scratch clone at the third
pass's commit (schematic): `signoff sim signoff/silvern.toml vtc --corner tt,ss_hot,ss_cold,ff_cold -j 2`,
`signoff sim signoff/silvern.toml offset --corner tt --samples 30 -j 2`,
`signoff sim signoff/silvern.toml span --corner tt -j 2` (and ss_hot, ss_cold, ff_cold).

Hand sums first (tt, 1.2 V):
- Node: C_n = 5.7 fF MIM + ~22 fF detector gate + ~25 fF switch, dummy, helper and steering
  junctions + 2 fF wire ~ 55 fF; bench c_node_ff 57.1 fF.
- Sink: 13 units of 1u/1u at vbn_vtc; one unit needs Vgs 0.439 V for 5.5 uA (drain 0.3 V, a DC
  sweep of the kit's model: build/scratch, not committed), gm/I = 9.7 /V at tt (10.9 ss_cold,
  11.3 ff_cold). The unit is in moderate inversion, not weak as the second pass's note said:
  sigma(I)/I of one unit = 9.7 /V x 3.9 mV = 3.8 %, 1.05 % for 13. I = 13 x 5.5 = 71.6 uA
  (replica); ~55 uA reach the node at the trip (the cascode runs with little Vds).
- Slope at the trip: s = 1 / gain = 1 / 0.798 ps/mV = 1.25 mV/ps.
- Detector: NMOS 6u/0.25u (ng=4) against I_p = 22 x 5 uA = 112 uA (w=5.6u l=0.5u from vbp_det).
  At the trip the NMOS current halves in ~50 mV of node (gm/I ~ 14 /V, gm ~ 1.6 mS), so the net
  current into dn builds with tau = 1 / (14 /V x 1.25 mV/ps) ~ 57 ps. dn carries C_dn ~ 20 fF
  (NMOS drain and Cgd, source drain, first inverter's gate with its Miller part; read back from
  dn's 3.6 mV/ps at ~75 uA net, with the first inverter's NMOS at 1.5u/0.18u) and must rise dV ~ 0.5 V (0.14 V when the node passes the trip to
  ~0.65 V where o1, with its ~10 fF of fan-out, crosses mid-rail):
      t_dn ~ tau + C_dn dV / I_p = 57 + 20 fF x 0.5 V / 112 uA = 57 + 89 = 146 ps
      + o1 ~40 ps + start ~45 ps  ->  ~230 ps        bench det_delay_ps: 231.7 ps
  (232 ps with the first inverter's NMOS at 1.5u/0.18u; the kept 2u/0.25u adds ~1.5 fF: 236.8 ps)
  With 56 uA (second pass) the same sum gives 57 + 178 + 85 ~ 320 ps (bench 294). For 150 ps at
  ss_hot (1.38x tt) the detector needs ~110 ps at tt: C_dn dV / I_p <= ~20 ps, i.e. four times
  the current a fF, or dn held within ~0.1 V of the next threshold before the trip. Neither is
  built (doc/failures.md, "VTC, third pass").
- Offset (sigma of the difference of the two halves, Pelgrom sigma_Vt = A_VT / sqrt(WL), A_VT
  3.9 mV um NMOS, 2.2 mV um PMOS from the kit's mismatch file). Sensitivity: the input-referred
  offset moved by a +5 mV gate shift of one device (or of all 13 sink units) of the input half,
  offset deck at tt, no mismatch (build/scratch/sens.py, not committed; on the circuit with the
  first inverter's NMOS at 1.5u/0.18u):

| device (input half) | W x L | sigma_Vt | d vos / d Vt | part, mV |
|---|---|---|---|---|
| detector NMOS XMd | 6u x 0.25u | 3.18 mV | 1.19 | 3.8 |
| dummy drain XMdm | 1u x 0.13u | 10.8 mV | 0.27 | 2.9 |
| first inverter NMOS XMi1n | 1.5u x 0.18u (kept: 2u x 0.25u) | 7.5 mV (5.5) | 0.32 | 2.4 (1.8) |
| 13 sink units XMk (together) | 13 x 1u x 1u | 1.08 mV | 2.17 | 2.3 |
| steering switch XMen | 2u x 0.13u | 7.6 mV | 0.22 | 1.6 |
| detector source XMpu | 5.6u x 0.5u | 1.31 mV | 1.13 | 1.5 |
| cascode, clamp, rail switch, output PMOS, sampling switch | | | | 0.7, 0.6, 0.3, 0.4, 0.1 |
| **one half, RSS** | | | | **6.3** |
| **two halves (x sqrt 2)** | | | | **9.0** (bench 10.75; mobility and W/L draws not counted); with XMi1n 2u x 0.25u 8.6 (bench 10.46) |

  The plan's 7 mV needs about 4.9 mV a half: the detector NMOS at ~4.5 um2 (2.2 mV), the first
  inverter at ~1 um2 and the sinks at ~4x their area would reach it, but each adds node or dn
  capacitance (delay, gain, power). A larger dummy drain made the bench offset worse (below), so
  the linear table does not hold for it.

| figure (third pass) | tt | ss_hot | ss_cold | ff_cold | target |
|---|---|---|---|---|---|
| gain_ps_per_mv | 0.791 | 0.881 | 0.895 | 0.836 | 0.78 +- 5 % at tt (met) |
| det_delay_ps | 236.8 | 324.4 | 295.6 | 234.6 | <= 150 (not met) |
| err_ref_mv / err_in_mv | -1.89 / -1.89 | -1.47 / -1.47 | -1.71 / -1.82 | -2.48 / -2.48 | +-2 at ss_cold (met) |
| trip_v / headroom_mv | 0.431 / 168 | 0.488 / 112 | 0.500 / 100.4 | 0.430 / 172 | 0.3-0.5 / >= 100 (at the edge at ss_cold) |
| nref_start_v | 0.599 | 0.600 | 0.600 | 0.602 | within 10 mV |
| vbn_kick_mv | 4.0 | 3.5 | 4.3 | 4.6 | <= 2 (not met) |
| stress_v | 1.204 | 1.088 | 1.108 | 1.3200 | <= 1.32 at ff_cold (met: the supply itself; device pairs <= 1.3193) |
| vtc_uw | 207.1 | 179.8 | 161.7 | 236.9 | <= 200 at tt (7.1 over) |
| clk_smp_ps / clkbuf_uw | 75.0 / 48.5 | 113.5 / 38.5 | 113.6 / 38.6 | 51.7 / 60.4 | <= 80 ps, <= 60 uW |
| c_node_ff | 57.1 | 67.2 | 65.4 | 60.7 | |

Offset (30 samples, tt): **10.46 mV** (row 10 mV: missed; second pass 12.43; 10.75 with the first
inverter's NMOS at 1.5u/0.18u). det_skew_ps sigma 5.17 ps (7.64 before). Span (gain x 400 mV / LSB, with the lines as they stand): 18.45 tt, 13.15 ss_hot, 13.26 ss_cold,
26.81 ff_cold (second pass 18.16 / 13.27 / 13.01 / 26.17): the gain moves 1.13x over the corners, the LSB 2.2x.
Slice at tt with the third pass (`signoff sim signoff/silvern.toml ramp --corner tt -j 2`, then `swing`,
schematic): 16 codes, 0 reversals, power 0.717 mW (VTC 213.3 uW; integration 0.704), capture
margin 801.5 ps, vin_code1_v 0.626 V; swing wrong_codes 2 (as before), power 0.732 mW.
Stress: stress_v at ff_cold was smp_b's Miller overshoot (1.364 V, as its driver's input rises at
the start of sampling) over the input node resting at 0.044 V (a 1.0 V conversion leaves it near
0.1 V, and the 1.0 -> 0.6 V input step couples it down through the switch's well): 1.32007 V. A
3.4 fF MIM on smp_b (clock buffer) takes ~9 mV off the overshoot: largest device pair 1.3193 V.

**Second pass (this section's figures below are the first pass unless marked "second pass").**
Commands, run in a scratch clone at the second pass's commit (schematic):
`signoff sim signoff/silvern.toml vtc --corner tt,ss_cold,ss_hot,ff_cold -j 2`,
`signoff sim signoff/silvern.toml offset --corner tt --samples 30 -j 2` (and `--seed 2`).

| figure | tt | ss_cold | ss_hot | ff_cold | target |
|---|---|---|---|---|---|
| gain_ps_per_mv | 0.779 | 0.879 | 0.889 | 0.817 | 0.75-0.80 at tt |
| det_delay_ps | 300 | 360 | 336 | 278 | <= 150 (not met) |
| err_ref_mv / err_in_mv | -1.96 / -1.96 | -1.71 / -1.75 | -1.55 / -1.55 | -2.55 / -2.55 | +-2 at ss_cold (met) |
| nref_start_v | 0.597 | 0.598 | 0.597 | 0.600 | within 10 mV |
| trip_v / headroom_mv | 0.423 / 174 | 0.492 / 106 | 0.426 / 170 | 0.402 / 198 | 0.3-0.5 / >= 100 |
| vbn_kick_mv | 4.0 | 4.2 | 3.4 | 4.9 | <= 2 (not met) |
| stress_v | 1.204 | 1.120 | 1.088 | 1.320 | <= 1.32 at ff_cold (met, no margin) |
| vtc_uw | 199.6 | 156.8 | 172.0 | 227.8 | <= 200 at tt (met) |
| clk_smp_ps / clkbuf_uw | 74.9 / 47.2 | 113.4 / 37.4 | 113.4 / 37.3 | 51.7 / 59.0 | <= 80 ps, <= 60 uW |
| c_node_ff | 56.5 | 64.9 | 68.4 | 60.0 | MIM 5.7 fF: ~10 % (not met) |

Offset (30 samples, tt): **11.30 mV at the row's seed (row missed)**, 10.17 mV with `--seed 2`.
The first pass gives 9.90 (seed 1) and 10.26 mV (seed 2) in the same runs: both designs sit near
10.2-10.7 mV; a 30-sample sigma is only good to about +-13 %, and any added device reshuffles the
draws, so the first pass's 9.9 was not margin. The planted fault (detector w=0.6u) still makes the
row fail on a patched copy (16.2 mV).

Changes of the second pass and why:
- stress (R16): en, en_b and hg overshot VDD by 30-40 mV (Miller kick; en's came from o2's edge
  coupling into pe and through the on inner PMOS). Shielding the pull-downs with always-on series
  devices did not help (tried, 1.36 V). The three gates now run from a quiet rail vddq (rppd ~8 kOhm
  from VDD, 0.34 pF, 2 uA bleed: 1.10 V tt, 1.22 V ff_cold) and en_b's pull-down from vssq (~30 mV):
  every listed pair <= 1.3197 V at ff_cold (en_b at power-up and ni - smp_b are the closest).
- steering NMOS 1u -> 2u so the lower en still passes the sink (a 30u rppd, 0.2 V drop, moved the
  gain to 1.0 ps/mV: the sink chain is not a clean current source, see below).
- err (R4): the clock buffer drives smp_b from a through its own two gates, one gate after smp, so
  smp_b's Miller dip (its input falling) comes after smp's fall (tt -3.7 -> -1.4 mV); ss_cold was
  settling of the 0.6 V sample through a PMOS at Vsg ~ |Vtp|: switch 5u -> 8u, dummy 3.2u -> 5.1u
  (same 0.64 ratio), MIM 2.6 -> 1.9 um square to hold the gain at 13 units.

Found on the way (not fixed): at tt only ~55 uA of the 13 x 5.5 uA reach the node, falling to
~45 uA as the node nears the trip: the units sit at sk ~0.18 V and vbn_vtc 0.424 V (weak inversion,
gm/I ~ 30/V), the 8u/0.13u cascode runs with little Vds. c_node_ff (13 x the replica's 5.5 uA) thus
overstates C_n by ~25 %. Weak inversion also makes each unit's sigma ~ 3.9 mV x 30/V ~ 12 %, i.e.
~3 % a half over 13 units, which with the (vref - trip) lever and the detector delay's dependence
on the slope is most of the offset; the unit is the bias's (shared with the line section), so it
was not changed here.

### Node and gain

| part | estimate | basis |
|---|---|---|
| MIM, cap_cmim 2.6 x 2.6 um | 10.6 fF | 6.76 um2 x 1.5 fF/um2 + 10.4 um x 0.04 fF/um |
| detector gate, 6u x 0.25u (ng=4), triode over 0.6-1.0 V | ~22 fF | 1.5 um2 x ~13 fF/um2 + overlaps (the first cut's 2 um2 gave ~28 fF) |
| sampling PMOS 5u: drain junction + off-gate overlap | ~5.5 fF | |
| dummy PMOS 3.2u: both diffusions + channel (on in conversion) | ~8 fF | 3.2u x 0.13u x 13 fF/um2 + 2 junctions |
| helper NMOS 2u, steering NMOS 1u: junctions | ~3.5 fF | |
| wire | 2 fF | estimate, ~20 um |
| **C_n** | **~52 fF** | bench: **54.3 fF** (c_node_ff, 13 x replica unit current) |
| MIM share | 10.6 / 54 = **~20 %** | target >= 50 %: **not met** |
| sink | 13 units x 5.5 uA = **71.6 uA** | replica unit at drain 0.75 V: 5.51 uA |
| gain C_n / I | 54.3 fF / 71.6 uA = 0.758 ps/mV | bench: **0.778 ps/mV** (target 0.75-0.80) |
| one unit more (14) | 0.758 x 13/14 = 0.704 | bench: **0.725 ps/mV**, vtc_uw 206.6 |

Span at tt with an 18 ps LSB: 0.778 x 400 / 18 = 17.3 (the lsb bench was not run here).
Gain over the corners (bench): tt 0.778, ss_cold 0.880, ss_hot 0.892, ff_cold 0.807 ps/mV. With
~80 % of C_n in gate and junction capacitance the gain follows the transistor corners; R21 asks
for >= 50 % MIM, which with this detector needs C_n >= ~85 fF and ~110 uA of sink (~280 uW).

### Detector delay

Node slope s = I/C_n = 1/0.778 = 1.29 mV/ps. The detector is a common-source NMOS against a
~56 uA PMOS source (vbp_det, 11 x the bias's 5 uA diode); its drain dn integrates
(I_d - I_N(t)) and must swing from ~0.05 V (the NMOS in triode before the trip) to the first
inverter's threshold (~0.5 V):

    C_dn ~ 3 (NMOS drain, ng=4) + 2 (Cgd) + 3 (PMOS drain) + 4 (i1 gates) + 0.5 (fb) ~ 12 fF
    gm ~ I_d / (n UT) ~ 56 uA / 40 mV = 1.4 mS
    t_dn ~ sqrt(2 C_dn dV / (gm s)) = sqrt(2 x 12f x 0.5 / (1.4m x 1.29e9)) ~ 80 ps, then
    slew I_d / C_dn ~ 4.7 mV/ps; i1 and i2 see slow input edges: ~55 + ~40 ps
    estimate ~180-200 ps

Bench det_delay_ps: **301 tt, 363 ss_cold, 338 ss_hot, 278 ff_cold** against 150: **not met**
(first cut 365/446). The triode start of dn costs more than the estimate. In a detector deck
(build/scratch, not committed) every variant of this topology that keeps the trip <= 0.5 V at
ss_cold landed at 180-250 ps at tt; a larger I_d is faster (delay roughly ~ I_d^-0.5) but raises
the trip, and a wider NMOS to hold the trip adds node capacitance.

### Trip and headroom

Trip = node voltage where the NMOS (l=0.25u: ~0.1 V lower Vt than 0.13u) carries I_d with dn
at the first inverter's threshold. Bench trip_v: 0.423 tt, 0.493 ss_cold, 0.427 ss_hot,
0.402 ff_cold (0.3-0.5 met); headroom_mv 176 / 106 / 173 / 199 (>= 100 met); nref_start_v
0.599 / 0.599 / 0.599 / 0.601 V (within 10 mV of 0.6 V, met).

### Offset budget (sigma, difference of the two halves)

| source | estimate | basis |
|---|---|---|
| detector NMOS Vt | sqrt2 x 3.9/sqrt(1.5) = 4.5 mV | A_VT 3.9 mV um (kit mismatch file) |
| detector current (PMOS 2.8u/0.5u, 1.4 um2) | ~1.2 % -> ~1.5 ps -> ~2 mV | A_VT(p) 2.2 mV um over Vov ~0.3 V |
| first inverter NMOS 1.5u/0.18u (7.5 mV) over dn's ~5 mV/ps | sqrt2 x 1.5 ps -> 2.7 mV | |
| sink ratio, 13 units 1u x 1u | ~3 % x (0.6 - 0.42 V) = 5.5 mV | unit 3.9 mV x gm/I ~20/V, /sqrt13, sqrt2 |
| switch and dummy injection | < 1 mV | |
| **RSS** | **~7.8 mV** | |

Bench (30 samples, tt): **vos sigma 9.9 mV** (row 10 mV: met, no margin; plan 7 mV not met),
det_skew_ps sigma 6.15 ps (7.9 mV at 0.78 ps/mV), the input half's gain sigma 4 % over the
samples. The sink's cascode had to be widened (8u) so the sink drains sit high enough for the
units to stay saturated; with 4u its Vt mismatch reached the sink current (gain sigma ~6 %).

### Sampling switch at ss_cold (R4, R16)

A bootstrapped NMOS has gate-to-bulk vin + VDD (up to 2.3 V), so it cannot meet stress_v. The
switch is one PMOS (5u, well on its source): at 0.6 V input, ss_cold, Vsg = 0.6 V is near |Vtp|,
so a helper NMOS (2u, gate = NOR(smp_b, o1)) lifts the node from its rest (~0.18 V) to the trip
in the first ~0.3 ns of sampling and turns off when the detector re-arms, ~1.5 ns before the
end; the PMOS then settles the last ~0.1 V. An NMOS switch on smp was dropped: it injects before
smp_b rises, i.e. before the bench's end-of-sampling instant (err -14 mV at tt with 1.5u).
Bench err_ref_mv / err_in_mv: **-3.7 tt, -5.4 ss_cold, -3.8 ss_hot, -2.9 ff_cold** against +-2
at ss_cold: **not met**. At tt the node is settled (0.600 V) ~1 ns before smp falls; the -3.7 mV
is smp_b's Miller dip (-40 mV at the clock buffer's output as smp falls) coupled through the
conducting PMOS's gate (~6 fF of a 54 fF node). At ss_cold ~1.5 mV more is settling.

### Stress (R16)

stress_v (benches/vtc.sp, all terminal pairs of the switch, dummy, helper, cascode, steering and
clamp devices): 1.241 tt, 1.128 ss_cold, 1.118 ss_hot, **1.361 V ff_cold** (1.0 V input
included) against 1.32: **not met**. No device sees a boosted or cascode-lifted voltage; the
excess is Miller overshoot of the steering logic nodes at 1.32 V: en_b 1.361 V, en 1.348 V,
hg 1.349 V (o2/o1 and en edges coupling through the gates' Cgd before the output moves).

### Power (tt)

| part | estimate | bench |
|---|---|---|
| sinks, always on | 2 x 71.6 uA x 1.2 V = 172 uW | |
| detectors, conversion start to own trip | 2 x 56 uA x ~0.35 ns / 4 ns x 1.2 V ~ 12 uW | |
| clamp/cascode bias | 5 uA x 1.2 V = 6 uW | |
| logic and small caps (en, en_b, hg, o1, o2, smpd, ~10 nodes x ~2 per half) | ~10-15 uW | |
| **VTC** | **~200 uW** | **vtc_uw 197.3** (<= 200 met); ss_cold 156, ss_hot 171, ff_cold 225 |

### vbn kick (R5)

vbn_kick_mv 3.9 tt, 4.2 ss_cold, 3.4 ss_hot, 4.6 ff_cold against 2: **not met**. After the trip
the node runs on to ~0.18 V (the detector's delay) and the steering node falls low enough that
the sinks leave saturation. A 4u clamp gives 1.8 mV but moves the offset to 11.3 mV (its
mismatch diverts current near the trip); kept at 2u for the offset row.

## Vernier array layout

Block: `layout/vernier_array.py` (`make layout` -> `build/gds/silvern_vernier.gds`), checked in
`signoff/silvern_vernier.toml` (kind analog). The script reads w, l and ng from
`cells/silvern_dstage.sp` and `cells/silvern_arbiter.sp` and the slow-tap dC (its `DC` constant) from `cells/gen_vernier.py`,
places one SG13_dev PCell a device, and places every wire from the devices as drawn (a width or
finger change moves the wires; the script stops with the reason if two nets would meet).

### Floor plan and hand sums
- Leaf cell pattern: NMOS row (bottoms aligned), PMOS row (tops aligned) 1.4 um above the NMOS
  region; gates contacted outside the rows onto Metal2 gate tracks, source/drain strips widened
  to 0.21 um onto Metal2 diffusion tracks over the rows, Metal3 jumpers join a net's tracks
  (pitch 0.42 um: 0.21 wide, 0.21 space). Device gap 0.45 um (active space 0.21, Metal1 strips
  0.54 apart).
- Stage cell width, hand: 1.7 (tie and input jumper) + 0.81 + 4.98 + 0.81 (MN1s, MN1t, MN2r) +
  0.78 (end tie) + 4 x 0.30 (device gap) + 1.2 = ~10.7 um; height: NMOS 1.8 + 1.4 + PMOS 2.7 +
  gate tracks 2 x ~1.2 + bias lines 1.5 = ~9.8 um. Arbiter, hand: 12 NMOS (~0.81-0.95 um each) +
  2 ties + 14 gaps x 0.30 + 1.7 + 1.2 = ~17.1 um wide, so the column pitch is the arbiter's:
  17.14 um (script; 18.94 with the first 0.45 um device gap), and the stage cell is stretched to
  it (its right part holds only the next stage's input wire and a tie).
- Array: 17 columns x 17.14 um = 291.4 um + supply straps = 296.4 um; rows: slow stage 9.2 +
  gap 1.4 + arbiter 11.3 (gate tracks one empty track apart, below) + gap 1.4 + fast stage 9.2 =
  33.1 um. Area 296.4 x 33.1 = 9,820 um2 (signoff: silvern_vernier.area_um2 = 9820.1; 9991.4
  before the tap rework).
- Substrate ties: at both ends of each stage row and at the left and middle of each arbiter's
  NMOS row: <= ~10 um apart, so no N+ lies farther than ~9.5 um from a tie (the plan: a tie every
  <= 15 um; LU.b allows 20 um). Measured: lub_max_um = 6.64 (layout/rules.py on the built GDS).
- Taps (hand, first layout): each tap's wire is the stage's output jumper (~5.5 um Metal3), the
  link to the next stage's input (~10 um Metal2 + ~7 um Metal3 jumper), its output tracks (~6 um
  Metal2), the jog to the arbiter (~4.9 um: Metal3 and Metal2) and the arbiter's input jumper and
  gate tracks (~8.8 um Metal3 + ~10 um Metal2): ~50 um at ~0.2 fF/um = ~10 fF, against the
  schematic's old 1 fF estimate. Extracted (Magic, "c"): 12.56 fF on slow tap 5 and 12.08 fF on
  fast tap 5: VSS 4.89 / 4.36, the arbiter's sense node beside the tap's gate track 2.44 (on) /
  2.84 (op), the other tap 1.63 (the d and ck gate tracks side by side over the arbiter).
- Taps, reworked (three steps, each DRC clean and LVS matched; per-tap figure = the sum of the
  extracted wire capacitors on net s5 / f5 of build/signoff/silvern_vernier/netlists/
  silvern_vernier.spice after `signoff run signoff/silvern_vernier.toml --only drc,lvs,pex,faults -v`):

  | step (commit) | slow / fast tap 5, fF | pitch um | area um2 | wiring_fF |
  |---|---|---|---|---|
  | first layout (cd6b647) | 12.56 / 12.08 | 18.94 | 9991.4 | 1266.1 |
  | arbiter gate tracks one empty track apart; d jumper from the top only to its farthest track, ck from the bottom likewise (fc34e3f) | 10.33 / 9.55 | 18.94 | 10814 | 1215.4 |
  | d-gated devices (M1, TA1, TB2; PN2, PP1) side by side, ck-gated ones their mirror (01f5a80) | 9.26 / 8.47 | 18.94 | 10814 | 1245.5 |
  | device gap in the rows 0.45 -> 0.30 um (146d0ae) | 8.92 / 8.12 | 17.14 | 9820.1 | 1187.7 |

  Now (column 5): slow tap VSS ~5.0, VDD ~1.2, on / op ~0.6 / 0.7, the other tap ~0.75, p2
  0.65 fF. The tap's wire (KLayout connectivity on the GDS, scratch script): ~28 um Metal2, ~23 um
  Metal3, ~15 um Metal1; its longest pieces are the link to the next stage's input (Metal2, pitch
  minus ~7 um), the arbiter's d jumper (~9.8 um), the stage's output and the next stage's input
  jumpers (~6.8 um each) and the output's PMOS track over MP2t (~6.2 um).
  Side effects, extracted: the tail and precharge series nodes are longer and no longer equal
  (xa5_ta / tb 0.78 / 0.78 -> 1.87 / 1.47 fF, pn / pp 0.53 / 0.52 -> 1.74 / 1.26 fF); the sense
  nodes lighter (on / op 8.62 / 7.42 -> 6.39 / 5.77 fF); q / qb 5.61 / 5.63 -> 5.36 / 5.37 fF.
  The arbiter's offset was not rerun on the extracted array.
- Narrower arbiter (latch, or precharge and latch, in rows of their own), hand sum, not drawn:
  both taps must reach gates in every row of the arbiter (d and ck gate the input pair and tail
  in the NMOS row and the series precharge in the PMOS row), so each row added to the arbiter adds
  its height (~5.3 um for a NAND half: gate tracks, 0.5u NMOS, 1.4 gap, 0.8u PMOS) to both tap
  jumpers, while the pitch falls only to the core's ~12.7 um (8 NMOS): -6.3 um of Metal2 link
  against +5.3 um of Metal3 jumper, ~0 fF a tap at ~0.1 fF/um. Splitting by input instead (the
  d-gated devices in a top half, the ck-gated in a mirrored bottom half, ~10 um wide) would keep
  each tap in its own half, but four series nodes (ta, tb, pn, pp) and t, on, op, q, qb would
  cross between the halves; not tried in the time given.

- Taps (hand): each tap's wire is the stage's output jumper (~5.5 um Metal3), the link to the
  next stage's input (~10 um Metal2 + ~7 um Metal3 jumper), its output tracks (~6 um Metal2), the
  jog to the arbiter (~4.9 um: Metal3 and Metal2) and the arbiter's input jumper and gate tracks
  (~8.8 um Metal3 + ~10 um Metal2): ~50 um at ~0.2 fF/um = ~10 fF, against the schematic's old
  1 fF estimate. Extracted (Magic, "c"): 12.57 fF on slow tap 5 and 12.08 fF on fast tap 5
  (VSS 4.89 / 4.36, the arbiter's sense node beside it 2.44 / 2.84, the other tap 1.63).
  The slow and fast taps' jogs are equal by construction (4.93 / 4.92 um, printed by the script).
  With the gate-capacitor dC (no MIM plumbing on the slow taps): 12.03 fF on each slow tap 1..15
  and 12.07 fF on each fast tap (10.31 / 10.35 on taps 16), the sum of the extracted netlist's
  wiring capacitors on the net; the dC's own gate capacitance is in its device model, not here.
- Measured-edge starve devices (MN1t, MP2t): both lines' stage cells are the same cell, the fast
  row mirrored in y about the arbiter row, so the slow and fast MN1t of a column stand in the same
  x, each at its row's edge next to the arbiter row (15.55 um between centres across it, 13.03
  before the arbiter's gate tracks were spread), the MP2t at the
  far edges. Side by side in one row would need both lines in one row, and then the taps of one
  line would cross the other line's stages.
- Bias lines: Metal4, 0.40 um wide, over the PMOS side of each stage row (the side away from the
  taps, which leave towards the arbiter row); the fast line's stage 0 takes vbn_s / vbp_s through
  Metal5 left of the array (R24).
- Slow-tap dC (since the stage designer's gate-capacitor change): the kit NMOS PCell w=1u l=0.47u
  (gate 0.47 um2, ~6 fF in inversion; active 1.15 x 1.00 um, 1.15 x 1.65 um with its gate contact
  below the row) in the slow stage row of each column 1..16, 0.45 um right of the stage cell's
  end tie, its active bottom on the NMOS row's. Its gate is contacted below the row, like the
  cell's own gates, with one Via1 onto the stage's out gate track (Metal2), which is the tap
  itself from the out jumper to the next stage's input: the gate stands 2.40 um right of the tap
  jumper (printed by the script), with no tap wire of its own beyond that contact. Both
  source/drain strips go down to the VSS diffusion track (Via1); its body is the substrate,
  tied by the end tie 0.45 um beside it. It is drawn at the array level (slow_tap_caps in the
  script), not in the stage cell, so the fast row (the same cell mirrored) stays without it and
  both lines' tap wires stay as they were. The MIM drawing (cap_cmim, Metal5 plate, TopMetal1,
  Via2-Via4 and TopVia1 stacks) is gone; the array's outline is unchanged (326.41 x 30.61 um).
  LVS (netgen, through signoff) keeps the d = s = b = VSS devices: 16 of them in both netlists,
  572 devices matched (556 before); the extracted netlist keeps them too
  (`XNN VSS sK VSS VSS sg13_lv_nmos ... w=1u l=0.47u`, K = 1..16, in
  build/signoff/silvern_vernier/netlists/silvern_vernier.spice).

### Extracted against schematic (lsb bench)
Commands: `signoff sim signoff/silvern_vernier.toml lsb --corner tt` (extracted array, Magic "c")
and the same with `--schematic` (the array's schematic, which no longer carries wire estimates);
all corners: `signoff sim signoff/silvern_vernier.toml lsb -j 2`.

| at tt | schematic, MIM 1.54u | extracted, first layout (682a52a), MIM 1.54u | extracted, 8f306ed, MIM 1.54u | extracted, MIM 1.28u (cd6b647) | extracted, MIM 1.28u, tracks spread (fc34e3f) | extracted, MIM 1.28u, pitch 17.14 (146d0ae, as committed) |
|---|---|---|---|---|---|---|
| lsb_ps | 17.26 | 21.13 | 25.66 | 18.09 | 17.13 | 17.25 |
| t1_mean_ps | 123.8 | 184.3 | 173.7 | 168.1 | 159.0 | 152.5 |
| t2_mean_ps | 106.5 | 163.1 | 148.0 | 150.0 | 141.8 | 135.3 |
| iref_exponent | - | -0.765 | -0.692 | -0.847 | -0.663 | -0.587 |
| power_vernier_uw | - | 619.7 | 576.2 | 571.9 | 518.6 | 495.1 |

The last three columns: `signoff sim signoff/silvern_vernier.toml lsb --corner tt -j 2` on a
checkout of each commit after `make layout` (extracted, Magic "c"). Cutting the tap from
12.56 / 12.08 to 8.92 / 8.12 fF took t1 from 168.1 to 152.5 ps (~4.3 ps a fF; the schematic's
123.8 is a tap with no wire at all); the LSB stayed within 1 ps with the same MIM. The tap
rework was run at tt only. The slice on the reworked array (the array extracted, the other
blocks schematic; `make cosim`, then `signoff sim signoff/silvern.toml ramp --corner tt -j 2`,
5 min): 16 codes (15 before the rework), no reversal, capture_margin 299.4 ps (76 before; 688
on the schematic), hold_margin 1359.1 ps, power 0.786 mW (p_vernier 496 uW; 0.858 mW before).
The other corners and the span were not rerun. iref_exponent moved further from its row (-1.1 to -0.9, missed before).

| at tt | schematic, MIM 1.54u | extracted, first layout (682a52a), MIM 1.54u | extracted, 8f306ed, MIM 1.54u | extracted, MIM 1.28u | extracted, NMOS gate dC 1u/0.47u (as committed) |
|---|---|---|---|---|---|
| lsb_ps | 17.26 | 21.13 | 25.66 | 18.09 | 20.97 |
| t1_mean_ps | 123.8 | 184.3 | 173.7 | 168.1 | 170.2 |
| t2_mean_ps | 106.5 | 163.1 | 148.0 | 150.0 | 149.3 |
| iref_exponent | - | -0.765 | -0.692 | -0.847 | -0.773 |
| power_vernier_uw | - | 619.7 | 576.2 | 571.9 | 576.7 |

| lsb_ps, extracted | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| MIM 1.54u (8f306ed) | 25.66 | 33.51 | 34.17 | 18.18 |
| MIM 1.28u | 18.09 | 26.24 | 26.96 | 13.13 |
| NMOS gate dC w=1u l=0.47u (as committed) | 20.97 | 26.03 | 25.93 | 17.98 |
| for reference: schematic, MIM 1.54u with 1 fF tap estimates (signoff/pending, before the layout) | 17.1 | 26.8 | 27.0 | 12.5 |

The drawn wires add ~11 fF to each tap: the stages are ~35 % slower than the schematic at tt,
and the LSB follows the slow/fast tap difference over a larger load. The first layout's fast
tap carried 0.26 fF more than its slow tap (the ck track beside on), the reworked one 0.48 fF
less: 0.74 fF of difference moved the LSB from 21.1 to 25.7 ps at tt (~6 ps a fF) between the two
layouts with the same MIM. With 1.54u the locked lsb row fails at both ss corners on the
extracted array (33.5 / 34.2 ps); 1.28u (dC ~2.6 fF: 1.64 um2 x 1.5 fF/um2 + edge, hand scaling
0.74 of the 1.54u's ~4.3 fF with its wire difference) brings every corner back to within 2 %
of the schematic-era LSB. iref_exponent with 1.28u: -0.847 tt, -0.451 ss_hot, -0.524 ss_cold,
-0.779 ff_cold (row -1.1 to -0.9, still missed).

With the NMOS gate capacitor (`signoff sim signoff/silvern_vernier.toml lsb --corner tt -j 2`,
then `--corner ss_cold,ff_cold -j 2` and `--corner ss_hot -j 1`, extracted, Magic "c"): lsb 20.97
(tt), 26.03 (ss_hot), 25.93 (ss_cold), 17.98 ps (ff_cold), all within the locked 12-30 ps; 15 ones
at every corner. The spread from ff_cold to ss_cold is 1.44x (the 1.28u MIM's 2.05x): ss_cold
1.24x and ff_cold 0.86x the tt LSB, as the stage designer's schematic stage bench gave (1.24x,
0.90x). iref_exponent -0.773 tt, -0.416 ss_hot, -0.510 ss_cold, -0.843 ff_cold (row -1.1 to
-0.9, still missed). end_dev t1 / t2: 8.9 / 6.6 % tt, 11.1 / 6.9 % ss_hot, 13.3 / 8.5 % ss_cold,
6.5 / 5.7 % ff_cold. t1 / t2 means: 229.1 / 203.0 ps ss_hot, 233.1 / 207.2 ss_cold, 136.6 / 118.7
ff_cold; power_vernier_uw 420.8 ss_hot, 430.7 ss_cold, 722.3 ff_cold. The tt LSB is 2.9 ps above
the 1.28u MIM's and above the designer's ~18.5 ps, which was sized on the schematic with 1 fF tap
estimates; the drawn taps carry ~12 fF. The span rows of the slice were not rerun here.

The slice on the extracted array (MIM 1.28u; the other blocks schematic), scratch runs at tt:
`signoff sim signoff/silvern.toml span --corner tt` gives span_lsb 17.23 (gain 0.7783 ps/mV,
lsb 18.07 ps; the schematic-era 18.16), and `signoff sim signoff/silvern.toml ramp --corner tt`
gives 15 codes (code 15 not reached at 1.0 V; 16 on the schematic), no reversal,
capture_margin 76 ps (688 on the schematic), hold_margin 1419 ps, power 0.858 mW (p_vernier
568 uW against 414): the slower lines bring the last decisions later. The span at the extremes
(`signoff sim signoff/silvern.toml span --corner ss_cold,ff_cold -j 1`): 13.04 at ss_cold (lsb
26.95 ps) and 24.85 at ff_cold (lsb 13.14 ps), against 13.0 and 26.2 before the layout.

### The array as integrated (gate-capacitor dC l=0.44u, drawn and extracted)

The stage designer's gate capacitor (w=1u l=0.47u, sized on the schematic with 1 fF tap
estimates) gave span 16.15 at tt on the extracted array with the reworked taps (LSB 19.59 ps;
`signoff sim signoff/silvern.toml span lsb --corner tt,ss_hot,ss_cold,ff_cold -j 8`). The LSB goes
with the gate area, LSB ~ Cox W L (V_eff - Vt) / I, and ~0.3 fF of the slow tap's wire is
fixed, so a span of ~17.1 at tt asks for ~5.5 % less LSB: l = 0.47 x 0.94 = 0.44u. With it (the
same command, extracted): span 17.29 / 15.09 / 15.54 / 20.57 LSB and LSB 18.30 / 23.34 / 23.04 /
16.26 ps at tt / ss_hot / ss_cold / ff_cold. The drawn taps carry 8.4 fF (slow) and 8.1 fF (fast)
of wire (extracted netlist, tap 5), which the stage, arbiter and jitter benches now carry as
capacitors in place of the old 1 fF estimates.

## Power of the slice at tt, 1.2 V (review item R19)

Each node that switches once a conversion costs C * VDD^2 * f = 0.36 uW per fF at 1.2 V and
250 MHz; static currents cost I * VDD. Hand sum per block from the sections above (the clock
buffer from its devices: ~9 fF of gates and drains on a, ~10 fF on smp and smp_b each, ~30 fF
of VTC load on smp/smp_b, ~60 fF switched -> ~22 uW, plus crowbar on 30 ps edges, ~15 uW):

| block | hand sum | what sets it | simulated (ramp at tt, schematic, its own 0 V meter) |
|---|---|---|---|
| clock buffer | ~37 uW | ~60 fF switched + crowbar | 47.4 uW (p_clkbuf_uw) |
| bias | 39 uW | 32.5 uA static (line diodes 12.5 uA, VTC master and mirrors) | 28.7 uW (p_bias_uw) |
| VTC | ~200 uW | sinks always on 2 x 71.6 uA (172 uW), detectors, logic | 200.9 uW (p_vtc_uw) |
| lines | 208 uW | 578 fF switched a conversion (34 stages, 16 slow-tap dC; MIMs when summed) | Vernier array 413.9 uW with the arbiters (p_vernier_uw); the lines alone 284-286 uW in the stage bench |
| arbiters | 15 x ~6 uW = ~90 uW | ~17 fF each, latch moving | (in the array above; 3.6-7.5 uW each in the arbiter bench) |
| q kit buffers | ~1 uW | 15 buffer inputs, q moving a few times a ramp | 0.7 uW (p_qbuf_uw) |
| Iref from VDD | 12 uW | the bench's 10 uA, counted in the supply | 12 uW (p_iref_uw) |
| **slice** | **~587 uW** (hand, <= 0.9 mW) | | **0.704 mW** (power_mw; target 0.75, row 1.0) |

With the drawn array and the first stage design (its full sign-off run, ramp at tt, the array
extracted): 0.805 mW in all;
clock buffer 48.7 uW, bias 28.6, VTC 213.7, Vernier array 501.2 (the taps' ~8 fF of wire each
and the gate capacitors: +87 uW on the schematic's 413.9), q buffers 0.7, Iref 12 uW. The hand
sum did not carry the drawn wire: ~34 taps x 8 fF x 0.36 uW/fF = ~98 uW more, which brings it
to ~0.69 mW. With the second stage design (tap driver at 250 uA; the full sign-off run of this
circuit, ramp at tt, the array extracted): the analog supplies 0.890 mW; clock buffer 52.3 uW,
bias 28.5, VTC 213.3, Vernier array 583.3, q buffers 0.7, Iref 12 uW.

The hand sum misses the lines' crowbar current (both switches conducting through the slow
ramps: ~80 uW over the hand figure in the stage bench) and the arbiters' input crowbar on the
slow taps. The encoder draws nothing in ngspice (d_cosim); at tt the ramp bench runs the routed
encoder on transistors (`benches/encoder_power.py`, same run): 478 uW on the near-Nyquist
full-scale sine and 231 uW on the ramp, the q buffers driving it 22.6 / 1.2 uW. The whole slice
draws 1.435 mW on the sine and 1.122 mW on the ramp against the row's 1.0 mW: not met
(doc/failures.md, "Supply power with the encoder counted (row power_tt)"; signoff/pending).

## CI time of the slice benches (review item R22)

What a conversion costs, measured on the slice benches with the array extracted (Magic "c") and
the other blocks schematic. Each figure comes from `signoff sim signoff/silvern.toml BENCH
--corner C -j 2` in a scratch clone (the change named in the row made in benches/slice.py for
that run only), with other helpers' jobs on the machine (load 4-6 of 8 cores); sec/conv is
the bench's sec_per_conversion (ngspice's user CPU over the run's conversions, hold included).
The same decks cost twice as much in CI (29.6 s at tt for the ramp), where all 8 cores are busy:
ngspice's "analysis time" is user CPU, so the cores run at about half speed under full load.

Ramp at tt (32 steps, 2 segments of 16 + 2 settle + 3 flush):

| change | sec/conv | wall | codes | vin_code1_v / 15 | capture / hold margin (ps) | decide_last (ps) | power (mW) |
|---|---|---|---|---|---|---|---|
| none (tstep 5 ps, SPARSE) | 14.8 | 5 min 35 s | 16 | 0.6258 / 0.9871 | 204.6 / 1304.9 | 3795.4 | 0.8049 |
| `.options klu` | 14.8 | 5 min 37 s | 16 | 0.6258 / 0.9871 | 202.8 / 1304.8 | 3797.2 | 0.8049 |
| KLU, largest step 10 ps | 8.67 | 3 min 17 s | 16 | 0.6258 / 0.9871 | 166.6 / 1305.8 | 3833.4 | 0.8051 |
| KLU, largest step 20 ps | 6.46 | 2 min 28 s | 16 | 0.6258 / 0.9871 | 153.2 / 1299.6 | 3846.8 | 0.8055 |
| largest step 20 ps, reltol 1e-4 | 16.9 | 6 min 22 s | 16 | 0.6258 / 0.9871 | 157.3 / 1305.7 | 3842.7 | 0.8049 |
| SETTLE 1 (in place of 2) | 15.0 | 5 min 20 s | 16 | 0.6258 / 0.9871 | 329.4 / 1305.6 | 3670.6 | 0.8041 |

The first row equals CI's tt ramp figure for figure. At ss_cold (`... ramp --corner ss_cold -j 2`)
the ramp as committed gave 18.5 s/conv and 6 min 53 s (CI: 37.2 s and 14 min), and figures equal
to CI's: codes 12 (0 0 1 1 ... 10 10 10 10 10 11 11), vin_code1_v 0.6258, vin_code15_v failed,
undecided 189, decide_first/last 1767.9 / 4681.2 ps, power 0.615 mW. With KLU and a 10 ps step
it stopped in its second segment: "timestep too small" at 74.03 ns on xdut.vbn_vtc.

Swing at tt (12 conversions, 1 segment + 2 settle + 3 flush):

| change | sec/conv | wall | wrong_codes | capture / hold margin (ps) | decide_last (ps) | power (mW) |
|---|---|---|---|---|---|---|
| none | 13.9 | 4 min 16 s | 3 | 334.3 / 1297.0 | 3665.7 | 0.8288 |
| KLU, largest step 10 ps | 8.47 | - | 3 | 322.1 / 1298.2 | 3677.9 | 0.829 |
| 2 segments of 6 | 12.9 | 2 min 42 s | 3 (codes equal) | 334.3 / 1297.0 | 3665.7 | 0.8272 |

The swing in 2 segments at ss_cold (`... swing --corner ss_cold -j 2`, 17.4 s/conv, 3 min 34 s):
wrong_codes 1, as the serial run in CI, but the codes of the second half read 7 7 9 9 9 9
where the serial run reads 12 12 12 12 12 12, undecided 77 against 82 and power 0.6166 against
0.6174 mW: where arbiters stay undecided, a latch keeps its state from conversions further back
than the settle conversions reach.

**Where the time goes.** One segment's log (`rusage all`, ramp seg0 at tt): 17364 time points in
84 ns, so nearly every step sits at 5 ps. `.tran 5p` is also the largest step (ngspice takes the
least of tstep and tstop/50); the points do not come from the coupling capacitors or from
rejected steps (29). Of 320 s, the device load takes 263 s, factor 32 s and solve 8 s; 3
iterations a point.

**Why the extracted array costs more.** The same deck cut to 28 ns (hold and 6 conversions),
one ngspice each, `ngspice -b` by hand in the scratch folder:

| array | equations | non-zeros | points | iterations | load (s) | factor (s) | analysis (s) |
|---|---|---|---|---|---|---|---|
| schematic | 2750 | 14164 | 5765 | 17127 | 51.6 | 3.7 | 61.5 |
| extracted | 3770 | 23644 | 5765 | 16695 | 88.5 | 11.6 | 112.7 |
| extracted, KLU | 3770 | 23644 | 5774 | 17956 | 88.4 | 4.6 | 101.4 |
| extracted, tail fingers merged (probe) | 2750 | - | 5765 | 16818 | 54.1 | 5.6 | 66.2 |
| extracted, no encoder or bridges (probe) | 3766 | - | 5738 | 16610 | 84.7 | - | 105.0 |

The array has 572 devices on the schematic (34 stages x 6, 16 arbiters x 22, 16 gate capacitors)
and 912 extracted: each stage's two tail sources (w=6u ng=6) come out of Magic as 6 devices of
w=1u each, 340 more PSP instances with 3 internal nodes each (the 1020 more equations). The time
points and iterations are the same; the load grows with the devices (1.7x) and the factor with
the fill (3.1x). The 2531 capacitors between two nets other than VSS (818 of all 2882 are under
10 aF) cost little: with each stage's fingers merged back into one device (w=6u ng=6, their
junction areas and perimeters summed; a scratch copy of the extracted netlist, not used by any
bench) the deck takes 66.2 s against the schematic's 61.5. The whole ramp at tt on that copy
(slice.py run by hand with signoff's variables): 9.0 s a conversion against 14.8 (3 min 24 s),
codes, vin_code1_v/vin_code15_v and power_mw equal (0.8049 mW), hold margin 1306.3 ps (+1.4),
capture margin 321.3 ps (+116.7; see below). At ss_cold on the same copy: 12.9 s a conversion
against 18.5 (4 min 46 s against 6 min 53 s); codes 12, vin_code1_v 0.6258 and undecided 189
equal, power 0.6152 mW against 0.6150, decide_first 1765.1 ps (-2.8), but the step at 0.974 V
read 11 where the extracted netlist as it is gives 10, and decide_last 5118.5 ps (+437), among
the undecided arbiters. The encoder's co-simulation costs ~7 %. KLU cuts the factor but needs 7
% more iterations: no gain over a whole segment.

**Why the capture margin moves.** capture_margin_ps takes the largest latch-to-q delay over
every decision of a run, the settle conversions included. At tt it is set by conversion 0, the
first settle conversion after the hold and the reset, where q leaves its start-up state:
465.8 ps (seg1, arbiter 8), against 285.2 ps at most over the measured conversions of both
segments. Over the
measured conversions, the slowest flips are near-balanced latches (the arbiter at the code
boundary), whose delay changes with anything that moves the decision by a fraction of a ps:
285.2 ps at a 5 ps step, 311.3 at 2.5 ps, 241.8 at 10 ps (seg1; the 2.5 ps run is seg1's deck
with `.tran 2.5p`, `ngspice -b` by hand, 608.5 s). The decisions themselves are converged at
5 ps: 2.5 ps moved them by 0.3 ps (median; 0.8 at the 90th percentile), 10 ps by 2.0-2.3 ps
(3.5). So any change that perturbs the solution (the step, the settle count, merged
fingers) moves capture_margin by tens of ps; only KLU at 5 ps (1.8 ps) kept it within a few.

**Estimated CI.** Nothing that the benches simulate changed (benches/slice.py gains a comment on
its step), so CI stays at the last run's ~242 CPU-minutes and ~35.5 min. From CI's own logs
(commit 9bbac15) the slice benches take 177 of them (ramp 147, swing 30): the ramps start first,
12 runs of 11-14 min beside the 2 lsb runs, and the six swings start last (at 22:50-22:53, in a
run begun at 22:30) and end its simulations (22:58:46; the planted faults follow, ~1 min). The
one saving found that keeps codes, inputs, power and hold (at tt) is the fingers merged in the
extraction: 1.4-1.6x on the slice (ss_cold, tt), ~60-70 CPU-minutes less, so ~175 CPU-minutes,
~22 min on 8 cores plus the ~5 min that CI spends outside them, ~27 min (an estimate; not run).
It needs signoff's extraction or the project's own (`extracted = "path"`) and moves the capture
margin, and one slow-corner code, as above.

## Encoder in the stock flow (flow/, review item R8)

Hand sums from the sg13g2_stdcell Liberty and LEF, written beside the first run's figures (in
brackets, from `signoff sim signoff/silvern.toml flow`; the tree's latency read back from it):
- Cells: 15 + 4 = 19 sg13g2_dfrbpq_1 (async reset, 12.96 x 3.78 = 49.0 um2 each, 931 um2), and the
  15-input ones count, ~11 full-adder equivalents (~4 XOR-class gates each, ~10-15 um2): ~700 um2.
  Total ~1,650 um2; at 30 % use a core of ~75 x 75 um inside the platform's 17.5 um margin for its
  rings: a die near 110 x 110 um. (Synthesis gave 95 cells, 1756 um2; the routed design 2108 um2
  with the tree, the ports' buffers and the clock inverters; die 12436 um2.)
- Capture setup, slow corner: the therm register takes the conversion's last decision at the next
  clk fall, so t_last <= T + L_clk - t_su - t_buf, with T = 4.0 ns, the tree's latency
  L_clk ~0.3 ns (two buffer levels and the inverter in front of each negative-edge flop), the
  flop's setup t_su ~0.2 ns and the port's input buffer t_buf ~0.1 ns: t_last <= ~4.0 ns. The
  slice's measured last decisions (ramp bench, extracted array): 3.826 ns tt, 2.894 ff_cold,
  4.739 ss_cold, 5.656 ss_hot; so the slow corner's slack is about 4.0 - 5.656 = -1.7 ns, and
  ss_cold alone about -0.8 ns. The flow gave -1.677 ns (slow_1p08V_125C, 5 % derate, the flow's
  SPEF): the analog's, not the logic's.
- Capture hold: the next conversion's first decision must follow the capture by
  L_clk + t_hold ~0.3 ns; the slice's first decisions are 1.06-1.88 ns after the clk fall, so
  >= 0.7 ns of hold slack at both corners. (The flow's worst hold, fast corner: 0.214 ns, on the
  register-to-register path therm_q to code[0], not on therm.)
- Ones count, register to register: ~6 gate levels of XOR and AO at ~0.3-0.4 ns each at the slow
  corner, ~2.2 ns against 4.0 ns. (Flow: 0.88 ns of setup slack at slow.)
- Power at typ, 250 MHz: the flop's clock-pin energy in the Liberty, ~32 fJ a cycle (rise 11, fall
  21 fJ), x 19 = 0.6 pJ, 150 uW; the tree (~0.1 pF with the flop clock pins) ~0.14 pJ a cycle,
  36 uW; the count, with OpenSTA's default input activity of 0.1 a period, a few tens of uW. Sum
  ~250 uW. (The flow's report: 534.5 uW, of which 295 sequential, 123 clock, 117 combinational;
  the sequential part is ~2x the clock-pin sum; the gap is not yet traced, the D and Q arcs'
  energy being the first suspect.) About 0.5 mW on top of the ramp's 0.81 mW at tt: the encoder is not in ramp.power_mw.
