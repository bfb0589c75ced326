* Thimod clock buffer

.subckt thimod_clkbuf clk_in clk vdd vss

* square up the input clock
xan mid clk_in vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ light load on the clock pad
xap mid clk_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ balanced to xan

* drive comparator and DFF from one node
xbn clk mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 9 fF of clock gates plus wire, edges near 40 ps
xbp clk mid vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ balanced to xbn

.ends thimod_clkbuf
