## measure (model/measure.py, rtl/silvern_encoder.sv, encoder co-simulation)

- **Two Icarus encoders in one ngspice run.** A deck with two d_cosim instances (one per
  capture edge) stopped with "This VVP simulation has already run and can not be reused":
  libvvp holds one simulation per process. Fix: one encoder instance per ngspice run;
  tests/cases/cosim_check.sp (capture at clk rise) and cosim_check_negedge.sp (at clk fall)
  share their stimulus and read-back in cosim_check.inc.
- **Read-back by `meas` in .control.** A read loop built on `meas ... at=` printed codes from
  stale values where a measure failed (a failed measure keeps the old value), and string tests
  on a `foreach` variable (`if $edge eq rise`, `${edge}`) were not expanded. Fix: linearize the
  four code nodes onto a 10 ps grid and read each bit by index, with a guard that the grid
  time matches the read time; one deck per capture edge, so no string test is needed.
- **An unknown encoder output passed the check.** A planted variant whose thermometer register
  is not reset gave unknown code bits (the dac bridge's mid-supply level), which read as 0 and
  so matched the expected code 0 after reset: failures = 0, only unknown_bits = 4. Fix: a read
  with any unknown bit counts as a failure.
