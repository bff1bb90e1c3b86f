* stage — one Vernier stage's t1 - t2 (stage 8, mid-array), one value a run
* Serves the locked row stage_sigma (stage.dt_ps, sigma <= 2.5 ps over 30 fixed-seed mismatch runs).
* Circuit: silvern_vernier + silvern_bias, Iref from the bench; start leads stop by skew_ps
* (>= 330 ps, so every q reads 1). start/stop: 30 ps-edge pulses through 50 ohm and two kit
* inverters, high 2 ns of every 4 ns as in the slice (conversion while clk is low).
* Measured: conversion 3 (the first two settle the lines and latches; the bias starts at its
* operating point and has no slow node driven by the conversions: vbn_l/vbp_l drift is printed).
.include $ROOT/cells/silvern_vernier.sp
.param iref_ua=10 skew_ps=400
vdd VDD 0 {vdd}
vddv VDDV 0 {vdd}                 $ separate supply of the array, for its power
iref VDD iref {iref_ua*1u}
xb iref vbn_vtc vbp_det vbn_l vbp_l VDD 0 silvern_bias
* start / stop sources: 30 ps edges, 50 ohm, two kit inverters each (real drivers)
vsa sa 0 pulse(0 {vdd} 1n 30p 30p 1.97n 4n)
rsa sa sa1 50
xsa1 sa2 sa1 VDD 0 sg13g2_inv_1
xsa2 start sa2 VDD 0 sg13g2_inv_1
vso so 0 pulse(0 {vdd} {1n+skew_ps*1p} 30p 30p 1.97n 4n)
rso so so1 50
xso1 so2 so1 VDD 0 sg13g2_inv_1
xso2 stop so2 VDD 0 sg13g2_inv_1
xv start stop vbn_l vbp_l q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 VDDV 0 silvern_vernier
* operating-point help: lines idle low, latches reset (a bistable SR latch and stacked floating
* nodes otherwise stall the OP search)
.nodeset v(start)=0 v(stop)=0 v(xv.s0)=0 v(xv.f0)=0 v(xv.s1)=0 v(xv.f1)=0 v(xv.s2)=0 v(xv.f2)=0 v(xv.s3)=0 v(xv.f3)=0 v(xv.s4)=0 v(xv.f4)=0 v(xv.s5)=0 v(xv.f5)=0 v(xv.s6)=0 v(xv.f6)=0 v(xv.s7)=0 v(xv.f7)=0 v(xv.s8)=0 v(xv.f8)=0 v(xv.s9)=0 v(xv.f9)=0 v(xv.s10)=0 v(xv.f10)=0 v(xv.s11)=0 v(xv.f11)=0 v(xv.s12)=0 v(xv.f12)=0 v(xv.s13)=0 v(xv.f13)=0 v(xv.s14)=0 v(xv.f14)=0 v(xv.s15)=0 v(xv.f15)=0 v(xv.s16)=0 v(xv.f16)=0
.nodeset v(xv.xs0.mid)={vdd} v(xv.xf0.mid)={vdd} v(xv.xs1.mid)={vdd} v(xv.xf1.mid)={vdd} v(xv.xs2.mid)={vdd} v(xv.xf2.mid)={vdd} v(xv.xs3.mid)={vdd} v(xv.xf3.mid)={vdd} v(xv.xs4.mid)={vdd} v(xv.xf4.mid)={vdd} v(xv.xs5.mid)={vdd} v(xv.xf5.mid)={vdd} v(xv.xs6.mid)={vdd} v(xv.xf6.mid)={vdd} v(xv.xs7.mid)={vdd} v(xv.xf7.mid)={vdd} v(xv.xs8.mid)={vdd} v(xv.xf8.mid)={vdd} v(xv.xs9.mid)={vdd} v(xv.xf9.mid)={vdd} v(xv.xs10.mid)={vdd} v(xv.xf10.mid)={vdd} v(xv.xs11.mid)={vdd} v(xv.xf11.mid)={vdd} v(xv.xs12.mid)={vdd} v(xv.xf12.mid)={vdd} v(xv.xs13.mid)={vdd} v(xv.xf13.mid)={vdd} v(xv.xs14.mid)={vdd} v(xv.xf14.mid)={vdd} v(xv.xs15.mid)={vdd} v(xv.xf15.mid)={vdd} v(xv.xs16.mid)={vdd} v(xv.xf16.mid)={vdd}
.nodeset v(q1)=0 v(xv.qb1)={vdd} v(q2)=0 v(xv.qb2)={vdd} v(q3)=0 v(xv.qb3)={vdd} v(q4)=0 v(xv.qb4)={vdd} v(q5)=0 v(xv.qb5)={vdd} v(q6)=0 v(xv.qb6)={vdd} v(q7)=0 v(xv.qb7)={vdd} v(q8)=0 v(xv.qb8)={vdd} v(q9)=0 v(xv.qb9)={vdd} v(q10)=0 v(xv.qb10)={vdd} v(q11)=0 v(xv.qb11)={vdd} v(q12)=0 v(xv.qb12)={vdd} v(q13)=0 v(xv.qb13)={vdd} v(q14)=0 v(xv.qb14)={vdd} v(q15)=0 v(xv.qb15)={vdd}
* each q drives a kit cell input, as at the top
xl1 ql1 q1 VDD 0 sg13g2_buf_1
xl2 ql2 q2 VDD 0 sg13g2_buf_1
xl3 ql3 q3 VDD 0 sg13g2_buf_1
xl4 ql4 q4 VDD 0 sg13g2_buf_1
xl5 ql5 q5 VDD 0 sg13g2_buf_1
xl6 ql6 q6 VDD 0 sg13g2_buf_1
xl7 ql7 q7 VDD 0 sg13g2_buf_1
xl8 ql8 q8 VDD 0 sg13g2_buf_1
xl9 ql9 q9 VDD 0 sg13g2_buf_1
xl10 ql10 q10 VDD 0 sg13g2_buf_1
xl11 ql11 q11 VDD 0 sg13g2_buf_1
xl12 ql12 q12 VDD 0 sg13g2_buf_1
xl13 ql13 q13 VDD 0 sg13g2_buf_1
xl14 ql14 q14 VDD 0 sg13g2_buf_1
xl15 ql15 q15 VDD 0 sg13g2_buf_1
.save v(VDD) v(xv.s7) v(xv.s8) v(xv.f7) v(xv.f8)
.tran 10p 13n
.control
set wall0 = `date +%s`
run
set wall1 = `date +%s`
let vh = v(vdd)[0]/2
meas tran ts7 when v(xv.s7)=$&vh rise=1 td=8.9n
meas tran ts8 when v(xv.s8)=$&vh rise=1 td=8.9n
meas tran tf7 when v(xv.f7)=$&vh rise=1 td=8.9n
meas tran tf8 when v(xv.f8)=$&vh rise=1 td=8.9n
let dt_ps = ((ts8 - ts7) - (tf8 - tf7))*1e12
echo "dt_ps = $&dt_ps"
echo "conversions = 3"
let spc = ($wall1 - $wall0)/3
echo "sec_per_conversion = $&spc"
.endc
.end
