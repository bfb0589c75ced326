Thimod bias operating point
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/thimod_bias.spice
.include ../../cells/thimod_opamp.spice

.param vdd=1.8
.param pd_level=0

* bias block on its own supply, loaded by both op-amps
vsupply_bias vdd_bias 0 {vdd}
vsupply vdd 0 {vdd}
vpd pd_source 0 {pd_level}
rpd pd_source pd 1k
xbias pd ibias1 ibias2 vcm vdd_bias 0 thimod_bias
vibias1 ibias1 load1 0
vibias2 ibias2 load2 0
xopamp1 vcm vcm out1p out1n vcm load1 pd vdd 0 thimod_opamp
xopamp2 vcm vcm out2p out2n vcm load2 pd vdd 0 thimod_opamp

.control
set num_threads=1

* measure the running bias
op
let ibias1_ua = i(vibias1) * 1e6
let ibias2_ua = i(vibias2) * 1e6
let vsup = v(vdd_bias)
let vcm_error_mv = (v(vcm) - vsup / 2) * 1e3
let power_uw = -i(vsupply_bias) * vsup * 1e6
let startup_na = abs(@m.xbias.xmsui.msky130_fd_pr__nfet_01v8[id]) * 1e9
echo "ibias1_ua = $&ibias1_ua"
echo "ibias2_ua = $&ibias2_ua"
echo "vcm_error_mv = $&vcm_error_mv"
echo "bias_power_uw = $&power_uw"
echo "startup_branch_na = $&startup_na"

* measure the powered-down bias
alterparam pd_level = $&vsup
reset
op
let pd_supply_na = abs(i(vsupply_bias)) * 1e9
let pd_vcm_mv = v(vcm) * 1e3
echo "pd_supply_na = $&pd_supply_na"
echo "pd_vcm_mv = $&pd_vcm_mv"
.endc

.end
