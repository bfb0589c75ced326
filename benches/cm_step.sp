Thimod common-mode step of both op-amps in their integrators
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/thimod_opamp.spice
.include ../cells/thimod_comparator.spice
.include ../cells/thimod_dff.spice
.include ../cells/thimod_dac.spice
.include ../cells/thimod_bias.spice
.include ../cells/thimod_clkbuf.spice
.include ../cells/thimod_outbuf.spice
.include ../cells/thimod_modulator.spice

* The clock is held low and dout and the comparator's latch are held high, as in loop_gain, so the
* DAC inputs stay static. The inductors across the integrating capacitors give the integrators a DC
* operating point and carry a constant current over the run.
*
* VCM steps 30 mV down and back with 1 ns edges, and the input common mode moves twice as far with it,
* so that op-amp 1's inputs and outputs both move by 30 mV and its input network (Rin || Rd1 with C1,
* 75 ns) has little to recover. The inputs start at VDD/2 - 0.1 V, which puts op-amp 1's inputs 50 mV
* below VCM, and the down step takes another 30 mV of its tail's headroom.

.param vdd=1.8
.param step=-0.03 t_down=100n t_up=500n
.param input_cm={vdd/2-0.1}

* Supply, power-down and clock
vsupply vdd 0 {vdd}
vpd pd 0 0
vclock clock_source 0 0
rclock clock_source clk 50

* Input through 100 Ohm a side
vinput input 0 pwl(0 {input_cm} {t_down} {input_cm} {t_down+1n} {input_cm+2*step} {t_up} {input_cm+2*step} {t_up+1n} {input_cm})
rsource_p input vinp 100
rsource_n input vinn 100

xmod vinp vinn clk pd dout doutb vdd 0 thimod_modulator
cdout dout 0 150f
cdoutb doutb 0 150f
rhold_dout xmod.q vdd 1k
rhold_decision xmod.cmp_q vdd 1k

* DC paths across the integrating capacitors
* The shift sources put op-amp 1's inputs where the input network puts them in the modulator,
* halfway between the input common mode and the DAC's (VDD/2).
lpath1p xmod.y1n path1p 10
vshift1p xmod.x1p path1p 0
lpath1n xmod.y1p path1n 10
vshift1n xmod.x1n path1n 0
lpath2p xmod.y2n xmod.x2p 10
lpath2n xmod.y2p xmod.x2n 10

* VCM forced over the bias block's divider, which sets it to VDD/2
vvcm xmod.vcm 0 pwl(0 {vdd/2} {t_down} {vdd/2} {t_down+1n} {vdd/2+step} {t_up} {vdd/2+step} {t_up+1n} {vdd/2})

.control
set num_threads=1

* Set op-amp 1's input common mode
let shift = 0
foreach pass 1 2 3
  alter vshift1p dc=$&shift
  alter vshift1n dc=$&shift
  op
  let shift = shift + (v(input) + v(vdd) / 2) / 2 - (v(xmod.x1p) + v(xmod.x1n)) / 2
end
alter vshift1p dc=$&shift
alter vshift1n dc=$&shift
op
let input_cm_offset_mv = ((v(xmod.x1p) + v(xmod.x1n)) / 2 - v(xmod.vcm)) * 1e3
print input_cm_offset_mv

* Step VCM and record the common modes
option klu
save v(xmod.y1p) v(xmod.y1n) v(xmod.y2p) v(xmod.y2n) v(xmod.xamp1.stage1_n) v(xmod.xamp1.stage1_p) v(xmod.xamp2.stage1_n) v(xmod.xamp2.stage1_p) v(xmod.x1p) v(xmod.x1n) v(xmod.vcm)
tran 0.5n 900n
linearize
let output_cm1 = (v(xmod.y1p) + v(xmod.y1n)) / 2
let output_cm2 = (v(xmod.y2p) + v(xmod.y2n)) / 2
let stage1_cm1 = (v(xmod.xamp1.stage1_n) + v(xmod.xamp1.stage1_p)) / 2
let stage1_cm2 = (v(xmod.xamp2.stage1_n) + v(xmod.xamp2.stage1_p)) / 2
let input_cm1 = (v(xmod.x1p) + v(xmod.x1n)) / 2
wrdata cm_step.txt output_cm1 output_cm2 stage1_cm1 stage1_cm2 input_cm1 v(xmod.vcm)

* report analysis time
rusage time
.endc
.end
