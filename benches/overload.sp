Thimod recovery from a 1.5 times full-scale input
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/thimod_opamp.spice
.include ../cells/thimod_comparator.spice
.include ../cells/thimod_dff.spice
.include ../cells/thimod_dac.spice
.include ../cells/thimod_bias.spice
.include ../cells/thimod_clkbuf.spice
.include ../cells/thimod_outbuf.spice
.include ../cells/thimod_modulator.spice

* Hold 1.5 V differential for clocks 0 to 200, then zero input to clock 600
* A 1 Hz cosine stays at its peak for the whole overload.
.param vdd=1.8
.param period=10n
.param input_cm={vdd/2} amplitude=1.5 frequency=1 phase=90
.include modulator_harness.spice

.control
set num_threads=1
save v(vdd) v(dout) v(xmod.y1p) v(xmod.y1n) v(xmod.y2p) v(xmod.y2n)
stop when time = 2u
option klu
tran 10n 6u

* release the input to its common mode
let common_mode = v(vdd)[0]/2
alter @vinput_p[sin] = [ $&common_mode 0 1 0 0 90 ]
alter @vinput_n[sin] = [ $&common_mode 0 1 0 0 90 ]
resume

* outputs once a clock
let y1 = v(xmod.y1p) - v(xmod.y1n)
let y2 = v(xmod.y2p) - v(xmod.y2n)
linearize v(dout) y1 y2
wrdata overload.txt v(dout) y1 y2
let y1_peak_v = vecmax(abs(y1))
let y2_peak_v = vecmax(abs(y2))
print y1_peak_v y2_peak_v
rusage time
.endc
.end
