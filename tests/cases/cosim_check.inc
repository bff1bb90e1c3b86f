* cosim_check.inc: stimulus, bridges and read-back shared by cosim_check.sp (capture at clk
* rise) and cosim_check_negedge.sp (capture at clk fall). The including deck defines the
* d_cosim model `encoder` and `.csparam first_read` (the time of the first read after reset).
*
* Clock 250 MHz: rises at 0, 4, 8 ... ns, falls at 2, 6, 10 ... ns. Pattern P_c of therm
* (bit 14 first below) is set 0.5 ns after clk fall F_c = 2 + 4c ns (P_0 from 0) and held
* until 0.5 ns after the next fall, as the arbiters' latches hold a conversion:
*   c  therm[14:0]        ones
*   0  111111111111111    15   during reset (rst_n low until 7 ns): must not reach code
*   1  000000000000000     0
*   2  000000000000111     3
*   3  000000000101111     5   bubble below the top one
*   4  111111111111111    15
*   5  000000011111111     8   code bit 3 alone
*   6  011111111111111    14
*   7  000000000000001     1   code bit 0 alone
*   8  100000000000000     1   a lone top bit
*   9  000111111110111    11   bubble inside
*  10  000000000000011     2   code bit 1 alone
*  11  000000000001111     4   code bit 2 alone
* Rise capture: R_c = 4 + 4c captures P_c, code registered at R_{c+1}, read 0.1 ns before
* R_{c+2} = 12 + 4c. Fall capture: F_{c+1} = 6 + 4c captures P_c, read 0.1 ns before
* F_{c+3} = 14 + 4c. Read c = 0 is the first read after reset (pipeline cleared: code 0).

.param vdd=1.2

* --- stimulus (bench sources, 30 ps edges) ---
vclk clk 0 pulse(0 {vdd} 0 30p 30p 1.97n 4n)
vrst rst_n 0 pwl(0 0 7n 0 7.03n {vdd})
vt0 t0 0 pwl(0n {vdd} 6.5n {vdd} 6.53n 0 10.5n 0 10.53n {vdd} 34.5n {vdd} 34.53n 0 38.5n 0 38.53n {vdd})
vt1 t1 0 pwl(0n {vdd} 6.5n {vdd} 6.53n 0 10.5n 0 10.53n {vdd} 30.5n {vdd} 30.53n 0 38.5n 0 38.53n {vdd})
vt2 t2 0 pwl(0n {vdd} 6.5n {vdd} 6.53n 0 10.5n 0 10.53n {vdd} 30.5n {vdd} 30.53n 0 38.5n 0 38.53n {vdd} 42.5n {vdd} 42.53n 0 46.5n 0 46.53n {vdd})
vt3 t3 0 pwl(0n {vdd} 6.5n {vdd} 6.53n 0 14.5n 0 14.53n {vdd} 30.5n {vdd} 30.53n 0 46.5n 0 46.53n {vdd})
vt4 t4 0 pwl(0n {vdd} 6.5n {vdd} 6.53n 0 18.5n 0 18.53n {vdd} 30.5n {vdd} 30.53n 0 38.5n 0 38.53n {vdd} 42.5n {vdd} 42.53n 0)
vt5 t5 0 pwl(0n {vdd} 6.5n {vdd} 6.53n 0 14.5n 0 14.53n {vdd} 30.5n {vdd} 30.53n 0 38.5n 0 38.53n {vdd} 42.5n {vdd} 42.53n 0)
vt6 t6 0 pwl(0n {vdd} 6.5n {vdd} 6.53n 0 18.5n 0 18.53n {vdd} 30.5n {vdd} 30.53n 0 38.5n 0 38.53n {vdd} 42.5n {vdd} 42.53n 0)
vt7 t7 0 pwl(0n {vdd} 6.5n {vdd} 6.53n 0 18.5n 0 18.53n {vdd} 30.5n {vdd} 30.53n 0 38.5n 0 38.53n {vdd} 42.5n {vdd} 42.53n 0)
vt8 t8 0 pwl(0n {vdd} 6.5n {vdd} 6.53n 0 18.5n 0 18.53n {vdd} 22.5n {vdd} 22.53n 0 26.5n 0 26.53n {vdd} 30.5n {vdd} 30.53n 0 38.5n 0 38.53n {vdd} 42.5n {vdd} 42.53n 0)
vt9 t9 0 pwl(0n {vdd} 6.5n {vdd} 6.53n 0 18.5n 0 18.53n {vdd} 22.5n {vdd} 22.53n 0 26.5n 0 26.53n {vdd} 30.5n {vdd} 30.53n 0 38.5n 0 38.53n {vdd} 42.5n {vdd} 42.53n 0)
vt10 t10 0 pwl(0n {vdd} 6.5n {vdd} 6.53n 0 18.5n 0 18.53n {vdd} 22.5n {vdd} 22.53n 0 26.5n 0 26.53n {vdd} 30.5n {vdd} 30.53n 0 38.5n 0 38.53n {vdd} 42.5n {vdd} 42.53n 0)
vt11 t11 0 pwl(0n {vdd} 6.5n {vdd} 6.53n 0 18.5n 0 18.53n {vdd} 22.5n {vdd} 22.53n 0 26.5n 0 26.53n {vdd} 30.5n {vdd} 30.53n 0 38.5n 0 38.53n {vdd} 42.5n {vdd} 42.53n 0)
vt12 t12 0 pwl(0n {vdd} 6.5n {vdd} 6.53n 0 18.5n 0 18.53n {vdd} 22.5n {vdd} 22.53n 0 26.5n 0 26.53n {vdd} 30.5n {vdd} 30.53n 0)
vt13 t13 0 pwl(0n {vdd} 6.5n {vdd} 6.53n 0 18.5n 0 18.53n {vdd} 22.5n {vdd} 22.53n 0 26.5n 0 26.53n {vdd} 30.5n {vdd} 30.53n 0)
vt14 t14 0 pwl(0n {vdd} 6.5n {vdd} 6.53n 0 18.5n 0 18.53n {vdd} 22.5n {vdd} 22.53n 0 34.5n 0 34.53n {vdd} 38.5n {vdd} 38.53n 0)

* --- analog -> digital: 10 ps bridges, threshold at half supply ---
.model tobit adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)
abr_in [clk rst_n t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0]
+ [d_clk d_rst_n d_t14 d_t13 d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] tobit

* --- the encoder: inputs clk, rst_n, therm[14:0] (bit 14 first); outputs code[3:0] (bit 3 first) ---
aenc [d_clk d_rst_n d_t14 d_t13 d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0]
+ [d_c3 d_c2 d_c1 d_c0] encoder

* --- digital -> analog: an unknown bit reads mid-supply ---
.model tovolt dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=10p t_fall=10p)
abr_out [d_c3 d_c2 d_c1 d_c0] [c3 c2 c1 c0] tovolt

.save v(c3) v(c2) v(c1) v(c0)

.control
tran 10p 60n
* a uniform 10 ps grid, so that a read is an index
linearize v(c3) v(c2) v(c1) v(c0)
* expected codes of P_1 .. P_11
compose expect values 0 3 5 15 8 14 1 1 11 2 4
let failures = 0
let unknown = 0
let c = -1
while c < 12
  if c < 0
    let tread = 6.9n
  else
    let tread = first_read + 4n * c - 0.1n
  end
  let i = floor(tread / 10p + 0.5)
  if abs(time[i] - tread) > 5p
    echo "error: the linearized grid is not 10 ps at $&tread s"
    let failures = failures + 1
  end
  let bits = vector(4)
  let bits[0] = v(c0)[i]
  let bits[1] = v(c1)[i]
  let bits[2] = v(c2)[i]
  let bits[3] = v(c3)[i]
  let unread = 4 * mean(bits gt 0.3 and bits lt 0.9)
  let unknown = unknown + unread
  let code = (bits[0] gt 0.6) + 2 * (bits[1] gt 0.6) + 4 * (bits[2] gt 0.6) + 8 * (bits[3] gt 0.6)
  if c < 0
    echo "code_in_reset = $&code"
  end
  if c = 0
    echo "code_after_reset = $&code"
  end
  if c > 0
    let want = expect[c - 1]
    echo "code_p$&c = $&code (expected $&want)"
  end
  if c > 0
    let failures = failures + (code ne want or unread gt 0)
  else
    let failures = failures + (code ne 0 or unread gt 0)
  end
  let c = c + 1
end
* a read with an unknown bit is a failure too
echo "failures = $&failures"
echo "unknown_bits = $&unknown"
.endc
