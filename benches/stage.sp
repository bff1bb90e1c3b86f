stage — one Vernier stage's t1 - t2 (stage 8 of a line piece loaded as in the array), one value a run
* Serves the locked row stage_sigma (stage.dt_ps, sigma <= 2.5 ps over 30 fixed-seed mismatch runs).
* Circuit: silvern_bias (Iref 10 uA from the bench) and the first 9 stages of both lines of the
* array, with dummy stage 0 (both on the slow bias), the slow taps' MIMs (dC), an arbiter on every tap and each q loaded by a
* kit buffer, as in cells/silvern_vernier.sp. The line stages run on their own supply source
* (vddl), so line_power_uw is the two lines alone, scaled from these 20 stages to the array's 34.
* sat_margin_n_mv / sat_margin_p_mv: Vds - Vdsat of stage 8's measured-edge starve devices (at the
* rails: Vds is the virtual rail n1, Vsd is VDD - p2)
* (inverter 1's NMOS as mid crosses VDD/2, inverter 2's PMOS as out crosses VDD/2), with Vdsat
* the model's own vdss of the device at that instant: positive means saturated down to the trip.
* Stage 8 sees the same driver and load as in the full array (stage 7
* before it, stage 9 and its arbiter after it); the 7 stages past stage 9 only make the run
* slower, so they are left out. Every device draws its own mismatch.
* start leads stop by skew_ps (450 ps, so every q reads 1 up to stage 9 at every corner). start/stop: 30 ps-edge
* pulses through 50 ohm and two kit inverters, high 2 ns of every 4 ns as in the slice.
* Measured: conversion 2 (the first settles the lines and the latches).
.param iref_ua=10 skew_ps=450
vdd VDD 0 {vdd}
vddl VDDL 0 {vdd}                 $ the line stages' own supply, for line power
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
* the line piece, as the array: dummy stage 0 (both on the slow bias, R24), then stages 1..9
xs0 start s0 vbn_s vbp_s VDDL 0 silvern_dstage
xf0 stop f0 vbn_s vbp_s VDDL 0 silvern_dstage
xs1 s0 s1 vbn_s vbp_s VDDL 0 silvern_dstage
xf1 f0 f1 vbn_f vbp_f VDDL 0 silvern_dstage
xa1 s1 f1 q1 qb1 VDD 0 silvern_arbiter
cs1 s1 0 8.3f $ tap wire of the drawn array (extracted, Magic c: 8.3 fF on a slow tap)
cf1 f1 0 8.0f $ tap wire of the drawn array (extracted, Magic c: 8.0 fF on a fast tap)
xcm1 0 s1 0 0 sg13_lv_nmos w=1.5u l=0.43u $ slow tap dC, as in the array (NMOS gate capacitor)
xl1 ql1 q1 VDD 0 sg13g2_buf_1
xs2 s1 s2 vbn_s vbp_s VDDL 0 silvern_dstage
xf2 f1 f2 vbn_f vbp_f VDDL 0 silvern_dstage
xa2 s2 f2 q2 qb2 VDD 0 silvern_arbiter
cs2 s2 0 8.3f $ tap wire of the drawn array (extracted, Magic c: 8.3 fF on a slow tap)
cf2 f2 0 8.0f $ tap wire of the drawn array (extracted, Magic c: 8.0 fF on a fast tap)
xcm2 0 s2 0 0 sg13_lv_nmos w=1.5u l=0.43u $ slow tap dC, as in the array (NMOS gate capacitor)
xl2 ql2 q2 VDD 0 sg13g2_buf_1
xs3 s2 s3 vbn_s vbp_s VDDL 0 silvern_dstage
xf3 f2 f3 vbn_f vbp_f VDDL 0 silvern_dstage
xa3 s3 f3 q3 qb3 VDD 0 silvern_arbiter
cs3 s3 0 8.3f $ tap wire of the drawn array (extracted, Magic c: 8.3 fF on a slow tap)
cf3 f3 0 8.0f $ tap wire of the drawn array (extracted, Magic c: 8.0 fF on a fast tap)
xcm3 0 s3 0 0 sg13_lv_nmos w=1.5u l=0.43u $ slow tap dC, as in the array (NMOS gate capacitor)
xl3 ql3 q3 VDD 0 sg13g2_buf_1
xs4 s3 s4 vbn_s vbp_s VDDL 0 silvern_dstage
xf4 f3 f4 vbn_f vbp_f VDDL 0 silvern_dstage
xa4 s4 f4 q4 qb4 VDD 0 silvern_arbiter
cs4 s4 0 8.3f $ tap wire of the drawn array (extracted, Magic c: 8.3 fF on a slow tap)
cf4 f4 0 8.0f $ tap wire of the drawn array (extracted, Magic c: 8.0 fF on a fast tap)
xcm4 0 s4 0 0 sg13_lv_nmos w=1.5u l=0.43u $ slow tap dC, as in the array (NMOS gate capacitor)
xl4 ql4 q4 VDD 0 sg13g2_buf_1
xs5 s4 s5 vbn_s vbp_s VDDL 0 silvern_dstage
xf5 f4 f5 vbn_f vbp_f VDDL 0 silvern_dstage
xa5 s5 f5 q5 qb5 VDD 0 silvern_arbiter
cs5 s5 0 8.3f $ tap wire of the drawn array (extracted, Magic c: 8.3 fF on a slow tap)
cf5 f5 0 8.0f $ tap wire of the drawn array (extracted, Magic c: 8.0 fF on a fast tap)
xcm5 0 s5 0 0 sg13_lv_nmos w=1.5u l=0.43u $ slow tap dC, as in the array (NMOS gate capacitor)
xl5 ql5 q5 VDD 0 sg13g2_buf_1
xs6 s5 s6 vbn_s vbp_s VDDL 0 silvern_dstage
xf6 f5 f6 vbn_f vbp_f VDDL 0 silvern_dstage
xa6 s6 f6 q6 qb6 VDD 0 silvern_arbiter
cs6 s6 0 8.3f $ tap wire of the drawn array (extracted, Magic c: 8.3 fF on a slow tap)
cf6 f6 0 8.0f $ tap wire of the drawn array (extracted, Magic c: 8.0 fF on a fast tap)
xcm6 0 s6 0 0 sg13_lv_nmos w=1.5u l=0.43u $ slow tap dC, as in the array (NMOS gate capacitor)
xl6 ql6 q6 VDD 0 sg13g2_buf_1
xs7 s6 s7 vbn_s vbp_s VDDL 0 silvern_dstage
xf7 f6 f7 vbn_f vbp_f VDDL 0 silvern_dstage
xa7 s7 f7 q7 qb7 VDD 0 silvern_arbiter
cs7 s7 0 8.3f $ tap wire of the drawn array (extracted, Magic c: 8.3 fF on a slow tap)
cf7 f7 0 8.0f $ tap wire of the drawn array (extracted, Magic c: 8.0 fF on a fast tap)
xcm7 0 s7 0 0 sg13_lv_nmos w=1.5u l=0.43u $ slow tap dC, as in the array (NMOS gate capacitor)
xl7 ql7 q7 VDD 0 sg13g2_buf_1
xs8 s7 s8 vbn_s vbp_s VDDL 0 silvern_dstage
xf8 f7 f8 vbn_f vbp_f VDDL 0 silvern_dstage
xa8 s8 f8 q8 qb8 VDD 0 silvern_arbiter
cs8 s8 0 8.3f $ tap wire of the drawn array (extracted, Magic c: 8.3 fF on a slow tap)
cf8 f8 0 8.0f $ tap wire of the drawn array (extracted, Magic c: 8.0 fF on a fast tap)
xcm8 0 s8 0 0 sg13_lv_nmos w=1.5u l=0.43u $ slow tap dC, as in the array (NMOS gate capacitor)
xl8 ql8 q8 VDD 0 sg13g2_buf_1
xs9 s8 s9 vbn_s vbp_s VDDL 0 silvern_dstage
xf9 f8 f9 vbn_f vbp_f VDDL 0 silvern_dstage
xa9 s9 f9 q9 qb9 VDD 0 silvern_arbiter
cs9 s9 0 8.3f $ tap wire of the drawn array (extracted, Magic c: 8.3 fF on a slow tap)
cf9 f9 0 8.0f $ tap wire of the drawn array (extracted, Magic c: 8.0 fF on a fast tap)
xcm9 0 s9 0 0 sg13_lv_nmos w=1.5u l=0.43u $ slow tap dC, as in the array (NMOS gate capacitor)
xl9 ql9 q9 VDD 0 sg13g2_buf_1
* operating-point help: lines idle low, latches reset (a bistable SR latch otherwise stalls the OP search)
.nodeset v(start)=0 v(stop)=0 v(s0)=0 v(f0)=0 v(s1)=0 v(f1)=0 v(s2)=0 v(f2)=0 v(s3)=0 v(f3)=0 v(s4)=0 v(f4)=0 v(s5)=0 v(f5)=0 v(s6)=0 v(f6)=0 v(s7)=0 v(f7)=0 v(s8)=0 v(f8)=0 v(s9)=0 v(f9)=0
.nodeset v(xs0.mid)={vdd} v(xf0.mid)={vdd} v(xs1.mid)={vdd} v(xf1.mid)={vdd} v(xs2.mid)={vdd} v(xf2.mid)={vdd} v(xs3.mid)={vdd} v(xf3.mid)={vdd} v(xs4.mid)={vdd} v(xf4.mid)={vdd} v(xs5.mid)={vdd} v(xf5.mid)={vdd} v(xs6.mid)={vdd} v(xf6.mid)={vdd} v(xs7.mid)={vdd} v(xf7.mid)={vdd} v(xs8.mid)={vdd} v(xf8.mid)={vdd} v(xs9.mid)={vdd} v(xf9.mid)={vdd}
.nodeset v(q1)=0 v(qb1)={vdd} v(q2)=0 v(qb2)={vdd} v(q3)=0 v(qb3)={vdd} v(q4)=0 v(qb4)={vdd} v(q5)=0 v(qb5)={vdd} v(q6)=0 v(qb6)={vdd} v(q7)=0 v(qb7)={vdd} v(q8)=0 v(qb8)={vdd} v(q9)=0 v(qb9)={vdd}
.save v(VDD) v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(s7) v(s8) v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(f7) v(f8) v(q8) i(vddl) v(xs8.mid) v(xs8.n1) v(xs8.p2) @n.xs8.xmn1t.nsg13_lv_nmos[vdss] @n.xs8.xmp2t.nsg13_lv_pmos[vdss] v(xs8.p2) v(xs8.n1)
.tran 10p 12n
.control
set wall0 = `date +%s`
run
set wall1 = `date +%s`
let vh = v(vdd)[0]/2
* conversion 2's edge on every tap up to 8, each the first rise after the previous tap's (the
* lines are pipelined: at a slow sample conversion 1 may still be on the late taps at 4.9 ns)
let prevs = 4.9e-9
let prevf = 4.9e-9
let k = 0
while k < 9
  set kk = $&k
  meas tran tsx when v(s$kk)=$&vh rise=1 td=$&prevs
  meas tran tfx when v(f$kk)=$&vh rise=1 td=$&prevf
  let prevs = tsx
  let prevf = tfx
  if k = 7
    let ts7 = tsx
    let tf7 = tfx
  end
  let k = k + 1
end
let ts8 = prevs
let tf8 = prevf
let dt_ps = ((ts8 - ts7) - (tf8 - tf7))*1e12
echo "dt_ps = $&dt_ps"
let t1_ps = (ts8 - ts7)*1e12
let t2_ps = (tf8 - tf7)*1e12
echo "t1_ps = $&t1_ps"
echo "t2_ps = $&t2_ps"
* saturation margin of stage 8's measured-edge starve devices at the next inverter's trip (VDD/2)
meas tran tmid when v(xs8.mid)=$&vh fall=1 td=$&ts7
let vdsn_w = v(xs8.n1)
let vsdp_w = v(vdd) - v(xs8.p2)
meas tran vdsn find vdsn_w at=$&tmid
meas tran vdsatn find @n.xs8.xmn1t.nsg13_lv_nmos[vdss] at=$&tmid
meas tran vsdp find vsdp_w at=$&ts8
meas tran vdsatp find @n.xs8.xmp2t.nsg13_lv_pmos[vdss] at=$&ts8
let sat_n = (vdsn - abs(vdsatn))*1000
let sat_p = (vsdp - abs(vdsatp))*1000
echo "sat_margin_n_mv = $&sat_n"
echo "sat_margin_p_mv = $&sat_p"
* line power: the 20 stages of this piece over one 4 ns conversion, scaled to the array's 34
meas tran il avg i(vddl) from=4.9n to=8.9n
let line_power_uw = -il*v(vdd)[0]*1e6*34/20
echo "line_power_uw = $&line_power_uw"
echo "conversions = 2"
let spc = ($wall1 - $wall0)/2
echo "sec_per_conversion = $&spc"
.endc
.end
