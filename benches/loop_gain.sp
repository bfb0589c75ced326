Thimod integrator and common-mode loop gains
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/thimod_opamp.spice
.include ../cells/thimod_comparator.spice
.include ../cells/thimod_dff.spice
.include ../cells/thimod_dac.spice
.include ../cells/thimod_bias.spice
.include ../cells/thimod_clkbuf.spice
.include ../cells/thimod_outbuf.spice
.include ../cells/thimod_modulator.spice

* The loops are broken in copies of the op-amp and top-level netlists that python3 -m thimod.loopgain
* writes into the run folder. Each op-amp output then reaches its integrator through a net y1p_amp
* (y1n_amp, y2p_amp, y2n_amp), and each common-mode loop reaches the gates it drives through a net
* cmfb1_load (cmfb2_load). The same cut works on the extracted op-amp, whose labelled nets keep these names.

* Clock held low, so the DFF and the DAC inputs stay static
.param vdd=1.8
.param period=10n
.param input_cm={vdd/2} amplitude=0 frequency=1meg phase=0
.include modulator_harness.spice
* Pull-ups hold the flip-flop and the SR latch with q high, because a symmetric solve otherwise
* lands on their metastable point. In that state the pull-ups carry no current.
rhold_dout xmod.q vdd 1k
rhold_decision xmod.cmp_q vdd 1k

* Loop probes
vprobe1p xmod.y1p_amp xmod.y1p 0
vprobe1n xmod.y1n_amp xmod.y1n 0
vprobe2p xmod.y2p_amp xmod.y2p 0
vprobe2n xmod.y2n_amp xmod.y2n 0
vprobe_amp1_cmfb1 xmod.xamp1.cmfb1_gate xmod.xamp1.cmfb1_load 0
vprobe_amp1_cmfb2 xmod.xamp1.cmfb2_gate xmod.xamp1.cmfb2_load 0
vprobe_amp2_cmfb1 xmod.xamp2.cmfb1_gate xmod.xamp2.cmfb1_load 0
vprobe_amp2_cmfb2 xmod.xamp2.cmfb2_gate xmod.xamp2.cmfb2_load 0

* DC paths across the integrating capacitors, on the load side of the probes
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
iinject_amp1_cmfb1 0 xmod.xamp1.cmfb1_load dc 0 ac 0
iinject_amp1_cmfb2 0 xmod.xamp1.cmfb2_load dc 0 ac 0
iinject_amp2_cmfb1 0 xmod.xamp2.cmfb1_load dc 0 ac 0
iinject_amp2_cmfb2 0 xmod.xamp2.cmfb2_load dc 0 ac 0

.control
set num_threads=1

* op-amp 1's input common mode: at VCM, 50 mV below, 50 mV above
* Each input sits at the far output plus its shift source, so a shift of -50 mV alone would put the
* inputs 50 mV below op-amp 1's output common mode, which lies 3 to 27 mV above VCM. Two corrections
* from the operating point bring the input common mode to the target within a fraction of a mV.
let targets = vector(3) * 0
let targets[1] = -0.05
let targets[2] = 0.05
let index = 0
foreach setting nominal low_cm high_cm
  let target = targets[index]
  let index = index + 1
  let shift = target
  foreach pass 1 2 3
    alter vshift1p dc=$&shift
    alter vshift1n dc=$&shift
    op
    let shift = shift + target - ((v(xmod.x1p) + v(xmod.x1n)) / 2 - v(xmod.vcm))
  end
  wrdata {$setting}_op.txt v(xmod.y1p) v(xmod.y1n) v(xmod.y2p) v(xmod.y2n) v(xmod.vcm)
  wrdata {$setting}_input.txt v(xmod.x1p) v(xmod.x1n) v(xmod.vcm)

  * integrator loops, driven in antiphase on both sides
  foreach stage 1 2
    alter @vprobe{$stage}p[acmag]=1
    alter @vprobe{$stage}n[acmag]=1
    alter @vprobe{$stage}n[acphase]=180
    ac dec 40 1meg 10g
    wrdata {$setting}_int{$stage}_v.txt v(xmod.y{$stage}p_amp) v(xmod.y{$stage}n_amp) v(xmod.y{$stage}p) v(xmod.y{$stage}n)
    alter @vprobe{$stage}p[acmag]=0
    alter @vprobe{$stage}n[acmag]=0
    alter @iinject{$stage}p[acmag]=1
    alter @iinject{$stage}n[acmag]=1
    alter @iinject{$stage}n[acphase]=180
    ac dec 40 1meg 10g
    wrdata {$setting}_int{$stage}_i.txt i(vprobe{$stage}p) i(vprobe{$stage}n)
    alter @iinject{$stage}p[acmag]=0
    alter @iinject{$stage}n[acmag]=0
  end

  * common-mode loops of both op-amps
  * These sweeps start at 10 kHz, because op-amp 1's first-stage loop has a resonant
  * pole pair near 1 MHz at ss, 1.62 V, -40 C with its inputs low.
  foreach amp 1 2
    foreach loop cmfb1 cmfb2
      alter @vprobe_amp{$amp}_{$loop}[acmag]=1
      ac dec 40 10k 10g
      wrdata {$setting}_int{$amp}_{$loop}_v.txt v(xmod.xamp{$amp}.{$loop}_gate) v(xmod.xamp{$amp}.{$loop}_load)
      alter @vprobe_amp{$amp}_{$loop}[acmag]=0
      alter @iinject_amp{$amp}_{$loop}[acmag]=1
      ac dec 40 10k 10g
      wrdata {$setting}_int{$amp}_{$loop}_i.txt i(vprobe_amp{$amp}_{$loop})
      alter @iinject_amp{$amp}_{$loop}[acmag]=0
    end
  end
end

* report analysis time
rusage time
.endc
.end
