silvern ramp: 32 input steps 0.6 -> 1.0 V at 250 MS/s through the whole slice (rows codes_tt, codes_all, monotonic, power_tt)
* The whole slice on transistors with the encoder in Icarus; one input step a conversion, after
* 10 conversions (40 ns) of settling at 0.6 V, then 3 conversions of flush for the 2-cycle
* latency. Prints codes, reversals, vin_code1_v, vin_code15_v, capture_margin_ps,
* hold_margin_ps (model/ramp.py, from the table this deck writes), power_mw, conversions and
* sec_per_conversion.
.include $ROOT/cells/silvern.sp

.param tper=4n nsettle=10 nsteps=32 nflush=3 vstep={0.4/31}
.param tstart={nsettle*tper}
.param tstop={(nsettle+nsteps+nflush)*tper}

vdd VDD 0 {vdd}
* reference current and voltage from the bench: the same at every corner
iref VDD iref 10u
vref vref_s 0 0.6
rvref vref_s vref 50       $ source impedance of the reference
* clock at the pin: high = sample, 30 ps edges; the first rise at 2 ns
vclk clk 0 pulse(0 {vdd} 2n 30p 30p {tper/2-30p} {tper})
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

.tran 5p {tstop}
.save v(vin_s) v(clk) v(code0) v(code1) v(code2) v(code3) i(vdd)
+ v(xdut.qb1) v(xdut.qb2) v(xdut.qb3) v(xdut.qb4) v(xdut.qb5) v(xdut.qb6) v(xdut.qb7) v(xdut.qb8)
+ v(xdut.qb9) v(xdut.qb10) v(xdut.qb11) v(xdut.qb12) v(xdut.qb13) v(xdut.qb14) v(xdut.qb15)
* average VDD power over the 32 converting steps (after settling), in mW
.meas tran ivdd_avg avg i(vdd) from={tstart} to={tstart+nsteps*tper}
.meas tran power_mw param='-ivdd_avg*vdd*1e3'
.control
set wr_singlescale
run
wrdata ramp.txt v(vin_s) v(clk) v(code0) v(code1) v(code2) v(code3) v(xdut.qb1) v(xdut.qb2) v(xdut.qb3) v(xdut.qb4) v(xdut.qb5) v(xdut.qb6) v(xdut.qb7) v(xdut.qb8) v(xdut.qb9) v(xdut.qb10) v(xdut.qb11) v(xdut.qb12) v(xdut.qb13) v(xdut.qb14) v(xdut.qb15)
rusage totaltime
.endc
.end
