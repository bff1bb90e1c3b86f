* silvern_dstage — one Vernier delay stage: a pair of current-starved inverters (non-inverting).
* Ports: in out vbn vbp VDD VSS
* Parameter: nst = starve finger count of every starve device in the stage. The slow line
* uses nst=5, the fast line nst=10; nothing else differs (same inverter, same load), so
* t1 - t2 is set by one integer ratio. Fingers of one device share its diffusions, so the
* count is a finger count (ng), not an m= on a subcircuit.
* Operating point (tt, 1.2 V, 27 C, Iref 10 uA): vbn ~0.88 V, VDD - vbp ~0.85 V from
* silvern_bias; t1 ~186 ps (nst=3), t2 ~168 ps (nst=5), see benches/lsb.sp.
*
* Each inverter has its switch at the rail and its starve device at the output (R3): the node
* between them (n1, p1, n2, p2) is emptied by its switch into the rail, never into the output,
* so an output edge is set by the starve current.
* Both pull-up and pull-down of both inverters are starved, with equal devices: when the edge
* turns inverter 1's NMOS starve on (its source n1 falls to 0 V) it turns inverter 2's NMOS
* starve off (n2 floats up), so the channel charge that a starve gate takes from vbn is given
* back by its partner in the same stage. A stage with only the measured edge starved pumped
* ~7 uA of channel charge out of the 10 uA line bias and sagged vbn_l by ~130 mV (doc/failures.md).
* The measured edge (rising in: mid falls, out rises) has wide switches; the reset edge
* (start/stop returning low while clk is high) has small ones, to keep the tap loads low.
.subckt silvern_dstage in out vbn vbp VDD VSS nst=5
* --- inverter 1: measured edge is mid falling
XMN1s n1 in VSS VSS sg13_lv_nmos w=1.2u l=0.13u                 $ rail switch, measured edge: ~1.3x the widest starve device, so the starve sets the current
XMN1t mid vbn n1 VSS sg13_lv_nmos w={nst*0.15u} l=0.26u ng={nst} $ starve at the output (R3): nst fingers of 0.15u (min W: the finest step of the slow/fast ratio), min L keeps its channel C off the node
XMP1r p1 in VDD VDD sg13_lv_pmos w=1u l=0.13u                   $ rail switch, reset edge: half the measured-edge PMOS; the reset edge must not lag by more than ~80 ps a stage or the 2 ns low gap closes along the line
XMP1t mid vbp p1 VDD sg13_lv_pmos w={nst*0.25u} l=0.26u ng={nst} $ starve at the output: equal to inverter 2's PMOS starve (charge balance on vbp)
* --- inverter 2: measured edge is out rising
XMP2s p2 mid VDD VDD sg13_lv_pmos w=2u l=0.13u                  $ rail switch, measured edge: PMOS ~half the NMOS mobility, so ~1.7x the NMOS switch
XMP2t out vbp p2 VDD sg13_lv_pmos w={nst*0.25u} l=0.26u ng={nst} $ starve at the output (R3): nst fingers of 0.25u
XMN2r n2 mid VSS VSS sg13_lv_nmos w=0.6u l=0.13u                $ rail switch, reset edge: half the measured-edge NMOS, same reason
XMN2t out vbn n2 VSS sg13_lv_nmos w={nst*0.15u} l=0.26u ng={nst} $ starve at the output: equal to inverter 1's NMOS starve (charge balance on vbn)
C1 mid VSS 0.3f $ wire estimate: ~4 um of Metal1/2 between the two inverters
C2 out VSS 0.5f $ wire estimate: ~6 um from the stage output to the next stage's input
.ends silvern_dstage
