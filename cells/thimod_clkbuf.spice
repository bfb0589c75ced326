* Thimod clock buffer

.subckt thimod_clkbuf clk_in pd clk vdd vss

* invert power-down
xpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static

* square up the input clock, held low while pd is high
* The clock input sits at the top of the stack, next to mid, so the lower
* node is already discharged when the sampling edge arrives.
xan mid clk_in stack vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ in series with xapd, 1.1 keeps the sampling edge within 2 ps of where a single 0.64 inverter put it
xapd stack pdb vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ matched to xan, static gate
xap mid clk_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ balanced to the stack
xapp mid pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds mid high in power-down, little junction on mid

* drive comparator and DFF from one node
xbn clk mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 9 fF of clock gates plus wire, edges near 40 ps
xbp clk mid vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ balanced to xbn

.ends thimod_clkbuf
