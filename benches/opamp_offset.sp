Thimod op-amp 1 input offset
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/thimod_opamp.spice
.include ../cells/thimod_bias.spice

.param vdd=1.8

* Supply, bias and power-down
vsupply vdd 0 {vdd}
vpd pd 0 0
xbias pd ibias1 ibias2 vcm vdd 0 thimod_bias
xibias2_load ibias2 ibias2 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ reference unit of op-amp 2

* Hold the differential output at 0 V by a servo on the input
bsense sense 0 v=v(y1p)-v(y1n)
eservo drive 0 0 sense 1e4
vinput_cm input_cm 0 {vdd/2-0.1}
einput_p input_p input_cm drive 0 0.5
einput_n input_n input_cm drive 0 -0.5
rsource_p input_p vinp 100
rsource_n input_n vinn 100

* Hold the DAC ends and the second summing node at their mean level
vdac_mid dac_mid 0 {vdd/2}
vsum2 sum2 0 {vdd/2}

* First integrator as in the top level
xrin_p vinp x1p 0 sky130_fd_pr__res_high_po w=0.69 l=105.05
xrin_n vinn x1n 0 sky130_fd_pr__res_high_po w=0.69 l=105.05
xrd1_p dac_mid x1p 0 sky130_fd_pr__res_high_po w=0.69 l=105.05
xrd1_n dac_mid x1n 0 sky130_fd_pr__res_high_po w=0.69 l=105.05
xc1_p x1p y1n sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58
xc1_n x1n y1p sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58
xamp1 x1p x1n y1p y1n vcm ibias1 pd vdd 0 thimod_opamp
xr2_p y1p sum2 0 sky130_fd_pr__res_high_po w=0.69 l=44.18
xr2_n y1n sum2 0 sky130_fd_pr__res_high_po w=0.69 l=44.18

.control
set num_threads=1
op

* offset at the op-amp's own pins, printed only with the output held at 0 V
let output_mv = 1e3*(v(y1p)-v(y1n))
let opamp_offset_mv = 1e3*(v(x1p)-v(x1n))
let output_cm_offset_mv = 1e3*((v(y1p)+v(y1n))/2-v(vcm))
print output_mv
if abs(output_mv) lt 0.1
  print opamp_offset_mv output_cm_offset_mv
else
  echo "differential output not held at 0 V, no offset figure"
end

* report analysis time
rusage time
.endc
.end
