silvern jitter bench: delay-line jitter, an ESTIMATE from .noise at a static switching point (stretch row jitter)
* Serves the stretch row jitter (jitter.jitter_ps, at most 1.0 ps rms at tt). ngspice has no
* periodic noise analysis and its devices are silent in a transient, so this is the classic
* static estimate, and it says so in its output:
*   1. hold one stage at its own trip: a DC input found by a .dc search so that its output sits
*      at VDD/2 (a coarse 1 mV sweep, then a 10 uV sweep around the crossing);
*   2. a short transient of the same stage (driven by a real stage edge) gives the output slew
*      SR at VDD/2 (40 %-60 % of VDD) and the stage delay t_stage;
*   3. .noise to the static output over the band of review item R20: from 1/(4 us), the length
*      of the SNDR record (slower noise is a fixed offset within a record), up to the node's
*      noise bandwidth NBW = (pi/2) f_u, f_u from an .ac of the same static point: the frequency
*      where the gain from the stage's input to its output falls to 1 (0 dB). The static point's
*      own -3 dB frequency (~2 MHz at tt, under ~78 dB of gain) is no edge's bandwidth; above
*      f_u the node no longer amplifies what reaches it. onoise_total is the rms output noise vn;
*   4. sigma_stage = vn / SR, the rms timing noise of one edge through one stage;
*   5. the 15 stages of each line, all uncorrelated: jitter_ps = sqrt(15 (sigma_slow^2 + sigma_fast^2)).
* Each stage under test carries its real load, as in the array (cells/silvern_vernier.sp): the
* next stage of its line, an arbiter input and the drawn array's tap wire (extracted: 8.3 fF slow, 8.0 fF fast); its bias comes from
* its own silvern_bias at Iref 10 uA. Slow line stage on vbn_s/vbp_s (arbiter d), fast line on vbn_f/vbp_f (ck);
* the stage ahead of the one under test is the array's dummy stage 0 (slow bias in both lines).
* The static point holds both inverters of the stage in their high-gain region for all time, so
* the noise below the edge's own bandwidth is counted with the full DC gain: the estimate errs
* high. Printed beside it, not a row: jitter_edge_band_ps, the same steps with the noise taken
* from 1/(2 pi t_stage) to the noise bandwidth only. Bias noise is common to all stages, yet counted here
* as uncorrelated.
* The sparse solver is ngspice's default here; KLU is not selected (it breaks .noise).
* Figures: sigma_stage_slow_ps, sigma_stage_fast_ps, jitter_ps; with trip_*_v, out_*_v (the
* output at the trip found), vn_*_mv, slew_*_v_per_ps and t_stage_*_ps behind them. A failed search or
* measure, or a zero or non-finite noise, prints the figure as failed.
.csparam vdd0={vdd}

vdd VDD 0 {vdd}

* --- static copies for .dc and .noise: input held by a DC source at the stage's trip -----------
* slow line stage
ibs VDD ibs 10u
xbs ibs vbn_vtc_s vbp_det_s vbn_ls vbp_ls vbn_lsf vbp_lsf VDD 0 silvern_bias
vins ins 0 dc 0.6 ac 1                                    $ DC held at the trip by the search below; ac 1 names it the noise input
xns ins ons vbn_ls vbp_ls VDD 0 silvern_dstage           $ stage under test (slow line)
xnsn ons nsn vbn_ls vbp_ls VDD 0 silvern_dstage          $ next stage of the line: part of the tap load
xnsa ons nsck nsq nsqb VDD 0 silvern_arbiter             $ arbiter d input on the tap
vnsck nsck 0 0                                           $ that arbiter's ck held low (precharge)
cns ons 0 8.3f                                             $ tap wire of the drawn array (extracted, Magic c: 8.3 fF on a slow tap)
cnsn nsn 0 8.3f                                            $ tap wire of the drawn array (extracted, Magic c: 8.3 fF on a slow tap)
xmns 0 ons 0 0 sg13_lv_nmos w=1.5u l=0.43u                  $ slow tap dC, as in the array (NMOS gate capacitor)
xmnsn 0 nsn 0 0 sg13_lv_nmos w=1.5u l=0.43u                 $ slow tap dC on the next tap (NMOS gate capacitor)
* fast line stage
ibf VDD ibf 10u
xbf ibf vbn_vtc_f vbp_det_f vbn_lfs vbp_lfs vbn_lf vbp_lf VDD 0 silvern_bias
vinf inf 0 dc 0.6 ac 1                                    $ as vins
xnf inf onf vbn_lf vbp_lf VDD 0 silvern_dstage           $ stage under test (fast line)
xnfn onf nfn vbn_lf vbp_lf VDD 0 silvern_dstage          $ next stage of the line
xnfa nfd onf nfq nfqb VDD 0 silvern_arbiter              $ arbiter ck input on the tap
vnfd nfd 0 0                                             $ that arbiter's d held low
cnf onf 0 8.0f                                             $ tap wire of the drawn array (extracted, Magic c: 8.0 fF on a fast tap)
cnfn nfn 0 8.0f                                            $ tap wire of the drawn array (extracted, Magic c: 8.0 fF on a fast tap)

* --- transient copies for the slew: the same stage, driven by a real stage edge ---------------
* source: 30 ps edges through 50 ohm and two kit inverters, then one line stage (as the array's
* dummy stage 0), whose tap also carries an arbiter input and its wire; high 2 ns of every 4 ns
ibt VDD ibt 10u
xbt ibt vbn_vtc_t vbp_det_t vbn_lt vbp_lt vbn_ltf vbp_ltf VDD 0 silvern_bias
vp p 0 pulse(0 {vdd} 0.5n 30p 30p 1.97n 4n)
rp p p1 50
xp1 p2 p1 VDD 0 sg13g2_inv_1
xp2 p3 p2 VDD 0 sg13g2_inv_1
* slow line
xts0 p3 tsi vbn_lt vbp_lt VDD 0 silvern_dstage           $ stage ahead of the one under test
xtsia tsi tsck tsiq tsiqb VDD 0 silvern_arbiter          $ arbiter input on that tap
cts0 tsi 0 8.3f                                            $ tap wire of the drawn array (extracted, Magic c: 8.3 fF on a slow tap)
xmts0 0 tsi 0 0 sg13_lv_nmos w=1.5u l=0.43u                 $ slow tap dC, as in the array (NMOS gate capacitor)
xts tsi tso vbn_lt vbp_lt VDD 0 silvern_dstage           $ stage under test (slow line), transient copy
xtsn tso tsn vbn_lt vbp_lt VDD 0 silvern_dstage          $ next stage of the line
xtsa tso tsck tsq tsqb VDD 0 silvern_arbiter             $ arbiter d input on the tap
cts tso 0 8.3f                                             $ tap wire of the drawn array (extracted, Magic c: 8.3 fF on a slow tap)
ctsn tsn 0 8.3f                                            $ tap wire of the drawn array (extracted, Magic c: 8.3 fF on a slow tap)
xmts 0 tso 0 0 sg13_lv_nmos w=1.5u l=0.43u                  $ slow tap dC, as in the array (NMOS gate capacitor)
xmtsn 0 tsn 0 0 sg13_lv_nmos w=1.5u l=0.43u                 $ slow tap dC on the next tap (NMOS gate capacitor)
vtsck tsck 0 0                                           $ the two arbiters' ck held low
* fast line
xtf0 p3 tfi vbn_lt vbp_lt VDD 0 silvern_dstage           $ stage ahead of the one under test
xtfia tfd tfi tfiq tfiqb VDD 0 silvern_arbiter           $ arbiter input on that tap
ctf0 tfi 0 8.0f                                            $ tap wire of the drawn array (extracted, Magic c: 8.0 fF on a fast tap)
xtf tfi tfo vbn_ltf vbp_ltf VDD 0 silvern_dstage     $ stage under test (fast line), transient copy
xtfn tfo tfn vbn_ltf vbp_ltf VDD 0 silvern_dstage    $ next stage of the line
xtfa tfd tfo tfq tfqb VDD 0 silvern_arbiter              $ arbiter ck input on the tap
ctf tfo 0 8.0f                                             $ tap wire of the drawn array (extracted, Magic c: 8.0 fF on a fast tap)
ctfn tfn 0 8.0f                                            $ tap wire of the drawn array (extracted, Magic c: 8.0 fF on a fast tap)
vtfd tfd 0 0                                             $ the two arbiters' d held low

* .save names the noise vectors too: without them .noise keeps no data
.save v(ons) v(onf) v(tsi) v(tso) v(tfi) v(tfo) onoise_spectrum inoise_spectrum onoise_total inoise_total

.control
set wall0 = `date +%s.%N`
let vh = $&vdd0 / 2
set bad = 0
echo "jitter is an estimate from .noise at a static switching point, not a transient noise run"
* --- 1. trip of each stage under test: coarse then fine .dc -------------------------------------
foreach ln s f
  dc vin$ln 0 $&vdd0 1m
  let vt = -1
  meas dc vt when v(on$ln)=$&vh cross=1
  if vt < 0
    set bad = 1
    echo "no trip found on line $ln"
    let vt = 0.6
  end
  let a = vt - 2m
  let b = vt + 2m
  dc vin$ln $&a $&b 10u
  let vt2 = -1
  meas dc vt2 when v(on$ln)=$&vh cross=1
  if vt2 < 0
    set bad = 1
    echo "no fine trip found on line $ln"
    let vt2 = vt
  end
  set trip_$ln = "$&vt2"
  alter vin$ln dc = $&vt2
end
* --- check the static point: each output within 30 mV of VDD/2 ---------------------------------
op
let outs = v(ons)
let outf = v(onf)
set outs = "$&outs"
set outf = "$&outf"
if abs(outs - vh) > 0.03
  set bad = 1
  echo "slow stage output $&outs V at its trip: not at VDD/2"
end
if abs(outf - vh) > 0.03
  set bad = 1
  echo "fast stage output $&outf V at its trip: not at VDD/2"
end
* --- 2. slew of the same stages in a transient: conversion 2 (input edge at 4.5 ns) -----------
set wallt0 = `date +%s.%N`
tran 1p 5.5n 0 2p
set wallt1 = `date +%s.%N`
let v40 = 0.4 * $&vdd0
let v60 = 0.6 * $&vdd0
let vh = $&vdd0 / 2
let t40s = -1
let t60s = -1
let t40f = -1
let t60f = -1
let tis = -1
let tif = -1
meas tran t40s when v(tso)=$&v40 rise=1 td=4n
meas tran t60s when v(tso)=$&v60 rise=1 td=4n
meas tran t40f when v(tfo)=$&v40 rise=1 td=4n
meas tran t60f when v(tfo)=$&v60 rise=1 td=4n
meas tran tis when v(tsi)=$&vh rise=1 td=4n
meas tran tif when v(tfi)=$&vh rise=1 td=4n
if tis < 0 or t40s < tis or t60s <= t40s or tif < 0 or t40f < tif or t60f <= t40f
  set bad = 1
  echo "an edge of a transient copy was not found"
  set srs = 1
  set srf = 1
  set tds = 1e-10
  set tdf = 1e-10
else
  let srs = (v60 - v40) / (t60s - t40s)
  let srf = (v60 - v40) / (t60f - t40f)
  let tds = (t40s + t60s)/2 - tis
  let tdf = (t40f + t60f)/2 - tif
  set srs = "$&srs"
  set srf = "$&srf"
  set tds = "$&tds"
  set tdf = "$&tdf"
end
* --- 3. .noise at each output over the band of R20: 1/(4 us) to the node's noise bandwidth ------
* the node's bandwidth from an .ac of the same static point: NBW = (pi/2) f_u, f_u at 0 dB of gain
ac dec 20 100k 1t
let f3s = -1
let f3f = -1
meas ac f3s when vdb(ons)=0 fall=1
meas ac f3f when vdb(onf)=0 fall=1
if f3s <= 0 or f3f <= 0
  set bad = 1
  echo "no 0 dB frequency found at the static point"
  let f3s = 1e9
  let f3f = 1e9
end
let nbws = pi / 2 * f3s
let nbwf = pi / 2 * f3f
set nbws = "$&nbws"
set nbwf = "$&nbwf"
set flo = 250k
* beside it, over the edge's own band, from 1/(2 pi t_stage) up to the same NBW: below that the
* static point lends the noise the stage's full DC gain, which a moving edge never sees for long
let fls = 1 / (2 * pi * $tds)
let flf = 1 / (2 * pi * $tdf)
if fls >= nbws or flf >= nbwf
  set bad = 1
  echo "the edge band lies above the node's noise bandwidth"
  let fls = nbws / 10
  let flf = nbwf / 10
end
set fls = "$&fls"
set flf = "$&flf"
noise v(ons) vins dec 20 $flo $nbws
let vn = onoise_total
set vns = "$&vn"
noise v(onf) vinf dec 20 $flo $nbwf
let vn = onoise_total
set vnf = "$&vn"
noise v(ons) vins dec 20 $fls $nbws
let vn = onoise_total
set vnes = "$&vn"
noise v(onf) vinf dec 20 $flf $nbwf
let vn = onoise_total
set vnef = "$&vn"
* --- 4, 5. timing noise of one stage, and over both lines -------------------------------------
let vns = $vns
let vnf = $vnf
let vnes = $vnes
let vnef = $vnef
if vns > 0 and vns < 1 and vnf > 0 and vnf < 1 and vnes > 0 and vnef > 0
  let ok = 1
else
  set bad = 1
  echo "noise not a positive finite voltage: vn slow $vns V, vn fast $vnf V"
end
echo "trip_slow_v = $trip_s"
echo "trip_fast_v = $trip_f"
echo "out_slow_v = $outs"
echo "out_fast_v = $outf"
if $bad = 0
  let srs = $srs
  let srf = $srf
  let ss = 1e12 * vns / srs
  let sf = 1e12 * vnf / srf
  let jit = sqrt(15 * (ss^2 + sf^2))
  let ses = 1e12 * vnes / srs
  let sef = 1e12 * vnef / srf
  let jite = sqrt(15 * (ses^2 + sef^2))
  let x = 1e3 * vns
  echo "vn_slow_mv = $&x"
  let x = 1e3 * vnf
  echo "vn_fast_mv = $&x"
  let x = srs * 1e-12
  echo "slew_slow_v_per_ps = $&x"
  let x = srf * 1e-12
  echo "slew_fast_v_per_ps = $&x"
  let x = $tds * 1e12
  echo "t_stage_slow_ps = $&x"
  let x = $tdf * 1e12
  echo "t_stage_fast_ps = $&x"
  echo "sigma_stage_slow_ps = $&ss"
  echo "sigma_stage_fast_ps = $&sf"
  echo "jitter_ps = $&jit"
  echo "jitter_ps above is an estimate from .noise, 250 kHz (1/(4 us), the SNDR record) to each node's noise bandwidth: sqrt(15 (sigma_slow^2 + sigma_fast^2)), stages uncorrelated"
  let x = $nbws * 1e-9
  echo "band_high_slow_ghz = $&x"
  let x = $nbwf * 1e-9
  echo "band_high_fast_ghz = $&x"
  echo "band_low_khz = 250"
  let x = $fls * 1e-9
  echo "edge_band_slow_ghz = $&x"
  let x = $flf * 1e-9
  echo "edge_band_fast_ghz = $&x"
  let x = 1e3 * vnes
  echo "vn_edge_band_slow_mv = $&x"
  let x = 1e3 * vnef
  echo "vn_edge_band_fast_mv = $&x"
  echo "jitter_edge_band_ps = $&jite"
  echo "jitter_edge_band_ps above is the same estimate with the noise taken from 1/(2 pi t_stage) to the noise bandwidth"
else
  echo "sigma_stage_slow_ps = failed"
  echo "sigma_stage_fast_ps = failed"
  echo "jitter_ps = failed"
  echo "jitter_edge_band_ps = failed"
end
set wall1 = `date +%s.%N`
echo "conversions = 2"
let x = ($wallt1 - $wallt0) / 2
echo "sec_per_conversion = $&x"
let x = $wall1 - $wall0
echo "sec_per_run = $&x"
.endc
.end
