silvern vtc bench: VTC gain, node capacitance, trip, headroom, sampling error, bias kick, detector delay (design and crossing runs)
* vtc + bias + clkbuf at 250 MHz, start and stop each loaded by its line's dummy stage 0 (and
* stage 1 behind it). Six conversions: two to settle (bias, bootstrap caps, rest points), then
* one input a conversion, 0.6, 0.65, 0.8, 1.0 V. clk high = sample, clk low = convert; the
* conversions start at clk falls 2, 6, 10, 14, 18, 22 ns; the measured ones are at 10..22 ns.
* Figures:
*   gain_ps_per_mv   least-squares slope of dt = t(stop) - t(start) against vin (4 inputs)
*   inl_ps           largest residual of dt from that line
*   c_node_ff        I_sink x dt/dV of the input node (0.9 -> 0.7 V at vin 1.0 V); I_sink = 13
*                    x the current of a replica sink unit at the same vbn_vtc, drain 0.75 V
*   trip_v           static trip: gate voltage of a replica detector (same devices, same
*                    vbp_det) ramped at 20 mV/ns where its first inverter switches
*   nref_start_v     reference node when its sink is steered in (en rises), lowest of 4
*   headroom_mv      nref_start_v - trip_v
*   err_ref_mv, err_in_mv  node minus source at the end of sampling (smp falls), the largest
*                    magnitude of the 4 conversions (each starts from the previous rest point)
*   vbn_kick_mv      peak-to-peak of vbn_vtc over the 4 measured conversions
*   det_delay_ps     t(start rises) - t(nref crosses trip_v), conversion at 10 ns
*   clk_smp_ps, smp_edge_ps, clkbuf_uw, vtc_uw, bias_uw   clock buffer timing and block powers
*   stress_v         largest voltage across any terminal pair (g-s, g-d, d-s, each to the bulk) over
*                    the whole transient, among the VTC devices a boost or a cascode can stress (R16):
*                    the sampling switches XMsp (PMOS, gate smp_b, well wr/wi held by XMws), their dummies
*                    XMsd and recharge helpers XMsh, the sink cascodes XMcs (drain up to VDD through
*                    the dummy drain), the steering switches XMen and XMdm and the clamps XMcl, both
*                    halves, and the gates on smp, smp_b and smpd (the clock buffer's outputs and the
*                    dummies' inverter) against both rails; the row reads it at every corner
.csparam vdd0={vdd}

vdd VDD 0 {vdd}
* each block on its own 0 V meter so its power can be read
vmc VDD VDDC 0
vmv VDD VDDV 0
vmb VDD VDDB 0
vml VDD VDDL 0
* bench sources through real impedances
iref VDD iref 10u
vrs vrefs 0 0.6
rrs vrefs vref 50
vis vins 0 PWL(0 0.8 3.45n 0.8 3.55n 1.0 7.45n 1.0 7.55n 0.6 11.45n 0.6 11.55n 0.65 15.45n 0.65 15.55n 0.8 19.45n 0.8 19.55n 1.0)
ris vins vin 50
vck clks 0 PULSE({vdd} 0 2n 30p 30p 1.97n 4n)
rck clks clk 50

xclk clk smp smp_b VDDC 0 silvern_clkbuf
xbias iref vbn_vtc vbp_det vbn_s vbp_s vbn_f vbp_f VDDB 0 silvern_bias
xvtc vin vref smp smp_b vbn_vtc vbp_det start stop VDDV 0 silvern_vtc
* loads: each line's dummy stage 0, then its stage 1 (slow line: start; fast line: stop)
xl0s start l0s vbn_s vbp_s VDDL 0 silvern_dstage   $ slow line dummy stage 0 (slow bias, as in the array)
xl1s l0s l1s vbn_s vbp_s VDDL 0 silvern_dstage    $ slow stage 1
xl1sm 0 l1s 0 0 sg13_lv_nmos w=1.5u l=0.43u               $ slow tap 1's dC, as in the array (NMOS gate capacitor)
xl0f stop l0f vbn_s vbp_s VDDL 0 silvern_dstage   $ fast line dummy stage 0: slow bias too (R24)
xl1f l0f l1f vbn_f vbp_f VDDL 0 silvern_dstage    $ fast stage 1

* replica detector for the static trip (same devices as the cell's detector, same vbp_det)
vgr grep 0 PWL(0 0.6 4n 0.6 24n 0.2)
xrd dnrep grep 0 0 sg13_lv_nmos w=6u l=0.25u ng=4
xrp dnrep vbp_det pgrep VDD sg13_lv_pmos w=5.6u l=0.5u
xrg pgrep 0 VDD VDD sg13_lv_pmos w=2u l=0.13u
xrfb dnrep o1rep pgrep VDD sg13_lv_pmos w=0.3u l=0.13u
xri1p o1rep dnrep VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xri1n o1rep dnrep 0 0 sg13_lv_nmos w=2u l=0.25u
* replica sink unit: the current of one of the 13 units at the mid-ramp drain voltage
xrs drs vbn_vtc 0 0 sg13_lv_nmos w=1u l=1u
vrsk drs 0 0.75

.save v(start) v(stop) v(smp) v(smp_b) v(clk) v(vbn_vtc) v(xvtc.nr) v(xvtc.ni) v(xvtc.enr)
.save v(grep) v(o1rep) i(vrsk) i(vmc) i(vmv) i(vmb)
.save v(vin) v(vref) v(VDDV) v(xvtc.eni) v(xvtc.enbr) v(xvtc.enbi) v(xvtc.dsr) v(xvtc.dsi)
.save v(xvtc.skr) v(xvtc.ski) v(xvtc.vclamp) v(xvtc.hgr) v(xvtc.hgi) v(xvtc.smpd) v(xvtc.wr) v(xvtc.wi)

.control
shell date +%s.%N | tee vtc_t0.txt
tran 2p 25n 0 5p
shell date +%s.%N | tee -a vtc_t0.txt
let hv = $&vdd0 / 2
* --- static trip from the replica ---
meas tran trip_v find v(grep) when v(o1rep)=$&hv fall=1
* --- dt at each input ---
meas tran ts2 when v(start)=$&hv rise=1 td=10n
meas tran tp2 when v(stop)=$&hv rise=1 td=10n
meas tran ts3 when v(start)=$&hv rise=1 td=14n
meas tran tp3 when v(stop)=$&hv rise=1 td=14n
meas tran ts4 when v(start)=$&hv rise=1 td=18n
meas tran tp4 when v(stop)=$&hv rise=1 td=18n
meas tran ts5 when v(start)=$&hv rise=1 td=22n
meas tran tp5 when v(stop)=$&hv rise=1 td=22n
let d2 = tp2 - ts2
let d3 = tp3 - ts3
let d4 = tp4 - ts4
let d5 = tp5 - ts5
let xm = (0.6 + 0.65 + 0.8 + 1.0) / 4
let ym = (d2 + d3 + d4 + d5) / 4
let sxy = (0.6-xm)*(d2-ym) + (0.65-xm)*(d3-ym) + (0.8-xm)*(d4-ym) + (1.0-xm)*(d5-ym)
let sxx = (0.6-xm)^2 + (0.65-xm)^2 + (0.8-xm)^2 + (1.0-xm)^2
let g = sxy / sxx
let gain_ps_per_mv = g * 1e9
let r2 = abs(d2 - ym - g*(0.6-xm))
let r3 = abs(d3 - ym - g*(0.65-xm))
let r4 = abs(d4 - ym - g*(0.8-xm))
let r5 = abs(d5 - ym - g*(1.0-xm))
let inl_ps = 1e12 * max(max(r2, r3), max(r4, r5))
let dt_0600_ps = d2 * 1e12
let dt_0650_ps = d3 * 1e12
let dt_0800_ps = d4 * 1e12
let dt_1000_ps = d5 * 1e12
* --- node slope and sink current -> node capacitance ---
meas tran tna when v(xvtc.ni)=0.9 fall=1 td=22n
meas tran tnb when v(xvtc.ni)=0.7 fall=1 td=22n
meas tran isk avg i(vrsk) from=10n to=22n
let c_node_ff = 1e15 * 13 * abs(isk) * (tnb - tna) / 0.2
* --- sampled values (end of sampling) and start values (sink steered in) ---
meas tran tf2 when v(smp)=$&hv fall=1 td=9.5n
meas tran tf3 when v(smp)=$&hv fall=1 td=13.5n
meas tran tf4 when v(smp)=$&hv fall=1 td=17.5n
meas tran tf5 when v(smp)=$&hv fall=1 td=21.5n
meas tran sr2 find v(xvtc.nr) at=tf2
meas tran sr3 find v(xvtc.nr) at=tf3
meas tran sr4 find v(xvtc.nr) at=tf4
meas tran sr5 find v(xvtc.nr) at=tf5
meas tran si2 find v(xvtc.ni) at=tf2
meas tran si3 find v(xvtc.ni) at=tf3
meas tran si4 find v(xvtc.ni) at=tf4
meas tran si5 find v(xvtc.ni) at=tf5
let er = vector(4)
let er[0] = sr2 - 0.6
let er[1] = sr3 - 0.6
let er[2] = sr4 - 0.6
let er[3] = sr5 - 0.6
let ei = vector(4)
let ei[0] = si2 - 0.6
let ei[1] = si3 - 0.65
let ei[2] = si4 - 0.8
let ei[3] = si5 - 1.0
let err_ref_mv = 1e3 * er[0]
if abs(er[1]) > abs(err_ref_mv/1e3)
  let err_ref_mv = 1e3 * er[1]
end
if abs(er[2]) > abs(err_ref_mv/1e3)
  let err_ref_mv = 1e3 * er[2]
end
if abs(er[3]) > abs(err_ref_mv/1e3)
  let err_ref_mv = 1e3 * er[3]
end
let err_in_mv = 1e3 * ei[0]
if abs(ei[1]) > abs(err_in_mv/1e3)
  let err_in_mv = 1e3 * ei[1]
end
if abs(ei[2]) > abs(err_in_mv/1e3)
  let err_in_mv = 1e3 * ei[2]
end
if abs(ei[3]) > abs(err_in_mv/1e3)
  let err_in_mv = 1e3 * ei[3]
end
meas tran te2 when v(xvtc.enr)=$&hv rise=1 td=10n
meas tran te3 when v(xvtc.enr)=$&hv rise=1 td=14n
meas tran te4 when v(xvtc.enr)=$&hv rise=1 td=18n
meas tran te5 when v(xvtc.enr)=$&hv rise=1 td=22n
meas tran ns2 find v(xvtc.nr) at=te2
meas tran ns3 find v(xvtc.nr) at=te3
meas tran ns4 find v(xvtc.nr) at=te4
meas tran ns5 find v(xvtc.nr) at=te5
let nref_start_v = min(min(ns2, ns3), min(ns4, ns5))
let headroom_mv = 1e3 * (nref_start_v - trip_v)
let sink_on_ps = 1e12 * (te2 - 10n)
* --- detector delay: reference node at the static trip -> start edge ---
meas tran ttr when v(xvtc.nr)=$&trip_v fall=1 td=10n
let det_delay_ps = 1e12 * (ts2 - ttr)
let start_ps = 1e12 * (ts2 - 10n)
* --- bias kick ---
meas tran vbmax max v(vbn_vtc) from=10n to=25n
meas tran vbmin min v(vbn_vtc) from=10n to=25n
let vbn_kick_mv = 1e3 * (vbmax - vbmin)
* --- device stress (R16): every terminal pair of the switch, dummy, helper, cascode, steering and clamp devices ---
let stress_v = 0
let sv = vecmax(abs(v(xvtc.nr) - v(smp_b)))
if sv > stress_v
  let stress_v = sv
end
let sv = vecmax(abs(v(xvtc.nr) - v(vref)))
if sv > stress_v
  let stress_v = sv
end
let sv = vecmax(abs(v(smp_b) - v(vref)))
if sv > stress_v
  let stress_v = sv
end
let sv = vecmax(abs(v(xvtc.nr) - v(xvtc.smpd)))
if sv > stress_v
  let stress_v = sv
end
let sv = vecmax(abs(v(xvtc.smpd) - v(vref)))
if sv > stress_v
  let stress_v = sv
end
let sv = vecmax(abs(v(xvtc.nr) - v(xvtc.hgr)))
if sv > stress_v
  let stress_v = sv
end
let sv = vecmax(abs(v(xvtc.hgr) - v(vref)))
if sv > stress_v
  let stress_v = sv
end
let sv = vecmax(abs(v(xvtc.nr)))
if sv > stress_v
  let stress_v = sv
end
let sv = vecmax(abs(v(xvtc.hgr)))
if sv > stress_v
  let stress_v = sv
end
let sv = vecmax(abs(v(vref)))
if sv > stress_v
  let stress_v = sv
end
let sv = vecmax(abs(v(xvtc.dsr) - v(xvtc.vclamp)))
if sv > stress_v
  let stress_v = sv
end
let sv = vecmax(abs(v(xvtc.dsr) - v(xvtc.skr)))
if sv > stress_v
  let stress_v = sv
end
let sv = vecmax(abs(v(xvtc.vclamp) - v(xvtc.skr)))
if sv > stress_v
  let stress_v = sv
end
let sv = vecmax(abs(v(xvtc.dsr)))
if sv > stress_v
  let stress_v = sv
end
let sv = vecmax(abs(v(xvtc.vclamp)))
if sv > stress_v
  let stress_v = sv
end
let sv = vecmax(abs(v(xvtc.skr)))
if sv > stress_v
  let stress_v = sv
end
let sv = vecmax(abs(v(xvtc.nr) - v(xvtc.enr)))
if sv > stress_v
  let stress_v = sv
end
let sv = vecmax(abs(v(xvtc.enr) - v(xvtc.dsr)))
if sv > stress_v
  let stress_v = sv
end
let sv = vecmax(abs(v(xvtc.enr)))
if sv > stress_v
  let stress_v = sv
end
let sv = vecmax(abs(v(VDDV) - v(xvtc.enbr)))
if sv > stress_v
  let stress_v = sv
end
let sv = vecmax(abs(v(xvtc.enbr) - v(xvtc.dsr)))
if sv > stress_v
  let stress_v = sv
end
let sv = vecmax(abs(v(VDDV) - v(xvtc.dsr)))
if sv > stress_v
  let stress_v = sv
end
let sv = vecmax(abs(v(VDDV)))
if sv > stress_v
  let stress_v = sv
end
let sv = vecmax(abs(v(xvtc.enbr)))
if sv > stress_v
  let stress_v = sv
end
let sv = vecmax(abs(v(VDDV) - v(xvtc.vclamp)))
if sv > stress_v
  let stress_v = sv
end
* the gates that the clock buffer and the steering inverter drive (smp: XMg; smp_b: XMh1n, XMh2p,
* XMdp, XMdn and the switches; smpd: XMe1n, XMe2p and the dummies), each against both rails, so a
* logic edge's overshoot past a rail counts as the device pair it stresses
let sv = vecmax(abs(v(smp)))
if sv > stress_v
  let stress_v = sv
end
let sv = vecmax(abs(v(smp_b)))
if sv > stress_v
  let stress_v = sv
end
let sv = vecmax(abs(v(xvtc.smpd)))
if sv > stress_v
  let stress_v = sv
end
let sv = vecmax(abs(v(VDDV) - v(smp)))
if sv > stress_v
  let stress_v = sv
end
let sv = vecmax(abs(v(VDDV) - v(smp_b)))
if sv > stress_v
  let stress_v = sv
end
let sv = vecmax(abs(v(VDDV) - v(xvtc.smpd)))
if sv > stress_v
  let stress_v = sv
end
let sv = vecmax(abs(v(xvtc.ni) - v(smp_b)))
if sv > stress_v
  let stress_v = sv
end
let sv = vecmax(abs(v(xvtc.ni) - v(vin)))
if sv > stress_v
  let stress_v = sv
end
let sv = vecmax(abs(v(smp_b) - v(vin)))
if sv > stress_v
  let stress_v = sv
end
let sv = vecmax(abs(v(xvtc.ni) - v(xvtc.smpd)))
if sv > stress_v
  let stress_v = sv
end
let sv = vecmax(abs(v(xvtc.smpd) - v(vin)))
if sv > stress_v
  let stress_v = sv
end
let sv = vecmax(abs(v(xvtc.ni) - v(xvtc.hgi)))
if sv > stress_v
  let stress_v = sv
end
let sv = vecmax(abs(v(xvtc.hgi) - v(vin)))
if sv > stress_v
  let stress_v = sv
end
let sv = vecmax(abs(v(xvtc.ni)))
if sv > stress_v
  let stress_v = sv
end
let sv = vecmax(abs(v(xvtc.hgi)))
if sv > stress_v
  let stress_v = sv
end
let sv = vecmax(abs(v(vin)))
if sv > stress_v
  let stress_v = sv
end
let sv = vecmax(abs(v(xvtc.dsi) - v(xvtc.vclamp)))
if sv > stress_v
  let stress_v = sv
end
let sv = vecmax(abs(v(xvtc.dsi) - v(xvtc.ski)))
if sv > stress_v
  let stress_v = sv
end
let sv = vecmax(abs(v(xvtc.vclamp) - v(xvtc.ski)))
if sv > stress_v
  let stress_v = sv
end
let sv = vecmax(abs(v(xvtc.dsi)))
if sv > stress_v
  let stress_v = sv
end
let sv = vecmax(abs(v(xvtc.ski)))
if sv > stress_v
  let stress_v = sv
end
let sv = vecmax(abs(v(xvtc.ni) - v(xvtc.eni)))
if sv > stress_v
  let stress_v = sv
end
let sv = vecmax(abs(v(xvtc.eni) - v(xvtc.dsi)))
if sv > stress_v
  let stress_v = sv
end
let sv = vecmax(abs(v(xvtc.eni)))
if sv > stress_v
  let stress_v = sv
end
let sv = vecmax(abs(v(VDDV) - v(xvtc.enbi)))
if sv > stress_v
  let stress_v = sv
end
let sv = vecmax(abs(v(xvtc.enbi) - v(xvtc.dsi)))
if sv > stress_v
  let stress_v = sv
end
let sv = vecmax(abs(v(VDDV) - v(xvtc.dsi)))
if sv > stress_v
  let stress_v = sv
end
let sv = vecmax(abs(v(xvtc.enbi)))
if sv > stress_v
  let stress_v = sv
end
* the switches', dummies' and well switches' well (wr, wi) is held apart from the source in conversion:
* each of their terminals to it
let sv = vecmax(abs(v(xvtc.nr) - v(xvtc.wr)))
if sv > stress_v
  let stress_v = sv
end
let sv = vecmax(abs(v(xvtc.ni) - v(xvtc.wi)))
if sv > stress_v
  let stress_v = sv
end
let sv = vecmax(abs(v(smp_b) - v(xvtc.wr)))
if sv > stress_v
  let stress_v = sv
end
let sv = vecmax(abs(v(smp_b) - v(xvtc.wi)))
if sv > stress_v
  let stress_v = sv
end
let sv = vecmax(abs(v(xvtc.smpd) - v(xvtc.wr)))
if sv > stress_v
  let stress_v = sv
end
let sv = vecmax(abs(v(xvtc.smpd) - v(xvtc.wi)))
if sv > stress_v
  let stress_v = sv
end
let sv = vecmax(abs(v(vref) - v(xvtc.wr)))
if sv > stress_v
  let stress_v = sv
end
let sv = vecmax(abs(v(vin) - v(xvtc.wi)))
if sv > stress_v
  let stress_v = sv
end
* --- clock buffer ---
meas tran tck when v(clk)=$&hv fall=1 td=9.5n
meas tran tsm when v(smp)=$&hv fall=1 td=9.5n
let clk_smp_ps = 1e12 * (tsm - tck)
let v20 = 0.2 * $&vdd0
let v80 = 0.8 * $&vdd0
meas tran tr20 when v(smp)=$&v20 rise=1 td=11n
meas tran tr80 when v(smp)=$&v80 rise=1 td=11n
meas tran tf80 when v(smp_b)=$&v80 fall=1 td=11n
meas tran tf20 when v(smp_b)=$&v20 fall=1 td=11n
let smp_edge_ps = 1e12 * max(tr80 - tr20, tf20 - tf80)
* --- powers over the 4 measured cycles (10 .. 26 ns would pass tstop; use 9 .. 25 ns) ---
meas tran ic avg i(vmc) from=9n to=25n
meas tran iv avg i(vmv) from=9n to=25n
meas tran ib avg i(vmb) from=9n to=25n
let clkbuf_uw = 1e6 * $&vdd0 * ic
let vtc_uw = 1e6 * $&vdd0 * iv
let bias_uw = 1e6 * $&vdd0 * ib
echo "gain_ps_per_mv = $&gain_ps_per_mv"
echo "inl_ps = $&inl_ps"
echo "dt_0600_ps = $&dt_0600_ps"
echo "dt_0650_ps = $&dt_0650_ps"
echo "dt_0800_ps = $&dt_0800_ps"
echo "dt_1000_ps = $&dt_1000_ps"
echo "c_node_ff = $&c_node_ff"
echo "trip_v = $&trip_v"
echo "nref_start_v = $&nref_start_v"
echo "headroom_mv = $&headroom_mv"
echo "err_ref_mv = $&err_ref_mv"
echo "err_in_mv = $&err_in_mv"
echo "vbn_kick_mv = $&vbn_kick_mv"
echo "det_delay_ps = $&det_delay_ps"
echo "sink_on_ps = $&sink_on_ps"
echo "start_ps = $&start_ps"
echo "clk_smp_ps = $&clk_smp_ps"
echo "smp_edge_ps = $&smp_edge_ps"
echo "clkbuf_uw = $&clkbuf_uw"
echo "vtc_uw = $&vtc_uw"
echo "bias_uw = $&bias_uw"
echo "stress_v = $&stress_v"
echo "conversions = 6"
shell yes 6 | head -2 | tee vtc_n.txt
shell tac vtc_t0.txt | paste -d/ - vtc_n.txt | paste -sd- | bc -l | xargs printf %.4e | xargs echo sec_per_conversion EQ | sed s/EQ/=/
.endc
.end
