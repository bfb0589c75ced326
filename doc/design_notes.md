# Design notes

Each entry is a failure met while the design was built, with its cause and the fix. Figures name the run that showed them.

## Benches

- The defined start set `.ic` on `xmod.dout`, and ngspice stopped with an `.ic` syntax error. A port of a subcircuit has no node of its own under the instance name, so the initial condition must name the net at the level above (`dout`, `doutb`). Fixed in `benches/modulator_harness.spice`.
- Control-mode `meas` cannot read a `.param`, so `val=vdd/2` failed. The benches read the supply from `v(vdd)` at the start of the run and pass it as `$&half`.
- The first `loop_gain` runs at tt, -40 and 27 °C printed nothing: op-amp 1's outputs sat 78 to 85 mV above VCM. The operating point had put the flip-flop and the comparator's SR latch on their metastable point (dout = doutb = 0.86 V), so every DAC driver pushed common-mode current into the summing nodes. `.nodeset` on every latch node did not help, because ngspice fell back to gmin stepping from zero. The bench now holds dout and the comparator's q high through 1 kΩ pull-ups, which carry no current in that state, and the outputs sit within 23 mV of VCM at every corner.
- The same circuits gave 59.0 to 66.2 dB at -3 dBFS and 66.7 dB at -1 dBFS before the defined start set every latch node, and 64.6 to 65.6 dB and 63.4 dB after it. A 4096-clock record keeps only 13 noise bins in band, so the figure moves by a few dB with the starting state. The rows pass either way, and the loop model is meant to show how far the short record lies from a 65,536-clock one.
- The datasheet plot read the supply from a line that the run log does not hold and fell back to 1.8 V without saying so, which scales dBFS wrongly at the slow and fast corners. `thimod.plot` now reads the last `.param vdd=` of the run's deck and stops when there is none.
- `compose shifts values 0 -0.05 0.05` in the loop-gain deck read `0 -0.05` as one expression and made a vector of two, so the low and high common-mode settings both ran 50 mV above VCM and printed the same figures. The deck now sets each element with `let shifts[1] = -0.05`.
- Without its 0 V source the start-up branch had nothing to read a current from. `startup` now saves the drain current of the injector device itself (`@m.xslow.xbias.xmsui.msky130_fd_pr__nfet_01v8[id]`), which peaks at 0.2 to 36 µA during the three start-ups at tt and ends below 1 fA.

## Whole modulator

- A first draft of the op-amp, run in the whole modulator at tt, gave 31 dB SNDR at -3 dBFS with the third harmonic at -32 dBc and the fifth at -38 dBc. The final feedforward op-amp, with low-Vt loads and replica-set second-stage current, gives 64.7 dB at tt in the same bench.
- The transistor carrier at the slow corner (15.6 to 16.0 MHz) sits 2.5 to 3 MHz above what an ideal clocked loop with the same RC spread gives (12.5 to 13.4 MHz), and within 4% of fs/6. The cause is not isolated yet. The loop model's carrier agreement row will compare the two once the model takes the measured op-amp poles and DAC edges.

## Comparator and flip-flop

- The comparator held one decision against a 1 mV input at tt. The NAND SR latch loaded the two StrongARM outputs by an amount that depended on its own state, which acted as more than 1 mV of hysteresis. The StrongARM outputs now drive the bottom of each NMOS stack in the latch.
- At ff and -40 °C the comparator still decided 1 mV inputs wrongly. The losing output dipped to about 0.95 V, turned on a latch PMOS, and the Miller kick from q favoured the old state. Two inverters per side now isolate the SR latch, the first with a low switching threshold so that it ignores the dip.
- A 1 mV decision took 1.80 ns at ss, -40 °C. At a VDD/2 input common mode the regular-Vt pair was near threshold and the tail node sat at 10 mV. Low-Vt input devices bring it to 1.06 ns (`benches/blocks/clocked_timing.sp`).
- q and qb of the flip-flop were 48 ps apart at tt and 75 ps at ss, -40 °C. In the slave transmission gate the PMOS that passes the rising level turns on one clkb delay after the NMOS. A minimum NMOS with a wider PMOS and stronger output inverters bring the skew to 10.5 ps or less at every corner run.
- In ngspice's control language a `<` or `>` inside `let` is read as redirection, so the block bench uses `lt` and `gt`.

## Bias and DAC

- A plain beta multiplier spread from 0.75 (ss, -40 °C) to 1.37 (ff, 105 °C) of its typical current, outside the ±20% that the start-up rows accept. A second branch whose current is an NMOS gate-source voltage over a resistor falls with temperature, and each output takes a fixed mix of both (half the core current and three quarters of the second branch), which is flat within ±1% from -40 to 105 °C. The resistor corner remains (±14%).
- `pfet_01v8` needs about 1.3 V of gate-source voltage at 10 µA with W/L = 4, which does not fit 1.62 V. Every bias mirror uses `pfet_01v8_lvt`.
- Output mirrors built from fingers of another width (5.25 against 8 µm) gave 3% error when cold. Every mirror now uses identical 8 µm fingers. With L = 2 the output moved 4.2% over the supply range, and L = 4 brings it to 3.0%.
- The start-up sense device lost to its pull-up at ff, -40 °C and left 78 nA in the start-up branch while running. A low-Vt sense cut the injection too early and slow-corner start-up took 5.5 to 6 µs. An `nfet_01v8` sense of w = 4 with one l = 20 pull-up gives 0.6 to 0.9 µs and leaves the branch at 5 pA or less.
- A `pfet_01v8` with l = 40 did not load, because the kit's models stop at l = 20.
- A single large inverter per DAC driver put 52 µm of gate on the flip-flop outputs, which gave 300 to 410 ps edges on q and up to 19 ps of rise and fall mismatch at the driver. Each driver is now three tapered inverters, and the flip-flop sees about 3 µm of gate per driver.
- With the start-up injector disabled, the bias core of the fast corner (ff, 105 °C) still starts within the run from leakage, so the planted fault is caught at tt and slow only (at fast only the power-down release misses its limit).

## Op-amp

- The regular `pfet_01v8` has a threshold near 1 V, so the first-stage loads could not conduct at 1.62 V and the outputs railed. Every PMOS of the op-amp is low-Vt.
- Mirrors whose fingers had other widths than the reference had other thresholds, which gave 42 mV of first-stage common-mode offset and 25% more second-stage current. Every mirror now shares the reference's finger width and sets its ratio by finger count.
- A common-mode pair with one drain tied to a rail had unequal drain voltages and put the outputs 58 mV off VCM. A dummy diode (`xmc2e`) balances the pair.
- A PMOS output common-mode pair had 0.1 V of tail headroom at ss, 1.62 V, -40 °C and left 101 mV of offset. An NMOS low-Vt pair now drives PMOS sources at the outputs.
- Fixed output sinks larger than the common-mode source range let the outputs latch low in the loop-gain bench. The PMOS sources (45 µA at most) now exceed the 40 µA sinks.
- With the compensation capacitor below 0.5 pF the first-stage common-mode loop had open-loop poles in the right half plane at slow with the inputs 50 mV low, and its phase read beyond 180°. The capacitor stays at 0.8 pF.
- The output common-mode mirror at L = 0.5 carried too much current at ff, 105 °C from channel-length modulation (27 mV offset, 44 mV with mismatch). L = 1 brings it to 15 and 32 mV.
- With an NMOS feedforward pair the low output swing ends where the pair leaves saturation: 0.46 to 0.55 V at the fast corner against the 0.25 V aimed for. The headroom rows still pass (`swing`, fast, -40 °C: 0.31 V), but the op-amp's gain is about 6 dB down at the lowest output of a full-scale input at ff, 105 °C.
- Multi-finger devices stop plain ngspice with a model-bin error unless `ngbehavior=hsa` is set, as the sign-off tool does. Run decks by hand with a `.spiceinit` that sets it.

## Op-amp layout

- A dummy with its gate on vss and both ends on a pair net stayed in the extracted netlist as an extra device, because LVS drops only dummies whose gate, drain and source share one net. Each dummy is now tied wholly to one net, and the dummies of the main input pair are separate islands on vss, because that pair's outer terminals are drains.
- Magic's full rules want a poly contact at least 0.235 µm from PMOS diffusion (licon.9 with psdm.5a), and the gate contacts sat 0.19 µm away. They now sit 0.25 µm away.
- Magic reads a serpentine resistor one width short of its centre line for each bend (495.8 µm drawn for 500 µm). The legs are sized so that the extracted length equals the schematic's.
- In the second floor plan the metal-2 tracks from the blocks left of the bus met row tracks at the same height and shorted tail1 to stage1_n. Those blocks now climb to metal 4 at their edge and reach the bus there.
- The last via of each 20 µm capacitor's bottom-plate contact row had no metal-4 enclosure (m4.3). The row now ends 0.3 µm inside the pad.
- The first drawn op-amp lost a third of its UGF in the first integrator (243 against 359 MHz at tt, `opamp_loop`), mostly from 25 fF between neighbouring outp and outn columns. Quiet columns now sit between signal columns, tracks end at their last via and the two outputs are kept apart, which gives 270 MHz.

