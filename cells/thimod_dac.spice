* Thimod feedback DAC

.subckt thimod_dac d db outer_p outer_n inner_p inner_n vdd vss

* Each driver is three tapered inverters, so the flip-flop sees a small load and the
* output edges are set here. Three stages keep the inversion of a single inverter.
* Matched: the four drivers are identical copies with equal output wiring.

* outer drivers
xmp1_outer_p first_outer_p d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small input stage, p/n ratio set for equal rise and fall delay
xmn1_outer_p first_outer_p d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small input stage, light load on the flip-flop output
xmp2_outer_p second_outer_p first_outer_p vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ taper of about 3, p/n ratio set for equal rise and fall at the output
xmn2_outer_p second_outer_p first_outer_p vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ taper of about 3, p/n ratio set for equal rise and fall at the output
xmp3_outer_p drive_outer_p second_outer_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74 $ on-resistance at most 0.4% of Rd1 at ss, 1.62 V
xmn3_outer_p drive_outer_p second_outer_p vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=0.58 ps=7.16 $ on-resistance at most 0.4% of Rd1 at ss, 1.62 V, 105 C

xmp1_outer_n first_outer_n db vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the outer_p driver
xmn1_outer_n first_outer_n db vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the outer_p driver
xmp2_outer_n second_outer_n first_outer_n vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as the outer_p driver
xmn2_outer_n second_outer_n first_outer_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as the outer_p driver
xmp3_outer_n drive_outer_n second_outer_n vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74 $ same as the outer_p driver
xmn3_outer_n drive_outer_n second_outer_n vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=0.58 ps=7.16 $ same as the outer_p driver

* inner drivers
xmp1_inner_p first_inner_p d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the outer_p driver
xmn1_inner_p first_inner_p d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the outer_p driver
xmp2_inner_p second_inner_p first_inner_p vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as the outer_p driver
xmn2_inner_p second_inner_p first_inner_p vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as the outer_p driver
xmp3_inner_p drive_inner_p second_inner_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74 $ same as the outer_p driver
xmn3_inner_p drive_inner_p second_inner_p vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=0.58 ps=7.16 $ same as the outer_p driver

xmp1_inner_n first_inner_n db vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the outer_p driver
xmn1_inner_n first_inner_n db vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the outer_p driver
xmp2_inner_n second_inner_n first_inner_n vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as the outer_p driver
xmn2_inner_n second_inner_n first_inner_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as the outer_p driver
xmp3_inner_n drive_inner_n second_inner_n vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74 $ same as the outer_p driver
xmn3_inner_n drive_inner_n second_inner_n vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=0.58 ps=7.16 $ same as the outer_p driver

* feedback resistors
* Matched: xrd1p, xrd1n and the input resistors of the top level share one unit geometry and one array
xrd1p drive_outer_p outer_p vss sky130_fd_pr__res_high_po w=0.69 l=105.05 $ Rd1 = 50 kOhm at 27 C, same unit as Rin
xrd1n drive_outer_n outer_n vss sky130_fd_pr__res_high_po w=0.69 l=105.05 $ Rd1 = 50 kOhm at 27 C, same unit as Rin
xrd2p drive_inner_p inner_p vss sky130_fd_pr__res_high_po w=0.69 l=115.66 $ Rd2 = 55 kOhm at 27 C
xrd2n drive_inner_n inner_n vss sky130_fd_pr__res_high_po w=0.69 l=115.66 $ Rd2 = 55 kOhm at 27 C

.ends thimod_dac
