Thimod integrator swing at -3 dBFS
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/thimod_opamp.spice
.include ../cells/thimod_comparator.spice
.include ../cells/thimod_dff.spice
.include ../cells/thimod_dac.spice
.include ../cells/thimod_bias.spice
.include ../cells/thimod_clkbuf.spice
.include ../cells/thimod_outbuf.spice
.include ../cells/thimod_modulator.spice

* Input common mode at the low end of its range, where the op-amp tails have least room
.param vdd=1.8
.param period=10n
.param input_cm={vdd/2-0.1} amplitude={pow(10,-3/20)} frequency=250k phase=0
.include modulator_harness.spice

.control
set num_threads=1
save v(vdd) v(xmod.y1p) v(xmod.y1n) v(xmod.y2p) v(xmod.y2n)
option klu

* Skip devices whose terminals held still, which moves the carrier's pattern but leaves
* the amplitude figures far from their limits (design notes)
option bypass=1
tran 10n 4.5u

* extremes over one input period after 50 clocks
let supply = v(vdd)[0]
meas tran y1p_high max v(xmod.y1p) from=0.5u to=4.5u
meas tran y1p_low min v(xmod.y1p) from=0.5u to=4.5u
meas tran y1n_high max v(xmod.y1n) from=0.5u to=4.5u
meas tran y1n_low min v(xmod.y1n) from=0.5u to=4.5u
meas tran y2p_high max v(xmod.y2p) from=0.5u to=4.5u
meas tran y2p_low min v(xmod.y2p) from=0.5u to=4.5u
meas tran y2n_high max v(xmod.y2n) from=0.5u to=4.5u
meas tran y2n_low min v(xmod.y2n) from=0.5u to=4.5u

* least distance to either rail
let int1_headroom_v = min(min(y1p_low, y1n_low), supply-max(y1p_high, y1n_high))
let int2_headroom_v = min(min(y2p_low, y2n_low), supply-max(y2p_high, y2n_high))
print int1_headroom_v int2_headroom_v

* report analysis time
rusage time
.endc
.end
