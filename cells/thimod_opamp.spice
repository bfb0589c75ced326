* Thimod integrator op-amp

.subckt thimod_opamp inp inn outp outn vcm ibias pd vdd vss

* bias input and power-down inverter
xmbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ mirror reference, 10 uA in moderate inversion for a 0.12 V tail saturation voltage
xmpdinvp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic only
xmpdinvn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic only

* stage 1
* Matched: xm1a xm1b, common-centroid ABBA with dummies, interleaved with xm7a xm7b
xm1a stage1_n inp tail1 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.75 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ low Vt, moderate inversion, gm1 for 15 nV/rtHz, area for flicker
xm1b stage1_p inn tail1 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.75 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ matched to xm1a
xmtail1 tail1 ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 40 uA, 4 reference units
xm3a stage1_n cmfb1_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.2 l=0.75 nf=4 ad=1.044 as=1.566 pd=8.36 ps=12.54 $ current load, strong inversion so its gm and noise stay below gm1
xm3b stage1_p cmfb1_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.2 l=0.75 nf=4 ad=1.044 as=1.566 pd=8.36 ps=12.54 $ matched to xm3a

* compensation, tau1 = C/gm1
xcca stage1_n vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ sets the feedforward corner below a third of the UGF
xccb stage1_p vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ matched to xcca

* stage 2 and feedforward pair
* Matched: xm7a xm7b, common-centroid ABBA with dummies
xm5a outp stage1_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.75 nf=5 ad=5.22 as=5.22 pd=37.74 ps=37.74 $ gm5, 5 replica units
xm5b outn stage1_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.75 nf=5 ad=5.22 as=5.22 pd=37.74 ps=37.74 $ matched to xm5a
xm7a outn inp tail_ff vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ gm7 sets the UGF, short channel for low input capacitance
xm7b outp inn tail_ff vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ matched to xm7a
xmtailff tail_ff ibias vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ 80 uA, 8 reference units
xm9a outp ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 40 uA, 4 reference units, low saturation voltage for the output swing
xm9b outn ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ matched to xm9a
xm11a outp cmfb2_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.5 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ supplies what xm9a and xm7b take beyond xm5a, set by the output common-mode loop
xm11b outn cmfb2_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.5 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ matched to xm11a

* replica of the stage 2 device
xmrep replica replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.75 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one unit of xm5a at 10 uA, sets the stage 1 common mode
xmrepsink replica ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one reference unit

* stage 1 common-mode feedback
* Matched: xmc1a xmc1b, common-centroid ABBA with dummies
xrs1a stage1_n sense1 vss sky130_fd_pr__res_high_po w=0.35 l=500 $ far above the stage 1 output resistance
xrs1b stage1_p sense1 vss sky130_fd_pr__res_high_po w=0.35 l=500 $ matched to xrs1a
xcs1a stage1_n sense1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ bypasses the sense resistor above a few MHz
xcs1b stage1_p sense1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ matched to xcs1a
xmc1a vdd sense1 tail_c1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low Vt for headroom at the low supply
xmc1b cmfb1_out replica tail_c1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xmc1a
xmtailc1 tail_c1 ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 uA
xmc1d cmfb1_out cmfb1_out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.75 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ one third of a load, sets the mirror ratio
vcmfb1 cmfb1_out cmfb1_gate 0

* output common-mode feedback
* Matched: xmc2a xmc2b, common-centroid ABBA with dummies
xrs2a outp sense2 vss sky130_fd_pr__res_high_po w=0.35 l=200 $ well above the 32 kOhm load
xrs2b outn sense2 vss sky130_fd_pr__res_high_po w=0.35 l=200 $ matched to xrs2a
xcs2a outp sense2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ small, it loads the output
xcs2b outn sense2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ matched to xcs2a
xmc2a cmfb2_dummy sense2 tail_c2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low Vt for headroom at the low supply
xmc2b cmfb2_out vcm tail_c2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to xmc2a
xmtailc2 tail_c2 ibias vss vss sky130_fd_pr__nfet_01v8 w=15 l=1 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ 30 uA
xmc2d cmfb2_out cmfb2_out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ 2 fingers of xm11a
xmc2e cmfb2_dummy cmfb2_dummy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ copy of xmc2d, balances the pair drain voltages
vcmfb2 cmfb2_out cmfb2_gate 0

* power-down clamps
xmsw_bias ibias pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xmsw_rep replica pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xmsw_cmfb1 cmfb1_gate pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xmsw_stage1n stage1_n pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xmsw_stage1p stage1_p pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xmsw_cmfb2 cmfb2_gate pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xmsw_outp outp pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xmsw_outn outn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch

.ends thimod_opamp
