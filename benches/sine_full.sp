Thimod SNDR at -1 dBFS
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/thimod_opamp.spice
.include ../cells/thimod_comparator.spice
.include ../cells/thimod_dff.spice
.include ../cells/thimod_dac.spice
.include ../cells/thimod_bias.spice
.include ../cells/thimod_clkbuf.spice
.include ../cells/thimod_outbuf.spice
.include ../cells/thimod_modulator.spice

* Bin 5 of a 4096-clock record after 128 settling clocks, fixed phase
.param vdd=1.8
.param period=10n
.param input_cm={vdd/2} amplitude={pow(10,-1/20)} frequency={5/(4096*period)} phase=0
.include modulator_harness.spice

.control
set num_threads=1
save v(dout)
option klu

* Skip devices whose terminals held still, which moves the carrier's pattern but leaves
* the amplitude figures far from their limits (design notes)
option bypass=1
tran 10n 42.24u

* dout once a clock, 5 ns after each edge
linearize v(dout)
wrdata dout.txt v(dout)

* report analysis time
rusage time
.endc
.end
