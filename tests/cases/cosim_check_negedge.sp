* cosim_check_negedge: as cosim_check.sp, with the encoder built with CAPTURE_NEGEDGE = 1
* (therm captured, and code registered, at clk fall), the build the slice uses. One Icarus simulation per ngspice run,
* so each capture edge has its deck.
.model encoder d_cosim simulation="ivlng" sim_args=["../../build/cosim/silvern_encoder_negedge.vvp"]
.csparam first_read=14n
.include cosim_check.inc
.end
