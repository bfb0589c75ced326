Thimod power-down current and release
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

* pd high from the start, released 1 ns after clock 300 falls
* The post-processing takes the release time from --release-ns, so change both together.
.param pd_start=1 pd_release=3.001u

.control
set num_threads=1
save v(dout) v(clk) v(pd) v(vdd) i(vsupply) i(vinput_p) i(vinput_n)
save v(xmod.y1p) v(xmod.y1n) v(xmod.y2p) v(xmod.y2n) v(xmod.x1p) v(xmod.x1n)
* The run ends 400 clocks after the release. With 250 clocks, the planted fault that leaves qb
* loose in power-down gave no valid bitstream at the end and so no figure at all.
option klu
tran 10n 7u
let vsup = v(vdd)[0]

* supply current in power-down over clocks 200 to 300
meas tran pd_supply avg i(vsupply) from=2u to=3u
meas tran pd_supply_early avg i(vsupply) from=2u to=2.5u
meas tran pd_supply_late avg i(vsupply) from=2.5u to=3u
let pd_current_ua = -pd_supply*1e6
let pd_current_early_ua = -pd_supply_early*1e6
let pd_current_late_ua = -pd_supply_late*1e6
echo "power-down supply current over clocks 200 to 250 and 250 to 300: $&pd_current_early_ua and $&pd_current_late_ua uA"
print pd_current_ua

* larger input source current and the levels in power-down
meas tran input_p avg i(vinput_p) from=2u to=3u
meas tran input_n avg i(vinput_n) from=2u to=3u
meas tran dout_pd avg v(dout) from=2u to=3u
meas tran x1p_pd avg v(xmod.x1p) from=2u to=3u
let pd_input_ua = max(abs(input_p), abs(input_n))*1e6
print pd_input_ua

* dout, y1 and y2 once a clock, 5 ns after each edge
linearize v(dout) v(xmod.y1p) v(xmod.y1n) v(xmod.y2p) v(xmod.y2n)
wrdata dout.txt v(dout)
set wr_singlescale
wrdata integrators.txt v(xmod.y1p) v(xmod.y1n) v(xmod.y2p) v(xmod.y2n)

* report analysis time
rusage time
.endc
.end
