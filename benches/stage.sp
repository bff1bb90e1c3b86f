stage — one Vernier stage's t1 - t2 (stage 8 of a line piece loaded as in the array), one value a run
* Serves the locked row stage_sigma (stage.dt_ps, sigma <= 2.5 ps over 30 fixed-seed mismatch runs).
* Circuit: silvern_bias (Iref 10 uA from the bench) and the first 9 stages of both lines of the
* array, with dummy stage 0, an arbiter on every tap and each q loaded by a kit buffer, as in
* cells/silvern_vernier.sp. Stage 8 sees the same driver and load as in the full array (stage 7
* before it, stage 9 and its arbiter after it); the 7 stages past stage 9 only make the run
* slower, so they are left out. Every device draws its own mismatch.
* start leads stop by skew_ps (>= 330 ps, so every q reads 1, R9). start/stop: 30 ps-edge
* pulses through 50 ohm and two kit inverters, high 2 ns of every 4 ns as in the slice.
* Measured: conversion 2 (the first settles the lines and the latches).
.param iref_ua=10 skew_ps=400
vdd VDD 0 {vdd}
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
* the line piece, as the array: dummy stage 0, then stages 1..9 (slow nst=4, fast nst=6)
xs0 start s0 vbn_l vbp_l VDD 0 silvern_dstage nst=4
xf0 stop f0 vbn_l vbp_l VDD 0 silvern_dstage nst=6
xs1 s0 s1 vbn_l vbp_l VDD 0 silvern_dstage nst=4
xf1 f0 f1 vbn_l vbp_l VDD 0 silvern_dstage nst=6
xa1 s1 f1 q1 qb1 VDD 0 silvern_arbiter
cs1 s1 0 1f $ wire estimate, as in the array
cf1 f1 0 1f $ wire estimate, as in the array
xl1 ql1 q1 VDD 0 sg13g2_buf_1
xs2 s1 s2 vbn_l vbp_l VDD 0 silvern_dstage nst=4
xf2 f1 f2 vbn_l vbp_l VDD 0 silvern_dstage nst=6
xa2 s2 f2 q2 qb2 VDD 0 silvern_arbiter
cs2 s2 0 1f $ wire estimate, as in the array
cf2 f2 0 1f $ wire estimate, as in the array
xl2 ql2 q2 VDD 0 sg13g2_buf_1
xs3 s2 s3 vbn_l vbp_l VDD 0 silvern_dstage nst=4
xf3 f2 f3 vbn_l vbp_l VDD 0 silvern_dstage nst=6
xa3 s3 f3 q3 qb3 VDD 0 silvern_arbiter
cs3 s3 0 1f $ wire estimate, as in the array
cf3 f3 0 1f $ wire estimate, as in the array
xl3 ql3 q3 VDD 0 sg13g2_buf_1
xs4 s3 s4 vbn_l vbp_l VDD 0 silvern_dstage nst=4
xf4 f3 f4 vbn_l vbp_l VDD 0 silvern_dstage nst=6
xa4 s4 f4 q4 qb4 VDD 0 silvern_arbiter
cs4 s4 0 1f $ wire estimate, as in the array
cf4 f4 0 1f $ wire estimate, as in the array
xl4 ql4 q4 VDD 0 sg13g2_buf_1
xs5 s4 s5 vbn_l vbp_l VDD 0 silvern_dstage nst=4
xf5 f4 f5 vbn_l vbp_l VDD 0 silvern_dstage nst=6
xa5 s5 f5 q5 qb5 VDD 0 silvern_arbiter
cs5 s5 0 1f $ wire estimate, as in the array
cf5 f5 0 1f $ wire estimate, as in the array
xl5 ql5 q5 VDD 0 sg13g2_buf_1
xs6 s5 s6 vbn_l vbp_l VDD 0 silvern_dstage nst=4
xf6 f5 f6 vbn_l vbp_l VDD 0 silvern_dstage nst=6
xa6 s6 f6 q6 qb6 VDD 0 silvern_arbiter
cs6 s6 0 1f $ wire estimate, as in the array
cf6 f6 0 1f $ wire estimate, as in the array
xl6 ql6 q6 VDD 0 sg13g2_buf_1
xs7 s6 s7 vbn_l vbp_l VDD 0 silvern_dstage nst=4
xf7 f6 f7 vbn_l vbp_l VDD 0 silvern_dstage nst=6
xa7 s7 f7 q7 qb7 VDD 0 silvern_arbiter
cs7 s7 0 1f $ wire estimate, as in the array
cf7 f7 0 1f $ wire estimate, as in the array
xl7 ql7 q7 VDD 0 sg13g2_buf_1
xs8 s7 s8 vbn_l vbp_l VDD 0 silvern_dstage nst=4
xf8 f7 f8 vbn_l vbp_l VDD 0 silvern_dstage nst=6
xa8 s8 f8 q8 qb8 VDD 0 silvern_arbiter
cs8 s8 0 1f $ wire estimate, as in the array
cf8 f8 0 1f $ wire estimate, as in the array
xl8 ql8 q8 VDD 0 sg13g2_buf_1
xs9 s8 s9 vbn_l vbp_l VDD 0 silvern_dstage nst=4
xf9 f8 f9 vbn_l vbp_l VDD 0 silvern_dstage nst=6
xa9 s9 f9 q9 qb9 VDD 0 silvern_arbiter
cs9 s9 0 1f $ wire estimate, as in the array
cf9 f9 0 1f $ wire estimate, as in the array
xl9 ql9 q9 VDD 0 sg13g2_buf_1
* operating-point help: lines idle low, latches reset (a bistable SR latch otherwise stalls the OP search)
.nodeset v(start)=0 v(stop)=0 v(s0)=0 v(f0)=0 v(s1)=0 v(f1)=0 v(s2)=0 v(f2)=0 v(s3)=0 v(f3)=0 v(s4)=0 v(f4)=0 v(s5)=0 v(f5)=0 v(s6)=0 v(f6)=0 v(s7)=0 v(f7)=0 v(s8)=0 v(f8)=0 v(s9)=0 v(f9)=0
.nodeset v(xs0.mid)={vdd} v(xf0.mid)={vdd} v(xs1.mid)={vdd} v(xf1.mid)={vdd} v(xs2.mid)={vdd} v(xf2.mid)={vdd} v(xs3.mid)={vdd} v(xf3.mid)={vdd} v(xs4.mid)={vdd} v(xf4.mid)={vdd} v(xs5.mid)={vdd} v(xf5.mid)={vdd} v(xs6.mid)={vdd} v(xf6.mid)={vdd} v(xs7.mid)={vdd} v(xf7.mid)={vdd} v(xs8.mid)={vdd} v(xf8.mid)={vdd} v(xs9.mid)={vdd} v(xf9.mid)={vdd}
.nodeset v(q1)=0 v(qb1)={vdd} v(q2)=0 v(qb2)={vdd} v(q3)=0 v(qb3)={vdd} v(q4)=0 v(qb4)={vdd} v(q5)=0 v(qb5)={vdd} v(q6)=0 v(qb6)={vdd} v(q7)=0 v(qb7)={vdd} v(q8)=0 v(qb8)={vdd} v(q9)=0 v(qb9)={vdd}
.save v(VDD) v(s7) v(s8) v(f7) v(f8) v(q8)
.tran 10p 9n
.control
set wall0 = `date +%s`
run
set wall1 = `date +%s`
let vh = v(vdd)[0]/2
meas tran ts7 when v(s7)=$&vh rise=1 td=4.9n
meas tran ts8 when v(s8)=$&vh rise=1 td=4.9n
meas tran tf7 when v(f7)=$&vh rise=1 td=4.9n
meas tran tf8 when v(f8)=$&vh rise=1 td=4.9n
let dt_ps = ((ts8 - ts7) - (tf8 - tf7))*1e12
echo "dt_ps = $&dt_ps"
let t1_ps = (ts8 - ts7)*1e12
let t2_ps = (tf8 - tf7)*1e12
echo "t1_ps = $&t1_ps"
echo "t2_ps = $&t2_ps"
echo "conversions = 2"
let spc = ($wall1 - $wall0)/2
echo "sec_per_conversion = $&spc"
.endc
.end
