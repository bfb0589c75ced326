Thimod idle carrier from a second starting state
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

* First integrator started 0.1 V low, which lands on another run-length pattern than the defined start
.param y1_start=-0.1

.control
set num_threads=1
save v(dout) v(vdd)
option klu
* Skip devices whose terminals held still: a quarter less CPU. Like any numerical change it
* can move the loop onto another carrier pattern (12.84 against 12.88 MHz at tt, 27 C).
option bypass=1
tran 10n 4u

* dout once a clock, 5 ns after each edge
linearize v(dout)
wrdata dout.txt v(dout)

* report analysis time
rusage time
.endc
.end
