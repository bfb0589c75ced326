# Design notes

Each entry is a failure met while the design was built, with its cause and the fix. Figures name the run that showed them.

## Benches

- The defined start set `.ic` on `xmod.dout`, and ngspice stopped with an `.ic` syntax error. A port of a subcircuit has no node of its own under the instance name, so the initial condition must name the net at the level above (`dout`, `doutb`). Fixed in `benches/modulator_harness.spice`.
- Control-mode `meas` cannot read a `.param`, so `val=vdd/2` failed. The benches read the supply from `v(vdd)` at the start of the run and pass it as `$&half`.
- The first `loop_gain` runs at tt, -40 and 27 °C printed nothing: op-amp 1's outputs sat 78 to 85 mV above VCM. The operating point had put the flip-flop and the comparator's SR latch on their metastable point (dout = doutb = 0.86 V), so every DAC driver pushed common-mode current into the summing nodes. `.nodeset` on every latch node did not help, because ngspice fell back to gmin stepping from zero. The bench now holds dout and the comparator's q high through 1 kΩ pull-ups, which carry no current in that state, and the outputs sit within 23 mV of VCM at every corner.
- The same circuits gave 59.0 to 66.2 dB at -3 dBFS and 66.7 dB at -1 dBFS before the defined start set every latch node, and 64.6 to 65.6 dB and 63.4 dB after it. A 4096-clock record keeps only 13 noise bins in band, so the figure moves by a few dB with the starting state. The rows pass either way, and the loop model is meant to show how far the short record lies from a 65,536-clock one.
- The datasheet plot read the supply from a line that the run log does not hold and fell back to 1.8 V without saying so, which scales dBFS wrongly at the slow and fast corners. `thimod.plot` now reads the last `.param vdd=` of the run's deck and stops when there is none.
- `compose shifts values 0 -0.05 0.05` in the loop-gain deck read `0 -0.05` as one expression and made a vector of two, so the low and high common-mode settings both ran 50 mV above VCM and printed the same figures. The deck now sets each element with `let shifts[1] = -0.05`.
- Even then the low and high settings did not put op-amp 1's inputs 50 mV from VCM. The shift sources sit in the DC paths from the outputs, so they set the inputs 50 mV from op-amp 1's own output common mode, which lies 3 to 27 mV above VCM (more with the inputs low), and the low setting had the inputs only 23 to 40 mV below VCM. In the modulator the inputs sit halfway between the input common mode and the DAC's, whatever the outputs do. The deck now corrects the shift twice from the operating point, writes the inputs it reached, and `thimod.loopgain` refuses a setting whose inputs lie more than 2 mV from VCM, 50 mV below it or 50 mV above it.
- Without its 0 V source the start-up branch had nothing to read a current from. `startup` now saves the drain current of the injector device itself (`@m.xslow.xbias.xmsui.msky130_fd_pr__nfet_01v8[id]`), which peaks at 0.2 to 36 µA during the three start-ups at tt and ends below 1 fA.
- The sign-off run on eight cores took 238 CPU minutes against 200, and part of that was the machine, not the work. Eight copies of `idle` at tt, 27 °C started together took 157 to 172 s of user time each, against 131 s for the same deck alone and 131 s with three other simulations beside it (ngspice by hand with `rusage all`, commit 22a7c79), and their wall time exceeded their CPU time, so the cores were shared with the host. `.ci/run` now gives `signoff run` half the cores (at least two), which costs wall time.
- Solver settings gave no saving on `idle` at tt, 27 °C (same runs): Gear integration took 170 s against 131 s (23,475 accepted and 5,423 rejected time points against 19,548 and 3,067), and `abstol` = 1e-10 took 135 s with the same Newton iterations. Over 60 clocks, 30 of the 49 time points of a clock fall within 0.5 ns after the clock's two edges, where the clock buffer, comparator, flip-flop and DAC drivers switch, so the cost follows the digital edges and not the analog nodes.
- `option bypass=1`, which ngspice leaves off, skips a device whose terminal voltages moved by less than the tolerances since its last evaluation. On 150 clocks of `idle` at tt it took 45 against 60 s of CPU with the same Newton iterations (run side by side). Over the first 40 clocks y1 and y2 differed from a `reltol` = 1e-4 run by at most 0.71 and 2.9 mV differential with bypass and by 0.67 and 3.0 mV at the default settings, and their common mode by 0.66 against 0.30 mV, so bypass stays within the spread that the default tolerances already have.
- With bypass in every whole-modulator deck (the harness, commit 116bb57) the CI run failed `power_down_release` at slow. After the release the loop ran bursts of six and more 3-clock runs (fs/6) between runs of 4 and 5 for all 400 clocks, with y1 swinging to 0.86 V differential, so no four-period window of the last 100 clocks lay in the carrier window and the post printed no figure. The same deck at the default settings releases in 98 clocks (`signoff sim signoff/thimod.toml power_down --corner slow`). The same run moved `idle_start` at tt, 105 °C from 14.29 to 15.63 MHz and, in the model's idle run, the agreement at tt from 6.95 to 8.98%. The carrier figures follow whichever pattern the loop falls into, and any numerical change picks another, so bypass was then kept out of every deck whose figure is a carrier or a release: `idle`, `idle_start`, `power_down` and the model's idle run (commit 555118b; see below for the carrier decks since). It stayed in the decks whose figures are amplitudes (`sine`, `sine_full`, `swing` and the transient of `opamp_swing`, whose servoed operating points turn it off again), which met every row with it in that run. Those figures moved too, because the short records took other patterns, but stayed far from their limits: the -3 dBFS SNDR read 61.25, 63.78 and 64.25 dB at tt, slow and fast against 62.11, 60.20 and 64.63 dB at the default settings, the -1 dBFS SNDR 66.34 against 63.49 dB, and the second integrator's headroom at fast, -40 °C 0.468 against 0.440 V. `comparator_offset`, whose trials already run at `reltol` = 1e-4, gave the same thresholds within 1 µV with bypass at tt and at three mismatch samples (0.0049, -40.7748, 4.1551 and -4.885 mV offset) with a fifth less CPU, and kept it until its trials gave way to the registers below. The failure itself stands: after a release at slow this loop can hold fs/6 bursts for at least 400 clocks, which belongs with the carrier patterns (section Carrier at zero input).
- `comparator_offset` took 68 s on average (54 s at tt) of the 165 to 310 s of ngspice in each model run (CI run of commit 555118b), most of it in the two trial sweeps of 192 clocks each at a 0.1 ns step cap. It now finds each threshold with a successive-approximation register in the bench: a 1 nF capacitor that a behavioural current pulse moves by 128 mV/2^k against the decision after trial k's test, so 13 trials of eight clocks bring both registers within 16 µV of their thresholds over ±128 mV (sampled offsets reach -43 mV, 18 mV at one sigma, mismatch records), with no coarse ramp. The deck runs 128 clocks, 17 to 26 s. At tt and its three samples it read -0.0077, -40.765, 4.148 and -4.890 mV of offset against 0.0049, -40.775, 4.155 and -4.885 mV from the trial sweeps, within the 20 µV of the old grid and the 16 µV of the registers.
- Two trials after the registers test each 0.1 mV either side, and the deck gives no figure unless both go the right way. The first version tested 2 register steps (31 µV) either side and failed at slow, sample 3 and at tt, 105 °C, sample 3, and with device bypass it also failed at tt, 105 °C, sample 1, where the down test decided high at -39.975 mV and later low at -39.959 mV. Without bypass, at tt, 105 °C, sample 3, an up test decided low at -5.906 mV and, three trials later, high at -5.940 mV: the decision at a few tens of µV of overdrive depends on the decisions before the three leads and on the solver. The thresholds found there with 0.1 and 0.05 ns step caps and `reltol` 1e-4 and 1e-5 spread over 63 µV (-5.946 to -5.883 mV), and at slow, sample 3, over 44 µV. So the registers resolve 16 µV, a threshold is known to a few tens of µV, and the checks hold at 0.1 mV at tt, slow and fast, their three samples and the three samples at tt and at slow at 105 °C (`signoff sim signoff/thimod.toml comparator_offset`). Bypass is off in this deck.
- Device bypass then went back into `idle`, `idle_start` and the model's idle run, for about a quarter of their CPU (`idle` at tt, 27 °C: 83 against 109 s, run side by side). Without it these decks do not give a truer carrier, only another one: the loop holds whichever pattern its state falls into, and the solver's tolerances already move that state by as much as bypass does (the `reltol` comparison above). `idle` at tt, 27 °C read 12.88 against 12.84 MHz and the model's agreement at tt 8.98 against 6.95%. What bounds the carrier over every start is the pattern analysis (section Carrier at zero input), not one run's numerics. `power_down` keeps every device evaluated, because with bypass its release at slow held fs/6 bursts and printed no figure: the release row is met with the default numerics only, and that finding stays open until the carrier work mends it.
- This machine's CPU per clock moved by half with conditions outside it. `idle` at tt, 27 °C alone read 131 s of CPU at the start of this work and 88.7 s two hours later, and in a CI run between them `sine` read 1521 to 1609 s per record, against 886 to 965 s in the run of commit e69c61f, with the same figures to the last digit. A CPU figure therefore names its run, and the clock counts in the README's CPU table are the part that does not move.
- With every cut of this section (commit 555118b) the whole `.ci/run` on a clean clone took 214 CPU minutes and 55.8 minutes on four of eight cores, 205 of them in the benches' own simulation and Python time, against 200. The run of commit 116bb57, with bypass in every whole-modulator deck, took 232 CPU minutes. The budget is not met on this machine, and it stays in `signoff/pending`.
- With the comparator registers, bypass in the idle decks and the shorter `opamp_swing` (commit 3742a25) the whole `.ci/run` on a clean clone took 204 CPU minutes (12,241 s of user and system time) and 53.3 minutes, both configurations in SIGNOFF PASS with 54 of 54 rows and 4 of 4 faults. The model fell from 69.0 to 49.4 CPU minutes (over its 15 corner and sample runs, its comparator deck from 67.7 to 24.0 s a run on average and its idle run from 131.9 to 93.1 s) and `idle` from 22.6 to 15.6, while the decks that did not change took more: `swing` 32.3 against 26.7 minutes, `sine` 44.1 against 40.9 and `power_down` 8.9 against 7.0. Per run that is 21, 8 and 28% more CPU for the same clocks, so the machine was slower per clock than in the run of commit 555118b, and the budget is missed by 4 minutes. Four attempts are recorded (238, 232, 214 and 204), so `ci_cpu_budget` stays in `signoff/pending`. What is left to cut without easing a row: the op-amp transfer deck, whose every one of its 86 DC points needs gmin stepping (about 490 Newton iterations a point, 19 to 38 s a run; neither `itl2` up to 300, smaller steps, a 10 MΩ DC path across the integrating capacitors, ideal resistors, `abstol`, `vntol`, `gmin`, `rshunt` nor KLU made plain Newton converge, `ngspice` by hand at tt), the model's Python (about 28 s a run), and the 300 clocks of power-down before the release.
- The CI run of commit a463c96, which added the pattern analysis's two sweeps of 201 starts to every model run and the `idle_worst` run, took 202 CPU minutes (12,141 s) and 52.1 minutes, SIGNOFF PASS on both configurations with 55 of 55 rows and 4 of 4 faults; its benches took 190.9 minutes against 193.9 in the run of commit 3742a25, the model 49.7 against 49.4 and `idle_worst` 1.4. The budget stays missed by about 1%.
- The CI run of commit 7be115c, with `idle_worst_high` added, took 213 CPU minutes (12,795 s) and 55.6 minutes: the op-amp's configuration in SIGNOFF PASS and the modulator's in SIGNOFF OPEN, 55 of 56 rows met, 4 of 4 faults caught, the row `carrier_highest_start_fast` (10.00 MHz) pending. Its benches took 202.0 CPU minutes against 190.9 for nearly the same decks in the run of commit a463c96, so the run-to-run spread of this machine is larger than the 84 s that the new run added.
- The CI run of commit fd97bb8, with the same decks and clock counts and no other simulation on the machine, took 149 CPU minutes (8,935 s) and 38.6 minutes, its benches 138.6 CPU minutes. The `model` runs took 108 to 161 s against 172 to 229 s and `sine` 580 to 612 s against 902 to 959 s in the run of commit 7be115c, on the same circuits with the same figures, so the budget is met in this run by the machine's speed, not by a cut.
- A clock made by a behavioural source (`tanh` of a sine, 80 ps from 10 to 90%) instead of the pulse source took 68 against 96 s for `idle` at tt, 27 °C, with 9348 against 22,615 time points, because it sets no breakpoints. It is not usable: the solver then stepped over the clock's edges (the clock went from 0.004 to 1.797 V in one 0.55 ns step and dout changed at the falling edge at 830 ns), the power read 1.18 against 1.15 mW and dout was caught mid-swing at a sample. The pulse source's four breakpoints a clock stay, with the short steps after each.

## Whole modulator

- A first draft of the op-amp, run in the whole modulator at tt, gave 31 dB SNDR at -3 dBFS with the third harmonic at -32 dBc and the fifth at -38 dBc. The final feedforward op-amp, with low-Vt loads and replica-set second-stage current, gives 64.7 dB at tt in the same bench.
- The transistor carrier at the slow corner (15.6 to 16.0 MHz) sat 2.5 to 3 MHz above an ideal clocked loop figure of 12.5 to 13.4 MHz, and within 4% of fs/6. The section Carrier at zero input below gives the cause and the fix.

## Output pins

- The flip-flop's q and qb were the pins dout and doutb and also drove the four DAC drivers, so a load on a pin slowed the edges that time the DAC, and unequal loads on the two pins made the DAC asymmetric and moved the carrier. The DAC now takes q and qb on internal nets, and each pin has its own buffer (`thimod_outbuf`, two inverters, the second sized for 150 fF), so q and qb carry the same small load whatever hangs on the pins. The buffer adds about a quarter of a nanosecond. dout now comes 0.36 to 0.73 ns after the clk pin's edge with 150 fF on the pin, against 0.19 to 0.39 ns with 2 fF and no buffer (`signoff sim signoff/thimod.toml idle --corner tt,slow,fast --samples 0`, extracted op-amp, other blocks schematic), and the decimator's input delay was set from the new figures. With pd high the current from vdd at tt is 0.047 µA, as before the buffers (`power_down`).
- With the buffers and C2 = 2.0 pF (section Corners and mismatch) the same nine `idle` runs read 10.84 to 12.80 MHz, against 11.30 to 13.40 MHz before, and fast at 105 °C is 0.84 MHz above fs/10. A run with the buffers and the old C2 of 1.4 pF read 11.60 MHz there, so most of the fall comes with C2. Raising C2 scales c2 and c3 together and leaves an ideal loop's decisions unchanged, but it makes y2's slope 0.7 times as steep against the comparator's fixed offset, hysteresis and delay, which can lengthen the runs. The loop setting was not changed. At 105 °C the second start (`idle_start`) reads 11.72 MHz at slow and 11.49 MHz at fast, and three mismatch samples at fast read 11.50 to 11.81 MHz (`signoff sim signoff/thimod.toml idle --corner fast --at temp=105 --samples 3`). The other starting-state records and the crossed corners were not rerun. The 4096-clock `sine` record at -3 dBFS fell from 62.0 to 58.5 dB at slow and from 65.6 to 63.6 dB at tt, 2.5 dB above the 56 dB row at slow, and `sine_full` at tt reads 62.6 dB against 62.7 dB. A short record moves by a few dB with the carrier's pattern, and the model was not rerun at slow, so the share of the fall that the circuit causes is not known. The nominal `model` run (`signoff sim signoff/thimod.toml model --corner slow,fast --samples 0`) gives a peak SNDR of 61.2 dB at slow and 64.3 dB at fast, as before, but its carrier at fast (11.64 MHz) is now 7.4% above the transistor's 10.84 MHz (0.0% in the sign-off run), against the 10% limit, and 5.7% below it at slow. The mismatch samples were not run.

## Comparator and flip-flop

- The comparator held one decision against a 1 mV input at tt. The NAND SR latch loaded the two StrongARM outputs by an amount that depended on its own state, which acted as more than 1 mV of hysteresis. The StrongARM outputs now drive the bottom of each NMOS stack in the latch.
- At ff and -40 °C the comparator still decided 1 mV inputs wrongly. The losing output dipped to about 0.95 V, turned on a latch PMOS, and the Miller kick from q favoured the old state. Two inverters per side now isolate the SR latch, the first with a low switching threshold so that it ignores the dip.
- A 1 mV decision took 1.80 ns at ss, -40 °C. At a VDD/2 input common mode the regular-Vt pair was near threshold and the tail node sat at 10 mV. Low-Vt input devices bring it to 1.06 ns (block timing deck of the first cut, since replaced by the loop model's `benches/model/comparator_delay.sp`).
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
- `opamp_swing` then showed op-amp 1 at 28.3 dB at the bottom of a full-scale y1 swing at fast, 105 °C (y1 from 0.40 to 1.68 V), below the 30 dB aimed for. The first integrator is now scaled by 1.5 (C1 3.0 pF, R2 21.3 kΩ), which leaves r and c3 unchanged and gives 40.6 dB or more at every corner and temperature on the schematic. The cost is about 1000 µm² more MIM.
- The first `opamp_swing` deck swept op-amp 1's output by a DC sweep with the whole modulator in the same deck, and every sweep point fell back to gmin stepping (561 points in 215 s). The gain is now read from a 10 Hz AC analysis at an operating point at each end of the swing, which agreed with the sweep within 0.02 dB at tt.
- A servo on the differential output alone pushed the other output 60 to 80 mV past anything the modulator reaches, because y1's common mode rises 30 to 50 mV at full scale. A second servo on the op-amp's vcm pin now holds the common mode where the modulator had it.
- Left unpowered with its servo active, the separate op-amp stopped the modulator transient on a time step too small, and biased it cost 40% more CPU. Every source of that part now sits at 0 V during the transient.
- A fast comparator ramp followed by a fine one read thresholds 2 mV apart at slow, -40 °C, which was put down to a decision depending on the ones before it. `comparator_offset` then used one slow ramp up and one down (0.5 mV a clock), which resolves each threshold to one step, so its hysteresis read -1.0 to +0.5 mV on the nominal comparator.
- A fine ramp (25 µV a clock) through 4 mV around each coarse threshold read -1.7 mV of hysteresis at tt, and a sweep of single test decisions gave decisions that were not monotonic in the input below 1 mV. The cause is numerical. With ngspice's time step capped at 1 ns and the default reltol, a StrongARM decision on less than about 1 mV can come out wrong, and with a 0.1 ns cap alone the decisions were still not monotonic over 0.2 mV at a mismatch sample with a 41 mV offset. `comparator_offset` now finds the thresholds roughly with a ramp of 2 mV a clock and then with two sweeps of eight-clock trials (three clocks held 20 mV low, an up test, three held 20 mV high, a down test), 0.5 mV apart through 5 mV and then 40 µV apart through 0.4 mV, with the time step capped at 0.1 ns and reltol at 1e-4. Every test decision follows the same inputs and decisions. The deck takes 704 clocks and 54 to 82 s of analysis, against 1220 clocks and 55 to 65 s for the 0.5 mV ramp, because the trials run at the finer step. On that sample the offset read -40.765 mV, and -40.805 mV with a 0.03 ns cap at the default reltol, both with 0.02 mV of hysteresis.
- The figures below are from `comparator_offset` on the schematic comparator, flip-flop and clock buffer, run by `signoff sim signoff/thimod.toml comparator_offset` with `--corner tt`, `--corner slow --at temp=-40 -j 1`, `--corner fast --at temp=105 -j 1` and `--corner tt --samples 3 -j 2`. The coarse figures take the input at the first changed decision of the 2 mV-a-clock ramp, so each threshold is one step late and the coarse hysteresis reads one step (2 mV). The earlier 0.5 mV ramp read 0 mV offset with 0.52 mV hysteresis at tt, -0.25 and -0.98 mV at slow, -40 °C and 0 and 0.51 mV at fast, 105 °C (model bench runs on commit 2f361cc).

| Run | Coarse offset | Offset | Hysteresis | Analysis time |
|---|---|---|---|---|
| tt, 27 °C | 0.000 mV | 0.005 mV | -0.010 mV | 76 s |
| slow, -40 °C | -0.001 mV | 0.004 mV | 0.005 mV | 77 s |
| fast, 105 °C | 0.000 mV | 0.005 mV | -0.018 mV | 82 s |
| tt, sample 1 | -40.000 mV | -40.775 mV | -0.010 mV | 60 s |
| tt, sample 2 | 4.000 mV | 4.155 mV | -0.030 mV | 73 s |
| tt, sample 3 | -6.000 mV | -4.885 mV | -0.030 mV | 54 s |

- The numerical error was checked on sample 3 by rerunning its deck by hand. A 0.05 ns cap gave the same figures, reltol = 1e-5 gave -4.905 mV and 0.010 mV, and a 0.03 ns cap gave -4.945 mV and 0.010 mV (105 s against 54 s), so the offset is good to about 0.06 mV and the hysteresis to about 0.04 mV, and the 20 µV steps of the trials are not the limit. The nominal comparator has no hysteresis that the deck can resolve at any of the three corners, so the hysteresis of up to 1 mV either way that the earlier ramp reported came from the ramp's step and the simulator's tolerances. The model bench takes the new figures. It was rerun with them at tt only (`signoff sim signoff/thimod.toml model --corner tt --samples 0 -j 1`), which kept the model's carrier at 12.41 MHz (2.0% from the transistors' 12.67 MHz) and moved the peak SNDR with noise from 62.85 to 63.24 dB. The other corners, the mismatch samples and the records of `make model-records` and `make start-sweep` were not rerun.
- Multi-finger devices stop plain ngspice with a model-bin error unless `ngbehavior=hsa` is set, as the sign-off tool does. Run decks by hand with a `.spiceinit` that sets it.
- At ss, 1.62 V, -40 °C with op-amp 1's inputs 50 mV below VCM the first-stage common-mode loop, opened at the gates of xm3a and xm3b, had two right-half-plane poles near 1 MHz: its phase rose through 180° at 31 to 45 dB of gain, and the 63 to 67° read at its 15 to 21 MHz crossing showed only that the closed loop was conditionally stable (design review). The cause is a second loop inside the op-amp that stays closed when cmfb1 is opened, and is positive. The input common mode moves the tail node, the tail (xmtail1) turns that into current through its output conductance, the first-stage common mode takes the current up on its high impedance, xm5a and xm5b carry it to the outputs, and C1 brings the outputs back to the inputs. It is a band-pass, the first-stage common-mode pole (near 0.6 MHz) times C1's coupling against Rin || Rd1 (2 MHz), so its phase passes 0° near 1 MHz, and where its gain there exceeds 1 the opened cmfb1 loop has its right-half-plane pair. To measure it, a copy of the `loop_gain` deck made by hand (not kept in the project) holds the tail's drain at its operating voltage with a source, copies the tail's current into tail1 and leaves cmfb1 open, and reads the gain from that source round to tail1. On the schematic it read +2.9 dB at slow, -40 °C, -0.7 dB at 27 °C, -3.2 dB at 105 °C and -6 to -15 dB at tt and fast. At the failing corner the tail had 0.155 V across it, 64 mV above its saturation voltage, where its output conductance was 23 µS, 0.59 /V of its 40 µA (schematic operating point). With an ideal tail the cmfb1 loop's phase stayed below 98° (schematic, `loop_gain` deck).
- The input stage now gives the tail headroom and gives its current less impedance to work into, with no change of current. The input pair is 60/0.5 (from 30/0.75), whose VGS is 22 mV lower near weak inversion. Every mirror unit of xmbias is one 10 µm finger (from 5 µm), the same currents at half the density, which lowers the tails' saturation voltage from 91 to 72 mV (a wider xmtail1, with its reference and every other mirror widened alike so that the ratios hold). The tail then has 0.175 V, 103 mV above its saturation voltage, and 14 µS (schematic operating point). The loads xm3a, xm3b and their diode xmc1d are 0.5 µm long (from 0.75), which doubles the first stage's common-mode conductance (7.5 against 3.9 µS a side). With the extracted op-amp the tail loop reads -4.4 dB at slow, -40 °C, -7.3 and -9.4 dB at 27 and 105 °C, and -10 to -17 dB at tt and fast (the same hand-made deck), and in `loop_gain` the cmfb1 loop's phase below its crossing stays within 119° of 0° at every corner and temperature with the inputs low (`signoff sim signoff/thimod.toml loop_gain`, extracted op-amp). Each change alone was short of a margin (schematic, slow, -40 °C): the pair alone -0.2 dB, the mirror density alone +1.2 dB, the loads alone 0.0 dB. Headroom alone cannot go much further, because an L = 1 tail well in saturation still has 0.12 to 0.17 /V.
- The costs: the input pair's capacitance takes 12 to 13% of the integrator loops' UGF (worst 174 against 200 MHz, int2 at slow, 105 °C, extracted), the shorter loads take about 2 dB of first-stage gain (`opamp_swing`, extracted: 40.1 dB at fast, 105 °C, where the sign-off run read 41.0 dB, and 43.0 dB at slow, 105 °C, against the 30 dB row), and three device rows grew by 5 µm (13,392 against 12,079 µm²). Ruled out: a compensation capacitor of 1.25 to 1.6 pF a side (-2.6 to -4 dB alone, but it halves cmfb1's bandwidth and adds 450 to 800 µm² of MIM), a pair three times wider (-5 dB at 43% of the UGF), a tail of L = 2 (no lower output conductance below 0.2 V), and a stronger output common-mode loop (no effect).
- With the common-mode loops closed, `cm_step` (extracted op-amp, nine corners and temperatures) reads 29 to 71 ns to 1 mV after a 30 mV step of VCM at the low input common mode, and a ringing ratio of 0.015 or less. The old op-amp settled as well on a schematic run of the same step at slow, -40 °C, because its closed loop is stable. With cmfb1's gain cut by 34 dB, as when its weak-inversion pair is steered, by a capacitive divider in front of the load gates (closed at DC through an inductor), the old op-amp's first-stage common modes ran 400 to 740 mV away and its outputs 390 to 440 mV within 400 ns of the same step at slow, -40 °C, while in the new one the first-stage common modes moved by 35 mV at most and the outputs by 50 mV beyond the step, and both were on their way back. These two runs were made once by hand on the schematic and are not a bench.

- The first `make layout` also ran `signoff extract`, which runs LVS, so the planted layout fault failed in its build step and was read as no catch. `make layout` now writes the GDS alone, and `make extracted` extracts it and merges the fingers.
- The first `make mismatch` started one record a corner in the background and waited on `jobs -p`, which prints nothing in make's non-interactive shell, so the target returned at once. It now uses a plain `wait` and then checks that each corner's CSV was written.
- The crossed-corner record first ran `idle` and `swing` with their three mismatch samples at every crossed corner, one run at a time, which would have taken over an hour. It now passes `--samples 0` and runs each bench and corner as its own job.
- At the crossed corner ss, 1.62 V, -40 °C with low R and C, op-amp 1's first-stage common-mode loop had 47.95° of phase margin with its inputs 50 mV below VCM, against 50° (`make crossed` on commit 5310c6f, extracted op-amp). With the inputs at VCM and 50 mV above it read 54.34° and 60.13°, and op-amp 2's read 56.22°. The tail loop of the entries above is least damped there: the opened loop's gain rises 9 dB to a peak near 3 MHz, and its phase is still falling at the 19 MHz crossing (-131° against -125° with the inputs at VCM). The schematic op-amp reads 59.0° at the same corner, with its crossing at 27.8 MHz. In the layout sense1 carries 38 fF of wiring besides the gate of xmc1a, so the 50 fF sense capacitors passed only about 0.6 of the loop's gain above their zero, and the crossing fell towards the peak.
- Larger sense capacitors alone restore the margin, but they broke the locked row `amp1_output_cm_settling` at slow, -40 °C, which had little to spare. After each step of `cm_step` op-amp 1's output common mode there stays near 1 mV from its final value for about 100 ns (0.97 mV at most between 70 and 200 ns after the step) while its input common mode recovers through the input network. The cause is the feedforward tail xmtailff, which at slow, -40 °C with the inputs low has 0.106 V across it, 34 mV above its saturation voltage, and carries 61 of its 80 µA with 80 µS of output conductance (operating point of the extracted op-amp). With that tail made ideal in a copy of the deck made by hand, the plateau fell to 0.3 mV, and with xmtail1 made ideal instead it rose to 1.8 mV. The input tail moves the first-stage common mode against the feedforward tail's current, and xm5a and xm5b carry that to the outputs, which cancels part of it. A stronger cmfb1 holds the first stage closer and gives up that share, so every change that raised cmfb1's gain near a few MHz lifted the plateau above 1 mV. The trials are below, with the phase margin at the crossed corner with the inputs low and `cm_step` at slow, -40 °C. The first, second and last rows were drawn and extracted. The others changed the sizes in the extracted netlist and in the schematic alike, so they keep the old layout's wiring.

| Change | Phase margin, inputs low | Output settling, slow, -40 °C | Plateau |
|---|---|---|---|
| none | 47.95° | 68.5 ns | 0.97 mV |
| xcs1a, xcs1b 100 fF | 55.03° | 124.5 ns | 1.63 mV |
| xcs1a, xcs1b 72 fF | 52.47° | 115.5 ns | 1.42 mV |
| xmc1a, xmc1b 8/0.5, the same gate area | 54.65° | 118 ns | 1.35 mV |
| xcs1a, xcs1b 100 fF, xrs1a, xrs1b 250 kΩ | 53.07° | 97.5 ns | 1.16 mV |
| xmc2a, xmc2b 32 µm | 47.19° | 61 ns | 0.89 mV |
| 100 fF, 250 kΩ and xmc2a, xmc2b 32 µm (drawn, not kept) | 52.10° | 64.5 ns | 0.95 mV |

- The last row was drawn (sense capacitors 100 fF, sense resistors 250 kΩ, output common-mode pair 32 µm, commit 6edd3ab). It passed `signoff run signoff/opamp.toml`, every `loop_gain` and `cm_step` row at tt, slow and fast, and all 140 rows of `make crossed` with `cm_step` (on commit 6edd3ab), and at the crossed corner op-amp 1 read 52.10° with its inputs low, with `cm_step` settling in 95 ns and a ringing ratio of 0.093 against 108 ns and 0.147 before. It was not kept. With it `power_down` at slow, -40 °C gave no release figure (`signoff sim signoff/thimod.toml power_down --corner slow` on commit 6a0556b, which held it): after the release the loop wanders between bursts of pure 3-clock runs (fs/6) and pure 5-clock runs (fs/10), ten 3-clock runs and four 5-clock runs at first and longer bursts of each later, so no four periods in a row stay inside 10 to 16.666 MHz. The same deck run for 1100 clocks after the release (its `tran` stop moved from 7 to 14 µs in a copy of the run folder) still wandered at the end, with bursts of 30 and more 3-clock runs, so the row's 1000-clock limit is missed too, not only the bench's 400-clock record. tt and fast released in 58 and 37 clocks. The op-amp's differential path was not changed, so the trial moved the loop's state at the release onto another of the patterns that the loop can hold (section Why the loop always keeps fs/6 or fs/10 within reach), and a locked-corner row that was met is worth more than the crossed corner's margin. The op-amp is therefore the one of commit ede5bc6, and the crossed corner's first-stage common-mode margin stays at 47.95° against 50°, in `signoff/pending`.

## Op-amp layout

- A dummy with its gate on vss and both ends on a pair net stayed in the extracted netlist as an extra device, because LVS drops only dummies whose gate, drain and source share one net. Each dummy is now tied wholly to one net, and the dummies of the main input pair are separate islands on vss, because that pair's outer terminals are drains.
- Magic's full rules want a poly contact at least 0.235 µm from PMOS diffusion (licon.9 with psdm.5a), and the gate contacts sat 0.19 µm away. They now sit 0.25 µm away.
- Magic reads a serpentine resistor one width short of its centre line for each bend (495.8 µm drawn for 500 µm). The legs are sized so that the extracted length equals the schematic's.
- In the second floor plan the metal-2 tracks from the blocks left of the bus met row tracks at the same height and shorted tail1 to stage1_n. Those blocks now climb to metal 4 at their edge and reach the bus there.
- The last via of each 20 µm capacitor's bottom-plate contact row had no metal-4 enclosure (m4.3). The row now ends 0.3 µm inside the pad.
- The first drawn op-amp lost a third of its UGF in the first integrator (243 against 359 MHz at tt, `opamp_loop`), mostly from 25 fF between neighbouring outp and outn columns. Quiet columns now sit between signal columns, tracks end at their last via and the two outputs are kept apart, which gives 270 MHz.
- The input pair, its dummies and the two mirror strips went to 10 µm fingers and the loads to 0.5 µm gates by changing their islands' sizes only, so every row keeps its order of nets and the planted fault's patch keeps its lines. The three rows grew by 5 µm each, and the op-amp is now 99.1 × 135.1 µm. `opamp_loop` reads 85.6 to 90.4° (88.0 to 92.2° before).

## Carrier at zero input

At zero input the loop settles into a limit cycle whose runs of equal output bits last whole clocks, so the carrier takes a few values set by the run lengths. Runs of 3 clocks give fs/6 (16.667 MHz, just above the 16.666 MHz limit), runs of 4 give 12.5 MHz and runs of 5 give fs/10 (10 MHz). A mix of run lengths gives a value in between. The carrier is therefore a property of the pattern that the loop falls into, and it is quoted here as a range over starting states.

### Patterns the loop can hold

Take the inner loop alone (a pure integrator) and let td be the delay from the sampling edge to the DAC step as y2 sees it. A pattern of N clocks high and N clocks low holds when the zero crossing of y2, td + N/2 clocks after the edge that switched the DAC, falls after edge N - 2 and no later than edge N - 1. Below half a clock both N = 3 and N = 4 hold, and above it N = 4 and N = 5, together with a toggling pattern at fs/2. Which one the loop takes depends on where it starts. The outer integrator adds lag that lengthens the runs, more so where r is high (low RC), and it turns most pure patterns into mixes of 3, 4 and 5.

`thimod/clocked.py` integrates both integrators exactly between clock edges, with the DAC step td after the edge, an optional comparator hysteresis and offset, the RC scale and the starting state (y1, y2, dout and the held decision). For example, `python3 -m thimod.clocked --rc 1.315 --vdd 1.62 --dac-delay 0.3 --y1 -0.1` prints the run lengths and the carrier over clocks 100 to 400. A hysteresis of width h acts as a delay of h/2 over the slope of y2.

The table gives the delays at which the ideal loop (model, nominal r, Rd2 = 55 kΩ) keeps every one of 141 starting states inside the window. The starts are y1 and y2 from -0.3 to 0.3 V differential with each combination of dout and held decision, plus the defined start, and td is stepped by 0.02 clock.

| RC scale | Every start within 10.5 to 16.0 MHz | Every start within 10 to 16.666 MHz |
|---|---|---|
| 0.745 | td 0.02 to 0.16 | td 0.02 to 0.24 |
| 0.85 | td 0.02 to 0.22 | td 0.02 to 0.36, not 0.26 |
| 1.0 | td 0.04 to 0.24, not 0.16 | td 0.02 to 0.42 |
| 1.15 | td 0.10 to 0.28, and 0.44 | td 0.02 to 0.48, not 0.04, 0.08, 0.42 or 0.46 |
| 1.315 | td 0.10 to 0.20 and 0.24 to 0.32 | td 0.02 to 0.48, not 0.22 |

The windows are ragged. A single delay inside a window can let one start reach a pure pattern at a limit (at RC 1.315 and td 0.22 the starts span 10.0 to 16.7 MHz), so no delay holds every starting state by a wide margin. With td = 0.12 the ideal loop keeps every start within the aim for Rd2 of 0.7, 0.8 and 1.0 times 55 kΩ at RC 0.745 (at 0.6 times one start reaches 16.7 MHz, at 0.9 and 1.1 times 10.2 and 10.0 MHz) and for Rd2 of 0.6 to 1.6 times at RC 1.315. With the delay set, r is not the lever that binds.

### What the transistors add

The delays below were read at 27 °C from `idle` runs that saved y1, y2, the DAC driver outputs and the comparator output (schematic). The effective step of y2 comes from integrating y2 across each clock that holds a DAC step and comparing it with the clocks around it, so it includes the DAC drivers and the op-amps.

| From the clock pin's rising edge to | slow | tt | fast |
|---|---|---|---|
| clock buffer output | 0.14 ns | 0.10 ns | 0.08 ns |
| comparator decision sampled (ramp input, 0.1 ns steps) | 0.2 to 0.3 ns | 0.1 to 0.2 ns | 0.1 to 0.2 ns |
| comparator output q (median) | 0.80 ns | 0.44 ns | 0.30 ns |
| dout | 0.37 ns | 0.25 ns | 0.19 ns |
| DAC driver output, first cut | 0.55 ns | 0.39 ns | 0.29 ns |
| effective step of y2, first cut | 1.77 ns | 1.19 ns | 0.88 ns |

The op-amps add 1.2 ns at slow, 0.8 ns at tt and 0.6 ns at fast. A DAC step moves the summing node before the op-amp can hold it, and through C2 the integrator output first steps the wrong way (about 50 mV at slow and 58 mV at fast, 0.2 clock after the step). It then recovers with a time constant of about a quarter clock and is within 4 mV of its late course at the next edge, so the sampler sees it as a delay. Integrating y2 between edges also reads c2 9 to 23% below 1/(R2 C2) at slow and 2 to 17% below at tt and fast, a shortfall whose cause is not isolated.

The gap between the transistors and the ideal loop is mostly a matter of starting state. The ideal loop started as the bench starts (half a clock before the first edge, integrators at 0 V, dout and held decision high, DAC 0.04 clock after the edge) gives 16.33 MHz at RC 1.26 and 1.315, all in 3-clock runs, which is what the transistors gave at slow and 27 °C (16.33 MHz). Over the 141 starts the same ideal loop spans 12.7 to 16.3 MHz at RC 1.315, and the 12.5 to 13.4 MHz quoted before lies at the low end of that span. The op-amp delay, left out of that ideal loop, moves the carrier down rather than up.

With the coefficients and delay measured on the transistors, started from the transistor's own state at clock 100, the model agrees with the transistors at tt (14.33 against 14.48 MHz, with the same run-length counts within one) and at fast (12.29 against 12.68 MHz). At slow it does not (14.7 against 16.33 MHz). There the transistor holds 3-clock runs whose falling crossing of y2 lands only 0.09 clock before the sampling edge, while the model mixes runs of 3 and 4. The comparator's sampling instant (0.025 clock after the edge) and a first-order lag in place of the delay do not close this difference, so it is left for the loop model with the measured op-amp response. Because of it the setting was chosen on transistor runs, with the ideal loop as a guide to direction.

### Setting

The fix is a longer delay from the sampling edge to the DAC step that grows where RC is high. Two inverters with l = 0.8 µm sit at the input of each of the four DAC drivers (`cells/thimod_dac.spice`). Rd2 stays 55 kΩ, so r is unchanged, and the comparator gets no hysteresis. The SNDR benches (`sine`, `sine_full`) were not rerun after the change.

| Corner, temperature | DAC driver delay from d (dac_drive bench) | Effective step of y2 |
|---|---|---|
| slow, -40 °C | 0.98 to 1.09 ns | 0.226 clock |
| slow, 105 °C | 1.05 to 1.08 ns | 0.31 clock |
| fast, -40 °C | 0.45 to 0.51 ns | 0.113 clock |
| fast, 27 °C | | 0.135 clock |
| fast, 105 °C | 0.57 to 0.61 ns | 0.16 clock |

Before the change the driver delay was 0.26 to 0.28 ns at slow and 0.14 to 0.15 ns at fast. The added delay is about twice as long at slow as at fast, and it is longest at slow and 105 °C, where RC is highest (1.315). This matches the windows of the model with the measured coefficients, which lie near 0.05 to 0.13 clock at fast, -40 °C and near 0.25 to 0.33 clock at slow, 105 °C. The rising and falling driver delays now differ by up to 110 ps (slow, -40 °C). Each dout edge moves one driver of a pair up and the other down, so the differential step keeps its timing for both edges, and only a short common-mode step remains.

Hysteresis was not used. Its delay is h/2 over the slope of y2, which scales as RC/VDD and so spreads only 2.2 times between slow and fast, about as much as the inverters. It would also need the SR latch state coupled back to the regenerating nodes, which the comparator was built to keep apart.

With the measured coefficients and delay, the model keeps every one of the 141 starts within the aim after the change (11.3 to 13.8 MHz at slow, -40 °C, 11.6 to 13.6 MHz at slow, 105 °C, 11.0 to 12.5 MHz at fast). Given the slow-corner difference above, these model figures are a guide, not evidence.

### Recorded figures

`make carrier-starts` runs the whole modulator on transistors (extracted op-amp, other blocks schematic) for 2000 clocks from starts of the model's start sweep (subsection Start sweep on the loop model), each at the corner and temperature where the sweep found it. It takes each corner's lowest and highest start and every start that missed 10.5 to 16.0 MHz, then the six fixed starts below at slow, 105 °C and fast, -40 °C, the temperatures that the locked corners leave out. It reads the carrier over each 400-clock window (clocks 0 to 400, 400 to 800, 800 to 1200, 1200 to 1600 and 1600 to 2000) and writes `doc/records/carrier_starts.csv`, misses included. The deck `idle_long` is `idle` run for 2000 clocks, noiseless, and its configuration `records/carrier_starts.toml` adds it to the crossed corners. The target stops at 30 runs, about four CPU hours. If the sweep holds more misses than fit, it runs those farthest from the window first and names the others in the record's header.

Its run on commit 30990b0, with the sweep of commit 6de18cf, ran all 30 runs: 14 lowest and highest starts, the 4 misses that are neither, and the 12 fixed runs. The runs took 4.9 to 11.5 CPU minutes of ngspice analysis each, 206 in all. The model column is the sweep's carrier over its last 1000 clocks, with noise.

| Corner, temperature | Start (role in the sweep) | Model | 0 to 400 | 400 to 800 | 800 to 1200 | 1200 to 1600 | 1600 to 2000 |
|---|---|---|---|---|---|---|---|
| tt, 27 °C | 401 (lowest) | 11.49 | 13.08 | 12.88 | 12.63 | 12.91 | 12.63 |
| tt, 27 °C | 449 (highest) | 14.00 | 12.85 | 13.07 | 13.25 | 13.18 | 12.82 |
| slow, -40 °C | 497 (lowest) | 11.74 | 13.74 | 15.13 | 12.98 | 14.14 | 13.81 |
| slow, -40 °C | 745 (highest) | 15.05 | 13.67 | 13.96 | 14.39 | 13.44 | 14.18 |
| fast, 105 °C | 793 (lowest, miss) | 10.00 | 12.02 | 11.93 | 11.99 | 12.11 | 12.24 |
| fast, 105 °C | 587 (highest) | 12.86 | 12.02 | 12.60 | 11.98 | 12.47 | 11.83 |
| fast, 105 °C | 994 (miss) | 10.44 | 12.30 | 11.90 | 12.15 | 12.05 | 11.87 |
| fast, 105 °C | 734 (miss) | 10.45 | 12.34 | 11.96 | 12.02 | 12.15 | 11.79 |
| ss, 1.62 V, low R and C, -40 °C | 724 (lowest, miss) | 10.00 | 11.48 | 11.17 | 11.28 | 11.57 | 11.39 |
| ss, 1.62 V, low R and C, -40 °C | 429 (highest) | 13.00 | 11.51 | 11.32 | 12.47 | 11.17 | 11.57 |
| ss, 1.62 V, low R and C, -40 °C | 106 (miss) | 10.15 | 11.22 | 11.93 | 10.00 | 11.99 | 11.37 |
| ss, 1.62 V, low R and C, -40 °C | 264 (miss) | 10.48 | 11.37 | 11.45 | 12.02 | 13.37 | 11.43 |
| ff, 1.62 V, high R and C, 105 °C | 234 (lowest) | 10.83 | 12.82 | 12.37 | 10.00 | 13.30 | 13.92 |
| ff, 1.62 V, high R and C, 105 °C | 643 (highest) | 13.98 | 13.01 | 12.76 | 13.27 | 12.85 | 13.18 |
| tt, low R and C, 27 °C | 487 (lowest) | 10.84 | 11.62 | 11.54 | 11.76 | 13.59 | 11.58 |
| tt, low R and C, 27 °C | 47 (highest) | 12.97 | 11.98 | 11.81 | 11.46 | 11.86 | 11.31 |
| tt, high R and C, 27 °C | 727 (lowest) | 12.50 | 13.49 | 13.30 | 13.04 | 12.76 | 12.50 |
| tt, high R and C, 27 °C | 302 (highest, miss) | 16.33 | 14.58 | 14.21 | 14.76 | 13.99 | 14.80 |

All carriers are in MHz. No window lies outside the 10 to 16.666 MHz limit, and three of the 150 windows lie outside the aim, each at exactly 10.00 MHz. In each of them the transistors hold pure 5-clock runs (fs/10) for hundreds of clocks and then return to the usual mix of 3, 4 and 5: start 234 at ff, 105 °C with high R and C for 133 runs (clocks 593 to 1258), start 106 at ss, -40 °C with low R and C for 109 runs (clocks 658 to 1203), and the fixed start mid_swing at fast, -40 °C for 107 runs from clock 1462 to the end of the record. The two starts that hold pure 5-clock runs in the model (793 at fast, 724 at ss with low R and C) never do on transistors, where every window reads 11.17 to 12.24 MHz. Start 302 at tt with high R and C, mostly 3-clock runs in the model, reads 13.99 to 14.80 MHz. So the model and the transistors agree that the loop can dwell on fs/10 at these corners, but not on which start leads there, and a 400-clock window can read 10.00 MHz on transistors from a start that the model carries at 10.15 MHz or above. The fs/10 dwell found before at fast, 105 °C is thereby also seen at the crossed corners and at fast, -40 °C.

A second run of the target with the trial op-amp of the section Op-amp, which was not kept (commit 044a30d and its own start sweep), was stopped after 18 of its 30 runs when that op-amp was dropped and is not recorded. Three of its starts (fast, 105 °C starts 728 and 559 and ss, -40 °C with low R and C start 692) also gave a 400-clock window of exactly 10.00 MHz.

| Fixed starting state (y1, y2 in V differential, dout, decision) | Corner | 0 to 400 | 400 to 800 | 800 to 1200 | 1200 to 1600 | 1600 to 2000 |
|---|---|---|---|---|---|---|
| defined (0, 0, high, high) | slow, 105 °C | 12.66 | 12.44 | 12.76 | 15.08 | 12.53 |
| | fast, -40 °C | 12.53 | 12.60 | 12.44 | 12.76 | 13.16 |
| y1_low (-0.1, 0, high, high) | slow, 105 °C | 12.53 | 12.82 | 12.18 | 11.62 | 12.56 |
| | fast, -40 °C | 12.79 | 12.37 | 12.56 | 12.53 | 12.76 |
| y1_high (0.2, 0, high, high) | slow, 105 °C | 12.31 | 12.56 | 12.56 | 12.66 | 13.01 |
| | fast, -40 °C | 12.69 | 12.41 | 12.82 | 12.28 | 12.02 |
| y2_low_dout_low (0, -0.2, low, low) | slow, 105 °C | 12.76 | 12.14 | 11.79 | 11.79 | 11.69 |
| | fast, -40 °C | 12.56 | 12.59 | 12.21 | 11.93 | 12.47 |
| y2_high_decision_low (0.1, 0.3, high, low) | slow, 105 °C | 12.76 | 12.69 | 12.82 | 12.05 | 11.57 |
| | fast, -40 °C | 12.53 | 12.50 | 12.50 | 12.50 | 12.50 |
| mid_swing (-0.2, 0.15, low, high) | slow, 105 °C | 12.56 | 11.54 | 12.69 | 12.50 | 12.69 |
| | fast, -40 °C | 12.85 | 13.02 | 12.69 | 13.09 | 10.00 |

`make tolerance-record` runs the model bench at tt, slow and fast, each at its own temperature, once at ngspice's default `reltol` of 1e-3 and once at 1e-4, and writes the transistor carrier, the model carrier and `carrier_error_pct` to `doc/records/carrier_tolerance.csv`. The tighter tolerance comes from `records/reltol.toml`, which includes the sign-off configuration and adds `reltol=1e-4` to its `[spice]` options. The option reaches every deck of the bench through the run's header, the idle run that gives the transistor carrier and the start included. Its run on commit 6de18cf (blocks and idle run on transistors, extracted op-amp, other blocks schematic) gave these figures.

| Corner | Transistor, 1e-3 | Model, 1e-3 | Agreement, 1e-3 | Transistor, 1e-4 | Model, 1e-4 | Agreement, 1e-4 |
|---|---|---|---|---|---|---|
| tt, 27 °C | 12.88 MHz | 11.72 MHz | 8.98% | 12.98 MHz | 16.67 MHz | 28.38% |
| slow, -40 °C | 13.24 MHz | 13.61 MHz | 2.76% | 13.75 MHz | 13.45 MHz | 2.16% |
| fast, 105 °C | 11.46 MHz | 12.07 MHz | 5.33% | 11.99 MHz | 12.24 MHz | 2.10% |

At tt the agreement is within its 10% at the default tolerance and far outside it at 1e-4. The transistor carrier moves little there, but the model, started from the transistor's state at clock 100, holds pure 3-clock runs (fs/6) over clocks 100 to 400. Both of the model's inputs moved with the tolerance: the DAC steps read 8 ps later and the state at clock 100 differs. Each change alone still gives a mix (the default blocks from the new state 13.45 MHz, the new blocks from the default state 12.24 MHz, loop model run by hand on the two runs' `blocks.json`), and only both together reach fs/6. The agreement row therefore compares two pattern choices from one state, and numerics alone can meet or miss it. The model bench keeps the default tolerance, because the tighter one takes tt outside 10%. A second run of the target with the trial op-amp of the section Op-amp (commit 044a30d, not kept) read 7.47% and 17.38% at tt, and its idle runs at 1e-4 took 1.8 to 2.7 times the analysis time of the default (148 to 169 s against 62 to 83 s).

The first version of `make carrier-starts` ran `idle` (400 clocks, carrier over clocks 100 to 400) from the six fixed starts and from the lowest and the highest start of an earlier start sweep, at slow, 105 °C and fast, -40 °C. Its run on commit 3c18fbc, on the loop before C2 and Rd2 changed, gave every one of the 16 carriers within the aim, from 11.43 to 12.68 MHz.

| Starting state (y1, y2 in V differential, dout, decision) | slow, 105 °C | fast, -40 °C |
|---|---|---|
| defined (0, 0, high, high) | 11.68 MHz | 11.68 MHz |
| y1_low (-0.1, 0, high, high) | 12.41 MHz | 12.07 MHz |
| y1_high (0.2, 0, high, high) | 12.68 MHz | 12.11 MHz |
| y2_low_dout_low (0, -0.2, low, low) | 11.56 MHz | 11.64 MHz |
| y2_high_decision_low (0.1, 0.3, high, low) | 12.29 MHz | 11.93 MHz |
| mid_swing (-0.2, 0.15, low, high) | 11.56 MHz | 11.93 MHz |
| start sweep's lowest (0.4975, -0.5299, high, high) | 11.43 MHz | 11.60 MHz |
| start sweep's highest (-0.4779, 0.4023, low, high) | 12.41 MHz | 11.99 MHz |

The start sweep's lowest start held pure 5-clock runs (10.00 MHz) in the model at fast, 105 °C. On transistors at fast, -40 °C and at slow, 105 °C it settles into the usual mix, so the 5-clock pattern was not reproduced at these two corners. The transistor runs are 400 clocks and noiseless, and their carrier is read over clocks 100 to 400, so a pattern that the model holds for 1000 clocks with noise can still be missed here. An earlier run of the same target, from the six fixed starts at -40, 27 and 105 °C before the power-down gating, gave 11.58 to 14.73 MHz.

Before the change `idle` gave 16.33 MHz at slow and 27 °C from the defined start, almost all in 3-clock runs and 0.34 MHz from the limit (15.6 to 16.0 MHz at slow in the earlier sign-off run). Now the lowest carrier is 11.58 MHz, 1.08 MHz above the aim's 10.5 MHz, and the highest is 14.73 MHz, 1.27 MHz below its 16.0 MHz.

After the change, `signoff sim signoff/thimod.toml idle_start swing idle --corner slow,fast` and `signoff sim signoff/thimod.toml idle idle_start --corner tt` gave the figures below (schematic). The lower carrier lengthens the pulses, so the integrators swing further. At fast and 27 °C the first integrator's headroom fell from 0.376 to 0.319 V and the second's from 0.378 to 0.347 V against a run of the first cut's DAC in the same bench.

| Row | tt, -40 to 105 °C | slow, -40 to 105 °C | fast, -40 to 105 °C |
|---|---|---|---|
| carrier_frequency (`idle`), 10 to 16.666 MHz | 12.63 to 12.93 MHz | 11.97 to 13.19 MHz | 11.76 to 11.97 MHz |
| carrier_frequency_second_start (`idle_start`), 10 to 16.666 MHz | 12.80 to 13.01 MHz | 13.75 to 14.73 MHz | 12.24 to 12.50 MHz |
| int1_headroom (`swing`), at least 0.2 V | not run | 0.384 to 0.407 V | 0.319 to 0.364 V |
| int2_headroom (`swing`), at least 0.2 V | not run | 0.479 to 0.512 V | 0.347 to 0.369 V |
| power (`idle`), at most 7.2 mW | 1.128 mW at 27 °C | | |

The sweep covers six starting states, the slow and fast corners and no mismatch. The crossed cases (slow MOS with low RC, fast MOS with high RC) are not covered on transistors. The delay that the inverters add depends on MOS speed while the windows depend on RC, so a crossed case moves the two apart, and the model windows above are the only guide there.
- Magic's extracted op-amp gives every finger its own device (107 MOSFETs against 36 in the schematic) and 186 wiring capacitors, and the whole-modulator benches took twice the CPU of the schematic (`idle_start` at tt: 350 against 179 s, run side by side). `make layout` now merges fingers with the same terminals, model and length into one device with nf fingers, drops dummies whose four terminals share one net and sums parallel capacitors (`thimod/merge_fingers.py`), and the models configuration simulates that netlist. The same run took 175 s and gave 12.71 against 12.68 MHz. The op-amp's own configuration still simulates Magic's netlist as it is.
- Simulator options were tried on `idle` at tt with the extracted op-amp against the default settings. Gear integration, a looser `reltol`, `trtol` = 10 and `chgtol` = 1e-13 each moved the carrier by 1 to 3% and were rejected. The KLU solver gave the same bitstream at tt and fast with 10 to 22% less CPU, but made the loop-gain bench's AC sweeps eight times slower and was not compared on a `sine` record, so it is not used.
- In the sign-off run of commit e69c61f every one of the 53 rows was met, but the planted fault `dff_qb_not_held` was not counted as caught. With `power_down` cut to 250 clocks after the release, the faulty circuit had no valid bitstream over the last 100 clocks, so the post script refused the record and printed no figure, not even the power-down current that the fault raises. The bench runs 400 clocks after the release again, as before the cut, but the faulty circuit then still gave no valid bitstream within the record (its power-down current read 34.7 µA in the deck's own output). Its post script had refused the record with an error, and signoff voids every figure of a run whose post fails. The post script now prints a plain message and no release figure for a loop that does not settle within the record, and keeps its error for a record that cannot be read, so the deck's power-down current stands and the release row still fails for want of a figure. Why the loop does not come back within 400 clocks after a power-down in which qb rested low was not found.
- With KLU in `opamp_swing`, the servoed operating points of op-amp 1 alone failed gmin and source stepping at fast, -40 °C in a clean-clone CI run and fell back to a transient operating point that ran for more than 25 minutes, and the crossed record's tt run with low R and C printed no gain for the same reason. The deck now goes back to the default solver (`option sparse`) before those operating points; at fast, -40 °C it then gives 45.1 dB, with or without KLU in the transient before them.
- KLU was later put into every transient deck (`option klu` before `tran`, never in the `.noise` deck or `loop_gain`), and `idle` at tt was run three times with it and three times without, each pair side by side on a machine loaded by other simulations (load 6 to 11 on 8 cores). Both gave the same figures (11.864 MHz, 1.1395 mW). The analysis time was 108.8 to 117.8 s with KLU and 108.3 to 116.2 s without, so no saving showed there. The same deck on the same machine read 96 to 126 s of analysis time from run to run, so a difference of 10% cannot be seen in a single pair on a loaded machine.

### Start sweep on the loop model

`make start-sweep` runs the loop model with its noise from the defined start and 1000 random starts (y1 and y2 uniform over ±0.5 of VDD differential, dout and the pending decision random) for 2000 clocks and reads the carrier over the last 1000. The figures below are from the loop model with blocks from transistor simulations (extracted op-amp, other blocks schematic), made by `make start-sweep START_RUNS=build/model_records` on the model bench runs of `make model-records` on commit 2f361cc, so the comparator's offset and hysteresis in them come from the earlier 0.5 mV ramp.

| Corner | Lowest | Highest | Starts outside 10.5 to 16.0 MHz | Starts outside 10 to 16.666 MHz |
|---|---|---|---|---|
| tt, 27 °C | 11.08 MHz | 13.20 MHz | 0 | 0 |
| slow, -40 °C | 11.52 MHz | 14.19 MHz | 0 | 0 |
| fast, 105 °C | 10.00 MHz | 12.40 MHz | 4 | 0 |
| ss, -40 °C, 1.62 V, low R and C | 10.30 MHz | 11.59 MHz | 57 | 0 |
| ff, 105 °C, 1.62 V, high R and C | 11.02 MHz | 13.02 MHz | 0 | 0 |
| tt, low R and C | 10.40 MHz | 12.10 MHz | 4 | 0 |
| tt, high R and C | 11.34 MHz | 15.54 MHz | 0 | 0 |

Every start stays inside the 10 to 16.666 MHz limit, but 65 of the 7007 runs fall below the 10.5 MHz aim. They hold a pattern of mostly 5-clock runs, which the seven fixed starts of the earlier records never reached. At fast one start (y1 = 0.50 V, y2 = -0.53 V, dout and decision high) holds pure 5-clock runs, exactly fs/10 and on the limit itself, and at ss, -40 °C with low R and C the aim is missed by 57 starts with mixes of 3 to 6 clocks down to 10.30 MHz. The outer integrator's lag, largest where RC is low, lengthens the runs (section Patterns the loop can hold), and the noise does not move the loop out of that pattern within 1000 clocks. These runs are of the loop before C2 and Rd2 changed (next section). `make carrier-starts` checks the lowest and the highest start on transistors.

The sweep was rerun on the present loop (C2 = 2.0 pF, Rd2 = 47.8 kΩ) with `make start-sweep START_MODELS=run` on commit 6de18cf, which first runs the model bench at each corner, so the blocks come from transistor simulations with the extracted op-amp and the other blocks from their schematics. The records `doc/records/model_start_sweep.csv` and its summary now hold these figures from the loop model.

| Corner | Lowest | Highest | Starts outside 10.5 to 16.0 MHz | Starts outside 10 to 16.666 MHz |
|---|---|---|---|---|
| tt, 27 °C | 11.49 MHz | 14.00 MHz | 0 | 0 |
| slow, -40 °C | 11.74 MHz | 15.05 MHz | 0 | 0 |
| fast, 105 °C | 10.00 MHz | 12.86 MHz | 3 | 0 |
| ss, -40 °C, 1.62 V, low R and C | 10.00 MHz | 13.00 MHz | 3 | 0 |
| ff, 105 °C, 1.62 V, high R and C | 10.83 MHz | 13.98 MHz | 0 | 0 |
| tt, low R and C | 10.84 MHz | 12.97 MHz | 0 | 0 |
| tt, high R and C | 12.50 MHz | 16.33 MHz | 1 | 0 |

Seven of the 7007 runs miss the aim and none misses the limit. At fast (start 793) and at ss, -40 °C with low R and C (start 724) one start each holds pure 5-clock runs, exactly fs/10, and two more starts at each of those corners hold mostly 5-clock runs at 10.15 to 10.48 MHz. At tt with high R and C, start 302 holds 3-clock runs almost throughout (16.33 MHz). The subsection Recorded figures gives these starts on transistors.

### Patterns from the loop model

`python3 -m thimod.model patterns` (and the `model` bench, which writes `patterns.csv` into its run folder) enumerates every periodic pattern of up to 24 clocks with as many high clocks as low ones, 155,000 patterns in all, and solves the clocked map of the loop model for each one's orbit. The op-amps' DC error is left out of that solve, so the second integrator's level is free, and it is set to the middle of the range over which every comparator sample has the sign that the pattern needs. A pattern is consistent when that range is not empty. Each consistent orbit is then started on the full model (op-amp tables and regeneration included), without noise and with y1 and y2 moved by a quarter of the pattern's margin, and with the circuit's own noise and jitter from four seeds over 2000 clocks. A pattern is stable when every noiseless run stays on it for 90% of clocks 600 to 1000, and it survives noise when one of the noisy runs stays on it for 90% of clocks 1000 to 2000. `pattern_carrier_min_mhz` and `pattern_carrier_max_mhz` are the lowest and highest of the surviving patterns' carriers and of the carriers that the noisy runs reach over their second half.

On the transistor blocks no pattern survives noise at any corner that was run. Between 12 and 16 patterns are consistent (pure 3, 4 and 5 clocks, and mixes such as 3 3 4 4 or 4 4 5 5), but even the noiseless loop leaves them within a few hundred clocks and wanders between bursts of 3-clock and 5-clock runs, so the carrier is a property of that slow wander rather than of one pattern. The pure-integrator rule of the previous sections still holds in the model. With the inner loop alone and the DAC 0.2 clock after the edge only the 3- and 4-clock patterns are consistent, and at 0.7 clock only the 4- and 5-clock ones and the toggling pattern (`tests/test_patterns.py`).

The first runs, on the loop before this change (C2 = 1.4 pF, Rd2 = 55 kΩ, `signoff sim signoff/thimod.toml model --samples 0`), gave pattern carriers of 11.53 to 12.75 MHz at tt, 11.94 to 13.46 MHz at slow, 11.34 to 12.15 MHz at slow and 105 °C and 10.56 to 12.02 MHz at fast. Scaling those blocks to C2 = 2.0 pF (c2 and c3 times 0.7) took fast down to 10.39 MHz, below the 10.5 MHz aim, in line with the start sweep's misses at low RC. The outer loop's lag lengthens the runs where RC is low, and a stronger inner loop (c3) shortens them. With the same scaled blocks, c3 raised by 1.10, 1.15 and 1.20 times gave these lowest and highest pattern carriers over eight block sets (tt, slow, slow at 105 °C, fast and the crossed corners of `make model-records`, with ff hot and high RC only for 1.15 and fast twice for the others), each with the comparator's offset at 0, +20 and -40 mV (short scripts run by hand around `thimod.patterns.analyse` and `thimod.model.simulate`, not kept in the project):

| c3 against Rd2 = 55 kΩ | Lowest | Highest | 300-start sweeps outside 10.5 to 16.0 MHz |
|---|---|---|---|
| 1.10 (Rd2 = 50 kΩ) | 10.57 MHz (tt, low R and C) | 15.19 MHz (tt, high R and C) | 3 of 7200 |
| 1.15 (Rd2 = 47.8 kΩ) | 10.70 MHz (tt, low R and C) | 15.40 MHz (tt, high R and C) | 1 of 7200 (16.15 MHz, tt, high R and C) |
| 1.20 (Rd2 = 45.8 kΩ) | 10.86 MHz (fast, -40 mV) | 15.07 MHz (tt, high R and C) | 2 of 7200 |

Rd2 is now 47.8 kΩ, which raises c3 by 1.15 and lowers r by the same factor. The DAC delay is unchanged and no hysteresis is added, because the margins above are met without them and a deliberate hysteresis would need a new comparator. After the change the model bench on transistors (`signoff sim signoff/thimod.toml model --samples 0` at each corner, extracted op-amp, other blocks schematic) gave pattern carriers of 12.17 to 13.45 MHz at tt, 12.25 to 14.17 MHz at slow, 11.37 to 12.80 MHz at slow and 105 °C and 11.19 to 12.75 MHz at fast, and `idle` gave 12.84, 13.45 and 11.72 MHz at tt, slow and fast. The peak SNDR fell by 0.6 to 1.6 dB with r (62.15 dB at tt, 60.88 dB at slow, 59.91 dB at slow and 105 °C, 64.18 dB at fast, against 62.85, 61.21, 61.48 and 64.52 dB before).

The review of the hardened design found that none of the 100 consistent patterns in the model records read stable and that the rows' figures came from four noisy runs an orbit, while the model's start sweep held pure 5-clock runs at fast from 2 of 1001 starts. Driving the full model along a pattern with its decisions forced (a trial, not kept) shows why no orbit held: the op-amps' finite gain pins the second integrator, and at fast the forced orbit of pure 5-clock runs sits about 0.4 V low (y2 from -1.01 to +0.12 V), so its comparator samples do not have the pattern's signs. No pure pattern is an exact orbit of the full model; the loop holds one by a run one clock longer or shorter now and then, so a test that matches every bit in phase (90% of them) read every pattern as broken. The analysis now:

- starts each consistent pattern at seven levels of the second integrator across its margin, noiseless for 1000 clocks, and reads it stable if one run holds its carrier within 1% over the last 400 clocks with its run lengths in their shares (histograms overlapping by 90%);
- runs four seeded noisy runs from the middle of each orbit, and a pattern survives noise if one holds it;
- runs the defined start and 200 seeded random starts (y1 and y2 uniform over ±0.5 of VDD, random dout and decision) for 2000 clocks, once with the circuit's noise and once without, carrier over the last 1000 clocks. The transistor benches are noiseless, and without noise the loop can dwell on a pattern for hundreds of clocks that noise breaks up, so the noiseless sweep counts too;
- gives as `pattern_carrier_min_mhz` and `pattern_carrier_max_mhz` the lowest and highest carrier over the surviving patterns, every run from an orbit and every start of both sweeps, and prints the sweep's lowest start.

On the blocks of the sign-off run of commit 3742a25 (`thimod.patterns` by hand on its `blocks.json`, then `signoff sim signoff/thimod.toml model --corner fast --samples 0` on commit d6ce908) the rows read 10.62 to 13.60 MHz at fast, 11.89 to 14.01 MHz at tt and 11.36 to 14.83 MHz at slow, against 11.37 to 13.60, 12.12 to 13.65 and 11.36 to 14.27 MHz from the previous analysis. At tt the pattern 3 4 5 4 (12.5 MHz) reads stable and survives noise; at fast and slow none does, and pure 3- and 5-clock runs are consistent at all three corners but every run from their orbits leaves them. Fast's lowest figure comes from the noiseless sweep (start 141: y1 0.6665 V, y2 -0.0688 V differential, dout high, decision low); on transistors at fast, 105 °C that start reads 11.68 MHz over clocks 100 to 400 (`idle_worst`, row `carrier_worst_start_fast`). The model bench's Python took 24 s at fast with the sweeps, against 28 s before.

This does not yet bound a 300-clock window. A noiseless start on the fast blocks (y1 0.1718, y2 -0.1996 of VDD, dout and decision high, start 36 of 60 drawn with seed 7) runs 119 runs of exactly 5 clocks from clock 900 to 1500 and then leaves them, and the sweep's 1000-clock window averages such a dwell into 10.6 MHz or more. The loop itself is unchanged, so the fs/10 dwell at fast that the review found stands. The next subsection shows why none of the four levers (c3, the DAC's delay, a small hysteresis, the balance of the inner and outer paths) removes it.

The sweep's extreme starts were then run on transistors at the corner and temperature where the model bench found them, over clocks 100 to 400 (`idle_worst` with its start edited by hand, `signoff sim` on commit bc46391; blocks and sweep of the CI run of commit a463c96): tt, 27 °C start 176 (the lowest, 11.90 MHz in the model) 13.45 MHz and start 195 (the highest, 14.01) 12.88 MHz; slow, -40 °C start 85 (12.10) 14.04 MHz and start 92 (14.62) 14.09 MHz; fast, 105 °C start 141 (10.62) 11.68 MHz and start 75 (13.28, noiseless) 10.00 MHz, 59 runs of exactly 5 clocks. So the fs/10 dwell that the review found at fast comes back on transistors from one of the bench's own starts, which the model carried at 13.28 MHz over its last 1000 clocks: the model and the transistors pick different patterns from the same start, and the pattern rows do not bound the transistor carrier. `idle_worst_high` now runs that start with the row `carrier_highest_start_fast` (10.5 to 16.0 MHz), which is not met and stands in `signoff/pending` with its figure.

#### Why the loop always keeps fs/6 or fs/10 within reach

A pure pattern of N clocks high and N clocks low is an orbit of the loop when y2 crosses zero after edge N - 2 and no later than edge N - 1, counted from the edge that switched the DAC. The inner path alone puts the crossing td + N/2 clocks after that edge (section Patterns the loop can hold). The outer path adds c_second times the integral of y1, a parabola whose extreme falls where the inner triangle crosses zero, so it delays every crossing by a N² clocks with a = c_outer c_second / (8 c_inner). A pure run of N clocks is therefore consistent when

    1 ≤ f(N) < 2,    f(N) = N/2 - td - a N²

From one run length to the next, f moves by 0.5 - (2N + 1) a, which is less than half a clock for any a > 0. At least two neighbouring run lengths are then always consistent, and pure 4-clock runs can never be consistent alone: keeping pure 3 out needs f(3) < 1 and keeping pure 5 out needs f(5) ≥ 2, but f(5) - f(3) = 1 - 16 a is less than 1. A delay that is the same for every run (the DAC's delay, the op-amps' delay, a comparator hysteresis) moves f(N) alike for every N, and c3 and the balance of the inner and outer paths only change a, so none of the four levers can keep fs/6 and fs/10 both out. The third integrator of the third-order loop adds a term that is odd about the crossing, which changes its slope but not its place, so the same holds there (the plan's ideal third-order loop reaches 9.9 to 16.7 MHz over its starts).

`patterns.pure_run_rule` gives f(N), and `patterns.pure_run_margin` solves the orbit of a pure run. They agree for runs of 3 to 5 clocks on the ideal loop at RC 0.745, 1.0 and 1.315, DAC delays of 0.05 to 0.8 clock and c2 of 0.5 to 1.5 times, except within 0.05 clock of the bounds where the outer loop is strong (`tests/test_patterns.py`). The orbit solver found no setting with pure 4-clock runs consistent and pure 3 and 5 not in a grid of 12,495 settings: c3 × 0.6 to 3, c2 × 0.3 to 1.4, the DAC 0 to 0.8 clock later and hysteresis 0 to 5 mV wider, on the ideal loop at the three RC values and on the blocks of tt, slow, fast and slow at 105 °C of the CI run of commit 7be115c (a script run by hand, not kept; the smaller grid of the test repeats it on the ideal loop and the tt and fast test blocks). On those blocks as built, pure 3, 4 and 5 are all consistent at tt, slow and fast, with a = 0.019, 0.015 and 0.023.

A consistent pattern is not always reached, so each setting was also run. The trials below change one or two block figures of the loop model at a time on the blocks of the CI run of commit 7be115c: c3 through `c_inner`, c2 through `c_second` (the balance of the inner and outer paths, R2), the DAC's delay added to all four edge times, and hysteresis added to the comparator's. Each gives the pure runs that are consistent, the lowest and highest carrier over 300-clock windows (clocks 1000 to 1300, 1100 to 1400 and so on to 2000) of the defined start and 200 seeded starts (seed 20261221, 2000 clocks), noiseless and then with the circuit's noise, with the number of starts that have a window outside 10.5 to 16.0 MHz, and then the pattern rows' figures (1000-clock window) and the peak SNDR with noise and jitter (`thimod.patterns.analyse`, `thimod.patterns.sweep` and `thimod.model.sweep`, called by a script run by hand and not kept; the model, not the transistors).

| Setting | Pure runs consistent (fast; tt; slow) | fast, 300-clock windows | tt | slow |
|---|---|---|---|---|
| as built | 3, 4, 5; 3, 4, 5; 3, 4, 5 | 10.00 to 16.67, 9; 10.00 to 16.67, 6 | 10.03 to 16.43, 3; 10.38 to 16.38, 5 | 10.00 to 16.67, 10; 10.00 to 16.67, 8 |
| c3 × 1.1 | 3, 4, 5; 3, 4, 5; 3, 4, 5 | 10.00 to 16.67, 6; 10.00 to 16.61, 8 | 10.10 to 16.61, 6; 10.85 to 16.67, 5 | 10.00 to 16.67, 13; 10.00 to 16.67, 9 |
| c3 × 1.2 | 3, 4, 5; 3, 4, 5; 3, 4, 5 | 10.00 to 16.67, 10; 10.00 to 16.67, 5 | 11.22 to 16.61, 7; 11.22 to 16.67, 7 | 10.73 to 16.67, 11; 12.20 to 16.67, 15 |
| c3 × 1.4 | 3, 4, 5; 3, 4, 5; 3, 4 | 10.00 to 16.67, 11; 11.60 to 16.67, 4 | 12.50 to 16.67, 44; 12.50 to 16.67, 42 | 12.50 to 16.67, 47; 12.50 to 16.67, 40 |
| c3 × 1.6 | 3, 4, 5; 3, 4; 3, 4 | 12.50 to 16.67, 20; 12.50 to 16.67, 22 | 12.50 to 16.67, 41; 12.50 to 16.67, 40 | 12.50 to 16.67, 46; 12.50 to 16.67, 42 |
| DAC + 0.1 clock | 3, 4, 5, 6; 3, 4, 5; 3, 4, 5 | 10.00 to 12.50, 52; 8.33 to 12.50, 56 | 10.00 to 12.50, 30; 10.00 to 13.83, 26 | 10.00 to 12.76, 26; 10.00 to 13.12, 27 |
| DAC + 0.2 clock | 4, 5, 6; 4, 5, 6; 4, 5 | 9.06 to 12.50, 156; 9.12 to 12.50, 153 | 10.00 to 12.50, 64; 10.00 to 12.50, 61 | 10.00 to 12.50, 47; 10.00 to 12.50, 48 |
| hysteresis + 2 mV | 3, 4, 5; 3, 4, 5; 3, 4, 5 | 10.00 to 16.67, 8; 10.00 to 16.61, 6 | 10.00 to 15.93, 3; 10.00 to 16.26, 5 | 10.00 to 16.67, 8; 10.00 to 16.67, 11 |
| hysteresis + 5 mV | 3, 4, 5; 3, 4, 5; 3, 4, 5 | 10.00 to 16.67, 8; 10.00 to 15.70, 5 | 10.00 to 15.68, 8; 10.00 to 15.92, 6 | 10.00 to 16.61, 5; 10.00 to 16.67, 6 |
| c3 × 1.1, hysteresis + 2 mV | 3, 4, 5; 3, 4, 5; 3, 4, 5 | 10.00 to 16.67, 6; 10.00 to 16.67, 5 | 10.00 to 16.49, 5; 10.00 to 16.67, 4 | 10.00 to 16.67, 11; 10.03 to 16.67, 9 |
| c3 × 1.3, DAC + 0.05 clock | 3, 4, 5; 3, 4, 5; 3, 4, 5 | 10.00 to 14.29, 2; 10.00 to 16.04, 5 | 10.00 to 16.67, 11; 10.31 to 16.67, 6 | 10.81 to 16.67, 8; 10.00 to 16.67, 6 |
| c3 × 1.3, DAC + 0.1 clock | 3, 4, 5; 3, 4, 5; 3, 4, 5 | 10.00 to 12.50, 8; 10.00 to 16.50, 8 | 10.00 to 15.81, 3; 10.00 to 16.38, 6 | 10.00 to 16.38, 7; 10.00 to 16.67, 7 |
| c3 × 1.5, DAC + 0.05 clock | 3, 4, 5; 3, 4, 5; 3, 4, 5 | 11.11 to 16.67, 4; 10.00 to 16.67, 8 | 11.64 to 16.67, 14; 12.16 to 16.67, 9 | 12.16 to 16.67, 15; 12.50 to 16.67, 13 |
| c3 × 1.5, DAC + 0.1 clock | 3, 4, 5; 3, 4, 5; 3, 4, 5 | 10.00 to 16.67, 6; 10.00 to 16.67, 11 | 10.00 to 16.67, 5; 10.03 to 16.67, 7 | 10.00 to 16.67, 8; 10.00 to 16.67, 6 |
| c2 × 0.5 | 3, 4; 3, 4; 3, 4 | 12.50 to 16.67, 37; 12.50 to 16.67, 41 | 12.50 to 16.67, 40; 12.50 to 16.67, 40 | 12.50 to 16.67, 46; 12.50 to 16.67, 39 |
| c2 × 0.7 | 3, 4, 5; 3, 4, 5; 3, 4 | 10.00 to 16.67, 8; 10.00 to 16.67, 13 | 12.50 to 16.67, 42; 12.50 to 16.67, 41 | 12.50 to 16.67, 48; 12.50 to 16.67, 41 |
| c2 × 1.4 | 3, 4, 5, 6, 7; 3, 4, 5, 6; 3, 4, 5 | 8.33 to 12.50, 192; 8.33 to 12.50, 184 | 8.71 to 13.95, 13; 10.00 to 14.14, 17 | 10.00 to 14.54, 10; 10.00 to 14.14, 11 |
| c2 × 1.4, c3 × 1.4 | 3, 4, 5; 3, 4, 5; 3, 4, 5 | 10.00 to 16.67, 8; 10.00 to 15.81, 8 | 10.00 to 16.44, 9; 10.00 to 16.26, 4 | 10.00 to 16.67, 7; 10.00 to 16.67, 10 |
| c2 × 0.5, c3 × 1.5 | 3, 4; 3, 4; 3, 4 | 12.50 to 16.67, 42; 12.50 to 16.67, 41 | 12.50 to 16.67, 39; 12.50 to 16.67, 50 | 12.50 to 16.67, 46; 12.50 to 16.67, 44 |
| c2 × 0.5, DAC + 0.3 clock | 4, 5; 4, 5; 4, 5 | 10.00 to 12.50, 40; 10.00 to 12.50, 44 | 10.00 to 12.50, 67; 10.00 to 12.50, 64 | 10.00 to 12.50, 52; 10.00 to 12.50, 54 |

| Setting | fast, pattern rows and peak SNDR | tt | slow |
|---|---|---|---|
| as built | 10.62 to 13.60 MHz, 63.36 dB | 11.89 to 14.01 MHz, 62.06 dB | 11.36 to 14.83 MHz, 61.50 dB |
| c3 × 1.1 | 10.39 to 14.07 MHz, 63.43 dB | 12.09 to 15.74 MHz, 61.97 dB | 12.55 to 15.74 MHz, 61.85 dB |
| c3 × 1.2 | 11.07 to 15.84 MHz, 62.31 dB | 11.93 to 15.91 MHz, 62.62 dB | 12.60 to 16.08 MHz, 60.71 dB |
| c3 × 1.4 | 12.50 to 15.79 MHz, 62.55 dB | 12.56 to 16.45 MHz, 61.56 dB | 12.53 to 16.67 MHz, 60.10 dB |
| c3 × 1.6 | 12.50 to 16.28 MHz, 62.57 dB | 12.56 to 16.53 MHz, 60.80 dB | 12.53 to 16.67 MHz, 59.27 dB |
| DAC + 0.1 clock | 10.02 to 12.44 MHz, 64.27 dB | 10.37 to 12.37 MHz, 62.89 dB | 10.30 to 12.45 MHz, 61.15 dB |
| DAC + 0.2 clock | 9.43 to 11.75 MHz, 63.67 dB | 10.06 to 12.22 MHz, 64.16 dB | 10.04 to 12.47 MHz, 61.34 dB |
| hysteresis + 2 mV | 10.58 to 13.37 MHz, 64.35 dB | 11.81 to 13.95 MHz, 62.09 dB | 11.42 to 14.56 MHz, 61.19 dB |
| hysteresis + 5 mV | 10.54 to 13.49 MHz, 63.87 dB | 11.26 to 14.43 MHz, 61.96 dB | 11.42 to 14.57 MHz, 61.57 dB |
| c3 × 1.1, hysteresis + 2 mV | 10.87 to 14.82 MHz, 62.98 dB | 12.17 to 15.74 MHz, 61.51 dB | 12.56 to 15.89 MHz, 61.80 dB |
| c3 × 1.3, DAC + 0.05 clock | 11.03 to 13.92 MHz, 62.18 dB | 12.41 to 15.74 MHz, 60.89 dB | 12.55 to 15.70 MHz, 60.09 dB |
| c3 × 1.3, DAC + 0.1 clock | 10.38 to 12.64 MHz, 62.28 dB | 11.17 to 13.78 MHz, 60.56 dB | 11.31 to 13.93 MHz, 59.34 dB |
| c3 × 1.5, DAC + 0.05 clock | 11.93 to 14.83 MHz, 61.62 dB | 12.56 to 15.99 MHz, 61.16 dB | 12.58 to 16.24 MHz, 59.98 dB |
| c3 × 1.5, DAC + 0.1 clock | 10.71 to 14.46 MHz, 60.65 dB | 12.00 to 15.44 MHz, 59.73 dB | 11.59 to 14.66 MHz, 59.04 dB |
| c2 × 0.5 | 12.50 to 16.60 MHz, 60.67 dB | 12.56 to 16.50 MHz, 58.68 dB | 12.55 to 16.67 MHz, 58.77 dB |
| c2 × 0.7 | 12.28 to 15.98 MHz, 62.21 dB | 12.56 to 16.46 MHz, 61.12 dB | 12.53 to 16.67 MHz, 59.46 dB |
| c2 × 1.4 | 9.30 to 11.77 MHz, 64.19 dB | 10.35 to 12.07 MHz, 63.84 dB | 10.61 to 12.42 MHz, 63.64 dB |
| c2 × 1.4, c3 × 1.4 | 10.65 to 13.98 MHz, 63.54 dB | 11.72 to 13.97 MHz, 62.13 dB | 12.05 to 14.82 MHz, 61.26 dB |
| c2 × 0.5, c3 × 1.5 | 12.50 to 16.67 MHz, 55.65 dB | 12.56 to 16.58 MHz, 55.29 dB | 12.53 to 16.67 MHz, 55.86 dB |
| c2 × 0.5, DAC + 0.3 clock | 10.00 to 12.50 MHz, 60.71 dB | 10.08 to 12.50 MHz, 58.75 dB | 10.02 to 12.47 MHz, 57.31 dB |

Every setting has starts with a window outside the aim at every corner. A consistent pure run is not always reached (pure 5 with c3 × 1.6 at fast, pure 3 with the DAC 0.1 clock later at fast and tt), but the other end then is. A grid of 150 settings (c3 × 0.8 to 1.7, c2 × 0.4 to 1.0, the DAC 0 to 0.3 clock later), run noiseless from 80 other starts (seed 7) over 1600 clocks with the carrier over 300-clock windows from clock 400, found none with every window inside 10.5 to 16.0 MHz at all three corners. The closest, c2 × 0.4 with the DAC 0.2 clock later, still had 3, 2 and 0 starts out at fast, tt and slow, and c2 × 0.5 costs 2.7 to 3.4 dB of peak SNDR in the table above.

So no setting of c3, the DAC's delay, hysteresis and the balance of the paths keeps every 300-clock window of every start within 10.5 to 16.0 MHz, and the loop is left as built. Its pattern rows stay within the aim at every corner that the bench runs (1000-clock windows), no trial has fewer starts outside the aim at each of the three corners (a hysteresis 2 mV wider comes closest, with 8, 3 and 8 noiseless starts out against 9, 3 and 10, and it would need a new comparator), and the row `carrier_highest_start_fast` stays open with its figure of 10.00 MHz. Of the settings that drop one end, dropping pure 3-clock runs (c2 × 0.5 with the DAC 0.3 clock later) keeps every window within the locked 10 to 16.666 MHz at a cost of 2.7 to 4.2 dB of peak SNDR, which leaves too little of the 56 dB at slow and 105 °C, while dropping pure 5-clock runs (c2 × 0.5) leaves pure 3-clock runs at 16.667 MHz, just over the locked limit. Since nothing was changed, the stretch row pays nothing. Only a finer time grid breaks the rule: decisions on both clock edges would make runs in half-clock steps, f would move by about a quarter of a clock from one length to the next, and with a suitable delay the consistent neighbours could be runs of 3.5 to 4.5 clocks (11.1 to 14.3 MHz), by the same rule with a half-clock window (worked by hand, not simulated). That changes the output to two bits a clock and the decimator's input, so it belongs to the plan, not to this loop.

## Corners and mismatch

- With the DAC delay in place the -3 dBFS SNDR at slow fell from 64.6 dB (first cut) to 58.8 dB (`sine`, CI run of 2026-12-20, extracted op-amp), against 63.9 dB at tt and 62.6 dB at fast. The delay of about a quarter clock at slow and the lower carrier (12 to 13 MHz against 16 MHz) both cost in-band noise shaping. The row (56 dB) still holds, with 2.8 dB to spare, and the loop model will show how much of the gap is the short record.
- At the crossed corner ss, -40 °C, 1.62 V with low R and C the second integrator came within 0.204 V of a rail at -3 dBFS (`make crossed`), 4 mV above the headroom row, and the carrier read 10.84 MHz. Low RC and the low supply widen the swings, and the longest DAC delay lowers the carrier, all in the same case. The locked corners do not reach it. Raising C2 scales c2 and c3 together, leaves r unchanged and would widen the margin; it was not done in this change.
- The design review then found the same case at 0.2056, 0.2040 and 0.2203 V over three mismatch samples. C2 is now 2.0 pF (from 1.4 pF, R2 and Rd2 unchanged), so y2 swings 0.7 times as far. `swing` at -40 °C now reads 0.493 V for the second integrator at fast (0.340 V before) and 0.551 V at slow, and 0.492 V (slow) and 0.493 V (fast) for the first (`signoff sim signoff/thimod.toml swing --corner slow,fast --at temp=-40 --samples 0`, extracted op-amp, other blocks schematic). The crossed corner and the mismatch samples were not rerun.
- With C2 = 2.0 pF, Rd2 = 47.8 kΩ and the new op-amp input stage, `make crossed` on commit 1f24aa0 (swing with three mismatch samples at each crossed corner) met 114 of 116 rows. The second integrator's headroom at ss, -40 °C, 1.62 V with low R and C is now 0.357 V nominal and 0.303 V at the worst of three samples (0.204 V before), and the carrier there 10.84 MHz. Two rows were not met. The first-stage common-mode loop of op-amp 1 at that corner with its inputs 50 mV below VCM has 47.95° of phase margin against 50° (63.65° at slow, -40 °C with high R and C), so the tail headroom that the input stage gained is thinner where the integrator's R and C are low. At tt with low R and C `opamp_swing` printed no gain, because its servoed operating point did not converge (gmin and source stepping failed, servo error 712 mV). Neither case is at a locked corner. The second was a fault of the bench, mended later by solving those operating points without KLU (below). `make crossed` on commit 5310c6f, with the same circuits and the mended bench, reads 42.6 dB there and every other figure as before, so 115 of 116 rows are met; the first case is not mended.
- The whole table, with the extracted op-amp and the mismatch samples, reported 522 CPU minutes of ngspice analysis time in a CI run made while other simulations loaded the machine (load 15 to 28 on 8 cores), and 202 CPU minutes (28 minutes on 8 cores) in a CI run of the same circuits alone on the machine. CPU time per run grows with the load on this machine (`sine` 3442 against 1218 to 1300 s), so the budget is judged on the quiet run.


## Measurement scripts

- A NaN or inf in dout was read as a low bit, because every comparison with NaN is false, and figures were printed from it. `measure.read_levels` now refuses a non-finite time or voltage before it compares anything, and also refuses an empty file and samples that are not one clock apart.
- A supply of 0 V let the sine post script print `sndr_db` and then fail on the level, and a supply of 1.62 V given for a 1.8 V run printed a `signal_dbfs` 0.9 dB low with exit 0, because the mid-rail test passes a 1.8 V high at either supply. The supply must now be finite and above 0 V, and the median high and low levels of the record must lie within 5% of VDD of VDD and of 0 V. Over 133 records of the CI and mismatch runs every sample lay within 0.06% of VDD of its rail, while the corners' supplies lie 10% apart. The post scripts work out and check every figure before they print the first one.
- The spectrum plot scaled the Hann spectrum to noise power per bin, so a full-scale tone read 1.76 dB low (the window's noise bandwidth of 1.5 bins). It now divides out the window's coherent gain, so a full-scale tone on a bin reads 0 dBFS and the noise floor reads per bin.

## Decimator

- The first run of the OpenROAD flow mapped every adder onto the kit's full-adder cell, as the sky130hd platform does by default. Its carry takes about 0.9 ns a bit at the slow corner (ss, 1.60 V, -40 °C), so the 14-bit integrators and comb subtractors missed the 10 ns clock by 1.74 ns at 30 endpoints. The flow configuration now leaves adders to ABC, which builds them from simple gates, and the routed design meets setup with 0.63 ns to spare at slow with the 5% derate.
- A first version of the planted logic fault made the third comb subtract the second stage's delayed word. That left a register unread, so Verilator's lint stopped the bench before any word was compared. The committed fault stores the wrong word in a delay register, which lint does not see and the word comparison does.

## Power-down

- With pd high and the clock running the modulator drew 65.6 µW at tt, because pd reached only the bias block and the op-amps while the clock buffer, comparator, flip-flop and DAC kept switching. The clock buffer's first stage is now a NAND of clk_in and the inverse of pd, so the internal clock rests low and the comparator sits in reset. The flip-flop's output inverters became NANDs with the inverse of pd, so dout and doutb both rest high and every DAC driver output rests low. With one output of a DAC pair at vdd instead, about 9 µA would flow from vdd through Rd1 and Rin into the input source, and more through Rd2 into the powered-down second integrator. `power_down` now reads 0.05 µA at tt.
- The first sizing of the flip-flop's output NAND (1.3 µm driven by the slave over a 4 µm device on pdb) doubled the q to qb skew at tt from 7.5 to 15.4 ps in the block timing deck of the first cut, because the stack slowed the falling output. A 1.5 µm upper device brings the skew to 6.6 ps.
- With 1.28 µm devices in the clock buffer's NAND stack, the sampling edge came 9 ps earlier than with the single inverter, and `idle` at tt and -40 °C moved from 12.67 to 13.99 MHz. The stack is now 1.1 µm, which puts the clk pin to q delay of the block bench within 2 ps of the single inverter's at -40 and 27 °C, and the same `idle` run reads 12.67 MHz again. Over the nine corners and temperatures `idle` now gives 11.30 to 13.40 MHz against 11.46 to 12.93 MHz before, and dout comes 4 ps earlier to 13 ps later after the clk pin's edge (slow, 27 °C). The loop can hold several patterns (section Carrier at zero input), and a few picoseconds of timing are enough to move it from one to another.
- At fast (ff, 1.98 V, 105 °C) the power-down current is 8.8 µA. Most of it (about 6 µA in an operating point with each block on its own supply) is subthreshold leakage of the four DAC drivers, whose short-channel output devices are sized for on-resistance. The op-amps leak about 1.3 µA, the bias block 0.45 µA and the clock buffer 0.4 µA there.

## Loop model

- A first-order lag after each ideal integrator would not fit the op-amps in place. Their response from the input to y1, divided by the ideal integrator, rises to 1.8 at 50 MHz and 2.9 at 100 MHz while its phase falls by 35° and 69°, which a right-half-plane zero near 60 MHz and a pair of real poles near 50 and 280 MHz describe within 2% from 2 MHz to 1 GHz. A second-order numerator and denominator, fitted by Sanathanan and Koerner's iteration with the gain at DC held at 1, is what the model uses. Fits of higher order added a spurious right-half-plane pole far above the band.
- The first check of the noise budget compared the SNDR at -3 dBFS with a thermal SNR quoted against a full-scale sine and missed by 2 dB. The budget now quotes each part at the input level of the peak, and the ideal-loop test lands within 0.6 dB.
- At the mismatch samples the comparator's delay deck stepped its input 0.1 to 100 mV around 0 V, and a comparator with 5 to 40 mV of offset never changed its decision, so the model stopped at those samples in the first sign-off run. The deck now steps around the sample's own offset plus half its hysteresis and half the 0.5 mV step of the offset ramp, from 1 mV of overdrive up.
- The model's first run at slow refused its own idle run, whose supply read 1.8 V. A command bench writes the run's header (with the corner's supply) ahead of the deck, and the deck's own `.param vdd=1.8` came later and won. `loop_gain` had the same fault, so its slow and fast figures in earlier runs were taken at 1.8 V. Both now drop the deck's supply line.
- With `loop_gain` at the right supply, op-amp 1's first-stage common-mode loop at ss, 1.62 V, -40 °C with its inputs 50 mV low showed a resonant pole pair near 1 MHz, right at the start of the sweep, and the bench refused the loop because its phase started at 102°. The common-mode sweeps now start at 10 kHz, where the loop reads 31 dB at 0°, and the phase at each crossing is read within one turn. The margin at the crossing is 62.8°. The resonance itself was left in the circuit then, and is fixed now (section Op-amp); `thimod.loopgain` now refuses a loop whose phase passes 180° while its gain is above 0 dB below its crossing, instead of reading its margin.
- The 4096-clock transistor SNDR at slow fell to 58.8 dB with the DAC delay and read 62.0 dB after the power-down gating, and at tt the -1 dBFS record moved from 67.8 to 62.7 dB with a few picoseconds of the sampling edge. The model's 65,536-clock sweeps put the noiseless peak at 62.1 (slow) to 65.3 dB (fast), so most of those swings are the short record, not the circuit.
- The whole table with the loop model took 258 CPU minutes and 39.5 minutes on 8 cores (CI run of the final commit, quiet machine), against about 200 CPU minutes aimed for. The model costs about 4 CPU minutes a run: 186 to 259 s of ngspice (the 400-clock idle run is half of it, the comparator's 1220-clock offset ramp a quarter) and 30 to 60 s of Python for 16 runs of 66,048 clocks. Shortening the comparator ramp or running the model's idle over fewer clocks are the obvious cuts; neither was made, so the budget is exceeded by about 30%.
- `power_down` then lost 150 clocks after the release (the release takes at most about 100 clocks and the post script needs 100 valid clocks after it) and `swing` 50 settling clocks before its period, with the same figures at tt (`power_down`: 0.0465 µA, 68 clocks) and at fast, -40 °C (`swing`: 0.493 and 0.493 V). Together with KLU, which showed no saving on the loaded machine, these cuts take a few CPU minutes off and leave the budget exceeded. In `signoff sim` the `power` row's `idle` run at tt ran apart from the `carrier_frequency` run at tt, 27 °C, with the same figures (a CI run was not checked for it).
- The comparator delay deck ran `tran 5p 60n` four times, and the time step of a transient is capped at its first argument, so each run took 12,000 points. Its log holds the analysis time of the last run alone, so 16 of its 21 s of CPU never reached the CPU table. The step is now capped at 20 ps, which reads the delay at 1 mV of overdrive as 0.4316 against 0.4335 ns and the regeneration slope as 25.3 against 26.2 ps at tt in 7 s. The model's figures at tt did not move (6.952% carrier error, 62.871 dB, `signoff sim signoff/thimod.toml model --corner tt --samples 0 -j 1`). The model now prints its simulators' CPU (`ngspice_cpu_s`, from the operating system's count for its child processes), and `thimod.cpu` takes that figure for the model in place of the decks' logs.
- The model's Python took 46 s a run, 38 s of it in the amplitude sweep, because each clock applied four segment maps, two DAC steps and six Taylor terms of the jitter shift as separate small products, with a gathered matrix for every run of the batch. Each stage of a clock is now one precomputed map from the edge for each step case (rising, falling, none), with the input of each segment on a column of its own and the jitter terms in one product. The bitstreams are the same to the bit on the ideal loop, on the blocks of a tt run at four levels with and without noise and on the overload run, and the sweep takes 18 s. The pattern orbits are solved with a direct solver (least squares only where the batch holds a singular system) and the balanced codes are counted with NumPy's bit count, which takes the pattern analysis from 16 to 10 s with the same table. The model at tt then took 20 s of Python.
