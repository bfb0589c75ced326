Thimod op-amps alone in their integrators, DC transfer for the loop model
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/thimod_opamp.spice
.include ../../cells/thimod_bias.spice

.param vdd=1.8

* Supply and bias
vsupply vdd 0 {vdd}
vpd pd 0 0
xbias pd ibias1 ibias2 vcm vdd 0 thimod_bias
vinput_cm input_cm 0 {vdd/2}
vdac_mid dac_mid 0 {vdd/2}
vsum2 sum2 0 {vdd/2}

* Set each differential output by a servo on its input
* y_target sweeps the output, and the summing-node voltage that holds it there is
* the op-amp's error at that output.
vtarget target 0 0
bsense1 sense1 0 v=v(y1p)-v(y1n)
eservo1 drive1 0 target sense1 1e4
einput1_p input1_p input_cm drive1 0 0.5
einput1_n input1_n input_cm drive1 0 -0.5
bsense2 sense2 0 v=v(y2p)-v(y2n)
eservo2 drive2 0 target sense2 1e4
einput2_p input2_p input_cm drive2 0 0.5
einput2_n input2_n input_cm drive2 0 -0.5

* Op-amp 1 with the first integrator's elements, loaded by R2
xrin_p input1_p x1p 0 sky130_fd_pr__res_high_po w=0.69 l=105.05
xrin_n input1_n x1n 0 sky130_fd_pr__res_high_po w=0.69 l=105.05
xrd1_p dac_mid x1p 0 sky130_fd_pr__res_high_po w=0.69 l=105.05
xrd1_n dac_mid x1n 0 sky130_fd_pr__res_high_po w=0.69 l=105.05
xc1_p x1p y1n sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58
xc1_n x1n y1p sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58
xamp1 x1p x1n y1p y1n vcm ibias1 pd vdd 0 thimod_opamp
xr2_p y1p sum2 0 sky130_fd_pr__res_high_po w=0.69 l=44.18
xr2_n y1n sum2 0 sky130_fd_pr__res_high_po w=0.69 l=44.18

* Op-amp 2 with the second integrator's elements
xr2in_p input2_p x2p 0 sky130_fd_pr__res_high_po w=0.69 l=44.18
xr2in_n input2_n x2n 0 sky130_fd_pr__res_high_po w=0.69 l=44.18
xrd2_p dac_mid x2p 0 sky130_fd_pr__res_high_po w=0.69 l=100.44
xrd2_n dac_mid x2n 0 sky130_fd_pr__res_high_po w=0.69 l=100.44
xc2_p x2p y2n sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xc2_n x2n y2p sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xamp2 x2p x2n y2p y2n vcm ibias2 pd vdd 0 thimod_opamp

.control
set num_threads=1
dc vtarget -1.7 1.7 0.04
let y1 = v(y1p) - v(y1n)
let e1 = v(x1p) - v(x1n)
let y2 = v(y2p) - v(y2n)
let e2 = v(x2p) - v(x2n)
wrdata opamp_transfer.txt y1 e1 y2 e2 v(target)
rusage time
.endc
.end
