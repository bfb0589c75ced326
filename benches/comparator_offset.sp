Thimod comparator input offset
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/thimod_comparator.spice
.include ../cells/thimod_dff.spice
.include ../cells/thimod_clkbuf.spice
.include ../cells/thimod_outbuf.spice

.param vdd=1.8
.param period=10n
.param span=0.15 ramp_clocks=600 start_clocks=20

* Supply and clock through 50 Ohm
vsupply vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 5n 100p 100p {period/2-100p} {period})
rclock clock_source clk 50
xclkbuf clk 0 clk_buf vdd 0 thimod_clkbuf
cw_clk clk_buf 0 10f

* Ramp the differential input around VDD/2 through 1 kOhm a side
* One slow ramp up and down, 0.5 mV a clock, keeps the same history before each
* threshold. A faster ramp followed by a fine one read thresholds 2 mV apart at
* slow, -40 C, because the comparator's decision depends on more than its input.
vramp ramp 0 pwl(0 {-span} {start_clocks*period} {-span} {(start_clocks+ramp_clocks)*period} {span} {(start_clocks+2*ramp_clocks)*period} {-span})
vinput_cm input_cm 0 {vdd/2}
einput_p input_p input_cm ramp 0 0.5
einput_n input_n input_cm ramp 0 -0.5
rsource_p input_p y2p 1k
rsource_n input_n y2n 1k
cw_y2p y2p 0 20f
cw_y2n y2n 0 20f

* Comparator with the flip-flop as its load
xcmp y2p y2n clk_buf cmp_q cmp_qb vdd 0 thimod_comparator
xdff cmp_q clk_buf 0 dout doutb vdd 0 thimod_dff
cw_q cmp_q 0 3f
cdout dout 0 10f
cdoutb doutb 0 10f

.control
set num_threads=1
save v(vdd) v(clk_buf) v(cmp_q) v(ramp)

* sweep up over clocks 20 to 620 and down to clock 1220
option klu
tran 1n 12.2u
let half = v(vdd)[0]/2
let up_at = -1
let down_at = -1
meas tran up_at when v(cmp_q)=$&half rise=1 from=200n to=6.2u
meas tran down_at when v(cmp_q)=$&half fall=1 from=6.2u

* read the input at the clock edge of each first change
if up_at gt 0 and down_at gt 0
  meas tran up_edge when v(clk_buf)=$&half rise=last to=$&up_at
  meas tran down_edge when v(clk_buf)=$&half rise=last to=$&down_at
  meas tran up_threshold find v(ramp) at=$&up_edge
  meas tran down_threshold find v(ramp) at=$&down_edge
  let comparator_offset_mv = 1e3*(up_threshold + down_threshold)/2
  let comparator_hysteresis_mv = 1e3*(up_threshold - down_threshold)
  print comparator_offset_mv comparator_hysteresis_mv
else
  echo "a decision did not change within its ramp, no offset figure"
end

* report analysis time
rusage time
.endc
.end
