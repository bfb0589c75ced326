* Thimod modulator top level

.subckt thimod_modulator vinp vinn clk pd dout doutb vdd vss

* Bias and clock
xbias pd ibias1 ibias2 vcm vdd vss thimod_bias
xclkbuf clk pd clk_buf vdd vss thimod_clkbuf

* First integrator
* Rin has the geometry of the DAC's Rd1 (w 0.69, l 105.05 for 50 kOhm), so c1 tracks as the same resistor.
xrin_p vinp x1p vss sky130_fd_pr__res_high_po w=0.69 l=105.05 $ Rin 50k, c1 = 1/(Rin C1)
xrin_n vinn x1n vss sky130_fd_pr__res_high_po w=0.69 l=105.05 $ Rin 50k
xc1_p x1p y1n sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58 $ C1 3.0 pF, top plate on the summing node, 1.5 times 2.0 pF so y1 stays in op-amp 1's high-gain range at full scale
xc1_n x1n y1p sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58 $ C1 3.0 pF
xamp1 x1p x1n y1p y1n vcm ibias1 pd vdd vss thimod_opamp

* Second integrator
xr2_p y1p x2p vss sky130_fd_pr__res_high_po w=0.69 l=44.18 $ R2 21.3k, 32k over the factor of C1, so r = c1 c2 / c3 is unchanged
xr2_n y1n x2n vss sky130_fd_pr__res_high_po w=0.69 l=44.18 $ R2 21.3k
xc2_p x2p y2n sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ C2 2.0 pF, scales c2, c3 and the swing of y2 by 0.7 for headroom at low RC, 1.62 V, -40 C with mismatch
xc2_n x2n y2p sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ C2 2.0 pF
xamp2 x2p x2n y2p y2n vcm ibias2 pd vdd vss thimod_opamp

* Quantizer, delay and DAC
xcmp y2p y2n clk_buf cmp_q cmp_qb vdd vss thimod_comparator
xdff cmp_q clk_buf pd q qb vdd vss thimod_dff
xdac q qb x1p x1n x2p x2n vdd vss thimod_dac

* Output pins
* The pins have their own buffers, so a load on dout or doutb leaves the DAC's
* edges alone. Both buffers are equal, so q and qb carry the same load.
xbuf_dout q dout vdd vss thimod_outbuf
xbuf_doutb qb doutb vdd vss thimod_outbuf

* Estimated wire loads
cw_x1p x1p vss 15f $ summing node, Rin, Rd1 and C1 top plate ends
cw_x1n x1n vss 15f $ mirror of x1p
cw_y1p y1p vss 25f $ across the first integrator to R2
cw_y1n y1n vss 25f $ mirror of y1p
cw_x2p x2p vss 15f $ summing node, R2, Rd2 and C2 top plate ends
cw_x2n x2n vss 15f $ mirror of x2p
cw_y2p y2p vss 20f $ to the comparator
cw_y2n y2n vss 20f $ mirror of y2p
cw_clk clk_buf vss 10f $ one trunk to comparator and DFF
cw_q cmp_q vss 3f $ comparator abuts the DFF
cw_q_dff q vss 10f $ flip-flop to the DAC drivers and the output buffer
cw_qb_dff qb vss 10f $ mirror of q
cw_dout dout vss 5f $ output buffer to the pin
cw_doutb doutb vss 5f $ mirror of dout
cw_vcm vcm vss 20f $ runs to both op-amps
cw_ibias1 ibias1 vss 10f $ bias line to op-amp 1
cw_ibias2 ibias2 vss 10f $ bias line to op-amp 2

.ends thimod_modulator
