silvern ramp: 32 input steps 0.6 -> 1.0 V at 250 MS/s through the whole slice (rows codes_tt, codes_all, monotonic, power_tt)
* The whole slice on transistors with the encoder in Icarus; one input step a conversion, after
* 40 ns of settling at 0.6 V (the clock held high, sampling, for the first 24 ns while the bias
* settles, then 4 conversions), then 4 conversions of flush for the 2-cycle latency (captured at the clk fall after the
* conversion, registered one fall later, read before the fall after that): 40 conversions are
* simulated. Prints codes, reversals, vin_code1_v, vin_code15_v, capture_margin_ps,
* hold_margin_ps (model/ramp.py, from the table this deck writes), power_mw, conversions and
* sec_per_conversion.
.include $ROOT/cells/silvern.sp

.param tper=4n nsettle=10 nsteps=32 nflush=4 vstep={0.4/31}
.param tstart={nsettle*tper}
.param tstop={(nsettle+nsteps+nflush)*tper}

vdd VDD 0 {vdd}
* reference current and voltage from the bench: the same at every corner
iref VDD iref 10u
vref vref_s 0 0.6
rvref vref_s vref 50       $ source impedance of the reference
* clock at the pin: high = sample, 30 ps edges; held high (sampling) until its first fall at 24 ns
vclk clk 0 pulse({vdd} 0 {6*tper} 30p 30p {tper/2-30p} {tper})
* reset released after 12 ns
vrst rst_n 0 pwl(0 0 12n 0 12.03n {vdd})
* input: 0.6 V through settling; step i (0..31) is applied 0.5 ns into the conversion before
* its own sample phase (away from both clock edges), with 30 ps edges, through 50 ohm. Clock
* falls are at multiples of tper; step i is held at the fall at tstart + (i+1)*tper.
vin vin_s 0 pwl(0 0.6
+ {tstart+0*tper+0.5n} 0.6 {tstart+0*tper+0.53n} {0.6+0*vstep}
+ {tstart+1*tper+0.5n} {0.6+0*vstep} {tstart+1*tper+0.53n} {0.6+1*vstep}
+ {tstart+2*tper+0.5n} {0.6+1*vstep} {tstart+2*tper+0.53n} {0.6+2*vstep}
+ {tstart+3*tper+0.5n} {0.6+2*vstep} {tstart+3*tper+0.53n} {0.6+3*vstep}
+ {tstart+4*tper+0.5n} {0.6+3*vstep} {tstart+4*tper+0.53n} {0.6+4*vstep}
+ {tstart+5*tper+0.5n} {0.6+4*vstep} {tstart+5*tper+0.53n} {0.6+5*vstep}
+ {tstart+6*tper+0.5n} {0.6+5*vstep} {tstart+6*tper+0.53n} {0.6+6*vstep}
+ {tstart+7*tper+0.5n} {0.6+6*vstep} {tstart+7*tper+0.53n} {0.6+7*vstep}
+ {tstart+8*tper+0.5n} {0.6+7*vstep} {tstart+8*tper+0.53n} {0.6+8*vstep}
+ {tstart+9*tper+0.5n} {0.6+8*vstep} {tstart+9*tper+0.53n} {0.6+9*vstep}
+ {tstart+10*tper+0.5n} {0.6+9*vstep} {tstart+10*tper+0.53n} {0.6+10*vstep}
+ {tstart+11*tper+0.5n} {0.6+10*vstep} {tstart+11*tper+0.53n} {0.6+11*vstep}
+ {tstart+12*tper+0.5n} {0.6+11*vstep} {tstart+12*tper+0.53n} {0.6+12*vstep}
+ {tstart+13*tper+0.5n} {0.6+12*vstep} {tstart+13*tper+0.53n} {0.6+13*vstep}
+ {tstart+14*tper+0.5n} {0.6+13*vstep} {tstart+14*tper+0.53n} {0.6+14*vstep}
+ {tstart+15*tper+0.5n} {0.6+14*vstep} {tstart+15*tper+0.53n} {0.6+15*vstep}
+ {tstart+16*tper+0.5n} {0.6+15*vstep} {tstart+16*tper+0.53n} {0.6+16*vstep}
+ {tstart+17*tper+0.5n} {0.6+16*vstep} {tstart+17*tper+0.53n} {0.6+17*vstep}
+ {tstart+18*tper+0.5n} {0.6+17*vstep} {tstart+18*tper+0.53n} {0.6+18*vstep}
+ {tstart+19*tper+0.5n} {0.6+18*vstep} {tstart+19*tper+0.53n} {0.6+19*vstep}
+ {tstart+20*tper+0.5n} {0.6+19*vstep} {tstart+20*tper+0.53n} {0.6+20*vstep}
+ {tstart+21*tper+0.5n} {0.6+20*vstep} {tstart+21*tper+0.53n} {0.6+21*vstep}
+ {tstart+22*tper+0.5n} {0.6+21*vstep} {tstart+22*tper+0.53n} {0.6+22*vstep}
+ {tstart+23*tper+0.5n} {0.6+22*vstep} {tstart+23*tper+0.53n} {0.6+23*vstep}
+ {tstart+24*tper+0.5n} {0.6+23*vstep} {tstart+24*tper+0.53n} {0.6+24*vstep}
+ {tstart+25*tper+0.5n} {0.6+24*vstep} {tstart+25*tper+0.53n} {0.6+25*vstep}
+ {tstart+26*tper+0.5n} {0.6+25*vstep} {tstart+26*tper+0.53n} {0.6+26*vstep}
+ {tstart+27*tper+0.5n} {0.6+26*vstep} {tstart+27*tper+0.53n} {0.6+27*vstep}
+ {tstart+28*tper+0.5n} {0.6+27*vstep} {tstart+28*tper+0.53n} {0.6+28*vstep}
+ {tstart+29*tper+0.5n} {0.6+28*vstep} {tstart+29*tper+0.53n} {0.6+29*vstep}
+ {tstart+30*tper+0.5n} {0.6+29*vstep} {tstart+30*tper+0.53n} {0.6+30*vstep}
+ {tstart+31*tper+0.5n} {0.6+30*vstep} {tstart+31*tper+0.53n} {0.6+31*vstep})
rvin vin_s vin 50          $ source impedance of the input

xdut vin vref iref clk rst_n code0 code1 code2 code3 VDD 0 silvern
* the code pins drive the product's next stage: a small load each
ccode0 code0 0 5f
ccode1 code1 0 5f
ccode2 code2 0 5f
ccode3 code3 0 5f

* operating-point help: lines idle low and the arbiters' latches reset; a bistable SR latch and
* the stacked line nodes otherwise stall the OP search
.nodeset v(xdut.start)=0 v(xdut.stop)=0 v(xdut.xtdc.s0)=0 v(xdut.xtdc.f0)=0 v(xdut.xtdc.s1)=0 v(xdut.xtdc.f1)=0 v(xdut.xtdc.s2)=0 v(xdut.xtdc.f2)=0 v(xdut.xtdc.s3)=0 v(xdut.xtdc.f3)=0 v(xdut.xtdc.s4)=0 v(xdut.xtdc.f4)=0 v(xdut.xtdc.s5)=0 v(xdut.xtdc.f5)=0 v(xdut.xtdc.s6)=0 v(xdut.xtdc.f6)=0 v(xdut.xtdc.s7)=0 v(xdut.xtdc.f7)=0 v(xdut.xtdc.s8)=0 v(xdut.xtdc.f8)=0 v(xdut.xtdc.s9)=0 v(xdut.xtdc.f9)=0 v(xdut.xtdc.s10)=0 v(xdut.xtdc.f10)=0 v(xdut.xtdc.s11)=0 v(xdut.xtdc.f11)=0 v(xdut.xtdc.s12)=0 v(xdut.xtdc.f12)=0 v(xdut.xtdc.s13)=0 v(xdut.xtdc.f13)=0 v(xdut.xtdc.s14)=0 v(xdut.xtdc.f14)=0 v(xdut.xtdc.s15)=0 v(xdut.xtdc.f15)=0 v(xdut.xtdc.s16)=0 v(xdut.xtdc.f16)=0
.nodeset v(xdut.xtdc.xs0.mid)={vdd} v(xdut.xtdc.xf0.mid)={vdd} v(xdut.xtdc.xs1.mid)={vdd} v(xdut.xtdc.xf1.mid)={vdd} v(xdut.xtdc.xs2.mid)={vdd} v(xdut.xtdc.xf2.mid)={vdd} v(xdut.xtdc.xs3.mid)={vdd} v(xdut.xtdc.xf3.mid)={vdd} v(xdut.xtdc.xs4.mid)={vdd} v(xdut.xtdc.xf4.mid)={vdd} v(xdut.xtdc.xs5.mid)={vdd} v(xdut.xtdc.xf5.mid)={vdd} v(xdut.xtdc.xs6.mid)={vdd} v(xdut.xtdc.xf6.mid)={vdd} v(xdut.xtdc.xs7.mid)={vdd} v(xdut.xtdc.xf7.mid)={vdd} v(xdut.xtdc.xs8.mid)={vdd} v(xdut.xtdc.xf8.mid)={vdd} v(xdut.xtdc.xs9.mid)={vdd} v(xdut.xtdc.xf9.mid)={vdd} v(xdut.xtdc.xs10.mid)={vdd} v(xdut.xtdc.xf10.mid)={vdd} v(xdut.xtdc.xs11.mid)={vdd} v(xdut.xtdc.xf11.mid)={vdd} v(xdut.xtdc.xs12.mid)={vdd} v(xdut.xtdc.xf12.mid)={vdd} v(xdut.xtdc.xs13.mid)={vdd} v(xdut.xtdc.xf13.mid)={vdd} v(xdut.xtdc.xs14.mid)={vdd} v(xdut.xtdc.xf14.mid)={vdd} v(xdut.xtdc.xs15.mid)={vdd} v(xdut.xtdc.xf15.mid)={vdd} v(xdut.xtdc.xs16.mid)={vdd} v(xdut.xtdc.xf16.mid)={vdd}
.nodeset v(xdut.q1)=0 v(xdut.xtdc.qb1)={vdd} v(xdut.q2)=0 v(xdut.xtdc.qb2)={vdd} v(xdut.q3)=0 v(xdut.xtdc.qb3)={vdd} v(xdut.q4)=0 v(xdut.xtdc.qb4)={vdd} v(xdut.q5)=0 v(xdut.xtdc.qb5)={vdd} v(xdut.q6)=0 v(xdut.xtdc.qb6)={vdd} v(xdut.q7)=0 v(xdut.xtdc.qb7)={vdd} v(xdut.q8)=0 v(xdut.xtdc.qb8)={vdd} v(xdut.q9)=0 v(xdut.xtdc.qb9)={vdd} v(xdut.q10)=0 v(xdut.xtdc.qb10)={vdd} v(xdut.q11)=0 v(xdut.xtdc.qb11)={vdd} v(xdut.q12)=0 v(xdut.xtdc.qb12)={vdd} v(xdut.q13)=0 v(xdut.xtdc.qb13)={vdd} v(xdut.q14)=0 v(xdut.xtdc.qb14)={vdd} v(xdut.q15)=0 v(xdut.xtdc.qb15)={vdd} v(xdut.xtdc.q16)=0 v(xdut.xtdc.qb16)={vdd}
.tran 5p {tstop}
.save v(vin_s) v(clk) v(code0) v(code1) v(code2) v(code3) i(vdd)
+ v(xdut.qb1) v(xdut.qb2) v(xdut.qb3) v(xdut.qb4) v(xdut.qb5) v(xdut.qb6) v(xdut.qb7) v(xdut.qb8)
+ v(xdut.qb9) v(xdut.qb10) v(xdut.qb11) v(xdut.qb12) v(xdut.qb13) v(xdut.qb14) v(xdut.qb15)
.csparam tpow0={tstart} tpow1={tstart+nsteps*tper} vddc={vdd}
* the measures sit in .control: a .meas line in the netlist makes batch ngspice run the whole
* transient a second time after the .control block (doc/failures.md)
.control
set wr_singlescale
run
* supply power over the 32 converting steps, after the settling (never from .op)
meas tran ivdd_avg avg i(vdd) from=$&tpow0 to=$&tpow1
let power_mw = -ivdd_avg*vddc*1e3
echo "power_mw = $&power_mw"
wrdata ramp.txt v(vin_s) v(clk) v(code0) v(code1) v(code2) v(code3) v(xdut.qb1) v(xdut.qb2) v(xdut.qb3) v(xdut.qb4) v(xdut.qb5) v(xdut.qb6) v(xdut.qb7) v(xdut.qb8) v(xdut.qb9) v(xdut.qb10) v(xdut.qb11) v(xdut.qb12) v(xdut.qb13) v(xdut.qb14) v(xdut.qb15)
rusage all
.endc
.end
