Thimod idle run for the loop model's start and edge times
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/thimod_opamp.spice
.include ../../cells/thimod_comparator.spice
.include ../../cells/thimod_dff.spice
.include ../../cells/thimod_dac.spice
.include ../../cells/thimod_bias.spice
.include ../../cells/thimod_clkbuf.spice
.include ../../cells/thimod_outbuf.spice
.include ../../cells/thimod_modulator.spice

.param vdd=1.8
.param period=10n
.param input_cm={vdd/2} amplitude=0 frequency=1meg phase=0
.include ../modulator_harness.spice

.control
set num_threads=1
save v(vdd) v(clk) v(xmod.clk_buf) v(dout) v(xmod.cmp_q)
save v(xmod.y1p) v(xmod.y1n) v(xmod.y2p) v(xmod.y2n)
save v(xmod.xdac.drive_outer_p) v(xmod.xdac.drive_outer_n) v(xmod.xdac.drive_inner_p) v(xmod.xdac.drive_inner_n)
option klu
* Skip devices whose terminals held still: a quarter less CPU. Like any numerical change it
* can move the loop onto another carrier pattern (12.84 against 12.88 MHz at tt, 27 C).
option bypass=1
tran 10n 4u

* every time point over clocks 99 to 400
let y1 = v(xmod.y1p) - v(xmod.y1n)
let y2 = v(xmod.y2p) - v(xmod.y2n)
let outer = v(xmod.xdac.drive_outer_p) - v(xmod.xdac.drive_outer_n)
let inner = v(xmod.xdac.drive_inner_p) - v(xmod.xdac.drive_inner_n)
wrdata idle_state.txt v(vdd) v(clk) v(xmod.clk_buf) v(dout) v(xmod.cmp_q) y1 y2 outer inner
rusage time
.endc
.end
