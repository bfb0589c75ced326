* Thimod feedback DAC

* One rail-to-rail driver
* Three tapered inverters, so the flip-flop sees a small load and the output
* edges are set here. Three stages keep the inversion of a single inverter.
.subckt thimod_dac_driver in out vdd vss
xmp1 first in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small input stage, p/n ratio set for equal rise and fall delay
xmn1 first in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small input stage, light load on the flip-flop output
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
xrd2p drive_inner_p inner_p vss sky130_fd_pr__res_high_po w=0.69 l=115.66 $ Rd2 = 55 kOhm at 27 C
xrd2n drive_inner_n inner_n vss sky130_fd_pr__res_high_po w=0.69 l=115.66 $ Rd2 = 55 kOhm at 27 C

.ends thimod_dac
