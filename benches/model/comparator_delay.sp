Thimod comparator delay against overdrive for the loop model
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/thimod_comparator.spice
.include ../../cells/thimod_dff.spice
.include ../../cells/thimod_clkbuf.spice
.include ../../cells/thimod_outbuf.spice

.param vdd=1.8
.param period=10n
.param overdrive=1m threshold=0 margin=0

* Supply and clock through 50 Ohm
vsupply vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 5n 100p 100p {period/2-100p} {period})
rclock clock_source clk 50
xclkbuf clk 0 clk_buf vdd 0 thimod_clkbuf
cw_clk clk_buf 0 10f

* Alternate the sign of the input every clock, changing between edges
* The loop model sets threshold and margin to the comparator's offset and half its
* hysteresis, so that each overdrive counts from the threshold that the decision crosses.
* The least overdrive is 1 mV, well above the 20 uV to which the offset is found.
vsign sign 0 pulse(1 -1 {period} 100p 100p {period-100p} {2*period})
vinput_cm input_cm 0 {vdd/2}
einput_p input_p_drive input_cm sign 0 {(overdrive+margin)/2}
einput_n input_n_drive input_cm sign 0 {-(overdrive+margin)/2}
vthreshold_p input_p input_p_drive dc {threshold/2}
vthreshold_n input_n input_n_drive dc {-threshold/2}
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
let levels = vector(4)
let levels[0] = 1e-3
let levels[1] = 3e-3
let levels[2] = 1e-2
let levels[3] = 1e-1
let index = 0
while index < 4
  let level = levels[index]
  alterparam overdrive = $&level
  reset
  option klu

  * A 20 ps step cap times each decision within 2 ps of a 5 ps cap, at a third of the CPU
  tran 5p 60n 0 20p
  let half = v(vdd)[0]/2

  * decision after the edges at 25 and 35 ns, from the buffered clock
  meas tran edge_a when v(clk_buf)=$&half rise=3
  meas tran edge_b when v(clk_buf)=$&half rise=4
  meas tran decision_a when v(cmp_q)=$&half cross=1 from=$&edge_a
  meas tran decision_b when v(cmp_q)=$&half cross=1 from=$&edge_b
  let delay_ns = ((decision_a - edge_a) + (decision_b - edge_b))*5e8
  echo "overdrive_v $&level delay_ns $&delay_ns" >> comparator_delay.txt
  let index = index + 1
end
rusage time
.endc
.end
