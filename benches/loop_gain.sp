Thimod integrator and common-mode loop gains
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/thimod_opamp.spice
.include ../cells/thimod_comparator.spice
.include ../cells/thimod_dff.spice
.include ../cells/thimod_dac.spice
.include ../cells/thimod_bias.spice
.include ../cells/thimod_clkbuf.spice
.include ../cells/thimod_modulator.spice

* Clock held low, so the DFF and the DAC inputs stay static
.param vdd=1.8
.param period=10n
.param input_cm={vdd/2} amplitude=0 frequency=1meg phase=0
.include modulator_harness.spice
* Pull-ups hold the flip-flop and the SR latch with dout high, because a symmetric solve otherwise
* lands on their metastable point. In that state the pull-ups carry no current.
rhold_dout dout vdd 1k
rhold_decision xmod.cmp_q vdd 1k

* DC paths across the integrating capacitors, inside the loop probes
* The sources in series with the first integrator's inductors set op-amp 1's input common mode.
lpath1p xmod.y1n path1p 10
vshift1p xmod.x1p path1p 0
lpath1n xmod.y1p path1n 10
vshift1n xmod.x1n path1n 0
lpath2p xmod.y2n xmod.x2p 10
lpath2n xmod.y2p xmod.x2n 10

* Current injection on the load side of each break
iinject1p 0 xmod.y1p dc 0 ac 0
iinject1n 0 xmod.y1n dc 0 ac 0
iinject2p 0 xmod.y2p dc 0 ac 0
iinject2n 0 xmod.y2n dc 0 ac 0

* Current injection on the gate side of each common-mode loop break
iinject_amp1_cmfb1 0 xmod.xamp1.cmfb1_gate dc 0 ac 0
iinject_amp1_cmfb2 0 xmod.xamp1.cmfb2_gate dc 0 ac 0
iinject_amp2_cmfb1 0 xmod.xamp2.cmfb1_gate dc 0 ac 0
iinject_amp2_cmfb2 0 xmod.xamp2.cmfb2_gate dc 0 ac 0

.control
set num_threads=1

* nominal input common mode
alter vshift1p dc=0
alter vshift1n dc=0
op
wrdata nominal_op.txt v(xmod.y1p) v(xmod.y1n) v(xmod.y2p) v(xmod.y2n) v(xmod.vcm)

* integrator 1, differential
alter @v.xmod.vprobe1p[acmag]=1
alter @v.xmod.vprobe1n[acmag]=1
alter @v.xmod.vprobe1n[acphase]=180
ac dec 40 1meg 10g
wrdata nominal_int1_v.txt v(xmod.y1p_amp) v(xmod.y1n_amp) v(xmod.y1p) v(xmod.y1n)
alter @v.xmod.vprobe1p[acmag]=0
alter @v.xmod.vprobe1n[acmag]=0
alter @iinject1p[acmag]=1
alter @iinject1n[acmag]=1
alter @iinject1n[acphase]=180
ac dec 40 1meg 10g
wrdata nominal_int1_i.txt i(v.xmod.vprobe1p) i(v.xmod.vprobe1n)
alter @iinject1p[acmag]=0
alter @iinject1n[acmag]=0

* integrator 2, differential
alter @v.xmod.vprobe2p[acmag]=1
alter @v.xmod.vprobe2n[acmag]=1
alter @v.xmod.vprobe2n[acphase]=180
ac dec 40 1meg 10g
wrdata nominal_int2_v.txt v(xmod.y2p_amp) v(xmod.y2n_amp) v(xmod.y2p) v(xmod.y2n)
alter @v.xmod.vprobe2p[acmag]=0
alter @v.xmod.vprobe2n[acmag]=0
alter @iinject2p[acmag]=1
alter @iinject2n[acmag]=1
alter @iinject2n[acphase]=180
ac dec 40 1meg 10g
wrdata nominal_int2_i.txt i(v.xmod.vprobe2p) i(v.xmod.vprobe2n)
alter @iinject2p[acmag]=0
alter @iinject2n[acmag]=0

* integrator 1, common-mode loop 1
alter @v.xmod.xamp1.vcmfb1[acmag]=1
ac dec 40 1meg 10g
wrdata nominal_int1_cmfb1_v.txt v(xmod.xamp1.cmfb1_out) v(xmod.xamp1.cmfb1_gate)
alter @v.xmod.xamp1.vcmfb1[acmag]=0
alter @iinject_amp1_cmfb1[acmag]=1
ac dec 40 1meg 10g
wrdata nominal_int1_cmfb1_i.txt i(v.xmod.xamp1.vcmfb1)
alter @iinject_amp1_cmfb1[acmag]=0

* integrator 1, common-mode loop 2
alter @v.xmod.xamp1.vcmfb2[acmag]=1
ac dec 40 1meg 10g
wrdata nominal_int1_cmfb2_v.txt v(xmod.xamp1.cmfb2_out) v(xmod.xamp1.cmfb2_gate)
alter @v.xmod.xamp1.vcmfb2[acmag]=0
alter @iinject_amp1_cmfb2[acmag]=1
ac dec 40 1meg 10g
wrdata nominal_int1_cmfb2_i.txt i(v.xmod.xamp1.vcmfb2)
alter @iinject_amp1_cmfb2[acmag]=0

* integrator 2, common-mode loop 1
alter @v.xmod.xamp2.vcmfb1[acmag]=1
ac dec 40 1meg 10g
wrdata nominal_int2_cmfb1_v.txt v(xmod.xamp2.cmfb1_out) v(xmod.xamp2.cmfb1_gate)
alter @v.xmod.xamp2.vcmfb1[acmag]=0
alter @iinject_amp2_cmfb1[acmag]=1
ac dec 40 1meg 10g
wrdata nominal_int2_cmfb1_i.txt i(v.xmod.xamp2.vcmfb1)
alter @iinject_amp2_cmfb1[acmag]=0

* integrator 2, common-mode loop 2
alter @v.xmod.xamp2.vcmfb2[acmag]=1
ac dec 40 1meg 10g
wrdata nominal_int2_cmfb2_v.txt v(xmod.xamp2.cmfb2_out) v(xmod.xamp2.cmfb2_gate)
alter @v.xmod.xamp2.vcmfb2[acmag]=0
alter @iinject_amp2_cmfb2[acmag]=1
ac dec 40 1meg 10g
wrdata nominal_int2_cmfb2_i.txt i(v.xmod.xamp2.vcmfb2)
alter @iinject_amp2_cmfb2[acmag]=0

* op-amp 1 inputs 0.05 V below VCM
alter vshift1p dc=-0.05
alter vshift1n dc=-0.05
op
wrdata low_cm_op.txt v(xmod.y1p) v(xmod.y1n) v(xmod.y2p) v(xmod.y2n) v(xmod.vcm)

* integrator 1, differential
alter @v.xmod.vprobe1p[acmag]=1
alter @v.xmod.vprobe1n[acmag]=1
alter @v.xmod.vprobe1n[acphase]=180
ac dec 40 1meg 10g
wrdata low_cm_int1_v.txt v(xmod.y1p_amp) v(xmod.y1n_amp) v(xmod.y1p) v(xmod.y1n)
alter @v.xmod.vprobe1p[acmag]=0
alter @v.xmod.vprobe1n[acmag]=0
alter @iinject1p[acmag]=1
alter @iinject1n[acmag]=1
alter @iinject1n[acphase]=180
ac dec 40 1meg 10g
wrdata low_cm_int1_i.txt i(v.xmod.vprobe1p) i(v.xmod.vprobe1n)
alter @iinject1p[acmag]=0
alter @iinject1n[acmag]=0

* integrator 1, common-mode loop 1
alter @v.xmod.xamp1.vcmfb1[acmag]=1
ac dec 40 1meg 10g
wrdata low_cm_int1_cmfb1_v.txt v(xmod.xamp1.cmfb1_out) v(xmod.xamp1.cmfb1_gate)
alter @v.xmod.xamp1.vcmfb1[acmag]=0
alter @iinject_amp1_cmfb1[acmag]=1
ac dec 40 1meg 10g
wrdata low_cm_int1_cmfb1_i.txt i(v.xmod.xamp1.vcmfb1)
alter @iinject_amp1_cmfb1[acmag]=0

* integrator 1, common-mode loop 2
alter @v.xmod.xamp1.vcmfb2[acmag]=1
ac dec 40 1meg 10g
wrdata low_cm_int1_cmfb2_v.txt v(xmod.xamp1.cmfb2_out) v(xmod.xamp1.cmfb2_gate)
alter @v.xmod.xamp1.vcmfb2[acmag]=0
alter @iinject_amp1_cmfb2[acmag]=1
ac dec 40 1meg 10g
wrdata low_cm_int1_cmfb2_i.txt i(v.xmod.xamp1.vcmfb2)
alter @iinject_amp1_cmfb2[acmag]=0

* op-amp 1 inputs 0.05 V above VCM
alter vshift1p dc=0.05
alter vshift1n dc=0.05
op
wrdata high_cm_op.txt v(xmod.y1p) v(xmod.y1n) v(xmod.y2p) v(xmod.y2n) v(xmod.vcm)

* integrator 1, differential
alter @v.xmod.vprobe1p[acmag]=1
alter @v.xmod.vprobe1n[acmag]=1
alter @v.xmod.vprobe1n[acphase]=180
ac dec 40 1meg 10g
wrdata high_cm_int1_v.txt v(xmod.y1p_amp) v(xmod.y1n_amp) v(xmod.y1p) v(xmod.y1n)
alter @v.xmod.vprobe1p[acmag]=0
alter @v.xmod.vprobe1n[acmag]=0
alter @iinject1p[acmag]=1
alter @iinject1n[acmag]=1
alter @iinject1n[acphase]=180
ac dec 40 1meg 10g
wrdata high_cm_int1_i.txt i(v.xmod.vprobe1p) i(v.xmod.vprobe1n)
alter @iinject1p[acmag]=0
alter @iinject1n[acmag]=0

* integrator 1, common-mode loop 1
alter @v.xmod.xamp1.vcmfb1[acmag]=1
ac dec 40 1meg 10g
wrdata high_cm_int1_cmfb1_v.txt v(xmod.xamp1.cmfb1_out) v(xmod.xamp1.cmfb1_gate)
alter @v.xmod.xamp1.vcmfb1[acmag]=0
alter @iinject_amp1_cmfb1[acmag]=1
ac dec 40 1meg 10g
wrdata high_cm_int1_cmfb1_i.txt i(v.xmod.xamp1.vcmfb1)
alter @iinject_amp1_cmfb1[acmag]=0

* integrator 1, common-mode loop 2
alter @v.xmod.xamp1.vcmfb2[acmag]=1
ac dec 40 1meg 10g
wrdata high_cm_int1_cmfb2_v.txt v(xmod.xamp1.cmfb2_out) v(xmod.xamp1.cmfb2_gate)
alter @v.xmod.xamp1.vcmfb2[acmag]=0
alter @iinject_amp1_cmfb2[acmag]=1
ac dec 40 1meg 10g
wrdata high_cm_int1_cmfb2_i.txt i(v.xmod.xamp1.vcmfb2)
alter @iinject_amp1_cmfb2[acmag]=0


* report analysis time
rusage time
.endc
.end
