Thimod integrators in place, AC and noise for the loop model
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/thimod_opamp.spice
.include ../../cells/thimod_comparator.spice
.include ../../cells/thimod_dff.spice
.include ../../cells/thimod_dac.spice
.include ../../cells/thimod_bias.spice
.include ../../cells/thimod_clkbuf.spice
.include ../../cells/thimod_outbuf.spice
.include ../../cells/thimod_modulator.spice

.param vdd=1.8
.param input_cm={vdd/2}

* Supply, power-down and a clock held low
vsupply vdd 0 {vdd}
vpd pd 0 0
vclock clk 0 0

* One differential input source through 100 Ohm a side, so .noise refers to it
vdifferential differential 0 dc 0 ac 1
vinput_cm input_cm 0 {input_cm}
einput_p input_p input_cm differential 0 0.5
einput_n input_n input_cm differential 0 -0.5
rsource_p input_p vinp 100
rsource_n input_n vinn 100

xmod vinp vinn clk pd dout doutb vdd 0 thimod_modulator
cdout dout 0 150f
cdoutb doutb 0 150f

* Hold the flip-flop's q high with the clock stopped
* A symmetric solve otherwise lands on the latches' metastable point.
rhold_dout xmod.q vdd 1k
rhold_decision xmod.cmp_q vdd 1k

* Give each integrator a DC path
* 1 MH across 3 pF resonates near 90 Hz, far below the band, so the integrators
* are undisturbed from 1 kHz up and their outputs sit at VCM.
lpath1p xmod.x1p xmod.y1n 1meg
lpath1n xmod.x1n xmod.y1p 1meg
lpath2p xmod.x2p xmod.y2n 1meg
lpath2n xmod.x2n xmod.y2p 1meg

* Poly resistor alone, to check that its model makes thermal noise
vresistor_test resistor_test 0 dc {vdd/2} ac 1
xresistor_test resistor_test resistor_end 0 sky130_fd_pr__res_high_po w=0.69 l=105.05
cresistor_end resistor_end 0 1p

.control
set num_threads=1
op
let vdd_level = v(vdd)
let dac_outer = (v(xmod.xdac.drive_outer_p) - v(xmod.xdac.drive_outer_n))/vdd_level
let dac_inner = (v(xmod.xdac.drive_inner_p) - v(xmod.xdac.drive_inner_n))/vdd_level
let y1_offset = v(xmod.y1p) - v(xmod.y1n)
let y2_offset = v(xmod.y2p) - v(xmod.y2n)
let vcm_level = v(xmod.vcm)
print vdd_level dac_outer dac_inner y1_offset y2_offset vcm_level
wrdata operating_point.txt vdd_level dac_outer dac_inner y1_offset y2_offset vcm_level

* transfer from the input to y1 and y2
ac dec 20 100 2g
let h1 = v(xmod.y1p) - v(xmod.y1n)
let h2 = v(xmod.y2p) - v(xmod.y2n)
wrdata integrators_ac.txt h1 h2

* input-referred noise at y1, then at y2
noise v(xmod.y1p, xmod.y1n) vdifferential dec 10 1k 1meg
setplot noise1
wrdata noise_y1.txt inoise_spectrum
noise v(xmod.y2p, xmod.y2n) vdifferential dec 10 1k 1meg
setplot noise3
wrdata noise_y2.txt inoise_spectrum
noise v(resistor_end) vresistor_test dec 10 1k 1meg
setplot noise5
wrdata noise_resistor.txt onoise_spectrum
rusage time
.endc
.end
