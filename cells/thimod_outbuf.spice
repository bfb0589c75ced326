* Thimod output buffer

.subckt thimod_outbuf in out vdd vss

* take the flip-flop output
xin_n mid in vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ about 3 fF on the flip-flop output, a third of one DAC driver's input
xin_p mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ balanced to xin_n

* drive the pin
* The stated load is 150 fF a pin. In power-down the input rests high and the pin
* rests high, and neither stage draws static current.
xout_n out mid vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives 150 fF, adds about 0.25 ns to clock-to-dout at tt
xout_p out mid vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ balanced to xout_n, two fingers of 4

.ends thimod_outbuf
