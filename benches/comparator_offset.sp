Thimod comparator input offset
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/thimod_comparator.spice
.include ../cells/thimod_dff.spice
.include ../cells/thimod_clkbuf.spice
.include ../cells/thimod_outbuf.spice

.param vdd=1.8
.param period=10n
.param span=0.15 coarse_clocks=150 start_clocks=20

* Supply and clock through 50 Ohm
vsupply vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 5n 100p 100p {period/2-100p} {period})
rclock clock_source clk 50
xclkbuf clk 0 clk_buf vdd 0 thimod_clkbuf
cw_clk clk_buf 0 10f

* Differential input around VDD/2 through 1 kOhm a side
* The coarse ramp (2 mV a clock, up and down) finds both thresholds within a few
* mV. The trial sources stay at 0 V until the control block sets them.
vramp ramp_sweep 0 pwl(0 {-span} {start_clocks*period} {-span} {(start_clocks+coarse_clocks)*period} {span} {(start_clocks+2*coarse_clocks)*period} {-span})
vsweep ramp_low ramp_sweep pwl(0 0 1 0)
vlow ramp_high ramp_low pulse(0 0 0 100p 100p {period} {8*period})
vhigh ramp_shift ramp_high pulse(0 0 0 100p 100p {period} {8*period})
vshift ramp ramp_shift pulse(0 0 0 100p 100p {period} {8*period})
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
option klu

* Bypass devices whose terminals held still, which gave the same thresholds within 1 uV
* at tt and three mismatch samples with a fifth less CPU
option bypass=1
save v(vdd) v(clk_buf) v(cmp_q) v(ramp)

* Sweep up over clocks 20 to 170 and down to clock 320
tran 1n 3.2u
let period = 10n
let half = v(vdd)[0]/2
let up_at = -1
let down_at = -1
meas tran up_at when v(cmp_q)=$&half rise=1 from=200n to=1.7u
meas tran down_at when v(cmp_q)=$&half fall=1 from=1.7u
if up_at lt 0 or down_at lt 0
  echo "a decision did not change within the coarse ramp, no offset figure"
  quit 1
end

* Coarse thresholds, the input at the clock edge of each first change
meas tran up_edge when v(clk_buf)=$&half rise=last to=$&up_at
meas tran down_edge when v(clk_buf)=$&half rise=last to=$&down_at
meas tran up_coarse find v(ramp) at=$&up_edge
meas tran down_coarse find v(ramp) at=$&down_edge
let comparator_coarse_offset_mv = 1e3*(up_coarse + down_coarse)/2
let comparator_coarse_hysteresis_mv = 1e3*(up_coarse - down_coarse)
print comparator_coarse_offset_mv comparator_coarse_hysteresis_mv

* Trials of eight clocks: three held 20 mV low, an up test, three held 20 mV
* high and a down test. Every test decision then follows the same decisions and
* the same inputs, as in the loop's carrier. The test levels step by 0.5 mV
* through 5 mV either side of the coarse thresholds, then by 40 uV through
* 0.4 mV either side of the thresholds found, so each threshold is known within
* 20 uV. The trials cap the time step at 0.1 ns and tighten reltol to 1e-4,
* because with the defaults decisions on inputs below 1 mV came out wrong and
* not monotonic in the input.
set half_vdd = "$&half"
set up_centre = "$&up_coarse"
set down_centre = "$&down_coarse"
set coarse_offset = "$&comparator_coarse_offset_mv"
set coarse_hysteresis = "$&comparator_coarse_hysteresis_mv"
foreach spacing 500u 40u
  let period = 10n
  let settle = 2
  let trials = 21
  let up_low = $up_centre - 10*$spacing
  let up_high = $up_centre + 10*$spacing
  let shift = $down_centre - $up_centre
  let sweep_from = ((8*settle + 3)*10 + 5)*1n
  let sweep_to = sweep_from + (trials - 1)*8*period
  let trials_to = (settle + trials + 1)*8*period
  let lead_low = -20m
  let lead_high = 20m
  let lead_width = 3*period - 100p
  let trial = 8*period
  let high_from = 4*period
  let shift_from = 7*period
  let shift_width = period - 100p
  alter @vramp[pwl] = [ 0 0 1 0 ]
  alter @vsweep[pwl] = [ 0 $&up_low $&sweep_from $&up_low $&sweep_to $&up_high ]
  alter @vlow[pulse] = [ 0 $&lead_low 0 100p 100p $&lead_width $&trial ]
  alter @vhigh[pulse] = [ 0 $&lead_high $&high_from 100p 100p $&lead_width $&trial ]
  alter @vshift[pulse] = [ 0 $&shift $&shift_from 100p 100p $&shift_width $&trial ]
  option reltol=1e-4
  tran 1n $&trials_to 0 0.1n

  * Read each test decision before the next edge, and the input at its edge
  linearize v(cmp_q) v(ramp)
  let q = v(cmp_q)
  let input = v(ramp)
  let half = $half_vdd
  let settle = 2
  let trials = 21
  let up_changes = 0
  let down_changes = 0
  let up_threshold = 0
  let down_threshold = 0
  let up_last = -1
  let down_last = -1
  let up_first = 1
  let down_first = 1
  let k = settle
  while k lt settle + trials
    let up_edge = (8*k + 3)*10 + 5
    let down_edge = (8*k + 7)*10 + 5
    let up_now = q[up_edge + 9] gt half
    let down_now = q[down_edge + 9] gt half
    if k eq settle
      let up_first = up_now
      let down_first = down_now
    end
    if up_last eq 0 and up_now eq 1 and up_changes eq 0
      let up_threshold = (input[up_edge] + input[up_edge - 80])/2
    end
    if down_last eq 0 and down_now eq 1 and down_changes eq 0
      let down_threshold = (input[down_edge] + input[down_edge - 80])/2
    end
    if up_last ge 0 and up_now ne up_last
      let up_changes = up_changes + 1
    end
    if down_last ge 0 and down_now ne down_last
      let down_changes = down_changes + 1
    end
    let up_last = up_now
    let down_last = down_now
    let k = k + 1
  end

  * A test that never changed, or began or ended on the wrong side, gives no figure
  if up_first ne 0 or down_first ne 0 or up_last ne 1 or down_last ne 1 or up_changes eq 0 or down_changes eq 0
    echo "a threshold lay outside its trial window, no offset figure"
    quit 1
  end
  print up_threshold down_threshold up_changes down_changes
  set up_centre = "$&up_threshold"
  set down_centre = "$&down_threshold"
end

let comparator_offset_mv = 1e3*(up_threshold + down_threshold)/2
let comparator_hysteresis_mv = 1e3*(up_threshold - down_threshold)
let comparator_coarse_offset_mv = $coarse_offset
let comparator_coarse_hysteresis_mv = $coarse_hysteresis
print comparator_offset_mv comparator_hysteresis_mv comparator_coarse_offset_mv comparator_coarse_hysteresis_mv

* report analysis time
rusage time
.endc
.end
