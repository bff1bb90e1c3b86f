silvern offset bench: untrimmed input-referred VTC offset (row vtc_offset_sigma, 30 fixed-seed samples) and detector skew
* The vtc bench's circuit: vtc + bias + clkbuf at 250 MHz, start and stop loaded by each line's
* dummy stage 0 and stage 1. Four conversions (clk falls at 2, 6, 10, 14 ns): two to settle,
* then vin = 0.65 V and 0.9 V. dt = t(stop) - t(start) is a line through those two points;
* vos_mv = the input where dt extrapolates to 0, minus Vref (0.6 V). Its systematic part at tt
* is near 0; its mismatch part is what the samples judge.
*   det_skew_ps  (stop - input node at the trip) - (start - reference node at the trip), 0.65 V
*                conversion; trip from a replica detector (see benches/vtc.sp)
.csparam vdd0={vdd}

vdd VDD 0 {vdd}
iref VDD iref 10u
vrs vrefs 0 0.6
rrs vrefs vref 50
vis vins 0 PWL(0 0.8 3.45n 0.8 3.55n 0.9 7.45n 0.9 7.55n 0.65 11.45n 0.65 11.55n 0.9)
ris vins vin 50
vck clks 0 PULSE({vdd} 0 2n 30p 30p 1.97n 4n)
rck clks clk 50

xclk clk smp smp_b VDD 0 silvern_clkbuf
xbias iref vbn_vtc vbp_det vbn_s vbp_s vbn_f vbp_f VDD 0 silvern_bias
xvtc vin vref smp smp_b vbn_vtc vbp_det start stop VDD 0 silvern_vtc
xl0s start l0s vbn_s vbp_s VDD 0 silvern_dstage   $ slow line dummy stage 0 (slow bias, as in the array)
xl1s l0s l1s vbn_s vbp_s VDD 0 silvern_dstage    $ slow stage 1
xl1sm 0 l1s 0 0 sg13_lv_nmos w=1.5u l=0.43u               $ slow tap 1's dC, as in the array (NMOS gate capacitor)
xl0f stop l0f vbn_s vbp_s VDD 0 silvern_dstage   $ fast line dummy stage 0: slow bias too (R24)
xl1f l0f l1f vbn_f vbp_f VDD 0 silvern_dstage    $ fast stage 1

* replica detector for the static trip (same devices as the cell's detector, same vbp_det)
vgr grep 0 PWL(0 0.6 2n 0.6 14n 0.2)
xrd dnrep grep 0 0 sg13_lv_nmos w=6u l=0.25u ng=4
xrp dnrep vbp_det pgrep VDD sg13_lv_pmos w=5.6u l=0.5u
xrg pgrep 0 VDD VDD sg13_lv_pmos w=2u l=0.13u
xrfb dnrep o1rep pgrep VDD sg13_lv_pmos w=0.3u l=0.13u
xri1p o1rep dnrep VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xri1n o1rep dnrep 0 0 sg13_lv_nmos w=2u l=0.25u

.save v(start) v(stop) v(xvtc.nr) v(xvtc.ni) v(grep) v(o1rep)

.control
shell date +%s.%N | tee off_t0.txt
tran 2p 16n 0 5p
shell date +%s.%N | tee -a off_t0.txt
let hv = $&vdd0 / 2
meas tran trip find v(grep) when v(o1rep)=$&hv fall=1
meas tran ts2 when v(start)=$&hv rise=1 td=10n
meas tran tp2 when v(stop)=$&hv rise=1 td=10n
meas tran ts3 when v(start)=$&hv rise=1 td=14n
meas tran tp3 when v(stop)=$&hv rise=1 td=14n
let d2 = tp2 - ts2
let d3 = tp3 - ts3
let v0 = 0.65 - d2 * (0.9 - 0.65) / (d3 - d2)
let vos_mv = 1e3 * (v0 - 0.6)
meas tran tnr when v(xvtc.nr)=$&trip fall=1 td=10n
meas tran tni when v(xvtc.ni)=$&trip fall=1 td=10n
let det_skew_ps = 1e12 * ((tp2 - tni) - (ts2 - tnr))
let dt_0650_ps = 1e12 * d2
let dt_0900_ps = 1e12 * d3
echo "vos_mv = $&vos_mv"
echo "det_skew_ps = $&det_skew_ps"
echo "dt_0650_ps = $&dt_0650_ps"
echo "dt_0900_ps = $&dt_0900_ps"
echo "conversions = 4"
shell yes 4 | head -2 | tee off_n.txt
shell tac off_t0.txt | paste -d/ - off_n.txt | paste -sd- | bc -l | xargs printf %.4e | xargs echo sec_per_conversion EQ | sed s/EQ/=/
.endc
.end
