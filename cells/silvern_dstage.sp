* silvern_dstage - one Vernier delay stage: two current-starved inverters (non-inverting).
* Ports: in out vbn vbp VDD VSS
* The same cell, with no parameter, is used in both lines, on ONE current: vbn_s/vbn_f (and
* vbp_s/vbp_f) of silvern_bias are separately filtered copies of one diode node, so both lines'
* stages run at the same starve current. The lines differ only in a gate capacitor (dC, a kit NMOS) on each
* slow tap, instanced beside the slow stage in cells/silvern_vernier.sp:
*     LSB = t1 - t2 = dC * V_sw / I2      (the extra charge on the slow tap at the tap driver's current)
* so a bias error scales the LSB only, not the stage delay.
* Measured edge: in rising -> mid falling (inverter 1: switch XMN1s over the NMOS starve XMN1t)
* -> out rising (inverter 2: switch XMP2s under the PMOS starve XMP2t). The starve devices sit at
* the rails under their switches: their gate area (matching) lies between two DC nodes (bias
* gate, rail) and loads no switched node; only drain and overlap load the virtual rail (n1, p2).
* R3 allows this with C_vr <= 0.2 C_L; here the start of each edge is a charge share, the same
* in both lines (it cancels in t1 - t2).
* Matching (row stage_sigma; doc/sizing.md, "Stage mismatch, second design"): the switches, not
* the starve devices, limit the edge at the trip, so a stage's delay error is each switch's
* threshold over the slope of the node on its gate, plus the PMOS switch's length (the kit draws
* an absolute 2 nm sigma of L, which moves a 0.13u PMOS's current 2.2 %). Hence: the tap driver
* (inverter 2) runs at 10/6 of the first design's current, so the heavy tap (wire, arbiter, next
* stage, dC) ramps faster past the next switch's threshold; the NMOS switch at l=0.18u (more
* area, and a current that falls less with L there); the PMOS switch at l=0.15u (its L error
* moves its current 1.4 % instead of 2.2 %). The dC grows with the tap current to keep the LSB.
* The reset edges (in falling) are plain, unstarved devices: as small as lets every tap reset
* before the next conversion's edge at ss_cold (0.3u/0.2u, and 0.6u/0.4u beside 2.25u/3.4u switches, did not: the lines
* stuck high); larger ones fight the measured edge longer (speed, power, mismatch).
* Operating point (tt, 1.2 V, 27 C, Iref 10 uA; DC mirror values): inverter 1 250 uA, inverter 2
* 250 uA (10 fingers each at 25 uA, the 6.25 uA diodes of silvern_bias x 4); simulated figures
* in doc/sizing.md.
.subckt silvern_dstage in out vbn vbp VDD VSS
* --- inverter 1: measured edge is mid falling
XMN1s mid in n1 VSS sg13_lv_nmos w=1.8u l=0.18u         $ switch, its gate on the previous tap: l=0.18u gives 1.38x the 0.13u area (threshold sigma 6.9 mV) and, this kit's NMOS being reverse-short-channel, more current at the trip than 0.13u; 2.4u/0.18u loaded the tap more than it gained (scratch stage runs)
XMN1t n1 vbn VSS VSS sg13_lv_nmos w=10u l=0.4u ng=10   $ measured-edge starve at the rail: 10 fingers of the 1u/0.4u unit (4 um2), 40x the 4-unit stacked diode: 250 uA; mid falls faster, so the PMOS switch's threshold error shortens too (8 fingers: t1 +4 ps)
XMP1r mid in VDD VDD sg13_lv_pmos w=1.05u l=0.13u       $ reset, unstarved: 0.75u left the reset 303 ps a stage at ss_cold against 180 ps measured (pulses grew into the next conversion by tap 15); 1.4x
* --- inverter 2: measured edge is out rising
XMP2s out mid p2 VDD sg13_lv_pmos w=3.4u l=0.15u        $ switch, its gate on mid: l=0.15u halves the 0.13u PMOS's sensitivity to the kit's L error (the largest single term of the first design's stage sigma); 3.4u passes the 250 uA tap current (2.7u/0.13u before)
XMP2t p2 vbp VDD VDD sg13_lv_pmos w=10u l=0.26u ng=10  $ measured-edge starve at the rail: 10 fingers of the 1u/0.26u unit (2.6 um2), 40x the 4-unit stacked diode: 250 uA into the tap, whose ramp past the next NMOS switch's threshold sets most of the stage's delay error
XMN2r out mid VSS VSS sg13_lv_nmos w=1.2u l=0.13u        $ reset, unstarved: it must outpull the tap driver's 250 uA while mid rises, or each tap's pulse grows a stage at a time and the last arbiters' precharge window (both taps low) closes (ss_hot, stage bench scratch runs, reset against measured edge a stage: 0.7u +124 ps, the slow line stuck high by tap 15; 1.0u +58 ps, 143 arbiter-conversions undecided in the ramp; 1.2u +33 ps)
.ends silvern_dstage
