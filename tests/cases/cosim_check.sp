* cosim_check: the encoder rtl/silvern_encoder.sv (CAPTURE_NEGEDGE = 0, capture at clk rise; the slice
* uses the clk-fall build, checked by cosim_check_negedge.sp) run as d_cosim (Icarus) inside ngspice: ideal sources with 30 ps edges -> 10 ps adc
* bridges -> encoder -> dac bridges -> the codes, read as the ramp reads them. Digital only, no
* kit models. Build with `make cosim`; `make cosim-check` runs it from this folder.
* Prints code_in_reset, code_after_reset, code_p1 .. code_p11 with the expected counts,
* failures and unknown_bits (both 0 when the encoder and the set-up are right).
.model encoder d_cosim simulation="ivlng" sim_args=["../../build/cosim/silvern_encoder.vvp"]
.csparam first_read=12n
.include cosim_check.inc
.end
