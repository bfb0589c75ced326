Thimod comparator input offset
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/thimod_comparator.spice
.include ../cells/thimod_dff.spice
.include ../cells/thimod_clkbuf.spice
.include ../cells/thimod_outbuf.spice

* Both thresholds by successive approximation, one register for each
* Trials of eight clocks: three held 20 mV below the up register, an up test at
* it, three held 20 mV above the down register and a down test at it, so every
* test follows three decisions the other way, as in the loop's carrier.
* After trial k's up test the up register moves by window/2^k against the
* decision (down if the comparator went high), and after its down test the down
* register does the same. Trial 0 only sets the comparator's state. After
* trials 1 to steps each register lies within window/2^steps of its threshold
* (16 uV), if the threshold lies within the window (sampled offsets at one
* sigma are 18 mV). Trials steps+1 and steps+2 test each register 0.1 mV
* either side, which must decide both ways. A decision repeats only to a few
* tens of uV, because it depends on the decisions before the leads and on the
* solver's settings. At tt, 105 C, sample 3 an up test decided low at
* -5.906 mV and, three trials later, high at -5.940 mV, and the thresholds
* found there with 0.1 and 0.05 ns step caps and reltol 1e-4 and 1e-5 spread
* over 63 uV, so a check at 0.05 mV failed where one at 0.1 mV holds.
.param vdd=1.8
.param period=10n
.param window=0.128 steps=13 lead=0.02 check_level=100u
.param trial={8*period} resolution={window/pow(2,steps)}
.param checks_from={(steps+1)*trial}

* Supply and clock through 50 Ohm
vsupply vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 5n 100p 100p {period/2-100p} {period})
rclock clock_source clk 50
xclkbuf clk 0 clk_buf vdd 0 thimod_clkbuf
cw_clk clk_buf 0 10f

* Test sequence, changing halfway between clock edges
* up_phase is high over the up lead and test (clocks 0 to 3 of a trial); the
* lead sources add -20 mV over clocks 0 to 2 and +20 mV over clocks 4 to 6.
* The checks shift the up test by +0.1 then -0.1 mV and the down test by -0.1 then +0.1 mV.
vup_phase up_phase 0 pulse(0 1 0 100p 100p {4*period-100p} {trial})
vlead_low lead_low 0 pulse(0 {-lead} 0 100p 100p {3*period-100p} {trial})
vlead_high lead_high 0 pulse(0 {lead} {4*period} 100p 100p {3*period-100p} {trial})
vcheck check 0 pwl(0 0 {checks_from} 0 {checks_from+100p} {check_level} {checks_from+trial} {check_level} {checks_from+trial+100p} {-check_level})
bramp ramp 0 v=v(up_phase)*(v(sar_up)+v(check)) + (1-v(up_phase))*(v(sar_down)-v(check)) + v(lead_low) + v(lead_high)

* Registers: 1 nF each from 0 V, a 1e15 Ohm path to ground for the operating point, moved by a 1 ns current pulse (0.9 ns flat, 100 ps
* edges) while the test's decision is held, 7.5 ns after its edge
* The up register moves in clock 4 of trials 1 to steps, the down register in
* clock 0 of trials 2 to steps+1. The step halves every trial.
vmove_up move_up 0 pulse(0 1 {trial+4*period+2.5n} 100p 100p 0.9n {trial})
vmove_down move_down 0 pulse(0 1 {2*trial+2.5n} 100p 100p 0.9n {trial})
bstep_up step_up 0 v=(time < {checks_from}) ? {window}*pow(0.5, floor(time/{trial})) : 0
bstep_down step_down 0 v=(time < {checks_from+trial}) ? {window}*pow(0.5, floor((time - {period})/{trial})) : 0
csar_up sar_up 0 1n
csar_down sar_down 0 1n
rleak_up sar_up 0 1e15
rleak_down sar_down 0 1e15
.ic v(sar_up)=0 v(sar_down)=0
bsar_up 0 sar_up i=-v(move_up)*v(step_up)*tanh((v(cmp_q) - {vdd/2})/0.05)
bsar_down 0 sar_down i=-v(move_down)*v(step_down)*tanh((v(cmp_q) - {vdd/2})/0.05)

* Differential input around VDD/2 through 1 kOhm a side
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

* Every device evaluated at every step: with device bypass, at tt, 105 C and a sample
* with a -40 mV offset, the down test decided both ways at inputs 16 uV apart.

* The time step capped at 0.1 ns and reltol at 1e-4: with a 1 ns cap and the default
* reltol, decisions on inputs below 1 mV came out wrong and not monotonic in the input
option reltol=1e-4
save v(vdd) v(clk_buf) v(cmp_q) v(ramp) v(sar_up) v(sar_down)
let trial = 80n
let steps = 13
let stop = (steps + 3)*trial + 5n
tran 1n $&stop 0 0.1n

* Registers after their last move, and the decisions of the checks, each read
* 9 ns after its test's clock edge (edges 5 ns into each clock)
let half = v(vdd)[0]/2
let final_at = (steps + 1)*trial + 5n
meas tran up_threshold find v(sar_up) at=$&final_at
meas tran down_threshold find v(sar_down) at=$&final_at
let up_above_at = (steps + 1)*trial + 3*10n + 14n
let down_below_at = (steps + 1)*trial + 7*10n + 14n
let up_below_at = (steps + 2)*trial + 3*10n + 14n
let down_above_at = (steps + 2)*trial + 7*10n + 14n
meas tran up_above find v(cmp_q) at=$&up_above_at
meas tran down_below find v(cmp_q) at=$&down_below_at
meas tran up_below find v(cmp_q) at=$&up_below_at
meas tran down_above find v(cmp_q) at=$&down_above_at
let resolution_mv = 128/2^steps
print up_threshold down_threshold resolution_mv

* A register at the end of its window, or a check that did not decide both ways
* (a threshold not within 0.1 mV of its register), gives no figure
let reach = 0.128 - 1.5*resolution_mv*1e-3
if abs(up_threshold) gt reach or abs(down_threshold) gt reach
  echo "a threshold lay outside the search window, no offset figure"
  quit 1
end
if up_above lt half or up_below gt half or down_above lt half or down_below gt half
  echo "a check 0.1 mV from a register decided the wrong way, no offset figure"
  quit 1
end

let comparator_offset_mv = 1e3*(up_threshold + down_threshold)/2
let comparator_hysteresis_mv = 1e3*(up_threshold - down_threshold)
print comparator_offset_mv comparator_hysteresis_mv

* report analysis time
rusage time
.endc
.end
