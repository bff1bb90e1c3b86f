* silvern_arbiter - Vernier arbiter: sense-amplifier flip-flop that samples d as a level at the
* rising ck edge, behind equal input inverters, with a NAND SR latch holding the decision.
* Ports: d ck q qb VDD VSS
*   d   slow-line tap k (the start edge), ck  fast-line tap k (the stop edge)
*   q   1 when d is high at the ck edge (the start edge rose first), held until the next rising ck
*   qb  its complement (q and qb each drive one kit cell input at the top)
* Internal nodes probed by the slice's timing bench (R18): on, op - the sense nodes, precharged
* high while ck is low; at every decision one of them falls (on for q = 1, op for q = 0).
* Operating point of the sizes: tt, 1.2 V, 27 C, Iref 10 uA, taps from the present line pieces
* (benches/arbiter.sp: tap 20-80% slope ~7.9 mV/ps, ~150 ps edges). Figures of this cell there
* (schematic, scratch runs of the bench circuit at fixed skews): d pin to dp ~118 ps, ck pin to
* cki ~81 ps, flip point between -10 and 0 ps of pin skew, q 218 ps after ck at 70 ps lead.
*
* How it works. ck -> inverter -> inverter -> cki clocks the StrongARM tail and its precharge.
* d -> the same first inverter -> four small inverters: dp (true, 4 inversions) on M1 and
* db = not dp (5 inversions) on M2. db falls one inverter after dp rises, so around a tie both
* inputs are high (both sides conduct) and never both low: a late d cannot leave the pair off and
* win by default (the first cut's failure, doc/failures.md). The StrongARM keeps listening to its
* inputs for ~40 ps after the tail turns on (until the sense nodes part); the two extra
* inverters in the d path (~35 ps) and the slightly long ck inverter 2 (L 0.16) put the flip
* point back near zero pin skew (a setup-time match, not a logic function).
* Mismatch: the first inverters see the slow taps; their trip mismatch over the tap slope is the
* larger term, hence matching area on them alone (equal on d and ck, so the taps carry equal loads).
.subckt silvern_arbiter d ck q qb VDD VSS
* --- first inverters: the only gates on the taps, identical on d and ck
XID1n dn d VSS VSS sg13_lv_nmos w=0.7u l=0.18u    $ area 0.126 um2: sigma Vt 11 mV (3.9 mV.um); mid-rail trip with the PMOS below
XID1p dn d VDD VDD sg13_lv_pmos w=0.7u l=0.18u    $ area 0.126 um2: sigma Vt 6.2 mV (2.2 mV.um); tap load ~2.5 fF with the NMOS
XIC1n cn ck VSS VSS sg13_lv_nmos w=0.7u l=0.18u   $ equal to the d inverter: equal tap load, equal trip
XIC1p cn ck VDD VDD sg13_lv_pmos w=0.7u l=0.18u   $ equal to the d inverter
* --- d path after the first inverter: sharp edges, small devices (their Vt over a ~30 mV/ps edge is small)
XID2n dp0 dn VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ same input load as the ck inverter 2, so dn and cn see equal Miller loads
XID2p dp0 dn VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ 2x NMOS for equal edges
XIDan da dp0 VSS VSS sg13_lv_nmos w=0.2u l=0.13u  $ setup-match delay, first of two: minimum-size, light load on dp0
XIDap da dp0 VDD VDD sg13_lv_pmos w=0.4u l=0.13u  $ 2x NMOS
XIDbn dp da VSS VSS sg13_lv_nmos w=0.3u l=0.13u   $ drives M1 and the complement inverter (~1.5 fF)
XIDbp dp da VDD VDD sg13_lv_pmos w=0.6u l=0.13u   $ 2x NMOS
XID3n db dp VSS VSS sg13_lv_nmos w=0.2u l=0.13u   $ complement for M2: one inverter after dp, so the pair is never both off
XID3p db dp VDD VDD sg13_lv_pmos w=0.4u l=0.13u   $ 2x NMOS
* --- ck path after the first inverter: drives the tail and four precharge gates (~4 fF)
XIC2n cki cn VSS VSS sg13_lv_nmos w=0.3u l=0.16u  $ L 0.16 (not 0.13): ~10 ps later cki, the last part of the setup match
XIC2p cki cn VDD VDD sg13_lv_pmos w=0.6u l=0.16u  $ 2x NMOS
* --- StrongARM sense amplifier
XM1 x1 dp tail VSS sg13_lv_nmos w=0.7u l=0.13u    $ input pair: dp side discharges on (q = 1)
XM2 x2 db tail VSS sg13_lv_nmos w=0.7u l=0.13u    $ matched to M1: db side discharges op (q = 0)
XMT tail cki VSS VSS sg13_lv_nmos w=2u l=0.13u    $ tail: ~3x an input device, short evaluation
XM3 on op x1 VSS sg13_lv_nmos w=0.8u l=0.13u      $ cross-coupled NMOS: regeneration
XM4 op on x2 VSS sg13_lv_nmos w=0.8u l=0.13u      $ matched to M3
XM5 on op VDD VDD sg13_lv_pmos w=0.6u l=0.13u     $ cross-coupled PMOS: regeneration and hold of the decided state
XM6 op on VDD VDD sg13_lv_pmos w=0.6u l=0.13u     $ matched to M5
XMR1 on cki VDD VDD sg13_lv_pmos w=0.25u l=0.13u  $ precharge of on while ck is low (~2 ns available)
XMR2 op cki VDD VDD sg13_lv_pmos w=0.25u l=0.13u  $ precharge of op
XMR3 x1 cki VDD VDD sg13_lv_pmos w=0.15u l=0.13u  $ precharge of x1: no memory of the last decision
XMR4 x2 cki VDD VDD sg13_lv_pmos w=0.15u l=0.13u  $ precharge of x2
* --- NAND SR latch: on low sets q = 1, op low sets q = 0, both high (precharge) holds
XL1a q on VDD VDD sg13_lv_pmos w=0.8u l=0.13u     $ NAND1 pull-up from on: drives q (buf_1 input + NAND2, ~5 fF)
XL1b q qb VDD VDD sg13_lv_pmos w=0.8u l=0.13u     $ NAND1 pull-up, feedback
XL1c q on l1 VSS sg13_lv_nmos w=0.5u l=0.13u      $ NAND1 stack: small, keeps the load on the sense node low
XL1d l1 qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u    $ NAND1 stack
XL2a qb op VDD VDD sg13_lv_pmos w=0.8u l=0.13u    $ NAND2 mirrors NAND1
XL2b qb q VDD VDD sg13_lv_pmos w=0.8u l=0.13u     $ NAND2 pull-up, feedback
XL2c qb op l2 VSS sg13_lv_nmos w=0.5u l=0.13u     $ NAND2 stack
XL2d l2 q VSS VSS sg13_lv_nmos w=0.5u l=0.13u     $ NAND2 stack
C1 on VSS 0.2f  $ wire estimate: sense node to latch (~3 um Metal1)
C2 op VSS 0.2f  $ wire estimate: sense node to latch (~3 um Metal1)
C3 cki VSS 0.2f $ wire estimate: cki to the tail and four precharge gates (~3 um)
C4 dp VSS 0.1f  $ wire estimate: dp to M1 and the complement inverter (~1.5 um)
C5 db VSS 0.1f  $ wire estimate: db to M2 (~1.5 um)
.ends silvern_arbiter
