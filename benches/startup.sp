Thimod bias start-up
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/thimod_bias.spice
.include ../cells/thimod_opamp.spice

.param vdd=1.8
.param t_release=20u

* bias block loaded by both op-amps, each current read at the bench
.subckt startup_case pd vdd vss vcm i1 i2
xbias pd ibias1 ibias2 vcm vdd vss thimod_bias
vibias1 ibias1 i1 0
vibias2 ibias2 i2 0
xopamp1 vcm vcm out1p out1n vcm i1 pd vdd vss thimod_opamp
xopamp2 vcm vcm out2p out2n vcm i2 pd vdd vss thimod_opamp
cout1p out1p vss 1p
cout1n out1n vss 1p
cout2p out2p vss 1p
cout2n out2n vss 1p
.ends

* 100 us supply ramp
vsupply_slow vdd_slow 0 pwl(0 0 100u {vdd})
rpd_slow pd_slow 0 1k
xslow pd_slow vdd_slow 0 vcm_slow i1_slow i2_slow startup_case

* 1 us supply ramp
vsupply_fast vdd_fast 0 pwl(0 0 1u {vdd})
rpd_fast pd_fast 0 1k
xfast pd_fast vdd_fast 0 vcm_fast i1_fast i2_fast startup_case

* power-down release with the supply up
vsupply_release vdd_release 0 pwl(0 0 1u {vdd})
vpd_release pd_drive 0 pwl(0 0 1u {vdd} {t_release} {vdd} {t_release+10n} 0)
rpd_release pd_drive pd_release 1k
xrelease pd_release vdd_release 0 vcm_release i1_release i2_release startup_case

.control
set num_threads=1
save v(vdd_slow) i(v.xslow.vibias1) i(v.xslow.vibias2) v(vcm_slow) @m.xslow.xbias.xmsui.msky130_fd_pr__nfet_01v8[id]
save i(v.xfast.vibias1) i(v.xfast.vibias2) v(vcm_fast) @m.xfast.xbias.xmsui.msky130_fd_pr__nfet_01v8[id]
save i(v.xrelease.vibias1) i(v.xrelease.vibias2) v(vcm_release) @m.xrelease.xbias.xmsui.msky130_fd_pr__nfet_01v8[id]
option klu
tran 50n 130u 0 50n uic

let vdd_end = v(vdd_slow)[length(time) - 1]
let last = length(time) - 1
let index = 0
foreach case slow fast release
  let index = index + 1

  * set the start of this case, the release case at t_release
  let t_start = 100u
  if index eq 2
    let t_start = 1u
  end
  if index eq 3
    let t_start = 20u
  end

  * final state of this case
  let i1 = i(v.x{$case}.vibias1)
  let i2 = i(v.x{$case}.vibias2)
  let vc = v(vcm_{$case})
  let i1_end = i1[last]
  let i2_end = i2[last]
  let vc_end = vc[last]
  let istart = @m.x{$case}.xbias.xmsui.msky130_fd_pr__nfet_01v8[id]
  let istart_end = abs(istart[last])
  echo "case $case: ibias1 $&i1_end A, ibias2 $&i2_end A, vcm $&vc_end V, start-up branch $&istart_end A"

  * accept only a live bias with the start-up branch off
  let valid = (abs(i1_end / 10u - 1) le 0.2) and (abs(i2_end / 10u - 1) le 0.2)
  let valid = valid and (abs(vc_end / (vdd_end / 2) - 1) le 0.02) and (istart_end lt 0.1u)

  if valid
    * find the last sample outside the 2% band
    let outside = (abs(i1 / i1_end - 1) gt 0.02) or (abs(i2 / i2_end - 1) gt 0.02) or (abs(vc / vc_end - 1) gt 0.02)
    let settle_us = (vecmax(time * outside) - t_start) * 1e6
    if settle_us lt 0
      let settle_us = 0
    end
    if index eq 1
      echo "slow_ramp_us = $&settle_us"
    end
    if index eq 2
      echo "fast_ramp_us = $&settle_us"
    end
    if index eq 3
      echo "pd_release_us = $&settle_us"
    end
  else
    echo "case $case: no settling figure, the final state is not a valid bias"
  end
end

* report analysis time
rusage time
.endc

.end
