* lsb - Vernier TDC LSB: stage delays t1 (slow line) and t2 (fast line), all arbiters reading 1
* Serves the locked row lsb (lsb.lsb_ps at every corner) and the project row iref_exponent (R13):
* the deck runs itself three times (alterparam + reset) at Iref 10, 8 and 12.5 uA on the same
* sample and prints iref_exponent = ln(LSB(12.5 uA)/LSB(8 uA)) / ln(12.5/8), about -1 when the
* LSB is current-defined. Also R7 (end stages against the interior stages).
* Circuit: silvern_vernier + silvern_bias, Iref from the bench; start leads stop by skew_ps
* (450 ps >= 16 x 27 ps: every q reads 1 at every corner, R24). start/stop: 30 ps-edge pulses
* through 50 ohm and two kit inverters, high 2 ns of every 4 ns as in the slice.
* Measured: conversion 3, launched at 9 ns (the first two settle the lines and latches; the bias
* starts at its operating point). The run ends at 22 ns, so the slowest corner's line (16 x ~480 ps at ss_cold) completes.
* power_vernier_uw is the whole array (lines and arbiters) on its own supply source; the lines
* alone are printed by benches/stage.sp.
* silvern_vernier (the drawn array) is a listed cell: signoff supplies its extracted netlist
* (signoff/silvern.toml and signoff/silvern_vernier.toml), or its schematic with --schematic
.param iref_ua=10 skew_ps=450
vdd VDD 0 {vdd}
vddv VDDV 0 {vdd}                 $ separate supply of the array, for its power
iref VDD iref {iref_ua*1u}
xb iref vbn_vtc vbp_det vbn_s vbp_s vbn_f vbp_f VDD 0 silvern_bias
* start / stop sources: 30 ps edges, 50 ohm, two kit inverters each (real drivers)
vsa sa 0 pulse(0 {vdd} 1n 30p 30p 1.97n 4n)
rsa sa sa1 50
xsa1 sa2 sa1 VDD 0 sg13g2_inv_1
xsa2 start sa2 VDD 0 sg13g2_inv_1
vso so 0 pulse(0 {vdd} {1n+skew_ps*1p} 30p 30p 1.97n 4n)
rso so so1 50
xso1 so2 so1 VDD 0 sg13g2_inv_1
xso2 stop so2 VDD 0 sg13g2_inv_1
xv start stop vbn_s vbp_s vbn_f vbp_f q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 VDDV 0 silvern_vernier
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
.save v(VDD) v(start) v(stop) v(vbn_s) v(vbp_s) v(vbn_f) v(vbp_f) i(vddv) v(xv.s0) v(xv.f0) v(xv.s1) v(xv.f1) v(xv.s2) v(xv.f2) v(xv.s3) v(xv.f3) v(xv.s4) v(xv.f4) v(xv.s5) v(xv.f5) v(xv.s6) v(xv.f6) v(xv.s7) v(xv.f7) v(xv.s8) v(xv.f8) v(xv.s9) v(xv.f9) v(xv.s10) v(xv.f10) v(xv.s11) v(xv.f11) v(xv.s12) v(xv.f12) v(xv.s13) v(xv.f13) v(xv.s14) v(xv.f14) v(xv.s15) v(xv.f15) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.tran 10p 22n
.control
set wall0 = `date +%s`
let lsbs = vector(3)
let irefs = vector(3)
let irefs[0] = 10
let irefs[1] = 8
let irefs[2] = 12.5
let run_i = 0
while run_i < 3
if run_i > 0
  let iv_next = irefs[run_i]
  alterparam iref_ua = $&iv_next
  reset
end
run
let vh = v(vdd)[0]/2
* edge times of conversion 3 on every tap: each tap's edge is the first rise after the previous
* tap's (the lines are pipelined: at a slow corner the last taps may still carry conversion 2)
let ts = vector(16)
let tf = vector(16)
let prevs = 8.9e-9
let prevf = 8.9e-9
let k = 0
while k < 16
  set kk = $&k
  meas tran tsx when v(xv.s$kk)=$&vh rise=1 td=$&prevs
  meas tran tfx when v(xv.f$kk)=$&vh rise=1 td=$&prevf
  let ts[k] = tsx
  let tf[k] = tfx
  let prevs = tsx
  let prevf = tfx
  let k = k + 1
end
let t1 = vector(15)
let t2 = vector(15)
let k = 0
while k < 15
  let t1[k] = (ts[k+1] - ts[k])*1e12
  let t2[k] = (tf[k+1] - tf[k])*1e12
  let k = k + 1
end
let lsbs[run_i] = mean(t1) - mean(t2)
if run_i = 0
let k = 0
while k < 15
  let kp = k + 1
  set kn = $&kp
  let a1 = t1[k]
  let a2 = t2[k]
  echo "t1_$kn = $&a1"
  echo "t2_$kn = $&a2"
  let k = k + 1
end
let lsb_ps = lsbs[0]
echo "lsb_ps = $&lsb_ps"
let t1m = mean(t1)
let t2m = mean(t2)
echo "t1_mean_ps = $&t1m"
echo "t2_mean_ps = $&t2m"
* R7: end stages (1 and 15) against the interior stages 2..14 (their mean stands for the median)
let t1i = mean(t1[1,13])
let t2i = mean(t2[1,13])
let d1 = 100*max(abs(t1[0]-t1i), abs(t1[14]-t1i))/t1i
let d2 = 100*max(abs(t2[0]-t2i), abs(t2[14]-t2i))/t2i
echo "end_dev_t1_pct = $&d1"
echo "end_dev_t2_pct = $&d2"
* arbiter outputs 0.4 ns after their own conversion-3 decision (the fast tap's edge), as 0/1
let k = 1
let ones = 0
while k < 16
  set kk = $&k
  let tq = tf[k] + 0.4e-9
  meas tran qx find v(q$kk) at=$&tq
  let qb = qx gt vh
  echo "q$kk = $&qb"
  let ones = ones + qb
  let k = k + 1
end
echo "ones = $&ones"
meas tran iv avg i(vddv) from=9n to=13n
let p_uw = -iv*v(vdd)[0]*1e6
echo "power_vernier_uw = $&p_uw"
meas tran vbns find v(vbn_s) at=13n
meas tran vbps find v(vbp_s) at=13n
meas tran vbnf find v(vbn_f) at=13n
meas tran vbpf find v(vbp_f) at=13n
meas tran vbns0 find v(vbn_s) at=1n
meas tran vbps0 find v(vbp_s) at=1n
let dvbn = (vbns - vbns0)*1000
let dvbp = (vbps - vbps0)*1000
echo "vbn_s_v = $&vbns"
echo "vbp_s_v = $&vbps"
echo "vbn_f_v = $&vbnf"
echo "vbp_f_v = $&vbpf"
echo "vbn_s_drift_mv = $&dvbn"
echo "vbp_s_drift_mv = $&dvbp"
end
let run_i = run_i + 1
end
let l8 = lsbs[1]
let l12 = lsbs[2]
echo "lsb_8ua_ps = $&l8"
echo "lsb_12p5ua_ps = $&l12"
let iref_exponent = ln(lsbs[2]/lsbs[1])/ln(12.5/8)
echo "iref_exponent = $&iref_exponent"
set wall1 = `date +%s`
echo "conversions = 12"
let spc = ($wall1 - $wall0)/12
echo "sec_per_conversion = $&spc"
.endc
.end
