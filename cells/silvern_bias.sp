* silvern_bias — long-channel current-mirror bias from the bench's 10 uA reference current.
* Ports: iref vbn_vtc vbp_det vbn_l vbp_l VDD VSS
* One master NMOS diode takes iref; every other output is a separate mirror branch with its
* own cap_cmim decoupling, so a kick on one line does not reach the others (R5). The VTC sinks
* and the line starve devices mirror the same reference, so VTC gain and LSB track in part.
* Operating point (tt, 1.2 V, iref 10 uA): static VDD current 25 uA (5 + 10 + 10) -> 30 uW.
* Unit devices: NMOS w=1u l=1u carries 5 uA at vbn_vtc (the VTC sink unit); PMOS
* w=0.25u l=0.5u is the detector's PMOS diode at 5 uA; each detector pull-up is 10x its width (50 uA, switched off in sampling).
.subckt silvern_bias iref vbn_vtc vbp_det vbn_l vbp_l VDD VSS
* --- master diode (VTC section): 2 sink units in parallel take the 10 uA reference
XMN0a iref iref VSS VSS sg13_lv_nmos w=1u l=1u   $ unit 1 of 2: same W/L as the VTC sink unit, so the sink ratio is a unit count
XMN0b iref iref VSS VSS sg13_lv_nmos w=1u l=1u   $ unit 2 of 2
* RC to the sinks' gate line: 20 kOhm x 0.5 pF = 10 ns, far above a sink kick, below start-up
XR0 iref vbn_vtc VSS rppd w=0.5u l=10u   $ rppd ~ 20 kOhm (about 20 squares of ~1 kOhm incl. heads): isolates the diode from sink kicks
XC0 vbn_vtc VSS cap_cmim w=26u l=26u     $ 1.0 pF at ~1.5 fF/um2: ripple on vbn_vtc <= 2 mV (R5; 0.5 pF gave ~5 mV)
* --- detector pull-up bias (VTC section): one NMOS unit pulls 5 uA from a PMOS diode
XMN1 pdet vbn_vtc VSS VSS sg13_lv_nmos w=1u l=1u    $ sink unit: 5 uA
XMP1 pdet pdet VDD VDD sg13_lv_pmos w=0.25u l=0.5u  $ PMOS diode at 5 uA: each detector pull-up (w=2.5u l=0.5u) is 10x it, 50 uA, with a small drain
XR1 pdet vbp_det VSS rppd w=0.5u l=10u              $ ~20 kOhm filter
XC1 VDD vbp_det cap_cmim w=10u l=10u                $ 0.15 pF to VDD: holds Vsg of the pull-ups through a detector edge
* --- line bias (line section): 10 uA through a PMOS diode (vbp_l) and back through an NMOS diode (vbn_l).
* The diodes set the starve gates ~0.1-0.15 V inside the rails (tt: vbn_l 1.07 V, vbp_l 0.12 V):
* a stacked inverter in this kit is already ~2.5x slower than a kit inverter, so the lines are
* only lightly starved and the starve devices act as Iref-dependent series devices more than as
* strict mirrors (see benches/lsb.sp, lsb_ps*Iref). The PMOS copy XMP3 runs in triode at these
* levels: vbn_l is set by the ratio of XMP3 and the long NMOS diode (ss 1.08 V, ff 1.05 V).
XMN2a vbp_l vbn_vtc VSS VSS sg13_lv_nmos w=1u l=1u  $ sink unit 1 of 2: 5 uA
XMN2b vbp_l vbn_vtc VSS VSS sg13_lv_nmos w=1u l=1u  $ sink unit 2 of 2: 10 uA into the PMOS line diode
XMP2 vbp_l vbp_l VDD VDD sg13_lv_pmos w=0.15u l=0.5u $ PMOS line diode: min W, so 10 uA gives Vsg ~1.08 V (lines lightly starved)
XMP3 vbn_l vbp_l VDD VDD sg13_lv_pmos w=0.15u l=0.5u $ copy of the line diode: 10 uA into the NMOS line diode
XMN3 vbn_l vbn_l VSS VSS sg13_lv_nmos w=0.15u l=6u   $ NMOS line diode: min W, long L, so vbn_l sits ~1.07 V (l=2u gave 0.90 V and stages ~25% slower)
XC2 VDD vbp_l cap_cmim w=12u l=12u                  $ 0.22 pF: holds the PMOS starve gates through 15 stages' edges
XC3 vbn_l VSS cap_cmim w=12u l=12u                  $ 0.22 pF: holds the NMOS starve gates likewise
.ends silvern_bias
