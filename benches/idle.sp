Thimod idle carrier and power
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

.control
set num_threads=1
save v(dout) v(clk) v(vdd) i(vsupply)
option klu
* Skip devices whose terminals held still: a quarter less CPU. Like any numerical change it
* can move the loop onto another carrier pattern (12.84 against 12.88 MHz at tt, 27 C).
option bypass=1
tran 10n 4u
let half = v(vdd)[0]/2

* supply power over clocks 100 to 400
meas tran supply_current avg i(vsupply) from=1u to=4u
let power_mw = -supply_current*v(vdd)[0]*1e3
print power_mw

* clock pin to dout, one rising and one falling edge
meas tran dout_rise_at when v(dout)=$&half rise=3 from=1u
meas tran clock_before_rise when v(clk)=$&half rise=last to=$&dout_rise_at
meas tran dout_fall_at when v(dout)=$&half fall=3 from=1u
meas tran clock_before_fall when v(clk)=$&half rise=last to=$&dout_fall_at
let dout_rise_delay_ns = (dout_rise_at-clock_before_rise)*1e9
let dout_fall_delay_ns = (dout_fall_at-clock_before_fall)*1e9
print dout_rise_delay_ns dout_fall_delay_ns

* dout once a clock, 5 ns after each edge
linearize v(dout)
wrdata dout.txt v(dout)

* report analysis time
rusage time
.endc
.end
