* silvern — the slice: clock buffer, bias, VTC, Vernier TDC (the array) and the encoder.
* Ports: vin vref iref clk rst_n code0 code1 code2 code3 VDD VSS
* Not a listed cell: benches include this file. The five analog blocks are transistors; each
* arbiter output q_k drives a kit cell (sg13g2_buf_1, as the encoder's flop input would) before
* a 10 ps bridge into the encoder, which runs as RTL in Icarus through ngspice's d_cosim (R8).
* The encoder draws nothing in ngspice; its power comes from the flow's report.
* Build the encoder first: `make cosim` writes build/cosim/silvern_encoder_negedge.vvp.
* The Vernier array (silvern_vernier) is drawn and a listed cell: it comes from signoff's netlist
* ($SIGNOFF_NETLIST, extracted), which the benches include before this file.

* encoder as d_cosim (Icarus), capture at clk fall (CAPTURE_NEGEDGE = 1): a conversion's q is
* registered at the next clk fall, as the next conversion starts, while the arbiters' latches
* still hold it. The lines take ~16 x 150 ps after the stop edge, so the last decision comes
* after the clk rise that ends the conversion half-cycle (doc/failures.md); the ramp prints the
* capture and hold margins that this choice rests on. Each .model stays on one line.
.model silvern_encoder_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/silvern_encoder_negedge.vvp"]
.model silvern_tobit adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model silvern_tovolt dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p)

* silvern_core: the slice with one supply pin a block (clock buffer, bias, VTC, Vernier array,
* the q kit buffers), so that a bench can meter each block's supply with its own 0 V source in the
* bench's top (architecture, "Power"); the top silvern below ties them to one VDD.
.subckt silvern_core vin vref iref clk rst_n code0 code1 code2 code3 vdd_clk vdd_bias vdd_vtc vdd_tdc vdd_q VSS
xclk clk smp smp_b vdd_clk VSS silvern_clkbuf
xbias iref vbn_vtc vbp_det vbn_s vbp_s vbn_f vbp_f vdd_bias VSS silvern_bias
xvtc vin vref smp smp_b vbn_vtc vbp_det start stop vdd_vtc VSS silvern_vtc
xtdc start stop vbn_s vbp_s vbn_f vbp_f q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd_tdc VSS silvern_vernier
* each q loads a kit cell before the bridge (R8): the arbiter sees a real gate, the bridge a real edge
xqb1 qb1 q1 vdd_q VSS sg13g2_buf_1
xqb2 qb2 q2 vdd_q VSS sg13g2_buf_1
xqb3 qb3 q3 vdd_q VSS sg13g2_buf_1
xqb4 qb4 q4 vdd_q VSS sg13g2_buf_1
xqb5 qb5 q5 vdd_q VSS sg13g2_buf_1
xqb6 qb6 q6 vdd_q VSS sg13g2_buf_1
xqb7 qb7 q7 vdd_q VSS sg13g2_buf_1
xqb8 qb8 q8 vdd_q VSS sg13g2_buf_1
xqb9 qb9 q9 vdd_q VSS sg13g2_buf_1
xqb10 qb10 q10 vdd_q VSS sg13g2_buf_1
xqb11 qb11 q11 vdd_q VSS sg13g2_buf_1
xqb12 qb12 q12 vdd_q VSS sg13g2_buf_1
xqb13 qb13 q13 vdd_q VSS sg13g2_buf_1
xqb14 qb14 q14 vdd_q VSS sg13g2_buf_1
xqb15 qb15 q15 vdd_q VSS sg13g2_buf_1
cwq1 qb1 VSS 2f  $ wire estimate: ~20 um of Metal2 to the encoder's pin
cwq2 qb2 VSS 2f  $ wire estimate
cwq3 qb3 VSS 2f  $ wire estimate
cwq4 qb4 VSS 2f  $ wire estimate
cwq5 qb5 VSS 2f  $ wire estimate
cwq6 qb6 VSS 2f  $ wire estimate
cwq7 qb7 VSS 2f  $ wire estimate
cwq8 qb8 VSS 2f  $ wire estimate
cwq9 qb9 VSS 2f  $ wire estimate
cwq10 qb10 VSS 2f  $ wire estimate
cwq11 qb11 VSS 2f  $ wire estimate
cwq12 qb12 VSS 2f  $ wire estimate
cwq13 qb13 VSS 2f  $ wire estimate
cwq14 qb14 VSS 2f  $ wire estimate
cwq15 qb15 VSS 2f  $ wire estimate
* bridges into the encoder (10 ps; therm[k-1] = q_k, so q15 first) and back out
abr_enc [clk rst_n qb15 qb14 qb13 qb12 qb11 qb10 qb9 qb8 qb7 qb6 qb5 qb4 qb3 qb2 qb1] [d_clk d_rst_n d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1] silvern_tobit
aenc [d_clk d_rst_n d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1] [d_code3 d_code2 d_code1 d_code0] silvern_encoder_cosim
abr_code [d_code3 d_code2 d_code1 d_code0] [code3 code2 code1 code0] silvern_tovolt
.ends silvern_core

* the top: every block on the one supply
.subckt silvern vin vref iref clk rst_n code0 code1 code2 code3 VDD VSS
xcore vin vref iref clk rst_n code0 code1 code2 code3 VDD VDD VDD VDD VDD VSS silvern_core
.ends silvern
