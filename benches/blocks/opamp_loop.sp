Thimod op-amp loop gains in the first integrator
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/thimod_opamp.spice

.param vdd=1.8
.param dvin=0
.option sparse

* set supplies and references
vsupply vdd 0 {vdd}
vamp1 vdd vdd_amp1 0
vvcm vcm 0 {vdd/2}
vpd pd 0 0
ibias1 vdd ibias1 10u
ibias2 vdd ibias2 10u

* hold input and DAC static, summing nodes at vcm + dvin
vinp vinp 0 {vdd/2 + 2*dvin}
vinn vinn 0 {vdd/2 + 2*dvin}

* build the first integrator
xrinp vinp x1p 0 sky130_fd_pr__res_high_po w=0.69 l=104.7
xrinn vinn x1n 0 sky130_fd_pr__res_high_po w=0.69 l=104.7
xrd1p vcm x1p 0 sky130_fd_pr__res_high_po w=0.69 l=104.7
xrd1n vcm x1n 0 sky130_fd_pr__res_high_po w=0.69 l=104.7
xc1p outn1 x1p sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62
xc1n outp1 x1n sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62
cwire1p outp1 0 20f
cwire1n outn1 0 20f

* Close DC through inductors so the integrator holds its operating point. The
* sources in series keep the summing nodes at vcm + dvin as in the modulator.
vdc1p dc1p outn1 {dvin}
vdc1n dc1n outp1 {dvin}
l1p dc1p x1p 1e6
l1n dc1n x1n 1e6

* break the loops for AC only
vbreakp x1p amp1p dc 0 ac 0
vbreakn x1n amp1n dc 0 ac 0 180
iinjp 0 x1p dc 0 ac 0
iinjn 0 x1n dc 0 ac 0 180
iinjc1 0 xamp1.cmfb1_out dc 0 ac 0
iinjc2 0 xamp1.cmfb2_out dc 0 ac 0

xamp1 amp1p amp1n outp1 outn1 vcm ibias1 pd vdd_amp1 0 thimod_opamp

* load with the second integrator
xr2p outp1 x2p 0 sky130_fd_pr__res_high_po w=0.69 l=66.6
xr2n outn1 x2n 0 sky130_fd_pr__res_high_po w=0.69 l=66.6
xrd2p vcm x2p 0 sky130_fd_pr__res_high_po w=0.69 l=115.4
xrd2n vcm x2n 0 sky130_fd_pr__res_high_po w=0.69 l=115.4
xc2p outn2 x2p sky130_fd_pr__cap_mim_m3_1 w=26.46 l=26.46
xc2n outp2 x2n sky130_fd_pr__cap_mim_m3_1 w=26.46 l=26.46
l2p outn2 x2p 1e6
l2n outp2 x2n 1e6
ccomp2p outp2 0 10f
ccomp2n outn2 0 10f
cwire2p outp2 0 20f
cwire2n outn2 0 20f
xamp2 x2p x2n outp2 outn2 vcm ibias2 pd vdd 0 thimod_opamp

* measure input noise with noiseless capacitive feedback, gain of one
ibias3 vdd ibias3 10u
vnoise d3 0 dc 0 ac 1
einp3 in3p vcm d3 0 0.5
einn3 in3n vcm d3 0 -0.5
cin3p in3p x3p 2p
cin3n in3n x3n 2p
cf3p outn3 x3p 2p
cf3n outp3 x3n 2p
lf3p outn3 x3p 1e6
lf3n outp3 x3n 1e6
cl3p outp3 0 200f
cl3n outn3 0 200f
xamp3 x3p x3n outp3 outn3 vcm ibias3 pd vdd 0 thimod_opamp

.control
set num_threads=1
save v(vdd) v(vcm) v(ibias1) v(outp1) v(outn1) v(outp2) v(outn2) i(vamp1)

* check the operating point
op
let outs = vector(4)
let outs[0] = v(outp1)
let outs[1] = v(outn1)
let outs[2] = v(outp2)
let outs[3] = v(outn2)
let out_offset_mv = 1e3*vecmax(abs(outs - v(vcm)))
let power_mw = 1e3*v(vdd)*i(vamp1)
let ibias_v = v(ibias1)
print power_mw ibias_v out_offset_mv

if out_offset_mv < 50
  echo "outputs within 50 mV of vcm"
  destroy all
  save v(x1p) v(x1n) v(amp1p) v(amp1n) v(outp1) v(outn1) i(vbreakp) i(vbreakn)
  save v(xamp1.cmfb1_out) v(xamp1.cmfb1_gate) v.xamp1.vcmfb1#branch
  save v(xamp1.cmfb2_out) v(xamp1.cmfb2_gate) v.xamp1.vcmfb2#branch

  * Read each phase margin with the loop phase wrapped into -360..0 degrees.

  * inject the differential loop, voltage then current
  alter @vbreakp[acmag]=1
  alter @vbreakn[acmag]=1
  ac dec 20 1k 10G
  let tv = -(v(x1p)-v(x1n))/(v(amp1p)-v(amp1n))
  let gain = (v(outp1)-v(outn1))/(v(amp1p)-v(amp1n))
  alter @vbreakp[acmag]=0
  alter @vbreakn[acmag]=0
  alter @iinjp[acmag]=1
  alter @iinjn[acmag]=1
  ac dec 20 1k 10G
  let ifw = i(vbreakp)-i(vbreakn)
  let ti = -(ifw-2)/ifw
  let t = (ac1.tv*ti-1)/(ac1.tv+ti+2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let gdb = db(ac1.gain)
  let gain_1k = -1000
  let ugf_hz = -1
  let ph_ugf = -1000
  meas ac gain_1k find gdb at=1k
  meas ac ugf_hz when tdb=0 fall=1
  if ugf_hz > 0
    meas ac ph_ugf find tph at=ugf_hz
  end
  alter @iinjp[acmag]=0
  alter @iinjn[acmag]=0
  if gain_1k > -1000
    let dc_gain_db = gain_1k
    print dc_gain_db
  end
  if ph_ugf > -1000
    let ugf_mhz = ugf_hz/1e6
    let pm_deg = 180 + ph_ugf - 360*ceil(ph_ugf/360)
    print ugf_mhz pm_deg
  end

  * inject the first-stage common-mode loop
  alter @v.xamp1.vcmfb1[acmag]=1
  ac dec 20 1k 10G
  let tv = -v(xamp1.cmfb1_out)/v(xamp1.cmfb1_gate)
  alter @v.xamp1.vcmfb1[acmag]=0
  alter @iinjc1[acmag]=1
  ac dec 20 1k 10G
  let ifw = v.xamp1.vcmfb1#branch
  let ti = -(ifw-1)/ifw
  let t = (ac3.tv*ti-1)/(ac3.tv+ti+2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let ugf1_hz = -1
  let ph1_ugf = -1000
  meas ac ugf1_hz when tdb=0 fall=1
  if ugf1_hz > 0
    meas ac ph1_ugf find tph at=ugf1_hz
  end
  alter @iinjc1[acmag]=0
  if ph1_ugf > -1000
    let cmfb1_ugf_mhz = ugf1_hz/1e6
    let cmfb1_pm_deg = 180 + ph1_ugf - 360*ceil(ph1_ugf/360)
    print cmfb1_ugf_mhz cmfb1_pm_deg
  end

  * inject the output common-mode loop
  alter @v.xamp1.vcmfb2[acmag]=1
  ac dec 20 1k 10G
  let tv = -v(xamp1.cmfb2_out)/v(xamp1.cmfb2_gate)
  alter @v.xamp1.vcmfb2[acmag]=0
  alter @iinjc2[acmag]=1
  ac dec 20 1k 10G
  let ifw = v.xamp1.vcmfb2#branch
  let ti = -(ifw-1)/ifw
  let t = (ac5.tv*ti-1)/(ac5.tv+ti+2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let ugf2_hz = -1
  let ph2_ugf = -1000
  meas ac ugf2_hz when tdb=0 fall=1
  if ugf2_hz > 0
    meas ac ph2_ugf find tph at=ugf2_hz
  end
  if ph2_ugf > -1000
    let cmfb2_ugf_mhz = ugf2_hz/1e6
    let cmfb2_pm_deg = 180 + ph2_ugf - 360*ceil(ph2_ugf/360)
    print cmfb2_ugf_mhz cmfb2_pm_deg
  end

  * refer the output noise at the band edge to the input, closed-loop gain of 2
  save onoise_spectrum
  noise v(outp3,outn3) vnoise lin 1 500k 500k
  let noise_nv_rthz = 1e9*onoise_spectrum/2
  print noise_nv_rthz
else
  echo "an op-amp output sits 50 mV or more from vcm, no loop figures"
end
.endc

.end
