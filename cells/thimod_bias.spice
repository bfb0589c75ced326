* Thimod bias generator

.subckt thimod_bias pd ibias1 ibias2 vcm vdd vss

* power-down inverter
xmpdinvp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic only
xmpdinvn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic only

* beta-multiplier core
* Matched: xmn1 and xmn2 as 1 + 4 units of w=5 in one common-centroid array with dummies
xmn1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ W/L = 20 keeps the pair near weak inversion
xmn2 vbp vbn degen vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 $ K = 4 units of xmn1
xrs degen vss vss sky130_fd_pr__res_high_po w=0.69 l=13.6 $ 6.9 kOhm, sets the core share of the output flat-temperature mix
* Matched: every pfet_01v8_lvt below is built from w=8 l=4 fingers in one interdigitated row with dummies
xmpa vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ low Vt so the diode fits 1.62 V at ss and -40 C, L = 4 for low supply sensitivity
xmpb vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ diode of the core mirror, same as xmpa

* VGS-over-R branch
* The core current rises with temperature and this one falls, so the outputs take a fixed mix of both.
xmp3 follower_gate vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ half the core current into xmn3
xmn3 follower_gate vgs_node vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ its VGS, about 0.5 V, is held across xr3
xmn4 vbq follower_gate vgs_node vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ feeds xr3, may sit in triode at 1.62 V
xr3 vgs_node vss vss sky130_fd_pr__res_high_po w=0.69 l=138.2 $ 65.7 kOhm, sets the VGS-over-R share of the mix
xmp4 vbq vbq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ diode of the VGS-over-R mirror
xcfg follower_gate vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF dominant pole of the xmn3-xmn4 loop

* decoupling
xcbp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, mirror gate to its own rail
xcbq vbq vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, mirror gate to its own rail
xcbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, core diode gate to its own rail

* power-down clamps
xmpdp vbp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch only
xmpdq vbq pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch only
xmpdn vbn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch only
xmpdf follower_gate pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch only

* start-up
xmsup startup_gate pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, longest device
xmsus startup_gate vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same Vt as xmn1 so the injection lasts until the core conducts
xmsuo startup_gate pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch only
xmsui vbp startup_gate vbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls vbp into vbn while the core is off, gate below source once the core runs

* outputs
* Each output takes 1/2 of the core current and 3/4 of the VGS-over-R current, the mix that is flat from -40 to 105 C.
xmpo1c ibias1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ two unit fingers
xmpo1v ibias1 vbq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ three unit fingers
xmpo2c ibias2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ two unit fingers
xmpo2v ibias2 vbq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ three unit fingers

* common-mode divider
* Matched: xrd1 to xrd4 interleaved in one row with end dummies
xmdivp divider_top pd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1 kOhm on, 1% of the upper half
xrd1 divider_top divider_upper vss sky130_fd_pr__res_high_po w=0.69 l=94.4 $ 45 kOhm unit
xrd2 divider_upper vcm vss sky130_fd_pr__res_high_po w=0.69 l=94.4 $ 45 kOhm unit
xrd3 vcm divider_lower vss sky130_fd_pr__res_high_po w=0.69 l=94.4 $ 45 kOhm unit
xrd4 divider_lower divider_bottom vss sky130_fd_pr__res_high_po w=0.69 l=94.4 $ 45 kOhm unit
xmdivn divider_bottom pdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on-resistance close to that of xmdivp
xmvcmpd vcm pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch only
xcvh vcm vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF to each rail, tau about 0.17 us with the 45 kOhm source
xcvl vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF to each rail

.ends thimod_bias
