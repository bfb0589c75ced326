* Thimod feedback DAC

* One rail-to-rail driver
* Two long-channel inverters delay the DAC step, then three tapered inverters
* set the output edges. Five stages keep the inversion of a single inverter.
.subckt thimod_dac_driver in out vdd vss

* delay the step
* The loop holds 3-clock runs (fs/6) when the DAC steps too soon after the
* sampling edge, most of all where RC is high. The long channels add 0.7 to
* 0.8 ns at ss, 1.62 V and 0.3 to 0.45 ns at ff, 1.98 V, so the delay is
* largest where RC is high and r is low.
xdp1 late in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ l sets the delay, twice the NMOS width for similar edges
xdn1 late in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l sets the delay, minimum width for a light flip-flop load
xdp2 delayed late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xdp1, so both edges pass one slow NMOS and one slow PMOS
xdn2 delayed late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xdn1

* drive the resistor
xmp1 first delayed vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small input stage, p/n ratio set for equal rise and fall delay
xmn1 first delayed vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small input stage, light load on the delay stage
xmp2 second first vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ taper of about 3, p/n ratio set for equal rise and fall at the output
xmn2 second first vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ taper of about 3, p/n ratio set for equal rise and fall at the output
xmp3 out second vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ on-resistance at most 0.4% of Rd1 at ss, 1.62 V
xmn3 out second vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ on-resistance at most 0.4% of Rd1 at ss, 1.62 V, 105 C
.ends thimod_dac_driver

.subckt thimod_dac d db outer_p outer_n inner_p inner_n vdd vss

* drivers
* Matched: four identical copies with equal output wiring
xdrive_outer_p d drive_outer_p vdd vss thimod_dac_driver
xdrive_outer_n db drive_outer_n vdd vss thimod_dac_driver
xdrive_inner_p d drive_inner_p vdd vss thimod_dac_driver
xdrive_inner_n db drive_inner_n vdd vss thimod_dac_driver

* feedback resistors
* Matched: xrd1p, xrd1n and the input resistors of the top level share one unit geometry and one array
xrd1p drive_outer_p outer_p vss sky130_fd_pr__res_high_po w=0.69 l=105.05 $ Rd1 = 50 kOhm at 27 C, same unit as Rin
xrd1n drive_outer_n outer_n vss sky130_fd_pr__res_high_po w=0.69 l=105.05 $ Rd1 = 50 kOhm at 27 C, same unit as Rin
xrd2p drive_inner_p inner_p vss sky130_fd_pr__res_high_po w=0.69 l=100.44 $ Rd2 = 47.8 kOhm at 27 C, c3 1.15 times that of 55 kOhm, which the pattern analysis needs to keep the low-RC carrier above 10.5 MHz
xrd2n drive_inner_n inner_n vss sky130_fd_pr__res_high_po w=0.69 l=100.44 $ Rd2 = 47.8 kOhm at 27 C

.ends thimod_dac
