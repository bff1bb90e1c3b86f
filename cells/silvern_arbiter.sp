* silvern_arbiter — Vernier arbiter: StrongARM sense amplifier + NAND SR latch, clocked by the stop tap.
* Ports: d ck q qb VDD VSS
* q = 1 when the d edge (slow/start tap k) rose before the ck edge (fast/stop tap k).
* While ck is low the sense amplifier precharges (both outputs high) and the SR latch holds q;
* the rising ck edge fires one decision, held by the latch until the next rising ck.
* Operating point (tt, 1.2 V): rail-to-rail inputs with ~100-150 ps edges from the line taps;
* q, qb each drive one kit cell input (sg13g2_buf_1) at the top.
*
* Symmetric comparison: the input pair compares the two edges themselves. d and ck each pass
* two identical inverters (d -> dn -> dp, ck -> cn -> cki); M1's gate is dp, M2's gate is cki,
* which also clocks the tail. At the tail's turn-on the earlier edge stands higher on its input
* device, so which side wins depends only on the order of the edges, and a tie is balanced by
* the symmetry. (A first cut compared dp against dn, the one-inverter complement of d: dn fell
* one inverter before dp rose, so a d edge up to ~120 ps after ck still read 1, doc/failures.md.)
* Equal loading (R9): d and ck each see exactly one input inverter of the same size, and dp and
* cki carry equal gate loads (dummies on dp stand for the tail and precharge gates on cki).
.subckt silvern_arbiter d ck q qb VDD VSS
* --- input inverters, identical on d and ck (the only gates the taps see)
XID1n dn d VSS VSS sg13_lv_nmos w=0.4u l=0.13u     $ d inverter: small, sets the tap load (~1 fF)
XID1p dn d VDD VDD sg13_lv_pmos w=0.6u l=0.13u     $ 1.5x NMOS for a mid-rail trip
XIC1n cn ck VSS VSS sg13_lv_nmos w=0.4u l=0.13u    $ ck inverter: same as d's, equal tap load
XIC1p cn ck VDD VDD sg13_lv_pmos w=0.6u l=0.13u    $ same as d's
* --- second inversion: equal on both sides, each drives ~4 fF
XID2n dp dn VSS VSS sg13_lv_nmos w=1.2u l=0.13u    $ dp drives M1 and the dummies below: same as cki's inverter
XID2p dp dn VDD VDD sg13_lv_pmos w=1.8u l=0.13u    $ same ratio
XIC2n cki cn VSS VSS sg13_lv_nmos w=1.2u l=0.13u   $ cki drives M2, the tail and four precharge gates (~4 fF): 3x the first inverter
XIC2p cki cn VDD VDD sg13_lv_pmos w=1.8u l=0.13u   $ same ratio
XMDd1 VSS dp VSS VSS sg13_lv_nmos w=1.6u l=0.13u   $ dummy gate on dp: equals the tail MT on cki
XMDd2 VDD dp VDD VDD sg13_lv_pmos w=1.4u l=0.13u   $ dummy gate on dp: equals the four precharge PMOS on cki (0.4+0.4+0.3+0.3u)
* --- StrongARM: inputs dp (the start edge) and cki (the stop edge)
XM1 x1 dp tail VSS sg13_lv_nmos w=0.8u l=0.13u     $ input pair: 0.1 um2 each
XM2 x2 cki tail VSS sg13_lv_nmos w=0.8u l=0.13u    $ matched to M1
XMT tail cki VSS VSS sg13_lv_nmos w=1.6u l=0.13u   $ tail: 2x an input device, fast evaluation
XM3 on op x1 VSS sg13_lv_nmos w=0.8u l=0.13u       $ cross-coupled NMOS, sized as the inputs
XM4 op on x2 VSS sg13_lv_nmos w=0.8u l=0.13u       $ matched to M3
XM5 on op VDD VDD sg13_lv_pmos w=0.6u l=0.13u      $ cross-coupled PMOS: regeneration and hold of the decided state
XM6 op on VDD VDD sg13_lv_pmos w=0.6u l=0.13u      $ matched to M5
XMR1 on cki VDD VDD sg13_lv_pmos w=0.4u l=0.13u    $ precharge of on: restores well within the ~2 ns low ck
XMR2 op cki VDD VDD sg13_lv_pmos w=0.4u l=0.13u    $ precharge of op
XMR3 x1 cki VDD VDD sg13_lv_pmos w=0.3u l=0.13u    $ precharge of x1: no memory of the last decision
XMR4 x2 cki VDD VDD sg13_lv_pmos w=0.3u l=0.13u    $ precharge of x2
* --- NAND SR latch: on low sets q = 1, op low sets q = 0, both high (precharge) holds
XL1a q on VDD VDD sg13_lv_pmos w=0.6u l=0.13u      $ NAND1 pull-up, input on
XL1b q qb VDD VDD sg13_lv_pmos w=0.6u l=0.13u      $ NAND1 pull-up, feedback
XL1c q on l1 VSS sg13_lv_nmos w=0.8u l=0.13u       $ NAND1 stack: 2 series, 0.8u each
XL1d l1 qb VSS VSS sg13_lv_nmos w=0.8u l=0.13u     $ NAND1 stack
XL2a qb op VDD VDD sg13_lv_pmos w=0.6u l=0.13u     $ NAND2 mirrors NAND1
XL2b qb q VDD VDD sg13_lv_pmos w=0.6u l=0.13u      $ NAND2 pull-up, feedback
XL2c qb op l2 VSS sg13_lv_nmos w=0.8u l=0.13u      $ NAND2 stack
XL2d l2 q VSS VSS sg13_lv_nmos w=0.8u l=0.13u      $ NAND2 stack
C1 on VSS 0.2f $ wire estimate: sense node to latch
C2 op VSS 0.2f $ wire estimate: sense node to latch
.ends silvern_arbiter
