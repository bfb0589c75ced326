Thimod DAC driver strength and edges
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/thimod_dac.spice

.param vdd=1.8

vsupply vdd 0 {vdd}
vcommon common 0 {vdd/2}

* DFF output inverters as drawn in the flip-flop, fed through 50 Ohm with 100 ps edges
vdata data_source 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
vdatab datab_source 0 pulse({vdd} 0 2n 100p 100p 9.9n 20n)
rdata data_source data_in 50
rdatab datab_source datab_in 50
xmdp d data_in vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmdn d data_in 0 0 sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmdbp db datab_in vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmdbn db datab_in 0 0 sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18

* DAC into the virtual grounds, each port current read at the bench
xdac d db outer_p outer_n inner_p inner_n vdd 0 thimod_dac
vouter_p outer_p common 0
vouter_n outer_n common 0
vinner_p inner_p common 0
vinner_n inner_n common 0

.control
set num_threads=1
save v(vdd) v(d) v(db) v(xdac.drive_outer_p) v(xdac.drive_outer_n) v(xdac.drive_inner_p) v(xdac.drive_inner_n)
save i(vouter_p) i(vouter_n) i(vinner_p) i(vinner_n)
tran 5p 22n 0 5p

let vsup = v(vdd)[0]
let v10 = 0.1 * vsup
let v90 = 0.9 * vsup
let v50 = 0.5 * vsup
let rdrv_worst = 0
let rise_worst = 0
let fall_worst = 0
let edge_diff_worst = 0
let edges_ok = 1
let index = 0
foreach port outer_p outer_n inner_p inner_n
  let index = index + 1

  * measure on-resistance in both states
  foreach at 10n 20n
    meas tran v_drive find v(xdac.drive_{$port}) at=$at
    meas tran i_port find i(v{$port}) at=$at
    let r_resistor = (v_drive - vsup / 2) / i_port
    let r_on = v_drive / abs(i_port)
    if v_drive gt vsup / 2
      let r_on = (vsup - v_drive) / abs(i_port)
    end
    let share = r_on / r_resistor
    if share gt rdrv_worst
      let rdrv_worst = share
    end
    echo "driver $port at $at: on-resistance $&r_on Ohm, resistor $&r_resistor Ohm"
  end
  if index eq 1
    let rd1_kohm = r_resistor / 1000
  end
  if index eq 3
    let rd2_kohm = r_resistor / 1000
  end

  * measure 10-90% edges at the driver output
  let t_rise = -1
  let t_fall = -1
  meas tran t_rise trig v(xdac.drive_{$port}) val=$&v10 rise=1 targ v(xdac.drive_{$port}) val=$&v90 rise=1
  meas tran t_fall trig v(xdac.drive_{$port}) val=$&v90 fall=1 targ v(xdac.drive_{$port}) val=$&v10 fall=1
  if (t_rise le 0) or (t_fall le 0)
    let edges_ok = 0
  else
    let t_diff = abs(t_rise - t_fall)
    echo "driver $port: rise $&t_rise s, fall $&t_fall s"
    if t_rise gt rise_worst
      let rise_worst = t_rise
    end
    if t_fall gt fall_worst
      let fall_worst = t_fall
    end
    if t_diff gt edge_diff_worst
      let edge_diff_worst = t_diff
    end
  end
end

* measure the outer_p delay from d
let delay_rise = -1
let delay_fall = -1
meas tran delay_fall trig v(d) val=$&v50 rise=1 targ v(xdac.drive_outer_p) val=$&v50 fall=1
meas tran delay_rise trig v(d) val=$&v50 fall=1 targ v(xdac.drive_outer_p) val=$&v50 rise=1
if (delay_rise le 0) or (delay_fall le 0)
  let edges_ok = 0
end

* report
let rdrv_pct = rdrv_worst * 100
echo "rdrv_pct = $&rdrv_pct"
echo "rd1_kohm = $&rd1_kohm"
echo "rd2_kohm = $&rd2_kohm"
if edges_ok
  let rise_ps = rise_worst * 1e12
  let fall_ps = fall_worst * 1e12
  let edge_diff_ps = edge_diff_worst * 1e12
  echo "rise_ps = $&rise_ps"
  echo "fall_ps = $&fall_ps"
  echo "edge_diff_ps = $&edge_diff_ps"
  let delay_rise_ps = delay_rise * 1e12
  let delay_fall_ps = delay_fall * 1e12
  echo "delay_rise_ps = $&delay_rise_ps"
  echo "delay_fall_ps = $&delay_fall_ps"
end
.endc

.end
