* silvern_vtc — voltage-to-time converter: two matched halves (reference, input).
* Ports: vin vref smp smp_b vbn_vtc vbp_det start stop VDD VSS
* In sampling (smp high) each half's node follows its source through a CMOS transmission gate
* whose NMOS gate is bootstrapped (constant Vgs ~ VDD on the switch, R4; the gate pull-down
* cascode Mb3 still sees vin + Vt, see doc/failures.md). At conversion start (smp_b high) an
* always-on, cascoded sink of 12 repeated units is steered into each node (R5); each node ramps
* down until its own detector (wide NMOS vs long PMOS source, R6) fires, which steers its sink
* back into a dummy drain at VDD. The reference crossing gives the rising start edge, the input
* crossing the rising stop edge dt = C_node (vin - vref) / I_sink later. Both return low in
* sampling (node above trip), so the lines and arbiters re-arm each cycle.
* Operating point (tt, 1.2 V, iref 10 uA, benches/vtc.sp): sink 12 x 5.5 uA ~ 66 uA, node ~55 fF
* (14 fF MIM + ~28 fF detector gate + junctions + 2 fF wire) -> 0.855 ps/mV; detector 50 uA,
* switched off in sampling; static trip 0.37 V; node rests ~0.14 V (detector delay ~350 ps).
* The input half repeats the reference half line for line; only the source and output differ.
.subckt silvern_vtc vin vref smp smp_b vbn_vtc vbp_det start stop VDD VSS
* ---------------- reference half: vref -> node nr -> start ----------------
* sampling switch: CMOS TG, NMOS gate bootstrapped to vref + ~VDD while smp is high
XMswr nr gr vref VSS sg13_lv_nmos w=1u l=0.13u     $ Vgs ~1.0 V at every input: ~1 kOhm, tau ~50 ps on 50 fF
XMspr nr smp_b vref VDD sg13_lv_pmos w=1u l=0.13u  $ helps at 1.0 V input; same size as the NMOS so injections roughly cancel
* bootstrap (clocked, not self-biased): Cb charged to VDD in conversion, put across gate-source in sampling
XCbr tr br cap_cmim w=7u l=7u                  $ Cb ~74 fF, ~7x the gate-node load: Vgs ~0.9 VDD
XMb1r br smp_b VSS VSS sg13_lv_nmos w=1u l=0.13u  $ bottom plate to VSS in conversion; recharges Cb in < 0.3 ns
XMb2r tr gr VDD tr sg13_lv_pmos w=1u l=0.13u      $ top plate to VDD while g is low; well on the top plate (never below VDD - 0.1 V)
XMb3r gr VDD yr VSS sg13_lv_nmos w=0.5u l=0.13u   $ cascode on the gate pull-down: Mb4 sees <= ~0.6 V; Mb3 itself sees Vds = vin + Vt (~1.6 V at 1.0 V in)
XMb4r yr smp_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ gate pull-down in conversion; small, the gate node is ~10 fF
XMb5r gr xr tr tr sg13_lv_pmos w=1u l=0.13u       $ top plate to gate in sampling; well on the top plate
XMb6r xr smp VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ holds Mb5 off in conversion
XMb7r xr gr br VSS sg13_lv_nmos w=0.5u l=0.13u    $ keeps Mb5's gate on the bottom plate once g is high (Vsg(Mb5) = VDD)
XMb8r xr smp br VSS sg13_lv_nmos w=0.5u l=0.13u   $ starts Mb5 at the sample edge
XMb9r br gr vref VSS sg13_lv_nmos w=1u l=0.13u     $ bottom plate to the source in sampling
* node: MIM plus the detector gate plus junctions; ~50 fF total (R1)
XCnr nr VSS cap_cmim w=3.1u l=3.1u              $ MIM part of the node: sets the gain with the detector gate and junctions
Cwnr nr VSS 2f                                    $ wire estimate: node, TG to detector, ~20 um
* sink: 12 repeated units of the bias's sink unit (w=1u l=1u, 5 uA at vbn_vtc), always on (R5)
XMk1r skr vbn_vtc VSS VSS sg13_lv_nmos w=1u l=1u  $ sink unit 1 of 12
XMk2r skr vbn_vtc VSS VSS sg13_lv_nmos w=1u l=1u  $ sink unit 2 of 12
XMk3r skr vbn_vtc VSS VSS sg13_lv_nmos w=1u l=1u  $ sink unit 3 of 12
XMk4r skr vbn_vtc VSS VSS sg13_lv_nmos w=1u l=1u  $ sink unit 4 of 12
XMk5r skr vbn_vtc VSS VSS sg13_lv_nmos w=1u l=1u  $ sink unit 5 of 12
XMk6r skr vbn_vtc VSS VSS sg13_lv_nmos w=1u l=1u  $ sink unit 6 of 12
XMk7r skr vbn_vtc VSS VSS sg13_lv_nmos w=1u l=1u  $ sink unit 7 of 12
XMk8r skr vbn_vtc VSS VSS sg13_lv_nmos w=1u l=1u  $ sink unit 8 of 12
XMk9r skr vbn_vtc VSS VSS sg13_lv_nmos w=1u l=1u  $ sink unit 9 of 12
XMk10r skr vbn_vtc VSS VSS sg13_lv_nmos w=1u l=1u  $ sink unit 10 of 12
XMk11r skr vbn_vtc VSS VSS sg13_lv_nmos w=1u l=1u  $ sink unit 11 of 12
XMk12r skr vbn_vtc VSS VSS sg13_lv_nmos w=1u l=1u  $ sink unit 12 of 12
XMcsr dsr vclamp skr VSS sg13_lv_nmos w=6u l=0.13u  $ cascode: holds the sink drains at ~0.18 V (vclamp - Vgs) whatever the node does (vbn kick, R5)
Cwkr skr VSS 1f                                   $ wire estimate: sink drains to the cascode
* steering: the sink is switched between the node (conversion, until the detector fires) and VDD
XMenr nr enr dsr VSS sg13_lv_nmos w=1u l=0.13u    $ into the node: ~90 mV drop at 60 uA; small, its junction is part of the node
XMdmr VDD enbr dsr VSS sg13_lv_nmos w=1u l=0.13u  $ dummy drain at VDD, same size: ds rests ~0.43 V, sink stays saturated
XMclr VDD vclamp dsr VSS sg13_lv_nmos w=1u l=0.13u  $ clamp: takes over the sink once ds < ~0.3 V (after the trip), so cascode and sinks stay saturated in the overshoot
Cwdr dsr VSS 1f                                   $ wire estimate: sink drains to the steering pair
XMnr1pr pnr smp VDD VDD sg13_lv_pmos w=4u l=0.13u   $ en = NOR(smp, start): wide outer PMOS for a fast en rise at conversion start
XMnr2pr enr start pnr VDD sg13_lv_pmos w=2u l=0.13u   $ half the outer PMOS: less load on start; en falls ~40 ps after start rises
XMnr1nr enr smp VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ parallel NMOS, minimum-ish
XMnr2nr enr start VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ small: start also drives the line
XMebpr enbr enr VDD VDD sg13_lv_pmos w=1u l=0.13u   $ en_b = not en: dummy switch follows one gate later (make before break at start)
XMebnr enbr enr VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ 2:1 P:N
* detector: wide NMOS against a long PMOS current source from vbp_det (R6), the source switched
* off in sampling (the node is then far above trip and the current would be wasted). Static trip
* (with i1) 0.37 V tt, 0.44 V ss_cold, 0.35 V ff_cold; delay from the trip to the edge ~350 ps tt.
XMdr dnr nr VSS VSS sg13_lv_nmos w=8u l=0.25u ng=2 $ 2 um2 for matching (sigma Vt ~2.8 mV); W/L 32: 50 uA at 0.41 V (0.49 ss_cold, 0.32 ff_hot); ~28 fF of the node
XMpur dnr vbp_det pgr VDD sg13_lv_pmos w=2.5u l=0.5u  $ 10x the bias's w=0.25u l=0.5u diode: 50 uA
XMgr pgr smp VDD VDD sg13_lv_pmos w=1.5u l=0.13u   $ rail switch, off in sampling: ~30 mV drop at 50 uA, small load on smp
XMi1pr o1r vbp_det VDD VDD sg13_lv_pmos w=0.5u l=0.5u $ current-source load, 10 uA: i1 switches where its NMOS passes 10 uA
XMi1nr o1r dnr VSS VSS sg13_lv_nmos w=1.5u l=0.25u $ l=0.25u: ~0.1 V lower Vt than l=0.13u, so i1 switches at dn ~0.45 V; small gate on dn
XMfbr dnr o1r VDD VDD sg13_lv_pmos w=0.3u l=1u     $ weak regeneration (~8 uA) once o1 falls; off in sampling (o1 high)
XMi2pr start o1r VDD VDD sg13_lv_pmos w=1.5u l=0.13u  $ drives the line's dummy stage 0 and the NOR (~8 fF), ~30 ps rising edge
XMi2nr start o1r VSS VSS sg13_lv_nmos w=0.75u l=0.13u $ returns start low in sampling; small, o1 is slow to rise
Cwor start VSS 2f                                   $ wire estimate: output to the line, ~20 um
* ---------------- input half: vin -> node ni -> stop ----------------
* sampling switch: CMOS TG, NMOS gate bootstrapped to vin + ~VDD while smp is high
XMswi ni gi vin VSS sg13_lv_nmos w=1u l=0.13u     $ Vgs ~1.0 V at every input: ~1 kOhm, tau ~50 ps on 50 fF
XMspi ni smp_b vin VDD sg13_lv_pmos w=1u l=0.13u  $ helps at 1.0 V input; same size as the NMOS so injections roughly cancel
* bootstrap (clocked, not self-biased): Cb charged to VDD in conversion, put across gate-source in sampling
XCbi ti bi cap_cmim w=7u l=7u                  $ Cb ~74 fF, ~7x the gate-node load: Vgs ~0.9 VDD
XMb1i bi smp_b VSS VSS sg13_lv_nmos w=1u l=0.13u  $ bottom plate to VSS in conversion; recharges Cb in < 0.3 ns
XMb2i ti gi VDD ti sg13_lv_pmos w=1u l=0.13u      $ top plate to VDD while g is low; well on the top plate (never below VDD - 0.1 V)
XMb3i gi VDD yi VSS sg13_lv_nmos w=0.5u l=0.13u   $ cascode on the gate pull-down: Mb4 sees <= ~0.6 V; Mb3 itself sees Vds = vin + Vt (~1.6 V at 1.0 V in)
XMb4i yi smp_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ gate pull-down in conversion; small, the gate node is ~10 fF
XMb5i gi xi ti ti sg13_lv_pmos w=1u l=0.13u       $ top plate to gate in sampling; well on the top plate
XMb6i xi smp VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ holds Mb5 off in conversion
XMb7i xi gi bi VSS sg13_lv_nmos w=0.5u l=0.13u    $ keeps Mb5's gate on the bottom plate once g is high (Vsg(Mb5) = VDD)
XMb8i xi smp bi VSS sg13_lv_nmos w=0.5u l=0.13u   $ starts Mb5 at the sample edge
XMb9i bi gi vin VSS sg13_lv_nmos w=1u l=0.13u     $ bottom plate to the source in sampling
* node: MIM plus the detector gate plus junctions; ~50 fF total (R1)
XCni ni VSS cap_cmim w=3.1u l=3.1u              $ MIM part of the node: sets the gain with the detector gate and junctions
Cwni ni VSS 2f                                    $ wire estimate: node, TG to detector, ~20 um
* sink: 12 repeated units of the bias's sink unit (w=1u l=1u, 5 uA at vbn_vtc), always on (R5)
XMk1i ski vbn_vtc VSS VSS sg13_lv_nmos w=1u l=1u  $ sink unit 1 of 12
XMk2i ski vbn_vtc VSS VSS sg13_lv_nmos w=1u l=1u  $ sink unit 2 of 12
XMk3i ski vbn_vtc VSS VSS sg13_lv_nmos w=1u l=1u  $ sink unit 3 of 12
XMk4i ski vbn_vtc VSS VSS sg13_lv_nmos w=1u l=1u  $ sink unit 4 of 12
XMk5i ski vbn_vtc VSS VSS sg13_lv_nmos w=1u l=1u  $ sink unit 5 of 12
XMk6i ski vbn_vtc VSS VSS sg13_lv_nmos w=1u l=1u  $ sink unit 6 of 12
XMk7i ski vbn_vtc VSS VSS sg13_lv_nmos w=1u l=1u  $ sink unit 7 of 12
XMk8i ski vbn_vtc VSS VSS sg13_lv_nmos w=1u l=1u  $ sink unit 8 of 12
XMk9i ski vbn_vtc VSS VSS sg13_lv_nmos w=1u l=1u  $ sink unit 9 of 12
XMk10i ski vbn_vtc VSS VSS sg13_lv_nmos w=1u l=1u  $ sink unit 10 of 12
XMk11i ski vbn_vtc VSS VSS sg13_lv_nmos w=1u l=1u  $ sink unit 11 of 12
XMk12i ski vbn_vtc VSS VSS sg13_lv_nmos w=1u l=1u  $ sink unit 12 of 12
XMcsi dsi vclamp ski VSS sg13_lv_nmos w=6u l=0.13u  $ cascode: holds the sink drains at ~0.18 V (vclamp - Vgs) whatever the node does (vbn kick, R5)
Cwki ski VSS 1f                                   $ wire estimate: sink drains to the cascode
* steering: the sink is switched between the node (conversion, until the detector fires) and VDD
XMeni ni eni dsi VSS sg13_lv_nmos w=1u l=0.13u    $ into the node: ~90 mV drop at 60 uA; small, its junction is part of the node
XMdmi VDD enbi dsi VSS sg13_lv_nmos w=1u l=0.13u  $ dummy drain at VDD, same size: ds rests ~0.43 V, sink stays saturated
XMcli VDD vclamp dsi VSS sg13_lv_nmos w=1u l=0.13u  $ clamp: takes over the sink once ds < ~0.3 V (after the trip), so cascode and sinks stay saturated in the overshoot
Cwdi dsi VSS 1f                                   $ wire estimate: sink drains to the steering pair
XMnr1pi pni smp VDD VDD sg13_lv_pmos w=4u l=0.13u   $ en = NOR(smp, stop): wide outer PMOS for a fast en rise at conversion start
XMnr2pi eni stop pni VDD sg13_lv_pmos w=2u l=0.13u   $ half the outer PMOS: less load on stop; en falls ~40 ps after stop rises
XMnr1ni eni smp VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ parallel NMOS, minimum-ish
XMnr2ni eni stop VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ small: stop also drives the line
XMebpi enbi eni VDD VDD sg13_lv_pmos w=1u l=0.13u   $ en_b = not en: dummy switch follows one gate later (make before break at start)
XMebni enbi eni VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ 2:1 P:N
* detector: wide NMOS against a long PMOS current source from vbp_det (R6), the source switched
* off in sampling (the node is then far above trip and the current would be wasted). Static trip
* (with i1) 0.37 V tt, 0.44 V ss_cold, 0.35 V ff_cold; delay from the trip to the edge ~350 ps tt.
XMdi dni ni VSS VSS sg13_lv_nmos w=8u l=0.25u ng=2 $ 2 um2 for matching (sigma Vt ~2.8 mV); W/L 32: 50 uA at 0.41 V (0.49 ss_cold, 0.32 ff_hot); ~28 fF of the node
XMpui dni vbp_det pgi VDD sg13_lv_pmos w=2.5u l=0.5u  $ 10x the bias's w=0.25u l=0.5u diode: 50 uA
XMgi pgi smp VDD VDD sg13_lv_pmos w=1.5u l=0.13u   $ rail switch, off in sampling: ~30 mV drop at 50 uA, small load on smp
XMi1pi o1i vbp_det VDD VDD sg13_lv_pmos w=0.5u l=0.5u $ current-source load, 10 uA: i1 switches where its NMOS passes 10 uA
XMi1ni o1i dni VSS VSS sg13_lv_nmos w=1.5u l=0.25u $ l=0.25u: ~0.1 V lower Vt than l=0.13u, so i1 switches at dn ~0.45 V; small gate on dn
XMfbi dni o1i VDD VDD sg13_lv_pmos w=0.3u l=1u     $ weak regeneration (~8 uA) once o1 falls; off in sampling (o1 high)
XMi2pi stop o1i VDD VDD sg13_lv_pmos w=1.5u l=0.13u  $ drives the line's dummy stage 0 and the NOR (~8 fF), ~30 ps rising edge
XMi2ni stop o1i VSS VSS sg13_lv_nmos w=0.75u l=0.13u $ returns stop low in sampling; small, o1 is slow to rise
Cwoi stop VSS 2f                                   $ wire estimate: output to the line, ~20 um
* ---------------- shared ----------------
* clamp and cascode bias for both halves: 5 uA from vbp_det into a long, narrow NMOS diode
XMcb1 vclamp vbp_det VDD VDD sg13_lv_pmos w=0.25u l=0.5u $ copy of the bias's detector diode: 5 uA
XMcb2 vclamp vclamp VSS VSS sg13_lv_nmos w=0.3u l=3u      $ long, narrow diode: vclamp ~0.74 V tt (0.67 V ff_cold); sinks' drains at ~0.18 V
XCcb vclamp VSS cap_cmim w=8u l=8u                      $ ~96 fF: holds vclamp through the cascode and clamp edges
Cws smp VSS 3f     $ wire estimate: smp to both halves, ~30 um
Cwsb smp_b VSS 3f  $ wire estimate: smp_b to both halves, ~30 um
.ends silvern_vtc
