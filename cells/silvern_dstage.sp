* silvern_dstage - one Vernier delay stage: two current-starved inverters (non-inverting).
* Ports: in out vbn vbp VDD VSS
* The same cell, with no parameter, is used in both lines, on ONE current: vbn_s/vbn_f (and
* vbp_s/vbp_f) of silvern_bias are separately filtered copies of one diode node, so both lines'
* stages run at the same starve current. The lines differ only in a gate capacitor (dC, a kit NMOS) on each
* slow tap, instanced beside the slow stage in cells/silvern_vernier.sp:
*     LSB = t1 - t2 = dC * V_sw / I       (the extra charge on the slow tap at the starve current)
* so a bias error scales the LSB only, not the stage delay.
* Measured edge: in rising -> mid falling (inverter 1: switch XMN1s over the NMOS starve XMN1t)
* -> out rising (inverter 2: switch XMP2s under the PMOS starve XMP2t). The starve devices sit at
* the rails under their switches: their gate area (matching) lies between two DC nodes (bias
* gate, rail) and loads no switched node; only drain and overlap load the virtual rail (n1, p2).
* R3 allows this with C_vr <= 0.2 C_L; here C_n1 ~5 fF against C_mid ~6.7 fF (estimate), so the
* start of each edge is a charge share, the same in both lines (it cancels in t1 - t2).
* At this speed the switches, not the starve devices, limit the edge at the trip (the starve
* devices are in triode there: stage bench sat_margin_*_mv < 0): the stage is part logic, and
* the LSB follows the edge current at the trip (iref_exponent ~ -0.5, doc/sizing.md).
* The reset edges (in falling) are plain, unstarved devices: as small as lets every tap reset
* before the next conversion's edge at ss_cold (0.3u/0.2u, and 0.6u/0.4u beside 2.25u/3.4u switches, did not: the lines
* stuck high); larger ones fight the measured edge longer (speed, power, mismatch).
* Operating point (tt, 1.2 V, 27 C, Iref 10 uA; schematic, benches/stage.sp and benches/lsb.sp):
* starve current 150 uA DC mirror value (24x the 6.25 uA diodes of silvern_bias), t1 ~113 ps,
* t2 ~93 ps, line power ~285 uW; doc/sizing.md.
.subckt silvern_dstage in out vbn vbp VDD VSS
* --- inverter 1: measured edge is mid falling
XMN1s mid in n1 VSS sg13_lv_nmos w=1.8u l=0.13u         $ switch: 1.5u was slower (the switch limits the edge), 2.25u loaded the previous tap more than it gained; its gate is the previous C_L
XMN1t n1 vbn VSS VSS sg13_lv_nmos w=6u l=0.4u ng=6     $ measured-edge starve at the rail: 6 fingers of the 1u/0.4u unit (2.4 um2, sigma_Vt 2.5 mV), 24x the 4-unit stacked diode: 150 uA (4 fingers, 100 uA: 125 ps a stage)
XMP1r mid in VDD VDD sg13_lv_pmos w=1.05u l=0.13u       $ reset, unstarved: 0.75u left the reset 303 ps a stage at ss_cold against 180 ps measured (pulses grew into the next conversion by tap 15); 1.4x
* --- inverter 2: measured edge is out rising
XMP2s out mid p2 VDD sg13_lv_pmos w=2.7u l=0.13u        $ switch: 1.5x the NMOS switch (the kit's PMOS is weaker); its gate is C_mid
XMP2t p2 vbp VDD VDD sg13_lv_pmos w=6u l=0.26u ng=6    $ measured-edge starve at the rail: 6 fingers of the 1u/0.26u unit (1.56 um2, sigma_Vt 1.8 mV), 24x the 4-unit stacked diode: 150 uA
XMN2r out mid VSS VSS sg13_lv_nmos w=0.7u l=0.13u        $ reset, unstarved: 1.4x the first 0.5u for the same reason (the slow tap carries its dC)
.ends silvern_dstage
