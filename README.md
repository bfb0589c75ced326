# Thimod

Thimod is a second-order, fully differential, continuous-time sigma-delta modulator in SKY130 for the shared readout channel of an industrial sensor chip. It converts a 500 kHz band at a 100 MHz clock into a one-bit stream from a 1.62 to 1.98 V supply and from -40 to 105 °C, and a sinc3 decimator turns the stream into 16-bit words at 4 MS/s. The loop oscillates by itself. One explicit clock cycle of delay, a D flip-flop behind a StrongARM comparator, sits inside a dominant first-order inner loop and sets a PWM carrier near fs/8, so the one-bit quantizer acts as a time quantizer and no external carrier or multibit quantizer is needed. The integrators are active-RC with the kit's `res_high_po` resistors and MIM capacitors, and the DAC takes the supply rails as its reference, so the conversion is ratiometric to VDD. The integrator op-amp is drawn, and every whole-modulator figure is simulated with its extracted layout. Full scale is 1.0 V differential peak.

The published loop of Woestyn et al. ("A selectable-bandwidth 3.5 mW, 0.03 mm² self-oscillating Sigma Delta modulator with 71 dB dynamic range at 5 MHz and 65 dB at 10 MHz bandwidth", Section 3) is third order at 1 GHz. An op-amp with that bandwidth does not close at this kit's slow corner, so Thimod keeps the inner loop, cuts the outer loop to second order and clocks at 100 MHz (oversampling ratio 100). The price is noise shaping. The loop model, with every block simulated at its corner, gives 61.4 to 63.9 dB of peak SNDR over the corners with noise and jitter (59.1 dB at slow and 105 °C with mismatch), above the 56 dB row, and the 62 dB stretch row is met at tt and fast and missed at slow.

```
 vinp ──Rin──┐                  ┌──Rd2── DAC (inner)
             ├─ INT1 ── y1 ─R2──┤
 DAC ───Rd1──┘   C1             └─ INT2 ── y2 ── COMP ── DFF ──┬── BUF ── dout, doutb
 (outer)                           C2      StrongARM    clk     │
                                           + SR latch           │
 DAC drivers (outer and inner) <────────────────────────────────┘
 (one side drawn; every resistor, capacitor and path exists twice)
```

## Results

The project is judged by `signoff`, a tool that the project needs and does not contain. Only a run whose last line is SIGNOFF PASS is signed off. In the sign-off run below the drawn op-amp's configuration (`signoff/opamp.toml`) ended in SIGNOFF PASS and the modulator's (`signoff/thimod.toml`) in SIGNOFF OPEN, so the modulator is not signed off: 55 of its 56 rows are met and all four planted faults caught, and the one row not met, `carrier_highest_start_fast` (the transistors at fast, 105 °C from the model sweep's highest start run pure 5-clock runs, 10.00 MHz against at least 10.5), stands in `signoff/pending`. No setting of c3, the DAC delay, a hysteresis or c2 keeps the loop off both fs/6 and fs/10, because a loop with one clock of delay always keeps pure 3- or pure 5-clock runs consistent (design notes, section Why the loop always keeps fs/6 or fs/10 within reach). `signoff/pending` also lists op-amp 1's common-mode loop at the low-RC crossed corner, which runs outside CI. The stretch row is printed and missed at slow. This run took 149 CPU minutes, inside CI's budget of 200 (section Benches).

The transistor, model and logic figures below come from one CI run of the final circuits and benches (`bash .ci/run` on a clean clone of commit fd97bb8, 2026-12-22, with an empty HOME, named "the sign-off run" below). The op-amp is simulated from its extracted layout (capacitance only) and every other block from its schematic with junction areas and estimated wire loads. The model figures come from the loop model (`model` bench), which takes every block's figures from transistor simulations at the same corner. Each row runs at tt (1.8 V, 27 °C), slow (ss, 1.62 V, high R and C, -40 °C) and fast (ff, 1.98 V, low R and C, 105 °C), and where the table says so at -40, 27 and 105 °C at each of them. The mismatch rows take three fixed-seed samples at each corner, and the slow-hot rows three samples at slow and 105 °C.

| Row | Limit | Worst | Where | Range | Source |
|---|---|---|---|---|---|
| Peak SNDR in 500 kHz with mismatch, three samples a corner (`model`) | at least 56 dB | 60.68 dB | slow, sample 3 | 60.68 to 63.94 dB | model, blocks from transistors |
| Peak SNDR at slow and 105 °C with mismatch (project row) | at least 56 dB | 59.92 dB | sample 2 | 59.92 to 60.94 dB | model, blocks from transistors |
| Peak SNDR, stretch row | at least 62 dB (printed, not binding) | 61.50 dB | slow | 61.50 to 63.36 dB | model, blocks from transistors |
| Model against transistors on the zero-input carrier (`model`) | at most 10% | 8.98% | tt | 2.76 to 8.98% | model and transistors |
| The same at slow and 105 °C with mismatch (project row) | at most 10% | 6.87% | sample 2 | 2.86 to 6.87% | model and transistors |
| Lowest and highest carrier over the surviving patterns, every run from a consistent pattern's orbit and 201 starts with and without noise (`model`, project rows, nominal, mismatch and slow at 105 °C) | 10.5 to 16.0 MHz | 10.62 MHz, 14.83 MHz | fast, slow | 10.62 to 14.83 MHz | model, blocks from transistors |
| Carrier from the model sweep's lowest start at fast (`idle_worst`, project row) | 10.5 to 16.0 MHz | 11.68 MHz | fast, 105 °C | | extracted op-amp, other blocks schematic |
| Carrier from the model sweep's highest start at fast (`idle_worst_high`, project row) | 10.5 to 16.0 MHz | 10.00 MHz, not met | fast, 105 °C | | extracted op-amp, other blocks schematic |
| Carrier at zero input (`idle`), every corner and temperature | 10 to 16.666 MHz | 11.46 MHz | fast, 105 °C | 11.46 to 13.36 MHz | extracted op-amp, other blocks schematic |
| Carrier from a second starting state (`idle_start`, project row) | 10 to 16.666 MHz | 12.16 MHz | fast, 27 °C | 12.16 to 15.63 MHz | extracted op-amp, other blocks schematic |
| Carrier with mismatch (project row, the model bench's own idle run) | 10 to 16.666 MHz | 12.12 MHz | fast, sample 3 | 12.12 to 13.84 MHz | extracted op-amp, other blocks schematic |
| Power at zero input (`idle`) | at most 7.2 mW | 1.15 mW | tt | 0.89 to 1.52 mW over corners and temperatures | extracted op-amp, other blocks schematic |
| SNDR, -3 dBFS, 4096 clocks (`sine`) | at least 56 dB | 61.25 dB | tt | 61.25 to 64.25 dB | extracted op-amp, other blocks schematic, noiseless |
| SNDR, -1 dBFS, 4096 clocks (`sine_full`) | at least 56 dB | 66.34 dB, one record; the run of commit e69c61f read 63.49 dB | tt | | extracted op-amp, other blocks schematic, noiseless |
| Integrator loop UGF (`loop_gain`), both integrators, op-amp 1's inputs at VCM and 50 mV below and above | at least 100 MHz | 173.2 MHz | integrator 1, slow, 105 °C, inputs low | 173.2 to 309.4 MHz | extracted op-amp, other blocks schematic |
| Integrator loop phase margin, the same settings | at least 50° | 85.4° | integrator 2, fast, -40 °C | 85.4 to 89.8° | extracted op-amp, other blocks schematic |
| Common-mode loop phase margins, both op-amps, the same settings | at least 50° | 63.7° | op-amp 1 first stage, slow, -40 °C, inputs low | 63.7 to 107.2° | extracted op-amp, other blocks schematic |
| Common modes after a 30 mV step of VCM at the low input common mode (`cm_step`, project rows) | settled within 100 ns, ringing at most 0.1 a period | 74 ns, 0.016 | op-amp 1 output, slow, 105 °C; op-amp 2, slow, -40 °C | 29 to 74 ns | extracted op-amp, other blocks schematic |
| First integrator headroom at -3 dBFS (`swing`) | at least 0.2 V | 0.490 V | slow, -40 °C | 0.490 to 0.547 V | extracted op-amp, other blocks schematic |
| Second integrator headroom at -3 dBFS | at least 0.2 V | 0.465 V | fast, 27 °C | 0.465 to 0.569 V | extracted op-amp, other blocks schematic |
| Headroom with mismatch (project rows) | at least 0.2 V | 0.457 V | first integrator, slow, sample 2 | 0.457 to 0.544 V | extracted op-amp, other blocks schematic |
| Op-amp 1 gain at both ends of a 0 dBFS swing (`opamp_swing`, project row) | at least 30 dB | 39.6 dB | fast, 105 °C | 39.6 to 45.7 dB | extracted op-amp, other blocks schematic |
| Start-up after a 100 µs supply ramp (`startup`) | at most 10 µs | 0 µs | every corner | | extracted op-amp, other blocks schematic |
| Start-up after a 1 µs supply ramp | at most 10 µs | 0.60 µs | slow | 0.11 to 0.60 µs | extracted op-amp, other blocks schematic |
| Start-up after power-down release | at most 10 µs | 0.97 µs | slow | 0.60 to 0.97 µs | extracted op-amp, other blocks schematic |
| Current from vdd with pd high and the clock running (`power_down`, project row) | at most 1 µA at tt | 0.047 µA | tt | 0.028 µA at slow, 9.1 µA at fast (no row there) | extracted op-amp, other blocks schematic |
| Clocks from pd release to a valid bitstream (project row) | at most 1000 | 98 | slow | 37 to 98 | extracted op-amp, other blocks schematic |
| Decimator bench and reset test (`decimator`) | 0 failures, 0 unknown outputs | 0, 0 | | 680 words in seven cases, 120 after resets | Icarus on the RTL |
| Decimator setup and hold slack, routed, slow and fast with a 5% derate (`decimator_flow`) | at least 0 ns | 0.63 ns setup, 0.25 ns hold | setup at slow, hold at fast | | OpenROAD on sky130hd |
| Decimator router and DRC violations | 0 | 0 | | | OpenROAD on sky130hd |
| Drawn op-amp alone in its first integrator (`opamp_loop`, `signoff/opamp.toml`) | at least 50° | 85.6° | slow, -40 °C | 85.6 to 90.4° | extracted op-amp alone |

The pattern rows give the carrier over 1000 clocks from the orbits and from 201 starts of the model, and they are not a bound over every starting state. On the same circuits the model's 1001-start sweep (`make start-sweep` on commit 6de18cf) reads 10.00 to 16.33 MHz over its last 1000 clocks, 300-clock windows of the model reach 10.00 and 16.67 MHz (fs/6, just above the 16.666 MHz limit) at fast, tt and slow from some starts (design notes, section Why the loop always keeps fs/6 or fs/10 within reach), and on transistors the sweep's worst starts, run where the model found them, read 10.00 to 15.13 MHz over 400-clock windows (`make carrier-starts` on commit 30990b0).

The transistor SNDR figures are noiseless, because ngspice devices are silent in transient, and come from 4096-clock records, which hold 13 noise bins in band and move by a few dB with the carrier's pattern. Device bypass in the `sine`, `sine_full` and `swing` decks picked other patterns than the run of commit e69c61f, which read 60.20 to 64.63 dB at -3 dBFS and 0.440 V of second-integrator headroom at fast, -40 °C. The loop model runs 65,536 clocks a point and adds the thermal noise that `.noise` predicts (an estimate) and 10 ps rms of clock jitter, so its peak SNDR is the figure the specification binds. Raising c3 by 1.15 (Rd2 = 47.8 kΩ) to keep the low-RC carrier above 10.5 MHz lowered r by the same factor and cost 0.6 to 1.6 dB of model SNDR, so the 62 dB stretch row is now missed at slow (design notes, section Patterns from the loop model). The datasheet (`doc/datasheet.md`) gives every figure with its minimum, typical and maximum and its curves.

![Output spectrum at tt, -1 dBFS](doc/plots/spectrum_typical.png)

The spectrum is made by `make spectrum-plot` (`python3 -m thimod.plot spectrum`) from one 4096-clock record, the sign-off run's `sine_full` at tt. With its own output buffer and 150 fF on the pin, dout comes 0.36 to 0.73 ns after the rising edge at the clk pin (`idle.dout_rise_delay_ns` and `idle.dout_fall_delay_ns`, fast at -40 °C to slow at -40 °C), which the decimator's input constraint takes.

## Loop model

`python3 -m thimod.model bench` is the `model` bench. At each corner and mismatch sample it simulates, through the run's models and netlists:

| Block figure | Deck | How it enters the loop |
|---|---|---|
| R and C of Rin, Rd1, R2, Rd2, C1, C2 | an element deck written from the netlists' geometry | the integrator coefficients |
| each integrator's response in place, 100 Hz to 2 GHz | `benches/model/integrators.sp` (AC) | a fitted second-order output shape (two poles, two zeros) after each ideal integrator |
| each integrator's input-referred noise, 1 kHz to 1 MHz | `benches/model/integrators.sp` (`.noise`) | white noise per clock, sized from the in-band average |
| each op-amp's summing-node error over its output swing | `benches/model/opamp_transfer.sp` (DC sweep with bench servos) | the op-amp's finite and falling gain, held over each clock |
| the comparator's offset and hysteresis, and its delay against overdrive | `benches/comparator_offset.sp`, `benches/model/comparator_delay.sp` | the decision threshold, and a decision lost if it misses the clock's high phase |
| the DAC's edge times (by their charge), rise and fall apart, its levels, the sampling instant and the clk-to-dout delay | `benches/model/idle_state.sp`, 400 clocks of the whole modulator | the event times within each clock |

The loop then runs clock by clock with exact transitions between events (matrix exponentials of the state equations), from the transistor's own y1, y2, dout and pending decision at clock 100, and compares its carrier over clocks 100 to 400 with the transistor's (`carrier_error_pct`). It sweeps eight input levels from -20 to 0 dBFS, 65,536 clocks each after 512 settling clocks, once noiseless and once with seeded thermal noise and 10 ps rms jitter, and prints `peak_sndr_db` and the noise budget. Each characterisation deck of a mismatch sample draws its own mismatch of the blocks it holds, so the sample's blocks are samples of the same distribution, not one circuit.

Before the sweep it enumerates the zero-input carrier patterns (`thimod/patterns.py`). Every periodic pattern of up to 24 clocks with as many high clocks as low ones (155,000 of them) has its orbit solved on the clocked map with pure integrators, with each op-amp's output shape, the DAC edges and levels, the sampling instant and the comparator's offset and hysteresis; its margin is the range of the second integrator's level in which every comparator sample has the sign the pattern needs. The full model, whose op-amps' finite gain pins that level, holds a pattern only by a longer or shorter run now and then, so each consistent pattern is started at seven levels across its margin without noise, and from its middle with the circuit's own noise and jitter from four seeds over 2000 clocks; it reads stable, or survives the noise, if a run holds its carrier within 1% with its run lengths in their shares. The bench then runs the defined start and 200 seeded random starts over 2000 clocks, with the noise and without it (the transistor benches are noiseless), and prints the sweep's lowest start. `pattern_carrier_min_mhz` and `pattern_carrier_max_mhz` are the lowest and highest carrier over the surviving patterns, every run from an orbit and every start of both sweeps (carrier over the last 1000 clocks). It writes the table to `patterns.csv` and the sweep to `start_sweep.csv` in its run folder. `python3 -m thimod.model patterns --blocks RUN/blocks.json` gives the same table for a finished run, and without `--blocks` for the ideal loop (`--rc`, `--delay`, `--offset-mv`, `--hysteresis-mv`, `--inner-only`, `--noise-nv`).

`python3 -m thimod.model ideal --delay 0.2 --rc 1.3 --clocks 4096` runs the ideal loop (infinite gain, no poles, no noise, one DAC delay after the edge) from a starting state you give and prints the carrier, the run lengths and the SQNR. The unit tests use it to check the pattern rule (runs of 3 or 4 clocks below half a clock of delay, 4 or 5 above), that noise lowers the SNDR by the amount the budget predicts, and that a missing or garbled block figure, a supply of 0 V or a negative noise density is refused.

The planted fault `tests/faults/dac_outer_resistor_length.patch` gives the negative side's outer DAC resistor a tenth of its length. The model reads R from the drawn side and keeps its carrier, the transistor carrier moves by more than half, and the model's agreement with the transistors fails. The fault reruns `carrier_agreement_typical`, the same figure at tt alone, so that it costs one model run and not three.

## Decimator

`rtl/thimod_decimator.sv` is a sinc3 filter decimating by 25 to 4 MS/s, with a 16-bit two's-complement word (±15625 for a constant input), a valid strobe and an active-low reset. Its first flop takes dout on the falling edge of clk. `decimator` runs Verilator's lint, a self-checking Icarus testbench that feeds seven bitstreams (`tests/cases/decimator_*.txt`, made by `tests/cases/make_decimator_cases.py` from the clocked loop) and checks every word against a direct-form convolution, and a reset test that counts unknown output bits. `decimator_flow` runs `flow/decimator/` through the stock OpenROAD flow on sky130hd (`make decimator-flow`, about 5 minutes), with dout's input delay set from the transistor clock-to-dout delays, and times the routed design at the slow and fast corners with a 5% derate. It places 791 cells in 8,932 µm² including taps. The planted fault `tests/faults/decimator_comb_delay.patch` stores the wrong word in a comb delay, and the testbench catches it.

## Op-amp layout

The integrator op-amp `thimod_opamp` is drawn, with both common-mode loops, by one `klayout.db` script (`layout/thimod_opamp.py`, `make layout`, 99.1 × 135.1 µm, 13,392 µm²). Each device group sits in a row with its own guard ring: substrate taps to vss, and n-well taps to vdd around the PMOS rows. A metal-3 bus of one column per net runs beside the rows, with quiet columns between signal columns to keep outp and outn apart. The main input pair (xm1a, xm1b), the feedforward pair (xm7a, xm7b) and the two common-mode sense pairs are common-centroid (ABBA) with dummies, the mirrors are interdigitated, and the compensation and sense capacitors are MIM squares. The four 0.35 µm sense resistors are serpentines of `res_high_po`. Every port and every inner net carries a label on metal in the top cell, so benches reach inner nets of the extracted netlist by their schematic names.

![Op-amp layout](doc/plots/opamp_layout.png)

`doc/plots/opamp_layout.png` is made by `make layout-plot`. No GDS is committed; `make layout` writes `build/thimod_opamp.gds`.

`signoff/opamp.toml` (kind analog) holds the drawn op-amp to zero DRC errors in the kit's KLayout deck and in Magic's full rules, to an LVS match, and to its one locked row: the phase margin of op-amp 1 alone in its first integrator (`benches/opamp_loop.sp`, Rin, Rd1 and C1 around it and the second integrator's input as its load), simulated on Magic's extracted netlist (capacitance only). Its planted fault `tests/faults/opamp_crossed_gates.patch` ties the gates of one finger group of the main input pair to the wrong input, and LVS catches it.

The models configuration simulates the same extraction with parallel fingers merged (`make extracted`, `thimod/merge_fingers.py`). Magic's netlist gives every finger its own device, which doubled the CPU of the whole-modulator benches. The merged netlist keeps every extracted capacitor, drops only dummies whose four terminals share one net, and gave the same `idle_start` carrier within 0.3% at tt with half the CPU.

## Records

Sweeps too long for CI are make targets whose results are committed with the command that made them and the commit they ran on, misses included. Each record script refuses a tree with uncommitted changes to tracked files before it runs anything, so the commit it names holds everything that made it; records made before this rule say where they ran with uncommitted changes.

| Record | Command | What it holds |
|---|---|---|
| `doc/records/model_patterns.csv` | `make model-records` | every consistent zero-input pattern of up to 24 clocks at the locked and crossed corners, with its carrier, margin, stability, whether it survives the circuit's noise and the carriers that its noisy runs reach |
| `doc/records/model_sweep.csv` | `make model-records` | the loop model's SNDR against input level (-40 to 0 dBFS) at the three locked corners and the four crossed corners, 4096 and 65,536 clocks, noiseless and with noise and jitter |
| `doc/records/model_record_length.csv` | `make model-records` | the 4096-clock SNDR against the 65,536-clock one at every corner |
| `doc/records/model_against_sine.csv` | `make model-records` | the model's noiseless 4096-clock SNDR at -3 dBFS, from the `sine` bench's start and input, against the transistor `sine` figure of the sign-off run |
| `doc/records/model_carrier_starts.csv` | `make model-records` | the model's zero-input carrier from the transistor state at clock 100 and from six other starting states, at every corner |
| `doc/records/model_overload.csv` | `make model-records` | recovery after 200 clocks of a 1.5 V differential input (1.5 times full scale), on the model at the locked corners and on transistors at tt (`overload` bench) |
| `doc/records/model_clock_sweep.csv` | `make model-records` | peak SNDR and carrier at 50 to 150 MHz clocks with the blocks of each locked corner |
| `doc/records/crossed_corners.csv` | `make crossed` | loop_gain, startup, opamp_swing, idle and idle_start once, and swing with three mismatch samples, at each crossing that the specification's ranges allow and the locked corners leave out (`records/crossed.toml`) |
| `doc/records/model_start_sweep.csv`, `model_start_sweep_summary.csv` | `make start-sweep` | the loop model's carrier with noise from the defined start and 1000 random starts (y1 and y2 uniform over ±0.5 of VDD differential, dout and the pending decision random, seed 20261221), 2000 clocks each, carrier and run lengths over the last 1000, at the locked and crossed corners of `make model-records` (from its model runs in `START_RUNS`, or `START_MODELS=run` to run them), and each corner's lowest and highest carrier with its start |
| `doc/records/carrier_starts.csv` | `make carrier-starts` | the whole modulator on transistors over 2000 clocks (`idle_long`), carrier in each 400-clock window, from every start-sweep miss and each corner's lowest and highest start at the corner and temperature where the sweep found it, and from six fixed starts at slow, 105 °C and fast, -40 °C (at most 30 runs) |
| `doc/records/carrier_tolerance.csv` | `make tolerance-record` | the model bench's transistor carrier, model carrier and `carrier_error_pct` at tt, slow and fast, at the default tolerances and at `reltol` = 1e-4 (`records/reltol.toml`) |
| `doc/records/mismatch_tt.csv`, `_slow`, `_fast`, each with a summary `.md` | `make mismatch` | 20 fixed-seed mismatch samples at each corner of op-amp 1's input offset and output common-mode offset, the comparator's offset and hysteresis, and the idle carrier |

Every record was rerun on the final circuits (C2 = 2.0 pF, Rd2 = 47.8 kΩ, output buffers, the new op-amp input stage): `make model-records` and `make mismatch` on commit 1f24aa0, `make start-sweep`, `make carrier-starts` and `make tolerance-record` on commits 6de18cf and 30990b0, and `make crossed` as its bullet says. `make model-records` took its transistor SNDR figures from `signoff sim signoff/thimod.toml sine --samples 0` at tt, slow and fast on those circuits, joined into one values table (`TRANSISTOR=build/v3/values.csv`). What they show:
- No zero-input pattern of up to 24 clocks survives the circuit's noise at any of the seven corners except pure 4-clock runs at slow (12.5 MHz). From the orbits of the 11 to 16 consistent patterns a corner the loop holds 10.63 MHz (ss, -40 °C, 1.62 V with low R and C) to 15.38 MHz (tt with high R and C), inside 10.5 to 16.0 MHz at every corner (`model_patterns.csv`).
- From 1001 starting states with noise (`make start-sweep START_MODELS=run` on commit 6de18cf) every carrier lies within the 10 to 16.666 MHz limit, from 10.00 MHz to 16.33 MHz (tt with high R and C), and 7 of the 7007 runs miss the 10.5 to 16.0 MHz aim: 3 at fast and 3 at ss, -40 °C, 1.62 V with low R and C, where one start each holds pure 5-clock runs at exactly fs/10, and 1 at tt with high R and C, mostly 3-clock runs. Before the change of C2 and Rd2 65 runs missed it.
- From seven starting states the model's carrier stays between 10.88 MHz (ss, -40 °C, 1.62 V with low R and C) and 14.63 MHz (tt with high R and C).
- The 4096-clock record is not within 1 dB of the 65,536-clock one at 10 of the 14 corner and noise settings. The peak over 13 input levels reads up to 4.3 dB higher on 4096 clocks, because with 13 noise bins in band a short record moves by a few dB with the carrier's pattern and the peak over many levels picks its luckiest record. The model's 65,536-clock figure is the one `peak_sndr` binds. With noise and jitter its peak over the seven corners is 59.3 dB (ff, 105 °C, 1.62 V with high R and C) to 64.3 dB.
- The model's noiseless 4096-clock SNDR at -3 dBFS, from the transistor bench's start and input, lies within 2.8 dB of the transistor `sine` figure at every corner (64.9 against 62.1 dB at tt, 59.3 against 60.2 at slow, 63.1 against 64.6 at fast).
- After 200 clocks of a 1.5 V differential input both integrators are back inside their zero-input swing within 2 to 5 clocks of the release on the model, and within 6 clocks on transistors at tt.
- With the blocks of each locked corner, the peak SNDR falls to 42 to 52 dB at a 50 MHz clock and reads 58.3 to 60.0 dB at 75 MHz; the carrier scales with the clock (about fs/8.5).
- Over 20 mismatch samples a corner (`make mismatch`) every idle carrier stays inside the window (11.53 to 14.78 MHz), the comparator's offset has a sigma of about 18 mV and its hysteresis stays within ±0.1 mV.
- At the crossed corners (`make crossed` on commit d3373cc, extracted op-amp, other blocks schematic, now with `cm_step`) 137 of 140 rows are met. The three misses are op-amp 1's at ss, -40 °C, 1.62 V with low R and C and its inputs 50 mV below VCM: its first-stage common-mode loop has 47.95° of phase margin against 50°, and after a common-mode step its output settles in 108 ns against 100 with a ringing ratio of 0.147 against 0.1. A drawn op-amp that met all three broke `power_down`'s release at slow and was not kept (design notes, section Op-amp), and the three stand in `signoff/pending`. The second integrator's headroom at that corner is 0.290 V at the worst of three mismatch samples (0.204 V before C2 changed).

`make carrier-starts` on commit 30990b0 ran the whole modulator on transistors for 2000 clocks from 30 starts: each corner's lowest and highest start of that sweep and its misses, at the corner and temperature where the model found them, and the six fixed starts at slow, 105 °C and fast, -40 °C. All 150 of its 400-clock windows lie within the 10 to 16.666 MHz limit, from 10.00 to 15.13 MHz, and three read exactly 10.00 MHz, pure 5-clock dwells of 107 to 133 runs at ff, 105 °C with high R and C, at ss, -40 °C with low R and C and at fast, -40 °C from a fixed start. The two starts that hold pure 5-clock runs in the model give 11.17 to 12.24 MHz on transistors. `make tolerance-record` on commit 6de18cf found the model bench's agreement at tt 8.98% at the default tolerance and 28.38% at `reltol` = 1e-4, so the bench keeps the default (design notes, section Recorded figures).

## Running it

You need the tools of this machine's image (ngspice 45, Icarus Verilog, Verilator, OpenROAD with its flow scripts in `$FLOW_HOME`, the sky130A kit in `$PDK_ROOT`, KLayout's Python module in `$PYTHON_EXE`, and the `signoff` command, which the project needs and does not contain) and Python 3 with pip. `make test` and `make typical` first run `make requirements`, which installs the packages of `requirements.txt` (numpy, matplotlib and pytest) into the Python that runs them, so both work from a new virtual environment.

```
make typical    # the whole modulator on transistors converting a -1 dBFS sine at tt, spectrum in build/plots/spectrum_typical.png
make test       # the unit tests of the measurement routines, the loop model, the loop cuts, the decimator benches and the cell netlists
```

`make typical` draws the op-amp, extracts it and then runs one 4224-clock record, which takes about 22 minutes of CPU on a quiet machine and up to an hour on a busy one. It says so before it starts and prints the elapsed time once a minute. The plot then takes the corner, supply, temperature, input level and op-amp netlist from the run folder and refuses a record that does not match them. `make spectrum-plot` redraws the committed `doc/plots/spectrum_typical.png` from that run (or from the run you give as `TYPICAL_RUN`) and says so before it writes. `make signoff` runs every bench at every corner and judges each figure against the specification table (`signoff/thimod.limits.toml`, a copy of the locked table). Its last line is the verdict. `make bench BENCH=model CORNER=slow` runs one bench at one corner while you design. CI (`.ci/run`) installs what it uses, runs `make test`, draws and extracts the op-amp (`make extracted`), runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`.

## Benches

Benches are plain ngspice decks in `benches/`. The whole-modulator decks share `benches/modulator_harness.spice`: the clock comes through 50 Ω with 100 ps edges, each input side through 100 Ω, dout and doutb each drive their stated load of 150 fF, and the run starts from a defined state (integrator capacitors at 0 V, DFF output and pending decision high). The starting state and a power-down interval are parameters of the harness. Every transient deck uses the KLU solver. The whole-modulator decks also turn on ngspice's device bypass, which skips a device whose terminals held still since its last evaluation and takes a quarter off the CPU of a run: `sine`, `sine_full`, `swing`, the transient of `opamp_swing`, `idle`, `idle_start`, `idle_worst`, `idle_worst_high` and the model's idle run. Any numerical change moves the loop onto another carrier pattern, with or without bypass, so a carrier figure is one of the patterns the loop can hold. The pattern rows do not bound every such figure (next paragraph and section Records). `power_down` evaluates every device: with bypass its release at slow held fs/6 bursts and printed no figure, an open finding (design review). `comparator_offset` evaluates every device too, because with bypass its decisions tens of µV from a threshold went both ways (design notes, section Benches). `loop_gain` and `model` are command benches: they write their decks into the run folder with the run's models, netlists and supply, and `loop_gain` cuts each loop in copies of the netlists, found by connectivity, so it works on the extracted op-amp.

The CPU columns are ngspice's analysis time from each run's log and, for the model, its own count of its simulators' and its Python CPU, in the sign-off run (`python3 -m thimod.cpu build/signoff/thimod` sums them; `.ci/run` prints the table). The whole run took 38.6 minutes with `signoff run` on four of the eight cores and 149 CPU minutes (user plus system time of `.ci/run` and everything it started, 8,935 s), inside the 200 CPU minutes within which CI must stay so that a 2-core machine also finishes inside CI's 120 minutes. The benches below add up to 139 CPU minutes, planted faults included; the decimator flow, the op-amp's own sign-off, the unit tests, the post scripts and signoff itself make up the rest. Every run in the table serves a row. The same decks and clock counts took 202 and 213 CPU minutes in the runs of commits a463c96 and 7be115c (204 in the run of commit 3742a25, with fewer decks). A deck's CPU moves by a tenth to a third from run to run on this machine, and by 20 to 30% more when every core is busy (design notes, section Benches), so the margin of this run is not a margin on every run. The CI run of commit ee7d7a0 (a clean clone with an empty HOME, 2026-12-22, only documents changed since fd97bb8) gave the same figures and verdicts in about 20 minutes on four of the eight cores and 77 CPU minutes (4,625 s of user plus system time), with 72.0 CPU minutes of analysis time in the bench table's decks against 138.6, so the same clocks took about half the CPU (the cause was not looked into). The clock counts are the part that does not move. The cuts that brought the run from 238 CPU minutes replaced the comparator deck's 704 clocks (384 of them at a 0.1 ns step) by 128 in every model run, put device bypass into the idle runs (a quarter less CPU for `idle` at tt side by side) and took 50 clocks out of each `opamp_swing` run.

| Bench | What it runs | Runs | Clocks a run | Clocks in all | CPU a run | CPU in all |
|---|---|---|---|---|---|---|
| `model` | block decks (element values, AC and `.noise` in place, DC transfer, comparator thresholds by successive approximation over 128 clocks, comparator delay), 400 clocks of the whole modulator with device bypass, then the pattern analysis (each consistent orbit from seven levels across its margin, noisy runs, 201 starts with and without noise over 2000 clocks) and the loop model | 3, 3 samples a corner, 3 samples at slow and 105 °C, and 1 for its planted fault | 400 | 6,400 | 108 to 161 s | 33.6 min |
| `sine` | whole modulator, -3 dBFS sine at bin 5 of 4096, 128 settling clocks, device bypass | 3 | 4224 | 12,672 | 580 to 612 s | 29.7 min |
| `swing` | whole modulator, one period of a -3 dBFS sine at 250 kHz after 50 clocks, device bypass | 9 and 3 samples a corner | 450 | 8,100 | 59 to 120 s | 23.0 min |
| `idle_start` | as `idle` with y1 started at -0.1 V differential, device bypass | 9 | 400 | 3,600 | 66 to 117 s | 13.2 min |
| `idle` | whole modulator at zero input from the defined state, carrier over clocks 100 to 400, power, device bypass | 9, and 1 more at tt for the `power` row | 400 | 4,000 | 54 to 86 s | 10.4 min |
| `sine_full` | as `sine` at -1 dBFS, tt only | 1 | 4224 | 4,224 | 593 s | 9.9 min |
| `power_down` | whole modulator with pd high and the clock running for 300 clocks, then 400 clocks after the release, every device evaluated | 3, and 1 for its planted fault | 700 | 2,800 | 95 to 126 s | 7.5 min |
| `opamp_swing` | whole modulator with a DC input at full scale (device bypass), extremes over clocks 50 to 150, then op-amp 1 held at each end of y1's swing by bench servos, gain from a 10 Hz AC analysis | 9 | 150 | 1,350 | 28 to 48 s | 5.0 min |
| `loop_gain` | AC loop gains of both integrators and all four common-mode loops, with op-amp 1's inputs at VCM and 50 mV below and above it; refuses a loop whose phase passes 180° while it still has gain | 9 |  |  | 10 to 18 s | 1.8 min |
| `idle_worst` | as `idle` from the model sweep's lowest start at fast, device bypass | 1 (fast) | 400 | 400 | 87 s | 1.4 min |
| `idle_worst_high` | as `idle` from the model sweep's highest start at fast, device bypass | 1 (fast) | 400 | 400 | 78 s | 1.3 min |
| `cm_step` | both op-amps in their integrators, clock held and DAC static, inputs at VDD/2 - 0.1 V; VCM steps 30 mV down and back with 1 ns edges, and each op-amp's output and first-stage common modes are timed to 1 mV and checked for ringing | 9 |  |  | 5 to 9 s | 1.0 min |
| `startup` | bias block loaded by both op-amps, 100 µs and 1 µs ramps and a power-down release | 3, and 3 for its planted fault |  |  | 7 to 8 s | 0.8 min |
| all benches | | | | 43,946 | | 138.6 min |
| `decimator`, `decimator_flow`, `opamp_loop` | Verilator lint, Icarus testbench and reset test; OpenROAD flow on sky130hd and timing at slow and fast; the drawn op-amp alone in its first integrator (`signoff/opamp.toml`) | 1, 1, 9 | | | | not in the logs' count |
| `opamp_offset`, `comparator_offset`, `overload` | op-amp 1's input offset, the comparator's thresholds by two successive-approximation registers in the bench (also a block deck of `model`), recovery from 1.5 times full scale; run alone only by `make mismatch` and `make model-records` | | DC, 128, 600 | | | |

The planted faults rerun their rows: `tests/faults/startup_disabled.patch` (`startup`, caught by `startup_slow_ramp`), `tests/faults/dff_qb_not_held.patch` (`power_down`, caught by `power_down_current`), `tests/faults/dac_outer_resistor_length.patch` (`model` at tt, caught by `carrier_agreement_typical`) and `tests/faults/decimator_comb_delay.patch` (`decimator`, caught by `decimator_bench`). The layout fault `tests/faults/opamp_crossed_gates.patch` is caught by LVS.

## Blocks

| Cell | File | Ports | Benches | Rows |
|---|---|---|---|---|
| `thimod_opamp` | `cells/thimod_opamp.spice`, drawn by `layout/thimod_opamp.py` | inp inn outp outn vcm ibias pd vdd vss | `loop_gain`, `cm_step`, `opamp_swing`, `opamp_loop`, `model` (AC, noise, DC transfer) and every whole-modulator bench | the eight UGF and phase margin rows, the eight input common-mode rows, the six common-mode step rows (`amp1_output_cm_settling` to `amp2_cm_ringing`), `int1_gain_at_full_scale_swing`, `phase_margin` of `signoff/opamp.toml` |
| `thimod_comparator` | `cells/thimod_comparator.spice` | inp inn clk q qb vdd vss | `comparator_offset`, `model` (offset, hysteresis, delay against overdrive), `idle` | through the loop: `carrier_frequency`, `carrier_agreement` |
| `thimod_dff` | `cells/thimod_dff.spice` | d clk pd q qb vdd vss | `idle` (clock-to-dout), `power_down`, `model` | `carrier_frequency`, `power_down_current` |
| `thimod_dac` | `cells/thimod_dac.spice` (with `thimod_dac_driver`) | d db outer_p outer_n inner_p inner_n vdd vss | `idle`, `swing`, `model` (edge times and levels) | `carrier_frequency`, `int1_headroom`, `int2_headroom`, `carrier_agreement` |
| `thimod_bias` | `cells/thimod_bias.spice` | pd ibias1 ibias2 vcm vdd vss | `startup` | `startup_slow_ramp`, `startup_fast_ramp`, `startup_power_down_release` |
| `thimod_clkbuf` | `cells/thimod_clkbuf.spice` | clk_in pd clk vdd vss | `idle`, `power_down` | `power_down_current`, `power_down_release` |
| `thimod_outbuf` | `cells/thimod_outbuf.spice` | in out vdd vss | `idle` (clock-to-dout), `power_down`, `sine`, `model` (dout) | `power_down_current`; through the pin load: `carrier_frequency`, `transistor_sndr` |
| `thimod_modulator` | `cells/thimod_modulator.spice` | vinp vinn clk pd dout doutb vdd vss | `idle`, `idle_start`, `swing`, `sine`, `sine_full`, `power_down`, `model` | `carrier_frequency`, `power`, `transistor_sndr`, `transistor_sndr_typical`, the headroom and mismatch rows, `peak_sndr` |
| `thimod_decimator` | `rtl/thimod_decimator.sv`, flow in `flow/decimator/` | clk rst_n dout data[15:0] valid | `decimator`, `decimator_flow` | `decimator_bench`, `decimator_reset`, `decimator_setup_slack`, `decimator_hold_slack`, `decimator_route` |

The op-amp is a feedforward-compensated two-stage amplifier with two continuous common-mode loops, the comparator a StrongARM latch with a NAND SR latch, and the flip-flop a static transmission-gate master-slave, the loop's one clock of delay, whose output stages are NANDs with the inverse of pd. Each of the DAC's four drivers has five inverters, the first two long-channel to set the DAC's delay after the edge, and drives Rd1 = 50 kΩ or Rd2 = 47.8 kΩ. The bias block is a beta-multiplier core with a start-up circuit and the VCM divider. The clock buffer is a NAND of clk_in and the inverse of pd and a driver, so the internal clock rests low in power-down. The top level holds Rin = 50 kΩ, C1 = 3.0 pF, R2 = 21.3 kΩ, C2 = 2.0 pF and estimated wire loads. The flip-flop's q and qb drive the DAC on internal nets, and the pins dout and doutb each have their own output buffer (two inverters, the second sized for 150 fF), so a load on a pin does not reach the edges that time the DAC. pd high powers down the bias and the op-amps and stops the internal clock; dout and doutb then rest high and every DAC output rests low, so each input sees Rin + Rd1 (100 kΩ) to vss and no current comes from vdd. No cell holds an ideal element, and every MOSFET gives its junction areas and perimeters in the kit's convention (`tests/test_cells.py` checks them and every instance's port count).

## Documents

`doc/datasheet.md` is the user's datasheet. `doc/design_review.rst` keeps the review of the plan, of the first cut and of the later work with the test that covers each finding, and `doc/design_notes.md` keeps the failures met while the design was built, including the analysis of the carrier patterns.
