Thimod idle carrier from the loop model's highest start at fast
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

* The start of the model bench's start sweep whose carrier was highest at fast (ff, 1.98 V, 105 C):
* start 75, noiseless, 13.28 MHz over clocks 1000 to 2000, with the blocks of the sign-off run of
* commit 3742a25 (tests/cases/model_blocks_fast.json) and the sweep of commit d6ce908. On
* transistors it runs only 5-clock runs over clocks 100 to 400 (10.00 MHz).
.param y1_start=0.8314 y2_start=0.513 dout_start=1 decision_start=1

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
