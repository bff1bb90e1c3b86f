* silvern_vernier — the 15-stage Vernier TDC array (the drawn unit array's parent; not a listed cell).
* Ports: start stop vbn_l vbp_l q1 q2 ... q15 VDD VSS
* start enters the slow line (silvern_dstage nst=5, delay t1 a stage), stop the fast line
* (nst=10, t2); arbiter k compares slow tap k (d) with fast tap k (ck): q_k = 1 when the start
* edge still leads after k stages, i.e. when the start-stop skew exceeds k*(t1 - t2) plus the
* arbiters' common offset. Dummy stage 0 gives stage 1 a real stage as its driver, dummy stage 16
* loads tap 15 like every other tap, and its own taps carry an arbiter-input dummy (R7).
* Operating point: tt, 1.2 V, line bias from silvern_bias at Iref 10 uA.
* Estimated wire loads (until drawn): 1 fF on each tap for its wire to the arbiter (~12 um of
* Metal2 on an ~8 um stage pitch, equal length for both lines), commented per element.
* Script-typed: the repeated lines below were written by a short loop; sizes live in the leaf cells.
.subckt silvern_vernier start stop vbn_l vbp_l q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 VDD VSS
* --- dummy stage 0 (R7): start/stop reach stage 1 through a real stage
Xs0 start s0 vbn_l vbp_l VDD VSS silvern_dstage nst=5 $ slow line dummy stage 0: slow starve count
Xf0 stop f0 vbn_l vbp_l VDD VSS silvern_dstage nst=10 $ fast line dummy stage 0: fast starve count
* --- stage 1
Xs1 s0 s1 vbn_l vbp_l VDD VSS silvern_dstage nst=5 $ slow stage 1: 5 starve fingers (t1)
Xf1 f0 f1 vbn_l vbp_l VDD VSS silvern_dstage nst=10 $ fast stage 1: 10 starve fingers (t2)
Xa1 s1 f1 q1 qb1 VDD VSS silvern_arbiter $ arbiter 1: d = slow tap, ck = fast tap
Cs1 s1 VSS 1f $ wire estimate: slow tap 1 wire to the arbiter
Cf1 f1 VSS 1f $ wire estimate: fast tap 1 wire to the arbiter
* --- stage 2
Xs2 s1 s2 vbn_l vbp_l VDD VSS silvern_dstage nst=5 $ slow stage 2: 5 starve fingers (t1)
Xf2 f1 f2 vbn_l vbp_l VDD VSS silvern_dstage nst=10 $ fast stage 2: 10 starve fingers (t2)
Xa2 s2 f2 q2 qb2 VDD VSS silvern_arbiter $ arbiter 2: d = slow tap, ck = fast tap
Cs2 s2 VSS 1f $ wire estimate: slow tap 2 wire to the arbiter
Cf2 f2 VSS 1f $ wire estimate: fast tap 2 wire to the arbiter
* --- stage 3
Xs3 s2 s3 vbn_l vbp_l VDD VSS silvern_dstage nst=5 $ slow stage 3: 5 starve fingers (t1)
Xf3 f2 f3 vbn_l vbp_l VDD VSS silvern_dstage nst=10 $ fast stage 3: 10 starve fingers (t2)
Xa3 s3 f3 q3 qb3 VDD VSS silvern_arbiter $ arbiter 3: d = slow tap, ck = fast tap
Cs3 s3 VSS 1f $ wire estimate: slow tap 3 wire to the arbiter
Cf3 f3 VSS 1f $ wire estimate: fast tap 3 wire to the arbiter
* --- stage 4
Xs4 s3 s4 vbn_l vbp_l VDD VSS silvern_dstage nst=5 $ slow stage 4: 5 starve fingers (t1)
Xf4 f3 f4 vbn_l vbp_l VDD VSS silvern_dstage nst=10 $ fast stage 4: 10 starve fingers (t2)
Xa4 s4 f4 q4 qb4 VDD VSS silvern_arbiter $ arbiter 4: d = slow tap, ck = fast tap
Cs4 s4 VSS 1f $ wire estimate: slow tap 4 wire to the arbiter
Cf4 f4 VSS 1f $ wire estimate: fast tap 4 wire to the arbiter
* --- stage 5
Xs5 s4 s5 vbn_l vbp_l VDD VSS silvern_dstage nst=5 $ slow stage 5: 5 starve fingers (t1)
Xf5 f4 f5 vbn_l vbp_l VDD VSS silvern_dstage nst=10 $ fast stage 5: 10 starve fingers (t2)
Xa5 s5 f5 q5 qb5 VDD VSS silvern_arbiter $ arbiter 5: d = slow tap, ck = fast tap
Cs5 s5 VSS 1f $ wire estimate: slow tap 5 wire to the arbiter
Cf5 f5 VSS 1f $ wire estimate: fast tap 5 wire to the arbiter
* --- stage 6
Xs6 s5 s6 vbn_l vbp_l VDD VSS silvern_dstage nst=5 $ slow stage 6: 5 starve fingers (t1)
Xf6 f5 f6 vbn_l vbp_l VDD VSS silvern_dstage nst=10 $ fast stage 6: 10 starve fingers (t2)
Xa6 s6 f6 q6 qb6 VDD VSS silvern_arbiter $ arbiter 6: d = slow tap, ck = fast tap
Cs6 s6 VSS 1f $ wire estimate: slow tap 6 wire to the arbiter
Cf6 f6 VSS 1f $ wire estimate: fast tap 6 wire to the arbiter
* --- stage 7
Xs7 s6 s7 vbn_l vbp_l VDD VSS silvern_dstage nst=5 $ slow stage 7: 5 starve fingers (t1)
Xf7 f6 f7 vbn_l vbp_l VDD VSS silvern_dstage nst=10 $ fast stage 7: 10 starve fingers (t2)
Xa7 s7 f7 q7 qb7 VDD VSS silvern_arbiter $ arbiter 7: d = slow tap, ck = fast tap
Cs7 s7 VSS 1f $ wire estimate: slow tap 7 wire to the arbiter
Cf7 f7 VSS 1f $ wire estimate: fast tap 7 wire to the arbiter
* --- stage 8
Xs8 s7 s8 vbn_l vbp_l VDD VSS silvern_dstage nst=5 $ slow stage 8: 5 starve fingers (t1)
Xf8 f7 f8 vbn_l vbp_l VDD VSS silvern_dstage nst=10 $ fast stage 8: 10 starve fingers (t2)
Xa8 s8 f8 q8 qb8 VDD VSS silvern_arbiter $ arbiter 8: d = slow tap, ck = fast tap
Cs8 s8 VSS 1f $ wire estimate: slow tap 8 wire to the arbiter
Cf8 f8 VSS 1f $ wire estimate: fast tap 8 wire to the arbiter
* --- stage 9
Xs9 s8 s9 vbn_l vbp_l VDD VSS silvern_dstage nst=5 $ slow stage 9: 5 starve fingers (t1)
Xf9 f8 f9 vbn_l vbp_l VDD VSS silvern_dstage nst=10 $ fast stage 9: 10 starve fingers (t2)
Xa9 s9 f9 q9 qb9 VDD VSS silvern_arbiter $ arbiter 9: d = slow tap, ck = fast tap
Cs9 s9 VSS 1f $ wire estimate: slow tap 9 wire to the arbiter
Cf9 f9 VSS 1f $ wire estimate: fast tap 9 wire to the arbiter
* --- stage 10
Xs10 s9 s10 vbn_l vbp_l VDD VSS silvern_dstage nst=5 $ slow stage 10: 5 starve fingers (t1)
Xf10 f9 f10 vbn_l vbp_l VDD VSS silvern_dstage nst=10 $ fast stage 10: 10 starve fingers (t2)
Xa10 s10 f10 q10 qb10 VDD VSS silvern_arbiter $ arbiter 10: d = slow tap, ck = fast tap
Cs10 s10 VSS 1f $ wire estimate: slow tap 10 wire to the arbiter
Cf10 f10 VSS 1f $ wire estimate: fast tap 10 wire to the arbiter
* --- stage 11
Xs11 s10 s11 vbn_l vbp_l VDD VSS silvern_dstage nst=5 $ slow stage 11: 5 starve fingers (t1)
Xf11 f10 f11 vbn_l vbp_l VDD VSS silvern_dstage nst=10 $ fast stage 11: 10 starve fingers (t2)
Xa11 s11 f11 q11 qb11 VDD VSS silvern_arbiter $ arbiter 11: d = slow tap, ck = fast tap
Cs11 s11 VSS 1f $ wire estimate: slow tap 11 wire to the arbiter
Cf11 f11 VSS 1f $ wire estimate: fast tap 11 wire to the arbiter
* --- stage 12
Xs12 s11 s12 vbn_l vbp_l VDD VSS silvern_dstage nst=5 $ slow stage 12: 5 starve fingers (t1)
Xf12 f11 f12 vbn_l vbp_l VDD VSS silvern_dstage nst=10 $ fast stage 12: 10 starve fingers (t2)
Xa12 s12 f12 q12 qb12 VDD VSS silvern_arbiter $ arbiter 12: d = slow tap, ck = fast tap
Cs12 s12 VSS 1f $ wire estimate: slow tap 12 wire to the arbiter
Cf12 f12 VSS 1f $ wire estimate: fast tap 12 wire to the arbiter
* --- stage 13
Xs13 s12 s13 vbn_l vbp_l VDD VSS silvern_dstage nst=5 $ slow stage 13: 5 starve fingers (t1)
Xf13 f12 f13 vbn_l vbp_l VDD VSS silvern_dstage nst=10 $ fast stage 13: 10 starve fingers (t2)
Xa13 s13 f13 q13 qb13 VDD VSS silvern_arbiter $ arbiter 13: d = slow tap, ck = fast tap
Cs13 s13 VSS 1f $ wire estimate: slow tap 13 wire to the arbiter
Cf13 f13 VSS 1f $ wire estimate: fast tap 13 wire to the arbiter
* --- stage 14
Xs14 s13 s14 vbn_l vbp_l VDD VSS silvern_dstage nst=5 $ slow stage 14: 5 starve fingers (t1)
Xf14 f13 f14 vbn_l vbp_l VDD VSS silvern_dstage nst=10 $ fast stage 14: 10 starve fingers (t2)
Xa14 s14 f14 q14 qb14 VDD VSS silvern_arbiter $ arbiter 14: d = slow tap, ck = fast tap
Cs14 s14 VSS 1f $ wire estimate: slow tap 14 wire to the arbiter
Cf14 f14 VSS 1f $ wire estimate: fast tap 14 wire to the arbiter
* --- stage 15
Xs15 s14 s15 vbn_l vbp_l VDD VSS silvern_dstage nst=5 $ slow stage 15: 5 starve fingers (t1)
Xf15 f14 f15 vbn_l vbp_l VDD VSS silvern_dstage nst=10 $ fast stage 15: 10 starve fingers (t2)
Xa15 s15 f15 q15 qb15 VDD VSS silvern_arbiter $ arbiter 15: d = slow tap, ck = fast tap
Cs15 s15 VSS 1f $ wire estimate: slow tap 15 wire to the arbiter
Cf15 f15 VSS 1f $ wire estimate: fast tap 15 wire to the arbiter
* --- dummy stage 16 with an arbiter-input dummy (R7): tap 15 sees a successor like every tap
Xs16 s15 s16 vbn_l vbp_l VDD VSS silvern_dstage nst=5 $ slow line dummy stage 16
Xf16 f15 f16 vbn_l vbp_l VDD VSS silvern_dstage nst=10 $ fast line dummy stage 16
Xa16 s16 f16 q16 qb16 VDD VSS silvern_arbiter $ dummy arbiter: loads taps 16 as the real ones; q16 unused
Cs16 s16 VSS 1f $ wire estimate: as every tap
Cf16 f16 VSS 1f $ wire estimate: as every tap
Cq16 q16 VSS 2f $ stands for the kit-cell input that loads q1..q15 at the top
.ends silvern_vernier
