Design review
=============

Before any circuit work the plan was searched for faults by hand calculation and with a clocked model of the ideal loop, and a second reading of the plan and the specification added two more findings. No circuit was simulated for either. The first transistor cut was then reviewed from its sign-off run, its waveforms at tt, slow and fast, and short block and whole-modulator runs, which gave six findings, and building the loop model and the decimator gave three more. The signed-off second-order design was then reviewed again from a clean-clone sign-off run, an independent clocked loop, a new user's reading of the README and short runs at conditions that no row reached, which gave six rows, and cutting CI's CPU gave two more. The hardened design was reviewed once more from a clean-clone sign-off run, runs from the model's worst starts on transistors and ``idle`` at four solver settings, which gave six rows, and a reading of the datasheet's -1 dBFS figure gave the last. Two of them are not mended and say why: the fs/10 dwell, which no setting of this loop removes, and the common-mode margin at the low-RC crossing, whose drawn fix broke a release at slow. The table keeps each finding with its failing case, its fix and the test or run that covers it now. A finding whose test does not exist yet says so.

.. list-table::
   :header-rows: 1
   :widths: 12 34 8 26 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Headroom is worst at the fast corner
     - Swings scale with VDD and with 1/RC. At ff, 1.98 V, -40 °C (RC 0.76 of nominal) the second integrator came within 0.16 to 0.22 V of a rail at full scale, and at 1.62 V with low RC it passed the rail. The headroom rows ran only at each corner's own temperature.
     - High
     - C2 raised from 1.0 to 1.4 pF, which scales c2 and c3 together and leaves the loop unchanged. The headroom rows run at -40, 27 and 105 °C at every corner.
     - Bench ``swing`` with rows ``int1_headroom`` and ``int2_headroom`` at every corner and temperature, ``make crossed`` for the crossed cases on transistors, and ``make model-records`` for the loop model's swings there (``doc/records/model_sweep.csv``).
   * - The carrier formula reads high and a crossed corner leaves the window
     - The clocked loop locks the carrier to run-length patterns about 1 MHz below the describing-function value, and at zero input several patterns are stable, so the carrier moved 11 to 15% with the starting state. With r = 2π·3.5 MHz, slow transistors with low RC gave 9.3 to 10.0 MHz, below fs/10.
     - High
     - r = 2π·2.75 MHz (Rd2 = 55 kΩ), chosen with the clocked model. Benches and model start from one defined state (integrator capacitors at 0 V, DFF output high), discard 100 clocks and count rising dout edges over the next 300.
     - Bench ``idle`` with row ``carrier_frequency`` at every corner and temperature, row ``carrier_agreement`` (bench ``model``), and the model's sweep over starting states and crossed corners in ``doc/records/model_carrier_starts.csv``.
   * - The loop-gain bench had no valid operating point
     - The integrators have no DC feedback. With the DAC static the summing nodes sit near 0.45 and 1.35 V, so both op-amps and all four common-mode loops rail and every stability row would be read at a dead bias point.
     - High
     - The bench closes each integrator at DC with a 10 H inductor across its capacitor on the load side of the probe, holds the clock low and dout high (through 1 kΩ pull-ups on dout and the comparator's q, because a symmetric solve otherwise leaves the latches metastable), and prints no figure unless every op-amp output is within 50 mV of VCM.
     - Bench ``loop_gain``, whose post-processing checks the operating point of each setting before it prints that setting's eight figures (``tests/test_loopgain.py`` tests the check).
   * - A dead bias passes the start-up rows
     - If the start-up circuit never fires, VCM still settles from its passive divider and a current that stays at 0 A settles in 0 µs. A start-up branch that never turns off adds about 30% of bias current, which the power row does not notice.
     - High
     - A settling time is printed only if both bias currents end within ±20% of 10 µA and the start-up branch carries less than 0.1 µA. A 1 µs supply ramp and a power-down release run beside the 100 µs ramp.
     - Bench ``startup`` with rows ``startup_slow_ramp``, ``startup_fast_ramp`` and ``startup_power_down_release``, and the planted fault ``tests/faults/startup_disabled.patch`` that must fail ``startup_slow_ramp``.
   * - The short SNDR record depends on the window
     - A 4096-point record has 20 bins in band. With no window the carrier's leakage gave 33 to 65 dB over eight input phases, and a 4-term Blackman-Harris main lobe at bin 5 overlaps the DC bins.
     - Medium
     - One SNDR routine (``thimod.measure.sndr``) with a Hann window, bins 0 to 2 and the signal bin ±2 left out of the noise, and a fixed input phase.
     - ``tests/test_measure.py``: a sine with known error tones, white noise of known level, a clocked PWM stream with a 12.5 MHz carrier against its exact periodic spectrum, and two tones in both orders. The model's check of 4096 against 65,536 clocks is in ``doc/records/model_record_length.csv`` (``make model-records``). It misses its 1 dB at 11 of 14 corner and noise settings: the peak over input levels of a 4096-clock record reads 0.6 to 4.2 dB above the 65,536-clock one, so the binding SNDR row rests on the model's long records.
   * - The CPU budget was low and left out the faults
     - At about 0.25 s of CPU per clock the 8192-clock record alone took 36 minutes, and faults rerun their rows at every corner.
     - High
     - The typical-only record is a -1 dBFS run of 4096 clocks, idle runs 400 clocks, and faults aim at short benches. The CPU per clock is measured on the first whole-modulator deck and recorded per bench.
     - The README's CPU column, taken from the sign-off logs. With the loop model, its mismatch samples and the decimator flow the whole table took 258 CPU minutes in the CI run of the final circuits, about 30% over the 200 aimed for; not mended (design notes, section Loop model).
   * - Thermal noise was quoted at 27 °C
     - At 105 °C the four 50 kΩ resistors and op-amp 1 give 50 µV rms, 79.9 dB rather than 80.7 dB.
     - Low
     - The budget quotes 105 °C. The 74 dB line still holds.
     - Bench ``model``, which sizes the thermal noise from ``.noise`` of each integrator in place at the run's corner and temperature and prints ``thermal_snr_db``.
   * - No bench applied the input common-mode range
     - At ss, 1.62 V, -40 °C an input common mode of 0.71 V puts op-amp 1's inputs at 0.76 V, leaving 0.15 to 0.2 V for the tail. In ``loop_gain`` the DC path ties each input to its output, so the inputs sat at VCM whatever the source did, and no transient bench moved the common mode.
     - High
     - ``loop_gain`` runs op-amp 1 with its inputs at VCM and at VCM ± 50 mV, set by a source in series with each DC-path inductor, which closes only the differential loop at DC. ``swing`` runs at the low end of the input range (VDD/2 - 0.1 V).
     - Project rows ``int1_ugf_low_input_cm``, ``int1_phase_margin_low_input_cm``, ``int1_cmfb1_phase_margin_low_input_cm``, ``int1_cmfb2_phase_margin_low_input_cm`` and the four ``high_input_cm`` rows, and the ``swing`` bench.
   * - dout to decimator timing was undefined
     - dout changes one clock-buffer delay plus t_cq after the rising clock. Without a minimum t_cq and a clock relation, a decimator whose clock tree is slower than that path samples dout while it moves, and a flow constraint of 20% of the period hides it.
     - Medium
     - The decimator takes dout in its first flop on the falling clock edge, and its input is constrained with the least and greatest clock-to-dout delays measured on transistors.
     - Bench ``idle`` prints ``dout_rise_delay_ns`` and ``dout_fall_delay_ns`` at every corner and temperature; ``flow/decimator/constraint.sdc`` takes 0.19 and 0.38 ns from them, and bench ``decimator_flow`` with rows ``decimator_setup_slack`` and ``decimator_hold_slack`` times the routed decimator at slow and fast with a 5% derate.
   * - Ideal elements sat inside product cells
     - The op-amp held two 0 V sources that split each common-mode loop, the bias one in its start-up branch and the top level four at the op-amp outputs, all for the benches. Extraction leaves one net where each source was, so ``loop_gain`` stopped on a missing device and printed none of its figures, and with the sources kept the drawn op-amp could never pass LVS.
     - High
     - Every source left the cells. ``loop_gain`` is now a command bench (``python3 -m thimod.loopgain``) that writes cut copies of the run's netlists into its run folder: each op-amp output reaches its integrator through a net of its own, and each common-mode loop reaches the gates it drives through a net of its own. The cut is found by connectivity (gates on ``cmfb1_gate`` or ``cmfb2_gate`` other than the diode's), so it works on the extracted op-amp, whose layout labels both nets. The probes, DC paths and injections stay in ``benches/loop_gain.sp``. ``startup`` reads the start-up injector's drain current from the device itself.
     - LVS of the drawn op-amp in ``signoff/opamp.toml``; the loop_gain rows on the extracted netlist; ``tests/test_loopgain.py`` (the cuts on schematic-style and extracted-style netlists, and an unlabelled net refused); the planted fault ``tests/faults/startup_disabled.patch``.
   * - The carrier had several stable patterns, one of them exactly fs/6
     - At zero input the loop falls into run-length patterns of dout. With the DAC step less than half a clock after the sampling edge both 3-clock and 4-clock runs are self-consistent, and a pure 3-clock pattern reads 16.667 MHz, above the 16.666 MHz limit. The first cut ran almost only in 3-clock runs at slow (15.6 to 16.3 MHz), and which pattern the loop took depended on its starting state.
     - High
     - Two long-channel inverters at the input of each DAC driver delay the DAC step by about 0.75 ns at slow and 0.3 to 0.45 ns at fast. An inverter's delay grows with slow MOS, so the delay is longest where RC is highest and r lowest, which is where the 3-clock pattern held. r (Rd2 = 55 kΩ) is unchanged and the comparator has no hysteresis. The analysis, with the clocked model of the ideal loop (``thimod/clocked.py``) and the delays measured on transistors, is in the design notes. No setting holds every starting state of the ideal loop by a wide margin.
     - Row ``carrier_frequency`` at every corner and temperature, project rows ``carrier_frequency_second_start`` (bench ``idle_start``, y1 started 0.1 V low) and ``carrier_frequency_mismatch``; the records ``doc/records/carrier_starts.csv`` (``make carrier-starts``), ``doc/records/mismatch.csv`` (``make mismatch``) and ``doc/records/crossed_corners.csv`` (``make crossed``). Row ``carrier_agreement`` (bench ``model``, which starts the loop model from the transistor state at clock 100) and the planted fault ``tests/faults/dac_outer_resistor_length.patch``.
   * - The op-amp lost its gain inside the swing that the headroom row allows
     - At the fast corner the NMOS feedforward pair of op-amp 1 leaves saturation near the bottom of a full-scale y1 swing, and the gain fell to 28.3 dB at fast, 105 °C while the headroom row still passed.
     - Medium
     - The first integrator is scaled by 1.5 (C1 from 2.0 to 3.0 pF, R2 from 32 to 21.3 kΩ), which leaves r and c3 unchanged and divides y1's swing by 1.5. Op-amp 1 keeps 40.6 dB or more at both ends of the swing on the schematic.
     - Project row ``int1_gain_at_full_scale_swing`` (bench ``opamp_swing``: the whole modulator with a DC input at full scale finds the extremes of y1, then a separate op-amp 1 with its real loads is held at each extreme by bench servos and its gain read from a 10 Hz AC analysis) at every corner and temperature.
   * - Power-down left the clocked blocks running
     - With pd high and the clock running at tt the modulator drew 65.6 µW, because only the bias and the op-amps see pd, and the clock buffer, comparator, flip-flop and DAC kept switching.
     - Medium
     - The clock buffer's first stage is a NAND of clk_in and the inverse of pd, so the internal clock rests low and the comparator sits in reset. The flip-flop's output inverters are NANDs with the inverse of pd, so dout and doutb both rest high and every DAC driver output rests low, and no current flows from vdd through Rd1 and Rin.
     - Bench ``power_down`` with project rows ``power_down_current`` (at most 1 µA at tt) and ``power_down_release``, and the planted fault ``tests/faults/dff_qb_not_held.patch``.
   * - Bad input gave figures
     - A NaN sample in dout was read as a low bit, a supply of 0 V printed ``sndr_db`` and then crashed, and a supply that did not match the record printed a wrong ``signal_dbfs``. On a fresh machine ``make test`` stopped on a missing pytest.
     - Medium
     - ``thimod.measure``, ``thimod.post`` and ``thimod.plot`` refuse non-finite samples, a missing, short or garbled record, a supply that is missing, zero or not finite, and a record whose high and low levels lie more than 5% of VDD from VDD and 0 V, and print no figure before every check has passed. ``make test`` and ``make typical`` install ``requirements.txt`` first.
     - ``tests/test_measure.py``, ``tests/test_post.py`` and ``tests/test_plot.py``, and ``make test`` in a clean clone with a new virtual environment and an empty HOME.
   * - Junction perimeters followed two conventions
     - The kit's MOSFET models set permod = 1, so ``pd`` and ``ps`` include the gate edge. The DAC and bias devices gave ``pd`` smaller than one finger's width (1.16 for w = 20, nf = 4) and left out most of their drain sidewall capacitance.
     - Low
     - Every MOSFET in ``cells/`` gives ``ad``, ``as``, ``pd`` and ``ps`` from its width and finger count in the kit's convention.
     - ``tests/test_cells.py`` reads every MOSFET line of ``cells/`` and fails on a missing junction parameter or a perimeter below one finger's width.
   * - Command benches ran every corner at the typical supply
     - A command bench writes its own deck from the run's header, which sets the corner's supply, and then the deck's own ``.param vdd=1.8``. The later definition wins in ngspice, so ``loop_gain`` ran at 1.8 V at slow and fast (VCM read 0.900 V at slow in its operating point). The loop model's first run at slow refused its own idle run for the same reason.
     - High
     - ``thimod.netlist.corner_deck`` drops the deck's ``.param vdd`` and leaves the supply to the header, for ``loop_gain`` and every deck of the model.
     - ``tests/test_loopgain.py`` (``test_bench_deck_leaves_the_supply_to_the_header``), and the model's check that its idle run's supply matches ``SIGNOFF_VDD``.
   * - Op-amp 1's first-stage common-mode loop has a resonance in the right half-plane at the low input common mode
     - At ss, 1.62 V, -40 °C with op-amp 1's inputs 50 mV below VCM, the first-stage common-mode loop, opened at the gates it drives, shows a resonant pole pair near 1 MHz across which its phase rises by 180°. It showed once ``loop_gain`` ran at the corner's own supply, and the bench then refused the loop because its sweep began at 1 MHz, on the resonance. The loop gain is 31 dB at 10 kHz, and the phase margin at its 0 dB crossing near 17 MHz is 63°. The closed loop is stable, as every transient bench at that corner shows, but only conditionally: a loop gain that fell by more than the resonance's height (57 dB at the nearest point of the sweep) would not be.
     - Medium
     - Fixed in the circuit (design notes, section Op-amp). The pole pair came from a positive loop through the tail's output conductance, the first stage's common-mode impedance, the second stage and C1. The input pair is 60/0.5, every mirror unit a 10 µm finger and the first-stage loads 0.5 µm long, which gives the tail 20 mV more voltage, lowers its saturation voltage by 19 mV and doubles the first stage's common-mode conductance. That loop, broken at the tail's drain, reads -4.4 dB or less on the extracted layout, where the old schematic read +2.9 dB. ``loop_gain`` now puts op-amp 1's inputs 50 mV from VCM, not from its own output common mode, and refuses a loop whose phase passes 180° while it still has gain below its crossing.
     - Project row ``int1_cmfb1_phase_margin_low_input_cm`` at every corner and temperature (no figure at all for a loop that is refused), the six ``cm_step`` rows (common modes settled within 100 ns and without ringing after a 30 mV step of VCM at the low input common mode), and ``tests/test_loopgain.py`` (``test_a_right_half_plane_resonance_is_refused``, ``test_input_common_mode_check``).
   * - The loop model could disagree with the transistors without a sign
     - The model takes R and C from the drawn side of each matched pair and the op-amps' shape from an AC run of the input path. A slip on the other side of a pair, such as the outer DAC resistor of the negative side at a tenth of its length, changes the transistor loop while the model's SNDR stays where it was.
     - Medium
     - The model prints the ratio of the AC gain at 1 MHz to the gain from R and C, and the misfit of each integrator's shape, with its figures, and compares its carrier with its own transistor run from the same state.
     - Row ``carrier_agreement`` and the planted fault ``tests/faults/dac_outer_resistor_length.patch``, which moves the transistor carrier by more than half and must fail the same figure at tt (row ``carrier_agreement_typical``).
   * - The carrier can reach the window's top from some starting states
     - The project's own clocked loop with the measured DAC step (0.08 to 0.14 clock after the edge) and a 0.04-clock aperture reached 16.60 to 16.63 MHz, almost pure 3-clock runs, from 20 of 150 random starts at RC 1.315, and 10.0 MHz from one start at RC 0.745. The committed starting-state records had used six and seven starts.
     - High
     - The loop model enumerates every balanced periodic pattern of up to 24 clocks, solves each one's orbit, keeps the consistent ones and tries them on the full model with and without the circuit's own noise (``thimod/patterns.py``). On the transistor blocks it showed the low-RC corners short of the 10.5 MHz aim once C2 rose to 2.0 pF, and Rd2 went from 55 to 47.8 kΩ (c3 times 1.15) to lift them (design notes, section Patterns from the loop model). The DAC delay stays as it was and no hysteresis is added.
     - Project rows ``pattern_carrier_min`` and ``pattern_carrier_max`` (10.5 to 16.0 MHz) at every corner, with mismatch and at slow and 105 °C, ``tests/test_patterns.py`` (the pure integrator's patterns, the margin against a simulated offset, hysteresis and noise breaking a pattern, refused inputs), the start sweep of at least 1000 starts at the locked and crossed corners (``make start-sweep``) and ``idle`` from eight starts at slow, 105 °C and fast, -40 °C (``make carrier-starts``), both in ``doc/records/``.
   * - dout is a node inside the loop
     - The flip-flop's outputs were the pins dout and doutb and also drove the four DAC drivers. A load on a pin slowed the edges that time the DAC, and unequal loads made the DAC asymmetric and moved the carrier. The datasheet gave no load limit.
     - High
     - The DAC takes q and qb on internal nets, and each pin has its own buffer (``thimod_outbuf``, two inverters, the second sized for 150 fF). The datasheet states the 150 fF load, and every bench loads the pins with it.
     - ``idle`` and ``sine`` with 150 fF on each pin, ``tests/test_cells.py`` (the DAC takes the internal nets and the pins carry equal loads), and the decimator's input delay from the buffered pin.
   * - The model rows never saw the slow corner hot
     - ``peak_sndr`` and ``carrier_agreement`` ran each corner at its own temperature, so slow meant -40 °C. At slow and 105 °C, where RC and the DAC delay are largest, the model gave 59.5 to 61.5 dB and up to 9.2% of carrier error over two mismatch samples.
     - Medium
     - Project rows on the model at slow and 105 °C with three mismatch samples.
     - Rows ``peak_sndr_slow_hot`` (at least 56 dB), ``carrier_agreement_slow_hot`` (at most 10%) and the two pattern rows at slow and 105 °C.
   * - The second integrator had 4 mV of headroom at a crossed corner with mismatch, and three records were stale
     - ``swing`` at ss, 1.62 V, -40 °C with low R and C gave 0.2056, 0.2040 and 0.2203 V over three mismatch samples. The crossed-corner, starting-state and mismatch records were made before the power-down gating moved the carrier.
     - Medium
     - C2 from 1.4 to 2.0 pF, which scales c2 and c3 together and cuts y2's swing by 0.7. Every record was rerun on the final circuits. The crossed-corner and carrier-start records name the commit they ran on in the file, the start sweep names its commit with uncommitted changes, and the README names the commit of the model and mismatch records.
     - Rows ``int2_headroom`` and ``int2_headroom_mismatch``, ``swing`` with three mismatch samples at each crossed corner (``make crossed``), and the records in ``doc/records/``.
   * - CI was past its CPU budget
     - The final sign-off run took 258 CPU minutes and two clean-clone reruns 304 and 347, against 200, so a 2-core machine would not finish inside CI's 120 minutes.
     - Medium
     - KLU in every transient deck, the zero-input carrier with mismatch read from the model bench's own idle run instead of nine more ``idle`` runs, 128 settling clocks before each 4096-clock SNDR record instead of 512, ``swing`` and ``power_down`` shortened to the clocks that their figures use, and the op-amp transfer deck in 40 mV steps.
     - The CPU of a clean-clone CI run, per bench in the README. Earlier runs missed it: the sign-off run of commit 555118b took 214 CPU minutes after the model's Python was halved, the comparator delay deck's step cap corrected, the outer-resistor fault moved to a row at tt alone, device bypass put into the amplitude decks and ``signoff run`` given half the cores, and the run of commit 3742a25 204 CPU minutes after the comparator's thresholds moved to successive-approximation registers (128 clocks instead of 704), device bypass went into the idle decks and ``opamp_swing`` lost 50 clocks; in that run the unchanged ``swing``, ``sine`` and ``power_down`` decks took 21, 8 and 28% more CPU than in the one before. ``signoff/pending`` lists it as ``ci_cpu_budget`` with its four attempts (238, 232, 214 and 204). The run of commit fd97bb8, with the same decks and clock counts and nothing else running, took 149 CPU minutes, so the budget is met in that run, with a spread of a tenth to a third between runs of the same decks on this machine.
   * - After a power-down release at slow the loop can hold fs/6 bursts for 400 clocks
     - With ngspice's device bypass in every whole-modulator deck (commit 116bb57), ``power_down`` at slow ran bursts of six and more 3-clock runs (16.67 MHz) between runs of 4 and 5 for all 400 clocks after the release, with y1 swinging to 0.86 V differential, and printed no release figure. The same deck at the default settings releases in 98 clocks. Which pattern the loop falls into after a release depends on the numerical draw.
     - Medium
     - Not mended in the circuit. It belongs with the carrier patterns from any starting state (design notes, section Benches). ``power_down`` runs without bypass, so its release row is met with the default numerics only; the carrier decks took bypass back, because their figure is one pattern among those the loop can hold either way.
     - Row ``power_down_release`` at the default settings (98 clocks at slow). No run covers the other states that a release can leave.
   * - A comparator threshold is known to a few tens of microvolts only
     - The successive-approximation offset deck first checked its registers 31 µV either side, and a check went the wrong way at slow, sample 3 and at tt, 105 °C, sample 3. At the latter an up test decided low at -5.906 mV and, three trials later, high at -5.940 mV, and the thresholds found there with 0.1 and 0.05 ns step caps and ``reltol`` 1e-4 and 1e-5 spread over 63 µV. With device bypass the down test at tt, 105 °C, sample 1 decided both ways at inputs 16 µV apart.
     - Low
     - The checks sit 0.1 mV either side of the registers and the deck gives no figure if one goes the wrong way; bypass is off in the deck. Offset and hysteresis are read to the registers' 16 µV steps and are known to a few tens of µV, against the 0.5 mV steps of the ramp before the trial sweeps (design notes, section Benches).
     - The checks in ``benches/comparator_offset.sp``, which run in every ``model`` run, and ``tests/test_comparator_offset.py``.
   * - The datasheet was a verification summary more than a user guide, and bad input still gave figures
     - The datasheet gave no input-referred offset, gain error, THD, PSRR, pin capacitance or dout load. ``python3 -m thimod.curves`` plotted NaN values and failed with a traceback on a garbled one, ``thimod.model ideal --vdd 0`` divided by zero and ``--noise-nv -20`` was accepted, the decimator's input constraint held 0.38 ns against a measured 0.39 ns, and ``make typical`` rewrote a tracked plot.
     - Medium
     - The curves and the ideal loop refuse those inputs with a message and write nothing. ``make typical`` writes its plot under ``build/`` and ``make spectrum-plot`` redraws the committed one. The decimator's input delay comes from the buffered pin's measured clock-to-dout delays. The datasheet states the dout load. The datasheet's other missing figures are not measured yet.
     - ``tests/test_curves.py``, ``tests/test_patterns.py`` (``test_ideal_loop_refuses_bad_settings``) and ``flow/decimator/constraint.sdc``.
   * - The loop can dwell on pure 5-clock runs, exactly fs/10, at the fast corner
     - At fast, 105 °C the whole modulator on transistors from a start of the model's sweep (y1 0.839 V, y2 -0.7657 V differential, dout high, decision low) ran only 5-clock runs over clocks 100 to 400, so the locked carrier row read 10.0000 MHz, its limit. On the model with the fast blocks of the sign-off run of commit 3742a25, a noiseless start (y1 0.1718, y2 -0.1996 of VDD, dout and decision high) runs 119 runs of 5 clocks from clock 900 to 1500 before it leaves them.
     - High
     - Not mended, and no setting of the four levers can mend it. A pure run of N clocks is consistent when 1 ≤ N/2 - td - a N² < 2 with a = c_outer c_second / (8 c_inner), and a is positive, so from one run length to the next the crossing moves by less than half a clock and pure 3- or pure 5-clock runs always stay consistent next to pure 4: a constant delay or hysteresis moves every length alike, and c3 and c2 only change a. On the model, 20 settings of c3, the DAC's delay, hysteresis and c2, and a grid of 150 more, all keep 300-clock windows outside 10.5 to 16.0 MHz from some starts at fast, tt and slow (design notes, section Why the loop always keeps fs/6 or fs/10 within reach). The loop is left as built, its pattern rows read 10.62 to 13.60 MHz at fast over 1000-clock windows, and the transistor row from the sweep's highest start at fast stays open at 10.00 MHz. Decisions on both clock edges would make runs in half-clock steps, and by the same rule (not simulated) a suitable delay could keep only 3.5 to 4.5 clocks consistent, which changes the output and the decimator and so belongs to the plan.
     - Rows ``pattern_carrier_min``, ``carrier_worst_start_fast`` (``benches/idle_worst.sp``, 11.68 MHz) and ``carrier_highest_start_fast`` (``benches/idle_worst_high.sp``: the model sweep's highest start at fast runs only 5-clock runs on transistors, 10.00 MHz, not met and in ``signoff/pending``), and ``tests/test_patterns.py`` (``test_a_start_that_reaches_a_pattern_outside_the_window_sets_the_figure``, which runs the dwelling start), ``test_pure_runs_follow_the_crossing_rule`` and ``test_no_setting_keeps_pure_4_clock_runs_alone`` (the rule against the orbit solver, and a grid of settings on the ideal loop and the tt and fast blocks).
   * - The pattern rows were not conservative
     - None of the 100 consistent patterns at the seven corners of the model records read stable, because each orbit was solved with pure integrators and started at the middle of its margin, which the full model with the op-amps' DC error does not hold; the rows' figures came from four noisy runs an orbit. Driving the full model along a pattern with its decisions forced shows why: the op-amps' finite gain pins the second integrator (its orbit for pure 5-clock runs at fast sits about 0.4 V low, outside the pattern's margin), so no pure pattern is an exact orbit of the full model, and the loop holds one by a longer or shorter run now and then.
     - High
     - Each consistent pattern starts at seven levels across its margin on the full model, noiseless, and reads stable if one run holds its carrier within 1% with its run lengths in their shares; every one of those runs, the noisy runs from each orbit and a sweep of the defined start and 200 seeded random starts, with the circuit's noise and without it (2000 clocks, carrier over the last 1000), count in the figures. With the sign-off run's blocks the rows read 10.62 to 13.60 MHz at fast, 11.89 to 14.01 MHz at tt and 11.36 to 14.83 MHz at slow.
     - Rows ``pattern_carrier_min`` and ``pattern_carrier_max`` at every corner, sample and slow at 105 °C; ``tests/test_patterns.py`` on the transistor blocks of tt and fast (a pattern the full loop holds reads stable, one it leaves reads unstable, a start that reaches 10 MHz sets the figure).
   * - The model's worst starts were rerun on transistors where the model did not find them
     - Start 107 was found at fast, 105 °C and run on transistors only at fast, -40 °C and slow, 105 °C, and the low-RC crossing's misses were never run on transistors.
     - Medium
     - The model bench now names its sweep's lowest start, and ``idle_worst`` and ``idle_worst_high`` run the whole modulator from the lowest and highest it found at fast, 105 °C (starts 141 and 75) at that corner. ``make carrier-starts`` runs every miss of the 1000-start sweep and each corner's lowest and highest start at the corner and temperature where the sweep found it, the crossed corners included, and the six fixed starts, over 2000 clocks with the carrier of each 400-clock window. Its run on commit 30990b0 (30 runs, 150 windows) kept every window inside 10 to 16.666 MHz, and three windows read exactly 10.00 MHz (pure 5-clock dwells of 107 to 133 runs at ff hot with high RC, ss cold with low RC and fast at -40 °C); the two starts that hold fs/10 in the model never do on transistors.
     - Rows ``carrier_worst_start_fast`` and ``carrier_highest_start_fast`` (the latter not met, 10.00 MHz); ``doc/records/carrier_starts.csv``; ``tests/test_patterns.py`` (``test_the_worst_start_decks_hold_the_sweeps_lowest_and_highest_starts_at_fast``) and ``tests/test_records.py`` (window splitting, the choice of runs and their budget, refused sweeps).
   * - The op-amp change took common-mode margin at the low-RC crossing, where no step runs
     - At ss, 1.62 V, -40 °C with low R and C, op-amp 1's first-stage common-mode loop has 47.95° with the inputs 50 mV low, and ``cm_step`` was not in the crossed run. Run there, op-amp 1's output common mode takes 108 ns to settle with a ringing ratio of 0.147.
     - Medium
     - Not mended. Six sizings were tried (design notes, section Op-amp). Larger sense capacitors lift the margin but break the output settling row at slow, -40 °C, where the feedforward tail works 34 mV above its saturation voltage. The drawn fix (100 fF, 250 kΩ, a 32 µm output common-mode pair) met the crossed corner at 52.10° and every op-amp row, but moved ``power_down`` at slow, -40 °C onto a release that wanders between fs/6 and fs/10 bursts and never settles, so it was not kept. The margin stays in ``signoff/pending``. Mending the feedforward tail's headroom is the step left.
     - ``make crossed``, which now runs ``cm_step`` at every crossed corner and lists the misses, and row ``power_down_release`` at slow, which caught the drawn fix.
   * - A placeholder, a silent skip and uncommitted records
     - The datasheet printed ``OPAMP_SWING_MAX`` as a figure, ``thimod/cpu.py`` dropped a log with no analysis time without saying so, and the start sweep record says it was made with uncommitted changes.
     - Low
     - The datasheet gives the sign-off run's figure. ``thimod.cpu`` fails on a simulator's log (one with its deck beside it) that holds no analysis time, and the op-amp decks now report theirs. Every record script refuses a tree with uncommitted changes to tracked files and names its commit; the records made before stay as they are until they are rerun.
     - ``tests/test_cpu.py`` and ``tests/test_commit.py``.
   * - The transistor carrier carries 2 to 4% of numerical spread
     - ``idle`` at tt with ``reltol`` = 1e-4 read the carrier 2.2, 1.4 and 4.1% away from the default tolerances at -40, 27 and 105 °C, while the agreement row read 6.95% at tt. Device bypass in the model's idle run (commit 3742a25) moved the agreement at tt to 8.98%.
     - Medium
     - The record is made (``make tolerance-record`` on commit 6de18cf). At the default tolerance the agreement reads 8.98, 2.76 and 5.33% at tt, slow and fast, at ``reltol`` = 1e-4 28.38, 2.16 and 2.10%. At tt the model, started from the slightly different transistor state, holds pure 3-clock runs at the tighter tolerance, so the model bench keeps the default tolerance, which also keeps its idle run at about half the CPU (a run with a trial op-amp, not kept, took 1.8 to 2.7 times the analysis time at 1e-4). The agreement row compares two pattern choices from one state and stays sensitive to numerics.
     - ``doc/records/carrier_tolerance.csv`` and ``tests/test_records.py`` (a corner that crosses 10% is flagged, a tolerance that did not reach the run fails).
   * - The -1 dBFS SNDR given as typical
     - The datasheet's Typ gave 66.3 dB, one 4096-clock record with bypass; commit e69c61f's run without it read 63.5 dB.
     - Low
     - Both records given, no Typ.
     - Those two ``sine_full`` runs; no test reads documents.
