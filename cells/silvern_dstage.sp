* silvern_dstage — one Vernier delay stage: a pair of current-starved inverters (non-inverting).
* Ports: in out vbn vbp VDD VSS
* Parameter: nst = starve finger count of every starve device in the stage (NMOS fingers of
* 0.2u, PMOS fingers of 0.4u, all at L = 0.13u). The slow line uses nst=4, the fast line nst=6;
* nothing else differs (same switches, same load), so t1 - t2 is set by the two finger counts.
* Fingers of one device share its diffusions, so the count is a finger count (ng), not an m=.
* Operating point (tt, 1.2 V, 27 C, Iref 10 uA): vbn ~1.07 V and vbp ~0.14 V from silvern_bias,
* so the lines are lightly starved: t1 ~170 ps, t2 ~151 ps, LSB ~18 ps (benches/lsb.sp at tt).
*
* Each inverter has its switch at the rail and its starve device at the output (R3): the node
* between them (n1, p1, n2, p2) is emptied by its switch into the rail, never into the output,
* so an output edge is set by the switch-plus-starve stack, never by a charge share.
* Both pull-up and pull-down of both inverters are starved with equal devices: when an edge
* turns inverter 1's NMOS starve on it turns inverter 2's NMOS starve off, so the channel charge
* that a starve gate takes from vbn is given back by its partner in the same stage (a stage
* with only the measured edge starved pumped ~7 uA out of the line bias, doc/failures.md).
* Both edges use the same switch sizes: the reset edge (start/stop returning low in sampling)
* then runs as fast as the measured edge, so every tap is low again well before the next
* conversion's edge reaches it, at every point of the line (the lines are pipelined: the last
* stages may still carry one conversion while the first take the next reset).
* Sizes: with stacked devices this kit's inverter delay is set mostly by self-loading (the
* next stage's switch gates and the drains of the stack); widening every device together
* changes little. A 1.5u NMOS switch sits near the minimum of the delay.
.subckt silvern_dstage in out vbn vbp VDD VSS nst=4
* --- inverter 1: measured edge is mid falling
XMN1s n1 in VSS VSS sg13_lv_nmos w=1.5u l=0.13u                 $ rail switch: ~2x the slow starve (0.8u), 1.25x the fast (1.2u): the starve sets most of the current
XMN1t mid vbn n1 VSS sg13_lv_nmos w={nst*0.2u} l=0.13u ng={nst} $ starve at the output (R3): nst fingers of 0.2u; min L keeps its junction and channel C off the node
XMP1r p1 in VDD VDD sg13_lv_pmos w=3u l=0.13u                   $ rail switch, reset edge: 2x the NMOS (PMOS ~half the mobility), same edge speed both ways
XMP1t mid vbp p1 VDD sg13_lv_pmos w={nst*0.4u} l=0.13u ng={nst} $ starve at the output: nst fingers of 0.4u, 2x the NMOS starve
* --- inverter 2: measured edge is out rising
XMP2s p2 mid VDD VDD sg13_lv_pmos w=3u l=0.13u                  $ rail switch, measured edge: 2x the NMOS switch
XMP2t out vbp p2 VDD sg13_lv_pmos w={nst*0.4u} l=0.13u ng={nst} $ starve at the output (R3): equal to inverter 1's PMOS starve (charge balance on vbp)
XMN2r n2 mid VSS VSS sg13_lv_nmos w=1.5u l=0.13u                $ rail switch, reset edge: as inverter 1's NMOS switch
XMN2t out vbn n2 VSS sg13_lv_nmos w={nst*0.2u} l=0.13u ng={nst} $ starve at the output: equal to inverter 1's NMOS starve (charge balance on vbn)
C1 mid VSS 0.3f $ wire estimate: ~4 um of Metal1/2 between the two inverters
C2 out VSS 0.5f $ wire estimate: ~6 um from the stage output to the next stage's input
.ends silvern_dstage
