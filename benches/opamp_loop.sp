Thimod op-amp loop gain in the first integrator
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/thimod_opamp.spice

* Integrator passives, as in the modulator top level. Rescale them with it.
.param rin_l=105.05 rd1_l=105.05 c1_side=38.58
.param r2_l=44.18 c2_side=31.47
.param vdd=1.8

* supplies, references and bias
vsupply vdd 0 {vdd}
vvcm vcm 0 {vdd/2}
vpd pd 0 0
ibias1 vdd ibias1 10u
ibias2 vdd ibias2 10u

* input at VDD/2 through 100 Ohm a side, DAC static with dout high
vinput input 0 {vdd/2}
rsource_p input vinp 100
rsource_n input vinn 100
xrin_p vinp x1p 0 sky130_fd_pr__res_high_po w=0.69 l={rin_l}
xrin_n vinn x1n 0 sky130_fd_pr__res_high_po w=0.69 l={rin_l}
xrd1_p 0 x1p 0 sky130_fd_pr__res_high_po w=0.69 l={rd1_l}
xrd1_n vdd x1n 0 sky130_fd_pr__res_high_po w=0.69 l={rd1_l}

* first integrator, op-amp outputs on y1p_amp and y1n_amp
xamp1 x1p x1n y1p_amp y1n_amp vcm ibias1 pd vdd 0 thimod_opamp
xc1_p x1p y1n sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
xc1_n x1n y1p sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}

* Break the loop between the output pins and every load. The inductors close
* it at DC on the load side, so the operating point is the integrator's own.
vbreak_p y1p_amp y1p dc 0 ac 0
vbreak_n y1n_amp y1n dc 0 ac 0
lclose_p y1n x1p 100
lclose_n y1p x1n 100
iinject_p 0 y1p dc 0 ac 0
iinject_n 0 y1n dc 0 ac 0

* second integrator's input as the load, op-amp 2 closed at DC
xr2_p y1p x2p 0 sky130_fd_pr__res_high_po w=0.69 l={r2_l}
xr2_n y1n x2n 0 sky130_fd_pr__res_high_po w=0.69 l={r2_l}
xamp2 x2p x2n y2p y2n vcm ibias2 pd vdd 0 thimod_opamp
xc2_p x2p y2n sky130_fd_pr__cap_mim_m3_1 w={c2_side} l={c2_side}
xc2_n x2n y2p sky130_fd_pr__cap_mim_m3_1 w={c2_side} l={c2_side}
lclose2_p y2n x2p 100
lclose2_n y2p x2n 100

* estimated wire loads of the top level
cw_x1p x1p 0 15f
cw_x1n x1n 0 15f
cw_y1p y1p 0 25f
cw_y1n y1n 0 25f
cw_x2p x2p 0 15f
cw_x2n x2n 0 15f
cw_y2p y2p 0 20f
cw_y2n y2n 0 20f

.control
set num_threads=1

* operating point, op-amp outputs against VCM
op
wrdata opamp_op.txt v(y1p) v(y1n) v(y2p) v(y2n) v(vcm)
echo "operating point written"

* voltage injection, both sides in antiphase
alter @vbreak_p[acmag]=1
alter @vbreak_n[acmag]=1
alter @vbreak_n[acphase]=180
ac dec 40 1meg 10g
wrdata opamp_int1_v.txt v(y1p_amp) v(y1n_amp) v(y1p) v(y1n)
alter @vbreak_p[acmag]=0
alter @vbreak_n[acmag]=0

* current injection, both sides in antiphase
alter @iinject_p[acmag]=1
alter @iinject_n[acmag]=1
alter @iinject_n[acphase]=180
ac dec 40 1meg 10g
wrdata opamp_int1_i.txt i(vbreak_p) i(vbreak_n)
echo "loop-gain runs written"

* report analysis time
rusage time
.endc
.end
