* silvern_arbiter - Vernier arbiter: a StrongARM whose input pair compares the two tap ramps
* directly (no buffers), switched on by the two taps together, with a NAND SR latch holding the
* decision.
* Ports: d ck q qb VDD VSS
*   d   slow-line tap k (the start edge), ck  fast-line tap k (the stop edge)
*   q   1 when d rose first (d is higher than ck while both ramp), held until the next conversion
*   qb  its complement (q and qb each drive one kit cell input at the top)
* Internal nodes probed by the slice's timing bench (R18): on, op - the sense nodes, precharged
* high while both taps are low (so always while ck is low, see below); at every decision one of
* them falls (on for q = 1, op for q = 0), never before ck has risen.
* Operating point of the sizes: tt, 1.2 V, 27 C, Iref 10 uA, taps from the present line pieces
* (benches/arbiter.sp, the second stage design with its 250 uA tap driver). Figures of this cell
* there, schematic, 30 samples (`signoff sim signoff/silvern.toml arbiter --corner tt --samples 30`):
* offset mean / sigma +7.6 / 3.70 ps, resolve_ps 289-318 ps at a 1 ps tie, supply power 3.65 /
* 7.58 uW latch holding / moving. The first stage design's slower taps gave 4.64 ps sigma and
* 309-341 ps; pin load 4.77 / 4.82 fF on d / ck with 0.15u precharge PMOS (scratch deck, pin
* charge over one edge; not rerun at 0.3u, ~0.2 fF more by hand).
*
* How it works. With both taps low the series precharge PMOS hold on and op high and the tail is
* off. The tail is two swapped series stacks (d over ck, ck over d): it conducts only once BOTH
* taps are above a threshold, so nothing can discharge on or op before ck rises. M1 (gate d) and
* M2 (gate ck) then see the two ramps themselves: if d leads ck by dt, d is higher by about
* slope x dt all through the overlap of the two ramps, M1 carries more current, x1 and then on
* fall first, and the cross-coupled pairs regenerate. The flip point is set by voltage over
* slope at the pair (its Vt mismatch over the tap slope), not by the delays of buffer chains:
* the first pass's buffers (d through 6 inverters, ck through 2) made every inverter's delay
* mismatch a one-for-one offset term (doc/sizing.md, "Arbiter").
* In the q = 0 case (ck first) the decision waits for d: op falls when d rises. The latest
* decision in the array is therefore max(t_d, t_ck) of arbiter 15, about the same time as the
* latest ck (the Vernier's full scale ends where the two last taps meet).
* The reset edges cannot flip the latch: on and op are pulled up only when both taps are low
* again (series precharge), so both rise together and the NAND latch holds.
* Mean offset: untrimmed, the flip point sat at d leading by 9.1 ps (tt). The likely cause, not
* checked: the fast tap (ck) is steeper, and the decision is weighted to the upper part of the
* ramps (the tail current grows with the inputs), where a steeper ck is the higher. M3 wider
* than M4 trims it (see M3).
.subckt silvern_arbiter d ck q qb VDD VSS
* --- input pair: the only devices whose mismatch is the offset to first order
XM1 x1 d t VSS sg13_lv_nmos w=1.0u l=0.2u   $ d side: discharges on (q = 1); area 0.2 um2, sigma Vt 8.7 mV (3.9 mV.um): pair 12.3 mV over ~9 mV/ps taps
XM2 x2 ck t VSS sg13_lv_nmos w=1.0u l=0.2u  $ ck side: matched to M1 (equal tap load)
* --- tail: two swapped series stacks, on only when d AND ck are high; each tap sees one top and one bottom gate
XTA1 t d ta VSS sg13_lv_nmos w=0.6u l=0.13u    $ stack A, d on top: small (its mismatch is common-mode), ~0.7 fF of tap load (hand estimate)
XTA2 ta ck VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ stack A, ck at the rail
XTB1 t ck tb VSS sg13_lv_nmos w=0.6u l=0.13u   $ stack B, ck on top: mirror of stack A, so d and ck load alike
XTB2 tb d VSS VSS sg13_lv_nmos w=0.6u l=0.13u  $ stack B, d at the rail
* --- cross-coupled pairs: regeneration; their mismatch enters divided by the pair's gain
XM3 on op x1 VSS sg13_lv_nmos w=1.0u l=0.13u   $ NMOS regeneration; 1.0u against M4's 0.6u is the setup trim: it moves the nominal flip point from +9.1 to +4.4 ps at tt
XM4 op on x2 VSS sg13_lv_nmos w=0.6u l=0.13u   $ regeneration on op's side, 0.6u as the untrimmed cell; see M3
XM5 on op VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ PMOS regeneration and hold of the decided state
XM6 op on VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ matched to M5
* --- precharge: series PMOS on each sense node, conducting only with both taps low (~2 ns at the
* lines' start, ~1.2 ns at their end at ss_hot, where each tap's pulse has grown by the reset edges)
XPN1 pn ck VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ precharge of on with XPN2: 0.3u recharges the sense nodes in the ~1.2 ns that both taps stay low at the end of the lines at ss_hot (0.15u left arbiters 10-15 unarmed there: the ramp's undecided conversions); ck above d on on's side
XPN2 on d pn VDD sg13_lv_pmos w=0.3u l=0.13u   $ see XPN1
XPP1 pp d VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ see XPN1; order swapped on op's side: equal loads on d and ck
XPP2 op ck pp VDD sg13_lv_pmos w=0.3u l=0.13u  $ see XPN1
* --- NAND SR latch: on low sets q = 1, op low sets q = 0, both high (precharge) holds
XL1a q on VDD VDD sg13_lv_pmos w=0.8u l=0.13u  $ NAND1 pull-up from on: drives q (buf_1 input + NAND2, ~5 fF)
XL1b q qb VDD VDD sg13_lv_pmos w=0.8u l=0.13u  $ NAND1 pull-up, feedback
XL1c q on l1 VSS sg13_lv_nmos w=0.5u l=0.13u   $ NAND1 stack: small, keeps the load on the sense node low
XL1d l1 qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ NAND1 stack
XL2a qb op VDD VDD sg13_lv_pmos w=0.8u l=0.13u $ NAND2 mirrors NAND1
XL2b qb q VDD VDD sg13_lv_pmos w=0.8u l=0.13u  $ NAND2 pull-up, feedback
XL2c qb op l2 VSS sg13_lv_nmos w=0.5u l=0.13u  $ NAND2 stack
XL2d l2 q VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ NAND2 stack
.ends silvern_arbiter
