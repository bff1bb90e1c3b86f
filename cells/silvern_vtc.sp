* silvern_vtc — voltage-to-time converter: two matched halves (reference, input).
* Ports: vin vref smp smp_b vbn_vtc vbp_det start stop VDD VSS
* In sampling (smp high) each node follows its source through one wide PMOS switch (gate smp_b; its
* well follows the source through a well switch in sampling and is held on a MIM in conversion, so a
* source that moves in conversion does not move the node: no boost, no device pair above VDD, R16);
* a helper NMOS lifts the node from its rest point to the trip early in sampling and turns off long
* before the end (R4). A dummy PMOS
* on a one-gate-later phase takes back the switch's charge. At conversion start an always-on,
* cascoded sink of 13 repeated units is steered into each node (R5) until its own detector fires
* (wide NMOS against a switched ~112 uA PMOS current source from vbp_det, R6), then into a dummy drain at
* VDD. The reference crossing gives the rising start edge, the input crossing the rising stop edge
* dt = C_node (vin - vref) / I_sink later. Both outputs return low in sampling.
* Operating point (tt, 1.2 V, 27 C, Iref 10 uA; benches/vtc.sp, schematic, fourth pass: the sampled
* well and en_b's MIM to vddq, each measured alone): sink 13 x 5.5 uA (replica at 0.75 V drain); node
* ~56 fF (5.7 fF MIM + ~22 fF detector gate + switch, dummy, helper and steering junctions ~25 fF + 2 fF
* wire; the node's p+ junctions now sit in series with the held well) -> 0.769 ps/mV (well on the
* source: 0.791); trip 0.431 V, headroom 179 mV; nref_start 0.610 V; err -1.88 mV (ss_cold -1.77 /
* -2.12 mV reference / input); detector ~112 uA, delay 236 ps from trip to start at tt (above its
* 150 ps budget); vbn kick 4.1-4.2 mV; ~206 uW; offset sigma 9.82 mV (30 samples, seed 1, with the
* well on the source; 10.16 mV with the sampled well alone). The two together: doc/sizing.md, "VTC", from the full sign-off run.
* Input moving in conversion (swing bench, tt, array extracted): a 0.4 V step 0.5 ns into the
* conversion moves the stop edge 5.2 ps (the well on the source: 45 ps).
* The input half repeats the reference half line for line; only the source and output differ.
.subckt silvern_vtc vin vref smp smp_b vbn_vtc vbp_det start stop VDD VSS
* ---------------- reference half: vref -> node nr -> start ----------------
* sampling switch: one wide PMOS, gate on smp_b; its well is sampled with the source (no body effect, no
* boost: R16) and held in conversion, so the source can move then without moving the node.
* No NMOS: an NMOS on smp would inject before smp_b rises, i.e. before the end of sampling (R4).
XMspr nr smp_b vref wr sg13_lv_pmos w=8u l=0.13u  $ Vsg = source voltage (0.6-1.0 V), near threshold at 0.6 V, ss_cold: 8u (5u left -5.4 mV at ss_cold) settles the 0.6 V sample to -1.8 mV at ss_cold (input half after a 1.0 V conversion -2.1 mV: its well comes down first); well on wr
XMsdr nr smpd nr wr sg13_lv_pmos w=5.1u l=0.13u   $ dummy PMOS, source and drain on the node, in the switch's well: takes back the switch's released charge as it turns off; 0.64x the switch, nref_start 0.610 V at tt (~11 mV of it the well's lift at conversion start)
XMwsr wr smp_b vref wr sg13_lv_pmos w=4u l=0.13u   $ well switch: the well wr follows vref in sampling (no body effect on the switch) and is held in conversion; a well on vref itself put ~13 % of a move of vref in conversion onto the node through its p+ junctions (swing bench); 4u settles the well after a 1.0 -> 0.6 V step at ss_cold to err_in -2.12 mV (2u with 60 fF: -3.07)
XCwr wr VSS cap_cmim w=4.5u l=4.5u                 $ ~30 fF holds the well in conversion: a move of vref reaches it through the switches' source junctions (9 % at tt, swing bench), the node ~13 % of that (1.4 %)
XMshr nr hgr vref VSS sg13_lv_nmos w=2u l=0.13u     $ recharge helper: lifts the node from its rest (~0.18 V) to the trip early in sampling, then off ~1.5 ns before the sample ends
XMh1pr hqr o1r vddq VDD sg13_lv_pmos w=1u l=0.13u    $ hg = NOR(o1, smp_b) from vddq (~0.1 V below VDD): the NOR's Miller overshoot stays below VDD (stress_v); o1 on the outer PMOS
XMh2pr hgr smp_b hqr VDD sg13_lv_pmos w=1u l=0.13u $ series PMOS of the NOR
XMh1nr hgr smp_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ NOR pull-downs, minimum
XMh2nr hgr o1r VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ o1 rises as the node passes the trip: helper off, its injection settled by the PMOS
XChgr hgr VSS cap_cmim w=1.5u l=1.5u                $ ~3.4 fF on hg: keeps the NOR's Miller overshoot (o1 rising) inside the rails (stress_v, R16)
* node: MIM plus the detector gate, TG and steering junctions, wire (R1, R21)
XCnr nr VSS cap_cmim w=2.05u l=2.05u               $ MIM part of the node (~6.6 fF): 1.9u (~5.7 fF) gave 0.772 ps/mV once the held well put the p+ junctions in series (0.791 before), 2.15u 0.804 (span 17.57 at tt, near its 17.7 top): 2.05u aims at ~0.79
Cwnr nr VSS 2f                                     $ wire estimate: node, TG to detector, ~20 um
* sink: 13 repeated units of the bias's sink unit (w=1u l=1u, ~5 uA at vbn_vtc), always on (R5)
XMk1r skr vbn_vtc VSS VSS sg13_lv_nmos w=1u l=1u  $ sink unit 1 of 13
XMk2r skr vbn_vtc VSS VSS sg13_lv_nmos w=1u l=1u  $ sink unit 2 of 13
XMk3r skr vbn_vtc VSS VSS sg13_lv_nmos w=1u l=1u  $ sink unit 3 of 13
XMk4r skr vbn_vtc VSS VSS sg13_lv_nmos w=1u l=1u  $ sink unit 4 of 13
XMk5r skr vbn_vtc VSS VSS sg13_lv_nmos w=1u l=1u  $ sink unit 5 of 13
XMk6r skr vbn_vtc VSS VSS sg13_lv_nmos w=1u l=1u  $ sink unit 6 of 13
XMk7r skr vbn_vtc VSS VSS sg13_lv_nmos w=1u l=1u  $ sink unit 7 of 13
XMk8r skr vbn_vtc VSS VSS sg13_lv_nmos w=1u l=1u  $ sink unit 8 of 13
XMk9r skr vbn_vtc VSS VSS sg13_lv_nmos w=1u l=1u  $ sink unit 9 of 13
XMk10r skr vbn_vtc VSS VSS sg13_lv_nmos w=1u l=1u  $ sink unit 10 of 13
XMk11r skr vbn_vtc VSS VSS sg13_lv_nmos w=1u l=1u  $ sink unit 11 of 13
XMk12r skr vbn_vtc VSS VSS sg13_lv_nmos w=1u l=1u  $ sink unit 12 of 13
XMk13r skr vbn_vtc VSS VSS sg13_lv_nmos w=1u l=1u  $ sink unit 13 of 13
XMcsr dsr vclamp skr VSS sg13_lv_nmos w=8u l=0.13u ng=2 $ cascode: wide (low Vgs), so the sink drains sit ~0.25 V and the units stay saturated: its own Vt mismatch then does not reach the sink current (offset)
Cwkr skr VSS 1f                                    $ wire estimate: sink drains to the cascode
* steering: the sink is switched between the node (conversion, until the detector fires) and VDD
XMenr nr enr dsr VSS sg13_lv_nmos w=2u l=0.13u     $ into the node: 2u so en from vddq (~1.1 V at tt) still passes the sink with a small drop; its junction is part of the node
XMdmr VDD enbr dsr VSS sg13_lv_nmos w=1u l=0.13u   $ dummy drain at VDD, same size: ds rests ~0.43 V, sink stays saturated
XMclr VDD vclamp dsr VSS sg13_lv_nmos w=2u l=0.13u $ clamp: takes the sink once ds falls below ~0.3 V (after the trip), so cascode and sinks stay saturated (vbn kick, R5) and the node stops sooner
Cwdr dsr VSS 1f                                    $ wire estimate: sink drains to the steering pair
XMe1pr per o2r vddq VDD sg13_lv_pmos w=2u l=0.13u    $ en = NOR(o2, smpd) from vddq: o2's rising edge couples into pe and through the inner PMOS into en; vddq keeps that overshoot below VDD (stress_v)
XMe2pr enr smpd per VDD sg13_lv_pmos w=2u l=0.13u  $ inner PMOS on smpd: en rises only once the dummy has taken back the switch's charge
XMe1nr enr smpd VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ parallel NMOS, minimum-ish
XMe2nr enr o2r VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ pulls en down after o2 rises; small, so its Cgd overshoot on en stays inside the rails
XMebpr enbr enr vddq VDD sg13_lv_pmos w=0.3u l=0.13u  $ en_b = not en from vddq; 0.3u: less Cgd from en (0.6u with the MIM to VSS: en_b 1.331 V at ss -20 C 1.32 V); dummy switch follows one gate later
XMebnr enbr enr vssq VSS sg13_lv_nmos w=0.3u l=0.13u $ to vssq (~30 mV): its Miller undershoot as en falls stays above VSS (VDD to en_b on the dummy drain, stress_v)
XCer enr VSS cap_cmim w=1.5u l=1.5u                $ ~3.4 fF on en: keeps the Miller overshoot of the NOR (o2 rising) inside the rails (stress_v, R16)
XCebr enbr vddq cap_cmim w=1.5u l=1.5u              $ ~3.4 fF from en_b to vddq, its own rail: as en rises the NOR draws vddq down ~45 mV and en_b with it, against en's Miller kick (R16)
* detector (R6, R17): wide NMOS on the node against a switched PMOS current source from vbp_det
* (~112 uA at tt), then two small inverters. The source is off in
* sampling (the node is far above trip: the current would be wasted) and once the node is below trip
* the NMOS is off, so the detector draws current only from conversion start to its own trip.
XMdr dnr nr VSS VSS sg13_lv_nmos w=6u l=0.25u ng=4 $ 1.5 um2 (sigma Vt 3.2 mV); l=0.25u: ~0.1 V lower Vt than 0.13u, trip 0.42 V tt / 0.49 V ss_cold at ~56 uA; ng=4 halves its drain on dn; ~22 fF, most of the non-MIM node
XMpur dnr vbp_det pgr VDD sg13_lv_pmos w=5.6u l=0.5u $ current source, same L as the bias's w=0.25u l=0.5u diode (5 uA): 22x, ~112 uA: dn charges twice as fast (delay 294 -> 232 ps at tt) and 2.8 um2 halves its current mismatch (offset 12.43 -> 10.75 mV); trip rises only 8 mV (weak inversion); 2.8u gave 294 ps
XMgr pgr smp VDD VDD sg13_lv_pmos w=2u l=0.13u      $ rail switch, off in sampling: ~55 mV drop at 112 uA, small load on smp
XMfbr dnr o1r pgr VDD sg13_lv_pmos w=0.3u l=0.13u   $ weak regeneration once o1 falls; from pg, so the rail switch resets it in sampling
XMi1pr o1r dnr VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ first inverter, NMOS-heavy: switches early on dn's rise; small gate on dn (~2 fF)
XMi1nr o1r dnr VSS VSS sg13_lv_nmos w=2u l=0.25u  $ pulls o1 down as dn passes ~0.5 V; 0.5 um2 (sigma Vt 5.5 mV; 0.32 mV of offset a mV of its Vt, dn ~3.6 mV/ps): 1.5u/0.18u gave 10.75 mV offset and 232 ps, 3u/0.25u 10.37 mV and 245 ps
XMi2pr start o1r VDD VDD sg13_lv_pmos w=2u l=0.13u    $ output driver: line's dummy stage 0 (~8 fF) plus wire, ~40 ps from o1 to start at tt
XMi2nr start o1r VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ returns start low in sampling
XMo2pr o2r o1r VDD VDD sg13_lv_pmos w=0.4u l=0.13u  $ private copy of start for the steering NOR, so start carries only the line's load
XMo2nr o2r o1r VSS VSS sg13_lv_nmos w=0.2u l=0.13u  $ small: o1 stays light
Cwor start VSS 2f                                    $ wire estimate: output to the line, ~20 um
* ---------------- input half: vin -> node ni -> stop (line for line the reference half) ----------------
* sampling switch: one wide PMOS, gate on smp_b; its well is sampled with the source (no body effect, no
* boost: R16) and held in conversion, so the source can move then without moving the node.
* No NMOS: an NMOS on smp would inject before smp_b rises, i.e. before the end of sampling (R4).
XMspi ni smp_b vin wi sg13_lv_pmos w=8u l=0.13u  $ Vsg = source voltage (0.6-1.0 V), near threshold at 0.6 V, ss_cold: 8u (5u left -5.4 mV at ss_cold) settles the 0.6 V sample to -1.8 mV at ss_cold (input half after a 1.0 V conversion -2.1 mV: its well comes down first); well on wi
XMsdi ni smpd ni wi sg13_lv_pmos w=5.1u l=0.13u   $ dummy PMOS, source and drain on the node, in the switch's well: takes back the switch's released charge as it turns off; 0.64x the switch, nref_start 0.610 V at tt (~11 mV of it the well's lift at conversion start)
XMwsi wi smp_b vin wi sg13_lv_pmos w=4u l=0.13u   $ well switch: the well wi follows vin in sampling (no body effect on the switch) and is held in conversion; a well on vin itself put ~13 % of a move of vin in conversion onto the node through its p+ junctions (swing bench); 4u settles the well after a 1.0 -> 0.6 V step at ss_cold to err_in -2.12 mV (2u with 60 fF: -3.07)
XCwi wi VSS cap_cmim w=4.5u l=4.5u                 $ ~30 fF holds the well in conversion: a move of vin reaches it through the switches' source junctions (9 % at tt, swing bench), the node ~13 % of that (1.4 %)
XMshi ni hgi vin VSS sg13_lv_nmos w=2u l=0.13u     $ recharge helper: lifts the node from its rest (~0.18 V) to the trip early in sampling, then off ~1.5 ns before the sample ends
XMh1pi hqi o1i vddq VDD sg13_lv_pmos w=1u l=0.13u    $ hg = NOR(o1, smp_b) from vddq (~0.1 V below VDD): the NOR's Miller overshoot stays below VDD (stress_v); o1 on the outer PMOS
XMh2pi hgi smp_b hqi VDD sg13_lv_pmos w=1u l=0.13u $ series PMOS of the NOR
XMh1ni hgi smp_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ NOR pull-downs, minimum
XMh2ni hgi o1i VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ o1 rises as the node passes the trip: helper off, its injection settled by the PMOS
XChgi hgi VSS cap_cmim w=1.5u l=1.5u                $ ~3.4 fF on hg: keeps the NOR's Miller overshoot (o1 rising) inside the rails (stress_v, R16)
* node: MIM plus the detector gate, TG and steering junctions, wire (R1, R21)
XCni ni VSS cap_cmim w=2.05u l=2.05u               $ MIM part of the node (~6.6 fF): 1.9u (~5.7 fF) gave 0.772 ps/mV once the held well put the p+ junctions in series (0.791 before), 2.15u 0.804 (span 17.57 at tt, near its 17.7 top): 2.05u aims at ~0.79
Cwni ni VSS 2f                                     $ wire estimate: node, TG to detector, ~20 um
* sink: 13 repeated units of the bias's sink unit (w=1u l=1u, ~5 uA at vbn_vtc), always on (R5)
XMk1i ski vbn_vtc VSS VSS sg13_lv_nmos w=1u l=1u  $ sink unit 1 of 13
XMk2i ski vbn_vtc VSS VSS sg13_lv_nmos w=1u l=1u  $ sink unit 2 of 13
XMk3i ski vbn_vtc VSS VSS sg13_lv_nmos w=1u l=1u  $ sink unit 3 of 13
XMk4i ski vbn_vtc VSS VSS sg13_lv_nmos w=1u l=1u  $ sink unit 4 of 13
XMk5i ski vbn_vtc VSS VSS sg13_lv_nmos w=1u l=1u  $ sink unit 5 of 13
XMk6i ski vbn_vtc VSS VSS sg13_lv_nmos w=1u l=1u  $ sink unit 6 of 13
XMk7i ski vbn_vtc VSS VSS sg13_lv_nmos w=1u l=1u  $ sink unit 7 of 13
XMk8i ski vbn_vtc VSS VSS sg13_lv_nmos w=1u l=1u  $ sink unit 8 of 13
XMk9i ski vbn_vtc VSS VSS sg13_lv_nmos w=1u l=1u  $ sink unit 9 of 13
XMk10i ski vbn_vtc VSS VSS sg13_lv_nmos w=1u l=1u  $ sink unit 10 of 13
XMk11i ski vbn_vtc VSS VSS sg13_lv_nmos w=1u l=1u  $ sink unit 11 of 13
XMk12i ski vbn_vtc VSS VSS sg13_lv_nmos w=1u l=1u  $ sink unit 12 of 13
XMk13i ski vbn_vtc VSS VSS sg13_lv_nmos w=1u l=1u  $ sink unit 13 of 13
XMcsi dsi vclamp ski VSS sg13_lv_nmos w=8u l=0.13u ng=2 $ cascode: wide (low Vgs), so the sink drains sit ~0.25 V and the units stay saturated: its own Vt mismatch then does not reach the sink current (offset)
Cwki ski VSS 1f                                    $ wire estimate: sink drains to the cascode
* steering: the sink is switched between the node (conversion, until the detector fires) and VDD
XMeni ni eni dsi VSS sg13_lv_nmos w=2u l=0.13u     $ into the node: 2u so en from vddq (~1.1 V at tt) still passes the sink with a small drop; its junction is part of the node
XMdmi VDD enbi dsi VSS sg13_lv_nmos w=1u l=0.13u   $ dummy drain at VDD, same size: ds rests ~0.43 V, sink stays saturated
XMcli VDD vclamp dsi VSS sg13_lv_nmos w=2u l=0.13u $ clamp: takes the sink once ds falls below ~0.3 V (after the trip), so cascode and sinks stay saturated (vbn kick, R5) and the node stops sooner
Cwdi dsi VSS 1f                                    $ wire estimate: sink drains to the steering pair
XMe1pi pei o2i vddq VDD sg13_lv_pmos w=2u l=0.13u    $ en = NOR(o2, smpd) from vddq: o2's rising edge couples into pe and through the inner PMOS into en; vddq keeps that overshoot below VDD (stress_v)
XMe2pi eni smpd pei VDD sg13_lv_pmos w=2u l=0.13u  $ inner PMOS on smpd: en rises only once the dummy has taken back the switch's charge
XMe1ni eni smpd VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ parallel NMOS, minimum-ish
XMe2ni eni o2i VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ pulls en down after o2 rises; small, so its Cgd overshoot on en stays inside the rails
XMebpi enbi eni vddq VDD sg13_lv_pmos w=0.3u l=0.13u  $ en_b = not en from vddq; 0.3u: less Cgd from en (0.6u with the MIM to VSS: en_b 1.331 V at ss -20 C 1.32 V); dummy switch follows one gate later
XMebni enbi eni vssq VSS sg13_lv_nmos w=0.3u l=0.13u $ to vssq (~30 mV): its Miller undershoot as en falls stays above VSS (VDD to en_b on the dummy drain, stress_v)
XCei eni VSS cap_cmim w=1.5u l=1.5u                $ ~3.4 fF on en: keeps the Miller overshoot of the NOR (o2 rising) inside the rails (stress_v, R16)
XCebi enbi vddq cap_cmim w=1.5u l=1.5u              $ ~3.4 fF from en_b to vddq, its own rail: as en rises the NOR draws vddq down ~45 mV and en_b with it, against en's Miller kick (R16)
* detector (R6, R17): wide NMOS on the node against a switched PMOS current source from vbp_det
* (~112 uA at tt), then two small inverters. The source is off in
* sampling (the node is far above trip: the current would be wasted) and once the node is below trip
* the NMOS is off, so the detector draws current only from conversion start to its own trip.
XMdi dni ni VSS VSS sg13_lv_nmos w=6u l=0.25u ng=4 $ 1.5 um2 (sigma Vt 3.2 mV); l=0.25u: ~0.1 V lower Vt than 0.13u, trip 0.42 V tt / 0.49 V ss_cold at ~56 uA; ng=4 halves its drain on dn; ~22 fF, most of the non-MIM node
XMpui dni vbp_det pgi VDD sg13_lv_pmos w=5.6u l=0.5u $ current source, same L as the bias's w=0.25u l=0.5u diode (5 uA): 22x, ~112 uA: dn charges twice as fast (delay 294 -> 232 ps at tt) and 2.8 um2 halves its current mismatch (offset 12.43 -> 10.75 mV); trip rises only 8 mV (weak inversion); 2.8u gave 294 ps
XMgi pgi smp VDD VDD sg13_lv_pmos w=2u l=0.13u      $ rail switch, off in sampling: ~55 mV drop at 112 uA, small load on smp
XMfbi dni o1i pgi VDD sg13_lv_pmos w=0.3u l=0.13u   $ weak regeneration once o1 falls; from pg, so the rail switch resets it in sampling
XMi1pi o1i dni VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ first inverter, NMOS-heavy: switches early on dn's rise; small gate on dn (~2 fF)
XMi1ni o1i dni VSS VSS sg13_lv_nmos w=2u l=0.25u  $ pulls o1 down as dn passes ~0.5 V; 0.5 um2 (sigma Vt 5.5 mV; 0.32 mV of offset a mV of its Vt, dn ~3.6 mV/ps): 1.5u/0.18u gave 10.75 mV offset and 232 ps, 3u/0.25u 10.37 mV and 245 ps
XMi2pi stop o1i VDD VDD sg13_lv_pmos w=2u l=0.13u    $ output driver: line's dummy stage 0 (~8 fF) plus wire, ~40 ps from o1 to stop at tt
XMi2ni stop o1i VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ returns stop low in sampling
XMo2pi o2i o1i VDD VDD sg13_lv_pmos w=0.4u l=0.13u  $ private copy of stop for the steering NOR, so stop carries only the line's load
XMo2ni o2i o1i VSS VSS sg13_lv_nmos w=0.2u l=0.13u  $ small: o1 stays light
Cwoi stop VSS 2f                                    $ wire estimate: output to the line, ~20 um
* ---------------- shared ----------------
* cascode and clamp bias for both halves: 5 uA from vbp_det into a long, narrow NMOS diode
XMcb1 vclamp vbp_det VDD VDD sg13_lv_pmos w=0.25u l=0.5u $ copy of the bias's detector diode: 5 uA
XMcb2 vclamp vclamp VSS VSS sg13_lv_nmos w=0.3u l=3u      $ long, narrow diode: vclamp ~0.74 V tt; sink drains ~0.25 V
XCcb vclamp VSS cap_cmim w=8u l=8u                      $ ~96 fF: holds vclamp through the cascode and clamp edges
XMdp smpd smp_b VDD VDD sg13_lv_pmos w=2u l=0.13u $ smpd = not smp_b: the dummies' gate falls one gate after the switches' gate rises
XMdn smpd smp_b VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives two dummy gates and the two steering NORs (~12 fF)
Cws smp VSS 3f     $ wire estimate: smp to both halves, ~30 um
Cwsb smp_b VSS 3f  $ wire estimate: smp_b to both halves, ~30 um
* quiet logic rails for the nodes that drive gates of listed NMOS devices (en, en_b, hg): their Miller
* overshoot (~40-70 mV at ff_cold) stays inside the rails because the rails sit inside VDD/VSS (R16)
XRq VDD vddq VSS rppd w=0.5u l=10u                 $ ~8 kOhm: the logic's switching current (~10 uA) drops vddq to 1.10 V tt / 1.22 V ff_cold
XMqb vddq vclamp VSS VSS sg13_lv_nmos w=0.15u l=3u  $ ~2 uA bleed: holds vddq below VDD from power-up, before the logic switches (start-up overshoot of en_b)
XCq vddq VSS cap_cmim w=15u l=15u                  $ ~0.34 pF: vddq ripple small against the ~10 fF it charges an edge
XRqs vssq VSS VSS rppd w=0.5u l=20u                $ ~16 kOhm: en_b's pull-down current lifts vssq ~30 mV
XCqs vssq VSS cap_cmim w=10u l=10u                 $ ~0.15 pF: holds vssq through en_b's falling edges
.ends silvern_vtc
