* silvern_bias — long-channel current-mirror bias from the bench's 10 uA reference current.
* Ports: iref vbn_vtc vbp_det vbn_s vbp_s vbn_f vbp_f VDD VSS
* One master NMOS diode takes iref; every other output is a separate mirror branch with its
* own cap_cmim decoupling, so a kick on one line does not reach the others (R5). The VTC sinks
* and the line starve devices mirror the same reference, so VTC gain and LSB track in part.
* Operating point (tt, 1.2 V, iref 10 uA): static VDD current 32.5 uA (VTC section 15 uA: the
* 10 uA reference and 5 uA detector branch; line section 17.5 uA) -> ~39 uW.
* Unit devices: NMOS w=1u l=1u carries 5 uA at vbn_vtc (the VTC sink unit); PMOS
* w=0.25u l=0.5u is the detector's PMOS diode at 5 uA; each detector pull-up is 10x its width (50 uA, switched off in sampling).
.subckt silvern_bias iref vbn_vtc vbp_det vbn_s vbp_s vbn_f vbp_f VDD VSS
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
* --- line bias (line section): ONE current for both lines. One NMOS diode and one PMOS diode;
* vbn_s/vbn_f (and vbp_s/vbp_f) are each that diode's node through its own rppd + cap_cmim RC, so
* a kick on one line does not reach the other while the DC (and its mismatch) is common. The slow
* line is slower only by its tap MIMs (cells/silvern_vernier.sp): a diode error scales the LSB.
* Each diode is a series stack of 4 starve units (gates common): W/L of one unit / 4, at the
* unit's L and width, so a starve device of 6 parallel fingers carries 24x the diode current
* (a finger count sets the ratio, no m=) while the diode has 2/3 of the starve device's area.
* Currents: the line master takes one VTC sink unit (5 uA, 8 fingers); its 10-finger copy sets
* 6.25 uA in the NMOS diode; a 4-unit NMOS stack copy sets 6.25 uA in the PMOS diode.
* Starve current I = 24 x 6.25 uA = 150 uA (DC mirror value), a pure copy of Iref (R13).
* Line section static current: 5 + 6.25 + 6.25 = 17.5 uA (21 uW at 1.2 V).
XMN2 pm vbn_vtc VSS VSS sg13_lv_nmos w=1u l=1u                   $ VTC sink unit: 5 uA into the line master
XMP2 pm pm VDD VDD sg13_lv_pmos w=8u l=2u ng=8                   $ line master PMOS diode: 8 fingers of 1u/2u at 5 uA, 0.625 uA a finger; long L for matching (16 um2)
XMP3 nd pm VDD VDD sg13_lv_pmos w=10u l=2u ng=10                 $ copy: 10 fingers -> 6.25 uA into the NMOS diode (20 um2)
XMN3a nd nd na1 VSS sg13_lv_nmos w=1u l=0.4u                     $ NMOS diode, stack unit 1 of 4 (the starve unit 1u/0.4u): 4 in series ~ 1u/1.6u, 1.6 um2 (sigma_Vt 3.1 mV)
XMN3b na1 nd na2 VSS sg13_lv_nmos w=1u l=0.4u                    $ stack unit 2 of 4
XMN3c na2 nd na3 VSS sg13_lv_nmos w=1u l=0.4u                    $ stack unit 3 of 4
XMN3d na3 nd VSS VSS sg13_lv_nmos w=1u l=0.4u                    $ stack unit 4 of 4
XR3 nd vbn_s VSS rppd w=0.5u l=5u                                $ slow line's filter: 10 squares of rppd (a few kOhm) with XC3
XC3 vbn_s VSS cap_cmim w=18u l=18u                               $ 0.5 pF (the 17 starve gates, 2.4 um2 each, add ~0.3 pF): holds vbn_s through a conversion
XR4 nd vbn_f VSS rppd w=0.5u l=5u                                $ fast line's own filter from the same diode node: DC common, kicks apart
XC4 vbn_f VSS cap_cmim w=18u l=18u                               $ 0.5 pF, as XC3
XMN5a pd nd nb1 VSS sg13_lv_nmos w=1u l=0.4u                     $ copy of the NMOS diode (the same 4-unit stack): 6.25 uA into the PMOS diode
XMN5b nb1 nd nb2 VSS sg13_lv_nmos w=1u l=0.4u                    $ stack unit 2 of 4
XMN5c nb2 nd nb3 VSS sg13_lv_nmos w=1u l=0.4u                    $ stack unit 3 of 4
XMN5d nb3 nd VSS VSS sg13_lv_nmos w=1u l=0.4u                    $ stack unit 4 of 4
XMP6a pd pd pa1 VDD sg13_lv_pmos w=1u l=0.26u                    $ PMOS diode, stack unit 1 of 4 (the starve unit 1u/0.26u): 1.04 um2 (sigma_Vt 2.2 mV)
XMP6b pa1 pd pa2 VDD sg13_lv_pmos w=1u l=0.26u                   $ stack unit 2 of 4
XMP6c pa2 pd pa3 VDD sg13_lv_pmos w=1u l=0.26u                   $ stack unit 3 of 4
XMP6d pa3 pd VDD VDD sg13_lv_pmos w=1u l=0.26u                   $ stack unit 4 of 4
XR6 pd vbp_s VSS rppd w=0.5u l=5u                                $ slow line's filter
XC6 VDD vbp_s cap_cmim w=18u l=18u                               $ 0.5 pF to VDD: holds the PMOS starve gates' Vsg
XR7 pd vbp_f VSS rppd w=0.5u l=5u                                $ fast line's own filter from the same diode node
XC7 VDD vbp_f cap_cmim w=18u l=18u                               $ 0.5 pF to VDD, as XC6
.ends silvern_bias
