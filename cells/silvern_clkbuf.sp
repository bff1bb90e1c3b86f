* silvern_clkbuf — clock buffer: three inverters. smp = buffered clk (high = sample phase),
* smp_b = its inverse (high = conversion phase).
* Ports: clk smp smp_b VDD VSS
* Loads (silvern_vtc, both halves): smp ~8 fF (bootstrap X-node switches, steering NORs, wire),
* smp_b ~12 fF (TG PMOS gates, bootstrap discharge switches, wire), ~22 fF since the VTC's two 4u well
* switches (fourth VTC pass: clkbuf 48.5 -> 52.0 uW at tt, 60.4 -> 64.8 uW at ff_cold).
* Operating point (tt, 1.2 V, 250 MHz, 30 ps input edges, benches/vtc.sp, schematic): clk->smp 75 ps
* (ss 113.5, ff 51.7), smp edge 33.8 ps (20-80 %), smp_b ~one gate after smp; 52.0 uW (ff_cold 64.8 uW);
* smp_edge_ps (the slower of smp's rise and smp_b's fall) 38.7 ps at tt with the well switches.
.subckt silvern_clkbuf clk smp smp_b VDD VSS
* stage 1: small, so the bench's clock sees ~2 fF; fan-out ~3 into stage 2
XMP1 a clk VDD VDD sg13_lv_pmos w=3u l=0.13u     $ 2:1 P:N for a mid-rail threshold
XMN1 a clk VSS VSS sg13_lv_nmos w=1.5u l=0.13u   $ input load ~6 fF on the 50-ohm clock
* stage 2: drives smp (~8 fF); stage 1 drives it and stage 3a
XMP2 smp a VDD VDD sg13_lv_pmos w=8u l=0.13u     $ fan-out ~3: smp edge ~25 ps into ~12 fF
XMN2 smp a VSS VSS sg13_lv_nmos w=4u l=0.13u   $ 2:1 P:N, symmetric edges
* stage 3: smp_b from a through its own two gates (not from smp), drives ~12 fF
XMP3a c a VDD VDD sg13_lv_pmos w=3u l=0.13u   $ smp_b's own driver from a: smp_b lags smp by one gate, so smp_b's Miller dip (as its input falls) comes after smp's fall (R4)
XMN3a c a VSS VSS sg13_lv_nmos w=1.5u l=0.13u   $ 2:1 P:N, fan-out ~3 into stage 3
XMP3 smp_b c VDD VDD sg13_lv_pmos w=6u l=0.13u   $ smp_b edge ~25 ps into ~12 fF
XMN3 smp_b c VSS VSS sg13_lv_nmos w=3u l=0.13u $ 2:1 P:N, symmetric edges
C1 a VSS 0.5f      $ wire estimate: stage 1 to stage 2, ~5 um
C2 smp VSS 1f      $ wire estimate: buffer output stub, ~10 um
C3 smp_b VSS 1f    $ wire estimate: buffer output stub, ~10 um
XC3 smp_b VSS cap_cmim w=1.5u l=1.5u $ ~3.4 fF: smp_b's Miller overshoot (c rising) 44 -> ~35 mV above VDD, so the input node, resting near 0 V after a 1.0 V conversion, stays within 1.32 V of the switch's gate (stress_v, R16); clk->smp unchanged
.ends silvern_clkbuf
