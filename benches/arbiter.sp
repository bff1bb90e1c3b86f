silvern arbiter bench: arbiter offset (row arbiter_offset_sigma, 30 fixed-seed samples) and resolution time with its real load
* Circuit: silvern_bias (Iref from the bench) feeding two short line pieces, as stage 1 of the
* array (cells/silvern_vernier.sp): start -> slow stage 0 -> slow stage 1 -> tap d, stop -> fast
* stage 0 -> fast stage 1 -> tap ck. Each tap carries the arbiter input, the next stage of its line
* and the drawn array's tap wire (extracted: 8.3 fF slow, 8.0 fF fast); q and qb each drive a kit buffer input. start/stop: 30 ps-edge
* sources through 50 ohm and two kit inverters, high 2 ns of every 4 ns.
* Two conversions a run: conversion 1 (start at 1 ns) has stop 400 ps ahead of start, so the
* latch holds q = 0; conversion 2 (start at 5 ns) has stop skew_ps after start and is measured:
* settled lines, latch in a known state, and q must move to read 1. q is read at 8.55 ns, after
* ck has fallen and the latch holds the decision for the encoder: the decision as the encoder sees
* it, however long the arbiter took (a read at a fixed time after ck moves the flip point while
* the arbiter is still resolving).
* Figures:
*   offset_ps    the d-to-ck skew at the arbiter's pins, t(ck) - t(d) at VDD/2, where q flips
*                from 1 to 0, positive when d must lead ck for q to read 1. Bisection on skew_ps:
*                coarse to 1 ps with 10 ps steps, then fine to <= 0.05 ps with 2 ps steps (both
*                ends of the fine bracket are run at 2 ps first and moved out by 2 ps until each
*                reads its own side, at most 10 times; the figure counts only once both ends
*                were run at 2 ps). Step check,
*                scratch runs of this circuit at tt, schematic, q read 0.8 ns after ck: the flip
*                point moved 0.08 ps from 2 ps to 1 ps steps, 0.2-0.5 ps at 5 and 10 ps steps
*   resolve_ps   t(q rises to VDD/2) - t(ck at VDD/2) with the pin skew 1 ps on the q = 1 side
*   resolve_skew_ps  that run's pin skew minus offset_ps (about 1)
*   line_skew_ps skew_ps minus the pin skew: the two-stage t1 - t2 difference ahead of the taps
*   arb_power_hold_uw  the arbiter's own supply (vdda) over conversion 2 of the -250 ps bracket
*                run, as energy x 250 MHz: both conversions read q = 0, the latch does not move
*   arb_power_flip_uw  the same over conversion 2 of the resolution run, where q moves 0 -> 1
*                (the latch and its two kit-buffer inputs switch once)
* A failed measure or a bracket that does not hold (no decision, or |offset| > 250 ps) prints
* the figure as failed.
.csparam vdd0={vdd}
.param iref_ua=10 skew_ps=0 skew0_ps=-400

vdd VDD 0 {vdd}
vdda VDDA 0 {vdd}                                  $ the arbiter's own supply: its power alone
iref VDD iref {iref_ua*1u}
xb iref vbn_vtc vbp_det vbn_s vbp_s vbn_f vbp_f VDD 0 silvern_bias
* start / stop sources: 30 ps edges, 50 ohm, two kit inverters each (real drivers, as benches/lsb.sp)
vsa sa 0 pulse(0 {vdd} 1n 30p 30p 1.97n 4n)
rsa sa sa1 50
xsa1 sa2 sa1 VDD 0 sg13g2_inv_1
xsa2 start sa2 VDD 0 sg13g2_inv_1
* stop: the same pulse shape, conversion 1 at skew0_ps, conversion 2 at skew_ps
vso so 0 pwl(0 0 {1n+skew0_ps*1p} 0 {1.03n+skew0_ps*1p} {vdd} {3n+skew0_ps*1p} {vdd} {3.03n+skew0_ps*1p} 0
+ {5n+skew_ps*1p} 0 {5.03n+skew_ps*1p} {vdd} {7n+skew_ps*1p} {vdd} {7.03n+skew_ps*1p} 0)
rso so so1 50
xso1 so2 so1 VDD 0 sg13g2_inv_1
xso2 stop so2 VDD 0 sg13g2_inv_1
* slow line piece (start edge), as slow stages 0, 1, 2 of the array
xs0 start s0 vbn_s vbp_s VDD 0 silvern_dstage   $ stage ahead of the tap (slow bias): tap stage's real driver
xs1 s0 d vbn_s vbp_s VDD 0 silvern_dstage      $ tap stage: its output is the arbiter's d
xsm0 0 s0 0 0 sg13_lv_nmos w=1.5u l=0.43u               $ slow tap dC on the stage ahead's output (as slow taps 1..16) (NMOS gate capacitor)
xsm1 0 d 0 0 sg13_lv_nmos w=1.5u l=0.43u                $ slow tap dC on d, as in the array (NMOS gate capacitor)
xs2 d s2 vbn_s vbp_s VDD 0 silvern_dstage      $ next stage of the line: part of the d tap load
xsm2 0 s2 0 0 sg13_lv_nmos w=1.5u l=0.43u               $ slow tap dC on the next tap (NMOS gate capacitor)
cd d 0 8.3f                                          $ tap wire of the drawn array (extracted, Magic c: 8.3 fF on a slow tap)
cs2 s2 0 8.3f                                        $ tap wire of the drawn array (extracted, Magic c: 8.3 fF on a slow tap)
* fast line piece (stop edge), as fast stages 0, 1, 2 of the array
xf0 stop f0 vbn_f vbp_f VDD 0 silvern_dstage   $ stage ahead of the tap (fast bias)
xf1 f0 ck vbn_f vbp_f VDD 0 silvern_dstage     $ tap stage: its output is the arbiter's ck
xf2 ck f2 vbn_f vbp_f VDD 0 silvern_dstage     $ next stage of the line: part of the ck tap load
cck ck 0 8.0f                                        $ tap wire of the drawn array (extracted, Magic c: 8.0 fF on a fast tap)
cf2 f2 0 8.0f                                        $ tap wire of the drawn array (extracted, Magic c: 8.0 fF on a fast tap)
* the arbiter under test and its loads
xa d ck q qb VDDA 0 silvern_arbiter
xlq ql q VDD 0 sg13g2_buf_1                        $ q drives one kit cell input, as at the top
xlqb qbl qb VDD 0 sg13g2_buf_1                     $ qb loaded alike, so the latch is symmetric
* operating-point help: lines idle low, latch holding q = 0
.nodeset v(start)=0 v(stop)=0 v(s0)=0 v(d)=0 v(s2)=0 v(f0)=0 v(ck)=0 v(f2)=0
.nodeset v(xs0.mid)={vdd} v(xs1.mid)={vdd} v(xs2.mid)={vdd} v(xf0.mid)={vdd} v(xf1.mid)={vdd} v(xf2.mid)={vdd}
.nodeset v(q)=0 v(qb)={vdd}

.save v(d) v(ck) v(q) i(vdda)

.control
set wall0 = `date +%s.%N`
set nrun = 0
set bad = 0
* one run at skew_ps = 0: the line pieces' own skew (skew_ps minus pin skew), to place the bracket
alterparam skew_ps = 0
reset
tran 2p 8.6n 0 10p
let tmp = 1 + $nrun
set nrun = "$&tmp"
let vh = $&vdd0 / 2
meas tran td when v(d)=$&vh rise=1 td=4.5n
meas tran tc when v(ck)=$&vh rise=1 td=4.5n
let lsk = -1e12 * (tc - td)
set lsk = "$&lsk"
destroy all
* bracket (10 ps steps): pin skew -250 ps must read q = 0, +250 ps q = 1
let tmp = $lsk - 250
set lo = "$&tmp"
let tmp = $lsk + 250
set hi = "$&tmp"
set k = 0
while $k < 2
  if $k = 0
    set sk = $lo
  else
    set sk = $hi
  end
  alterparam skew_ps = $sk
  reset
  tran 2p 8.6n 0 10p
  let tmp = 1 + $nrun
  set nrun = "$&tmp"
  let vh = $&vdd0 / 2
  meas tran td when v(d)=$&vh rise=1 td=4.5n
  meas tran tc when v(ck)=$&vh rise=1 td=4.5n
  meas tran qv find v(q) at=8.55n
  meas tran q1v find v(q) at=4.9e-9
  meas tran ea integ i(vdda) from=4.5n to=8.5n
  let psk = 1e12 * (tc - td)
  if $k = 0
    let ph = -1e6 * ea * $&vdd0 / 4n
    set phold = "$&ph"
  end
  if q1v > vh
    set bad = 1
    echo "conversion 1 left q = 1: the latch is not in its known state"
  end
  if $k = 0
    if qv > vh
      set bad = 1
      echo "q reads 1 at pin skew $&psk ps: offset below -250 ps"
    end
  else
    if qv < vh
      set bad = 1
      echo "q reads 0 at pin skew $&psk ps: offset above +250 ps, or no decision"
    end
  end
  destroy all
  let tmp = 1 + $k
  set k = "$&tmp"
end
* bisection on skew_ps: lo keeps q = 0, hi keeps q = 1. Pass 1: 10 ps steps down to 1 ps;
* pass 2: 2 ps steps from that bracket widened by 1.5 ps each side, down to 0.05 ps.
set flo = 0
set fhi = 0
if $bad = 0
  set pass = 1
  while $pass < 3
    if $pass = 1
      set tmax = 10p
      set wend = 1
    else
      set tmax = 2p
      set wend = 0.05
      let tmp = $lo - 1.5
      set lo = "$&tmp"
      let tmp = $hi + 1.5
      set hi = "$&tmp"
* both ends of the fine bracket are run at 2 ps steps before it is halved: an end that reads
* the other way (the flip point moved with the step size or lay outside the coarse bracket)
* moves out by 2 ps, at most 10 times, so the bracket always holds at the fine step
      set e = 0
      while $e < 2
        set tries = 0
        set held = 0
        while $held = 0
          if $e = 0
            set sk = $lo
          else
            set sk = $hi
          end
          alterparam skew_ps = $sk
          reset
          tran 2p 8.6n 0 $tmax
          let tmp = 1 + $nrun
          set nrun = "$&tmp"
          let vh = $&vdd0 / 2
          meas tran td when v(d)=$&vh rise=1 td=4.5n
          meas tran tc when v(ck)=$&vh rise=1 td=4.5n
          meas tran qv find v(q) at=8.55n
          let psk = 1e12 * (tc - td)
          if $e = 0
            if qv < vh
              set held = 1
              set plo = "$&psk"
              set flo = 2
            else
              let tmp = $lo - 2
              set lo = "$&tmp"
            end
          else
            if qv > vh
              set held = 1
              set phi = "$&psk"
              set fhi = 2
            else
              let tmp = $hi + 2
              set hi = "$&tmp"
            end
          end
          destroy all
          let tmp = 1 + $tries
          set tries = "$&tmp"
          if $held = 0
            if $tries > 9
              set held = 1
              set bad = 1
              echo "the fine bracket's end $e did not read its own side within 20 ps of the coarse one"
            end
          end
        end
        let tmp = 1 + $e
        set e = "$&tmp"
      end
    end
    let w = ($hi) - ($lo)
    while w > $wend
      let tmp = ($lo + $hi)/2
      set sk = "$&tmp"
      alterparam skew_ps = $sk
      reset
      tran 2p 8.6n 0 $tmax
      let tmp = 1 + $nrun
      set nrun = "$&tmp"
      let vh = $&vdd0 / 2
      meas tran td when v(d)=$&vh rise=1 td=4.5n
      meas tran tc when v(ck)=$&vh rise=1 td=4.5n
      meas tran qv find v(q) at=8.55n
      let psk = 1e12 * (tc - td)
      if qv > vh
        set hi = $sk
        set phi = "$&psk"
        set fhi = $pass
      else
        set lo = $sk
        set plo = "$&psk"
        set flo = $pass
      end
      destroy all
      let w = ($hi) - ($lo)
    end
    let tmp = 1 + $pass
    set pass = "$&tmp"
  end
  if $flo < 2
    set bad = 1
    echo "the fine bracket's q = 0 end was not run at 2 ps steps"
  end
  if $fhi < 2
    set bad = 1
    echo "the fine bracket's q = 1 end was not run at 2 ps steps"
  end
end
* resolution (2 ps steps): pin skew 1 ps on the q = 1 side of the flip point
if $bad = 0
  let off = ($plo + $phi)/2
  set off = "$&off"
  let tmp = ($lo + $hi)/2 + 1
  set sk = "$&tmp"
  alterparam skew_ps = $sk
  reset
  tran 2p 8.6n 0 2p
  let tmp = 1 + $nrun
  set nrun = "$&tmp"
  let vh = $&vdd0 / 2
  meas tran td when v(d)=$&vh rise=1 td=4.5n
  meas tran tc when v(ck)=$&vh rise=1 td=4.5n
  let tq = -1
  meas tran tq when v(q)=$&vh rise=1 td=4.5n
  meas tran ea integ i(vdda) from=4.5n to=8.5n
  let pf = -1e6 * ea * $&vdd0 / 4n
  let rsk = 1e12 * (tc - td) - $off
  echo "offset_ps = $off"
  if tq > tc
    let resolve_ps = 1e12 * (tq - tc)
    echo "resolve_ps = $&resolve_ps"
    echo "resolve_skew_ps = $&rsk"
    echo "arb_power_flip_uw = $&pf"
  else
    echo "q did not rise at pin skew offset + $&rsk ps"
    echo "resolve_ps = failed"
  end
else
  echo "offset_ps = failed"
  echo "resolve_ps = failed"
end
echo "line_skew_ps = $lsk"
if $bad = 0
  echo "arb_power_hold_uw = $phold"
end
set wall1 = `date +%s.%N`
let nconv = 2 * $nrun
echo "runs = $nrun"
echo "conversions = $&nconv"
let spc = ($wall1 - $wall0) / nconv
echo "sec_per_conversion = $&spc"
.endc
.end
