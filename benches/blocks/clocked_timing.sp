Thimod clocked blocks timing
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/thimod_clkbuf.spice
.include ../../cells/thimod_comparator.spice
.include ../../cells/thimod_dff.spice

.param vdd=1.8

* supply the cells under test apart from loads and the DFF copy
vdd vdd 0 {vdd}
vaux vaux 0 {vdd}
vcm cm 0 {vdd/2}

* drive the clock through 50 ohm
vclk clk_src 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rclk clk_src clk_in 50
xbuf clk_in 0 clk vdd 0 thimod_clkbuf
cw_clk clk 0 5f

* alternate the input sign, 1 mV for four cycles, then 1 V
vinp inp_src cm pwl(0 0.5m 9n 0.5m 9.1n -0.5m 19n -0.5m 19.1n 0.5m 29n 0.5m 29.1n -0.5m
+ 39n -0.5m 39.1n 0.5 49n 0.5 49.1n -0.5 59n -0.5 59.1n 0.5 69n 0.5 69.1n -0.5 79n -0.5 79.1n 0.5)
vinn inn_src cm pwl(0 -0.5m 9n -0.5m 9.1n 0.5m 19n 0.5m 19.1n -0.5m 29n -0.5m 29.1n 0.5m
+ 39n 0.5m 39.1n -0.5 49n -0.5 49.1n 0.5 59n 0.5 59.1n -0.5 69n -0.5 69.1n 0.5 79n 0.5 79.1n -0.5)
rinp inp_src inp 100
rinn inn_src inn 100

* chain comparator and DFF
xcomp inp inn clk cq cqb vdd 0 thimod_comparator
xdff cq clk 0 dq dqb vdd 0 thimod_dff

* load each output with two DAC driver inverters and wire
xlq1 dq dl1 vaux load_inverter
xlq2 dq dl2 vaux load_inverter
xlb1 dqb dl3 vaux load_inverter
xlb2 dqb dl4 vaux load_inverter
cw_dq dq 0 10f
cw_dqb dqb 0 10f

.subckt load_inverter in out vdd
xn out in 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends load_inverter

* copy the clock load and the loaded DFF for setup and hold
rclk2 clk_src clk2_in 50
xbuf2 clk2_in 0 clk2 vaux 0 thimod_clkbuf
cw_clk2 clk2 0 5f
vcp2 c2p cm 10m
xcomp2 c2p cm clk2 c2q c2qb vaux 0 thimod_comparator
vdata data_src 0 pulse(0 {vdd} 12n 100p 100p 50n 100n)
rdata data_src d2 100
xdff2 d2 clk2 0 q2 qb2 vaux 0 thimod_dff
xlc1 q2 dl5 vaux load_inverter
xlc2 q2 dl6 vaux load_inverter
xlc3 qb2 dl7 vaux load_inverter
xlc4 qb2 dl8 vaux load_inverter
cw_q2 q2 0 10f
cw_qb2 qb2 0 10f

.control
set num_threads=1
save v(vdd) i(vdd) v(clk_in) v(clk) v(cq) v(dq) v(dqb) v(clk2)
tran 20p 95n

* find the supply and edge times
meas tran vsup avg v(vdd) from=1n to=2n
let half = vsup/2
let high = 0.8*vsup
let low = 0.2*vsup
meas tran tin when v(clk_in)=$&half rise=2
meas tran tout when v(clk)=$&half rise=2
meas tran tinf when v(clk_in)=$&half fall=2
meas tran toutf when v(clk)=$&half fall=2
meas tran tr20 when v(clk)=$&low rise=2
meas tran tr80 when v(clk)=$&high rise=2
meas tran tf80 when v(clk)=$&high fall=2
meas tran tf20 when v(clk)=$&low fall=2
meas tran tedge2 when v(clk2)=$&half rise=2
meas tran iavg avg i(vdd) from=12.05n to=92.05n

* measure comparator and DFF delays per edge
* A decision counts only if it lands within its own high phase, and a DFF
* edge only if q and qb both switch within the cycle, so that a wrong
* decision cannot pass as a long delay. The large-overdrive figure starts
* at the second large cycle, which toggles whatever the comparator offset.
let delay1 = 0
let delaymin = 1
let tcq = 0
let skew = 0
let count1 = 0
let countmin = 0
let countdff = 0
let k = 1
while k < 10
  let tstart = 10n*k + 1n
  let te = -1
  let tc = -1
  let tq = -1
  let tqb = -1
  meas tran te when v(clk)=$&half rise=1 td=$&tstart
  if k < 9
    meas tran tc when v(cq)=$&half cross=1 td=$&tstart
  end
  meas tran tq when v(dq)=$&half cross=1 td=$&tstart
  meas tran tqb when v(dqb)=$&half cross=1 td=$&tstart
  if te > 0
    if k < 9
      if tc > te
        if tc < te + 4.9n
          if k < 4
            let delay1 = max(delay1, tc - te)
            let count1 = count1 + 1
          end
          if k > 4
            let delaymin = min(delaymin, tc - te)
            let countmin = countmin + 1
          end
        end
      end
    end
    if k > 1
      if tq > te
        if tqb > te
          if tq < te + 5n
            if tqb < te + 5n
              let tcq = max(tcq, max(tq - te, tqb - te))
              let skew = max(skew, abs(tq - tqb))
              let countdff = countdff + 1
            end
          end
        end
      end
    end
  end
  let k = k + 1
end
let clkbuf_delay_ns = (tout - tin)*1e9
let clkbuf_fall_delay_ns = (toutf - tinf)*1e9
let clk_rise_ns = (tr80 - tr20)*1e9
let clk_fall_ns = (tf20 - tf80)*1e9
let power_mw = -iavg*vsup*1e3
let comp_delay_1mv_ns = delay1*1e9
let comp_delay_min_ns = delaymin*1e9
let dff_tcq_ns = tcq*1e9
let q_qb_skew_ps = skew*1e12
print clkbuf_delay_ns clkbuf_fall_delay_ns clk_rise_ns clk_fall_ns
if count1 = 3
  print comp_delay_1mv_ns
else
  echo "only $&count1 of 3 decisions at 1 mV valid, not printed"
end
if countmin = 4
  print comp_delay_min_ns
else
  echo "only $&countmin of 4 decisions at 1 V valid, not printed"
end
if countdff > 3
  print dff_tcq_ns q_qb_skew_ps
else
  echo "only $&countdff DFF edges valid, not printed"
end
print power_mw
echo "main run done, searching setup and hold"

* keep edge and supply figures for the DFF copy runs
option noinit
set keep_half = $&half
set keep_vsup = $&vsup
set keep_tedge = $&tedge2
set keep_delaymin = $&delaymin
set keep_count = $&countmin
setplot const
let half = $keep_half
let vsup = $keep_vsup
let tedge2 = $keep_tedge
let delaymin = $keep_delaymin
let count = $keep_count
save v(q2)

* bisect setup and hold on the DFF copy for both data polarities
* Hold is the latest data change after the edge that moves q by more than
* 10% of vdd. Setup is the latest change before the edge that still keeps
* t_cq within 10% of its settled value.
let holdmax = -1
let setupmax = -1
let tcqref = 1
let valid = 1
let mode = 0
while mode < 4
  let va = vsup*(mode % 2)
  let vb = vsup - va
  let ishold = mode lt 2
  let lo = -0.3n
  let hi = 0.3n
  let n = -2
  if ishold = 0
    let hi = 0.6n
    let n = -3
  end
  while n < 8
    let delta = (lo + hi)/2
    if n = -3
      let delta = 2n
    end
    if n = -2
      let delta = hi
    end
    if n = -1
      let delta = lo
    end
    let tdata = tedge2 + delta - 50p
    if ishold = 0
      let tdata = tedge2 - delta - 50p
    end
    let wave = vector(7)
    let wave[0] = va
    let wave[1] = vb
    let wave[2] = tdata
    let wave[3] = 100p
    let wave[4] = 100p
    let wave[5] = 50n
    let wave[6] = 100n
    alter @vdata[pulse] = wave
    tran 20p 14.5n
    let tfrom = tedge2 - 0.2n
    let good = 0
    if ishold
      meas tran qmax max v(q2) from=$&tfrom to=14.5n
      meas tran qmin min v(q2) from=$&tfrom to=14.5n
      if va = 0
        let good = qmax lt 0.1*vsup
      else
        let good = qmin gt 0.9*vsup
      end
    end
    if n = -3
      let tq2 = -1
      meas tran tq2 when v(q2)=$&half cross=1 td=$&tfrom
      let tcqref = tq2 - tedge2
      if tq2 < tedge2
        let valid = 0
      end
    end
    if ishold = 0
      let tcheck = tedge2 + 1.1*tcqref
      meas tran qcheck find v(q2) at=$&tcheck
      let good = abs(qcheck - vb) lt half
    end
    if n = -2
      if good = 0
        let valid = 0
      end
    end
    if n = -1
      if good
        let valid = 0
      end
    end
    if n > -1
      if good
        let hi = delta
      else
        let lo = delta
      end
    end
    destroy $curplot
    setplot const
    let n = n + 1
  end
  echo "DFF copy case $&mode of 4 done"
  if ishold
    let holdmax = max(holdmax, hi)
  else
    let setupmax = max(setupmax, hi)
  end
  let mode = mode + 1
end
let dff_hold_ns = holdmax*1e9
let dff_setup_ns = setupmax*1e9
if valid
  print dff_setup_ns dff_hold_ns
  if count = 4
    let hold_margin_ns = delaymin*1e9 - dff_hold_ns - 0.1
    print hold_margin_ns
  end
else
  echo "setup or hold search left its range, not printed"
end
.endc
.end
