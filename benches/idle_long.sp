Thimod idle carrier over 2000 clocks from a given start
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/thimod_opamp.spice
.include ../cells/thimod_comparator.spice
.include ../cells/thimod_dff.spice
.include ../cells/thimod_dac.spice
.include ../cells/thimod_bias.spice
.include ../cells/thimod_clkbuf.spice
.include ../cells/thimod_outbuf.spice
.include ../cells/thimod_modulator.spice

.param vdd=1.8
.param period=10n
.param input_cm={vdd/2} amplitude=0 frequency=1meg phase=0
.include modulator_harness.spice

* The start comes from --at y1_start, y2_start, dout_start and decision_start.

.control
set num_threads=1
save v(dout) v(vdd)
option klu
* Skip devices whose terminals held still, as in idle, so both decks take the same numerics.
option bypass=1
tran 10n 20u

* dout once a clock, 5 ns after each edge
linearize v(dout)
wrdata dout.txt v(dout)

* report analysis time
rusage time
.endc
.end
