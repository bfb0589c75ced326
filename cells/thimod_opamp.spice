* Thimod integrator op-amp

.subckt thimod_opamp inp inn outp outn vcm ibias pd vdd vss

* bias input and power-down inverter
* Matched: every mirror from xmbias, same finger width and length
xmbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA reference unit, one 10 um finger: half the current density of a 5 um finger, so every tail of the mirror keeps about 20 mV more headroom at ss, 1.62 V, -40 C
xmpdinvp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter, static
xmpdinvn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter, static

* stage 1
* Matched: xm1a xm1b, common-centroid ABBA with dummies, interleaved with xm7a xm7b
xm1a stage1_n inp tail1 vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ low Vt near weak inversion, W/L = 120 keeps VGS 22 mV below a 30/0.75 pair, which the tail needs at the low input common mode; gm1 for 15 nV/rtHz at 105 C
xm1b stage1_p inn tail1 vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ matched to xm1a
xmtail1 tail1 ibias vss vss sky130_fd_pr__nfet_01v8 w=50 l=1 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74 $ 50 uA, 5 reference units
* Matched: xm3a xm3b xmc1d, interdigitated
xm3a stage1_n cmfb1_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.5 nf=5 ad=1.566 as=1.566 pd=12.54 ps=12.54 $ current load, strong inversion so its gm and noise stay below gm1; L=0.5 lowers the first-stage common-mode impedance that the tail loop closes through
xm3b stage1_p cmfb1_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.5 nf=5 ad=1.566 as=1.566 pd=12.54 ps=12.54 $ matched to xm3a

* compensation, tau1 = C/gm1
* Draw the bottom plates on the vdd side.
xcca stage1_n vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, puts the feedforward corner near UGF/8 and the cmfb1 dominant pole here
xccb stage1_p vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ matched to xcca

* stage 2 and feedforward pair
* Matched: xm7a xm7b, common-centroid ABBA with dummies
* Matched: xm11a xm11b xmc2d xmc2e, interdigitated
xm5a outp stage1_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.75 nf=5 ad=5.22 as=5.22 pd=37.74 ps=37.74 $ 5 replica units, about 55 uA, gm5 about gm7/1.5, L for output resistance
xm5b outn stage1_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.75 nf=5 ad=5.22 as=5.22 pd=37.74 ps=37.74 $ matched to xm5a
xm7a outn inp tail_ff vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ gm7 sets the UGF, L=0.35 trades input capacitance against output resistance
xm7b outp inn tail_ff vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ matched to xm7a
xmtailff tail_ff ibias vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 80 uA, 8 reference units
xm9a outp ibias vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 40 uA, 4 reference units, low saturation voltage for the output swing
xm9b outn ibias vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ matched to xm9a
xm11a outp cmfb2_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=1 nf=3 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ about 20 uA, supplies what xm9a and xm7b take beyond xm5a, L=1 keeps the ratio to xmc2d, its 45 uA maximum exceeds xm9a so the outputs cannot latch low
xm11b outn cmfb2_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=1 nf=3 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ matched to xm11a

* replica of the stage 2 device
* Matched: xmrep with the fingers of xm5a xm5b, interdigitated
xmrep replica replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.75 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one finger of xm5a at 10 uA, sets the stage 1 common mode
xmrepsink replica ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA, one reference unit

* stage 1 common-mode feedback
* Matched: xmc1a xmc1b, common-centroid ABBA with dummies, and xrs1a xrs1b, xcs1a xcs1b side by side
xrs1a stage1_n sense1 vss sky130_fd_pr__res_high_po w=0.35 l=500 $ about 500 kOhm so the sense path barely loads stage 1
xrs1b stage1_p sense1 vss sky130_fd_pr__res_high_po w=0.35 l=500 $ matched to xrs1a
xcs1a stage1_n sense1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, zero at 6 MHz
xcs1b stage1_p sense1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ matched to xcs1a
xmc1a vdd sense1 tail_c1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vt, weak inversion, tail keeps 0.1 V at ss, 1.62 V, -40 C
xmc1b cmfb1_gate replica tail_c1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xmc1a
xmtailc1 tail_c1 ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 20 uA, 2 reference units
xmc1d cmfb1_gate cmfb1_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=0.5 nf=2 ad=0.522 as=1.044 pd=4.18 ps=8.36 $ 2 fingers of a load, a low mirror ratio keeps the cmfb1 pole high

* output common-mode feedback
* Matched: xmc2a xmc2b, common-centroid ABBA with dummies, and xrs2a xrs2b, xcs2a xcs2b side by side
xrs2a outp sense2 vss sky130_fd_pr__res_high_po w=0.35 l=200 $ about 200 kOhm against the 32 kOhm load
xrs2b outn sense2 vss sky130_fd_pr__res_high_po w=0.35 l=200 $ matched to xrs2a
xcs2a outp sense2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, small because it loads the output
xcs2b outn sense2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ matched to xcs2a
xmc2a cmfb2_dummy sense2 tail_c2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low Vt for the 0.81 V gate level at 1.62 V, moderate inversion for gain
xmc2b cmfb2_gate vcm tail_c2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to xmc2a
xmtailc2 tail_c2 ibias vss vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ 30 uA, 3 reference units
xmc2d cmfb2_gate cmfb2_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 2 fingers of xm11a
xmc2e cmfb2_dummy cmfb2_dummy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ copy of xmc2d, balances the pair drain voltages

* power-down clamps
* Every bias gate goes to its off rail and the outputs go to vss while pd is high.
xmsw_bias ibias pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, no current when on
xmsw_rep replica pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, no current when on
xmsw_cmfb1 cmfb1_gate pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, no current when on
xmsw_stage1n stage1_n pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, no current when on
xmsw_stage1p stage1_p pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, no current when on
xmsw_cmfb2 cmfb2_gate pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, no current when on
xmsw_outp outp pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, no current when on
xmsw_outn outn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, no current when on

.ends thimod_opamp
