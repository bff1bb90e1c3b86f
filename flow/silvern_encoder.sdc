# silvern_encoder: constraints for the stock OpenROAD flow (flow/config.mk) and for the
# per-corner timing of flow/sta.tcl. Units: ns, pF (sg13g2_stdcell Liberty).
#
# Clock: the slice's clk, 250 MS/s. The encoder's clk is the slice's clk pin (cells/silvern.sp),
# so every time below counts from the clk edge at the port; the registers see it later by the
# tree's latency (propagated once the tree is built).
set clk_period 4.0
create_clock -name clk -period $clk_period [get_ports clk]
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
}

# 5 % derate, early and late, on cells and nets (the architecture's encoder row, R8).
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# therm[14:0]: the arbiters' decisions, each through one sg13g2_buf_1 (the kit cell on every q in
# cells/silvern.sp). The encoder registers therm at the clk fall (CAPTURE_NEGEDGE = 1): a
# conversion starts at a clk fall, and its therm is captured at the next clk fall, 4.0 ns later,
# while the next conversion starts. Arrivals are the slice's measured decision window, at the
# encoder's pins, after the clk fall that starts a conversion (benches/slice.py ramp:
# decide_first_ps, decide_last_ps; extracted array, other blocks schematic; the full sign-off
# run of the first stage design; this circuit's, the second stage design's, are not taken
# here: its last decision at ss_hot is 4911 ps, and its first at ff_cold 1012.5 ps, 44 ps
# earlier than the fast window below):
#                 decide_first_ps   decide_last_ps
#   tt                 1315             3826
#   ff_cold            1056.6           2894
#   ss_cold            1775             4739
#   ss_hot             1880             5656
# In that run, at ss_cold and ss_hot arbiters stayed undecided before the capture edge
# (54 / 194 of them), and decide_last there is over the decided conversions only: the true last
# arrival is later still.
# The analog slice misses its capture margin at the slow corner; that is an open item, and the
# slow setup slack below is negative because of it.
#
# The flow's slow corner (slow_1p08V_125C) takes the slower of ss_cold and ss_hot (last 5656,
# first 1775 ps); its fast corner (fast_1p32V_m40C) takes ff_cold. OpenSTA holds one input delay
# for all corners, so flow/sta.tcl times one corner a session with SILVERN_CORNER = slow or fast;
# the flow itself (both corners in one session) takes the envelope: the latest last decision
# and the earliest first decision.
set therm_window {
  slow {1.775  5.656}
  fast {1.0566 2.894}
}
if { [info exists ::env(SILVERN_CORNER)] && [dict exists $therm_window $::env(SILVERN_CORNER)] } {
  lassign [dict get $therm_window $::env(SILVERN_CORNER)] therm_min therm_max
} else {
  set therm_min [lindex [dict get $therm_window fast] 0]
  set therm_max [lindex [dict get $therm_window slow] 1]
}
set therm [get_ports {therm[*]}]
set_input_delay -clock clk -clock_fall -max $therm_max $therm
set_input_delay -clock clk -clock_fall -min $therm_min $therm
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $therm

# rst_n and code[3:0]: the specification gives no budget. Both take 20 % of the period on the
# registers' edge (the clk fall): rst_n released by outside logic on clk fall, code read by the
# user's register on the next clk fall; no hold budget taken (min 0).
set io_budget [expr {0.2 * $clk_period}]
set_input_delay -clock clk -clock_fall -max $io_budget [get_ports rst_n]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports rst_n]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {rst_n clk}]
set_output_delay -clock clk -clock_fall -max $io_budget [get_ports {code[*]}]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports {code[*]}]
# 10 fF: a few tens of um of wire and one flip-flop input beyond the pin (estimate)
set_load 0.010 [get_ports {code[*]}]
