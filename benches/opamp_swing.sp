Thimod op-amp 1 gain over the full-scale swing
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/thimod_opamp.spice
.include ../cells/thimod_comparator.spice
.include ../cells/thimod_dff.spice
.include ../cells/thimod_dac.spice
.include ../cells/thimod_bias.spice
.include ../cells/thimod_clkbuf.spice
.include ../cells/thimod_outbuf.spice
.include ../cells/thimod_modulator.spice

* Hold the input at +full scale with a 1 Hz cosine, which stays at its peak for the
* whole run. A 0 dBFS sine at 250 kHz takes y1 less far, so this errs on the safe side.
.param vdd=1.8
.param period=10n
.param input_cm={vdd/2-0.1} amplitude=1 frequency=1 phase=90
.include modulator_harness.spice

* Op-amp 1 alone in its first integrator
* Every source of this part stays at 0 V through the modulator transient, because a
* biased copy slowed the transient by 40%. The modulator is off for the operating points.
valone vdd_alone 0 0
xbias_alone pd ibias1_alone ibias2_alone vcm_alone vdd_alone 0 thimod_bias
xibias2_load ibias2_alone ibias2_alone 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ reference unit of op-amp 2

* Set the differential output by a servo on the input
vdifferential_target differential_target 0 0
bdifferential_sense differential_sense 0 v=v(y1p_alone)-v(y1n_alone)
edifferential_servo drive differential_target differential_target differential_sense 0
vstimulus drive_ac drive dc 0 ac 1
vinput_cm_alone input_cm_alone 0 0
einput_p input_p_alone input_cm_alone drive_ac 0 0.5
einput_n input_n_alone input_cm_alone drive_ac 0 -0.5
rsource_p_alone input_p_alone vinp_alone 100
rsource_n_alone input_n_alone vinn_alone 100

* Set the output common mode by a servo on the op-amp's vcm input
* y1's common mode rises by up to 50 mV at full scale, so both output levels of the
* modulator are set, not only their difference.
vcm_target cm_target 0 0
bcm_sense cm_sense 0 v=(v(y1p_alone)+v(y1n_alone))/2
ecm_servo vcm_servo cm_target cm_target cm_sense 0

* Hold the DAC ends at their mean level
vdac_mid dac_mid 0 0

* Keep these elements equal to the first integrator of the top level
xrin_p_alone vinp_alone x1p_alone 0 sky130_fd_pr__res_high_po w=0.69 l=105.05
xrin_n_alone vinn_alone x1n_alone 0 sky130_fd_pr__res_high_po w=0.69 l=105.05
xrd1_p_alone dac_mid x1p_alone 0 sky130_fd_pr__res_high_po w=0.69 l=105.05
xrd1_n_alone dac_mid x1n_alone 0 sky130_fd_pr__res_high_po w=0.69 l=105.05
xc1_p_alone x1p_alone y1n_alone sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58
xc1_n_alone x1n_alone y1p_alone sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58
xamp1_alone x1p_alone x1n_alone y1p_alone y1n_alone vcm_servo ibias1_alone pd vdd_alone 0 thimod_opamp
cw_y1p_alone y1p_alone 0 25f
cw_y1n_alone y1n_alone 0 25f

* Load with R2 into the second summing node, held at its mean level
vsum2 sum2 0 0
xr2_p_alone y1p_alone sum2 0 sky130_fd_pr__res_high_po w=0.69 l=44.18
xr2_n_alone y1n_alone sum2 0 sky130_fd_pr__res_high_po w=0.69 l=44.18

.control
set num_threads=1
save v(vdd) v(xmod.y1p) v(xmod.y1n)
option klu

* Skip devices whose terminals held still, which moves the carrier's pattern but leaves
* the amplitude figures far from their limits (design notes)
option bypass=1
tran 10n 1.5u
let supply = v(vdd)[0]
set supply = "$&supply"

* find the lowest and highest output over clocks 50 to 150
* At slow, -40 C the extremes over clocks 30 to 130, 50 to 150 and 100 to 200 were
* within 6 mV of each other (waveform at 10 ns steps), so 50 clocks settle the loop.
let partner_of_low = -1
let partner_of_high = -1
meas tran y1p_low min v(xmod.y1p) from=0.5u to=1.5u
meas tran y1n_low min v(xmod.y1n) from=0.5u to=1.5u
meas tran y1p_high max v(xmod.y1p) from=0.5u to=1.5u
meas tran y1n_high max v(xmod.y1n) from=0.5u to=1.5u

* read the other output at each of those instants
if y1n_low lt y1p_low
  let y1_low_v = y1n_low
  let near = y1_low_v + 1e-4
  meas tran partner_of_low find v(xmod.y1p) when v(xmod.y1n)=$&near fall=1 from=0.5u to=1.5u
  let low_differential = partner_of_low - y1_low_v
else
  let y1_low_v = y1p_low
  let near = y1_low_v + 1e-4
  meas tran partner_of_low find v(xmod.y1n) when v(xmod.y1p)=$&near fall=1 from=0.5u to=1.5u
  let low_differential = y1_low_v - partner_of_low
end
if y1p_high gt y1n_high
  let y1_high_v = y1p_high
  let near = y1_high_v - 1e-4
  meas tran partner_of_high find v(xmod.y1n) when v(xmod.y1p)=$&near rise=1 from=0.5u to=1.5u
  let high_differential = y1_high_v - partner_of_high
else
  let y1_high_v = y1n_high
  let near = y1_high_v - 1e-4
  meas tran partner_of_high find v(xmod.y1p) when v(xmod.y1n)=$&near rise=1 from=0.5u to=1.5u
  let high_differential = partner_of_high - y1_high_v
end
let partners_found = partner_of_low gt 0 and partner_of_high gt 0
let low_cm = (y1_low_v + partner_of_low)/2
let high_cm = (y1_high_v + partner_of_high)/2
set partners_found = "$&partners_found"
set low_differential = "$&low_differential"
set low_cm = "$&low_cm"
set high_differential = "$&high_differential"
set high_cm = "$&high_cm"
set y1_low_v = "$&y1_low_v"
set y1_high_v = "$&y1_high_v"
rusage time

* switch the modulator off and op-amp 1 alone on
* The operating points go back to the default solver without bypass. With KLU the
* servoed operating point failed gmin and source stepping at fast, -40 C.
option sparse
option bypass=0
alter vsupply dc=0
alter @vinput_p[sin] = [ 0 0 1 0 0 90 ]
alter @vinput_n[sin] = [ 0 0 1 0 0 90 ]
let half = $supply/2
let input_cm_level = half - 0.1
alter valone dc=$supply
alter vinput_cm_alone dc=$&input_cm_level
alter vdac_mid dc=$&half
alter vsum2 dc=$&half
alter edifferential_servo gain=1e4
alter ecm_servo gain=100
save v(y1p_alone) v(y1n_alone) v(x1p_alone) v(x1n_alone)

* Take the gain from a 10 Hz AC analysis at each operating point, which is the
* derivative d(vout)/d(vin) without the tolerance of a numerical sweep.

* hold the outputs where the lowest output was
alter vdifferential_target dc=$low_differential
alter vcm_target dc=$low_cm
op
let low_error = max(abs(v(y1p_alone)-v(y1n_alone)-$low_differential), abs((v(y1p_alone)+v(y1n_alone))/2-$low_cm))
set low_error = "$&low_error"
ac lin 1 10 10
let gain_low_end_db = db((v(y1p_alone)-v(y1n_alone))/(v(x1p_alone)-v(x1n_alone)))
set gain_low_end_db = "$&gain_low_end_db"

* hold the outputs where the highest output was
alter vdifferential_target dc=$high_differential
alter vcm_target dc=$high_cm
op
let high_error = max(abs(v(y1p_alone)-v(y1n_alone)-$high_differential), abs((v(y1p_alone)+v(y1n_alone))/2-$high_cm))
set high_error = "$&high_error"
ac lin 1 10 10
let gain_high_end_db = db((v(y1p_alone)-v(y1n_alone))/(v(x1p_alone)-v(x1n_alone)))

* print only when the outputs were found and both servos held them within 1 mV
let servo_error_mv = 1e3*max($low_error, $high_error)
print servo_error_mv
if $partners_found and servo_error_mv lt 1
  let y1_low_v = $y1_low_v
  let y1_high_v = $y1_high_v
  let gain_low_end_db = $gain_low_end_db
  let gain_at_swing_db = min(gain_low_end_db, gain_high_end_db)
  print y1_low_v y1_high_v gain_low_end_db gain_high_end_db gain_at_swing_db
else
  echo "outputs not found or not held, no gain figure"
end

* report analysis time
rusage time
.endc
.end
