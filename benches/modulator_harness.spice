* Modulator harness

* Supply, power-down and clock
* pd_start = 1 holds pd high from the start until pd_release. The default
* release lies far beyond every run, so pd stays low.
.param pd_start=0 pd_release=1
vsupply vdd 0 {vdd}
vpd pd 0 pwl(0 {vdd*pd_start} {pd_release} {vdd*pd_start} {pd_release+100p} 0)
vclock clock_source 0 pulse(0 {vdd} 5n 100p 100p {period/2-100p} {period})
rclock clock_source clk 50

* Differential input through 100 Ohm a side
vinput_p input_p 0 sin({input_cm} {amplitude/2} {frequency} 0 0 {phase})
vinput_n input_n 0 sin({input_cm} {-amplitude/2} {frequency} 0 0 {phase})
rsource_p input_p vinp 100
rsource_n input_n vinn 100

* Device under test, pins at their stated load
xmod vinp vinn clk pd dout doutb vdd 0 thimod_modulator
cdout dout 0 150f
cdoutb doutb 0 150f

* Starting state
* The defaults are the defined start: integrator capacitors at 0 V, DFF
* output and pending decision high. y1_start and y2_start are differential
* volts, dout_start and decision_start are 1 for high and 0 for low. Set them
* with .param after this file, since the last definition is the one used.
.param y1_start=0 y2_start=0 dout_start=1 decision_start=1
.ic v(xmod.y1p)={vdd/2+y1_start/2} v(xmod.y1n)={vdd/2-y1_start/2} v(xmod.y2p)={vdd/2+y2_start/2} v(xmod.y2n)={vdd/2-y2_start/2}
.ic v(xmod.x1p)={vdd/4+input_cm/2} v(xmod.x1n)={vdd/4+input_cm/2} v(xmod.x2p)={vdd/2} v(xmod.x2n)={vdd/2}
.ic v(xmod.q)={vdd*dout_start} v(xmod.qb)={vdd*(1-dout_start)} v(dout)={vdd*dout_start} v(doutb)={vdd*(1-dout_start)}
.ic v(xmod.cmp_q)={vdd*decision_start} v(xmod.cmp_qb)={vdd*(1-decision_start)}
.ic v(xmod.xcmp.outa)={vdd} v(xmod.xcmp.outb)={vdd} v(xmod.xcmp.ia)=0 v(xmod.xcmp.ib)=0 v(xmod.xcmp.sn)={vdd} v(xmod.xcmp.rn)={vdd}
.ic v(xmod.xdff.dn)={vdd*(1-decision_start)} v(xmod.xdff.m)={vdd*(1-decision_start)} v(xmod.xdff.x)={vdd*decision_start} v(xmod.xdff.y)={vdd*(1-decision_start)}
.ic v(xmod.xdff.sa)={vdd*(1-dout_start)} v(xmod.xdff.sb)={vdd*dout_start}
