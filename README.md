# Thimod

Thimod is a second-order, fully differential, continuous-time sigma-delta modulator in SKY130 for the shared readout channel of an industrial sensor chip. It converts a 500 kHz band at a 100 MHz clock into a one-bit stream from a 1.62 to 1.98 V supply and from -40 to 105 °C. The loop oscillates by itself. One explicit clock cycle of delay, a D flip-flop behind a StrongARM comparator, sits inside a dominant first-order inner loop and sets a PWM carrier near fs/8, so the one-bit quantizer acts as a time quantizer and no external carrier or multibit quantizer is needed. The integrators are active-RC with the kit's `res_high_po` resistors and MIM capacitors, and the DAC takes the supply rails as its reference, so the conversion is ratiometric to VDD. The integrator op-amp is drawn, and every whole-modulator figure is simulated with its extracted layout. Full scale is 1.0 V differential peak.

The published loop of Woestyn et al. ("A selectable-bandwidth 3.5 mW, 0.03 mm² self-oscillating Sigma Delta modulator with 71 dB dynamic range at 5 MHz and 65 dB at 10 MHz bandwidth", Section 3) is third order at 1 GHz. An op-amp with that bandwidth does not close at this kit's slow corner, so Thimod keeps the inner loop, cuts the outer loop to second order and clocks at 100 MHz (oversampling ratio 100). The price is noise shaping. A clocked model of the ideal second-order loop gives 62.4 to 66.1 dB of quantization SNR over the corners (Thimod architecture, section Budgets), which leaves a few dB for noise, jitter and distortion above the 56 dB row, and puts the 62 dB stretch row out of reach of this loop alone.

```
 vinp ──Rin──┐                  ┌──Rd2── DAC (inner)
             ├─ INT1 ── y1 ─R2──┤
 DAC ───Rd1──┘   C1             └─ INT2 ── y2 ── COMP ── DFF ──┬── dout, doutb
 (outer)                           C2      StrongARM    clk     │
                                           + SR latch           │
 DAC drivers (outer and inner) <────────────────────────────────┘
 (one side drawn; every resistor, capacitor and path exists twice)
```

## Results

The project is judged by `signoff`, a tool that the project needs and does not contain. Only a run whose last line is SIGNOFF PASS is signed off. The drawn op-amp's own configuration (`signoff/opamp.toml`) ends in SIGNOFF PASS. The modulator's configuration (`signoff/thimod.toml`) ends in SIGNOFF OPEN, because the loop model, the decimator and their rows are not built yet and stand in `signoff/pending`. Every transistor row of the specification and every project row is met.

All figures below come from one CI run (`bash .ci/run` on a clean clone of this commit, 2026-12-20, alone on an 8-core machine), which ran `signoff run` on both configurations. The op-amp is simulated from its extracted layout (capacitance only) and every other block from its schematic with junction areas and estimated wire loads. Each row runs at tt (1.8 V), slow (ss, 1.62 V, high R and C) and fast (ff, 1.98 V, low R and C), and where the table says so at -40, 27 and 105 °C at each of them. The mismatch rows take three fixed-seed samples at each corner's own temperature.

| Row | Limit | Worst | Where | Range | Source |
|---|---|---|---|---|---|
| Carrier at zero input (`idle`), every corner and temperature | 10 to 16.666 MHz | 11.46 MHz | fast, 27 °C | 11.46 to 12.93 MHz | extracted op-amp, other blocks schematic |
| Carrier from a second starting state (`idle_start`, y1 at -0.1 V, project row) | 10 to 16.666 MHz | 11.64 MHz | fast, 105 °C | 11.64 to 13.31 MHz | extracted op-amp, other blocks schematic |
| Carrier with mismatch, three samples a corner (project row) | 10 to 16.666 MHz | 11.53 MHz | fast, 105 °C | 11.53 to 13.40 MHz | extracted op-amp, other blocks schematic |
| Power at zero input (`idle`) | at most 7.2 mW | 1.13 mW | tt | | extracted op-amp, other blocks schematic |
| SNDR, -1 dBFS, 4096 clocks (`sine_full`) | at least 56 dB | 67.8 dB | tt | | extracted op-amp, other blocks schematic |
| SNDR, -3 dBFS, 4096 clocks (`sine`) | at least 56 dB | 58.8 dB | slow | 58.8 to 63.9 dB | extracted op-amp, other blocks schematic |
| First integrator loop UGF (`loop_gain`) | at least 100 MHz | 209 MHz | slow, 105 °C | 209 to 343 MHz | extracted op-amp, other blocks schematic |
| First integrator phase margin | at least 50° | 89.0° | slow, -40 °C | 89.0 to 91.7° | extracted op-amp, other blocks schematic |
| Second integrator loop UGF | at least 100 MHz | 208 MHz | slow, 105 °C | 208 to 338 MHz | extracted op-amp, other blocks schematic |
| Second integrator phase margin | at least 50° | 87.8° | slow, -40 °C | 87.8 to 90.1° | extracted op-amp, other blocks schematic |
| First-stage common-mode loop phase margin, op-amp 1 and 2 | at least 50° | 67.0° | op-amp 1, fast, -40 °C | 67.0 to 73.3° | extracted op-amp, other blocks schematic |
| Output common-mode loop phase margin, op-amp 1 and 2 | at least 50° | 87.0° | op-amp 2, fast, 105 °C | 87.0 to 108.5° | extracted op-amp, other blocks schematic |
| First integrator UGF with op-amp 1's inputs 50 mV below or above VCM (project rows) | at least 100 MHz | 207 MHz | slow, 105 °C, below | 207 to 345 MHz | extracted op-amp, other blocks schematic |
| Phase margins of op-amp 1's three loops with its inputs 50 mV below or above VCM (project rows) | at least 50° | 66.1° | first-stage common-mode loop, fast, -40 °C, below | 66.1 to 109.2° | extracted op-amp, other blocks schematic |
| First integrator headroom at -3 dBFS (`swing`, input common mode VDD/2 - 0.1 V) | at least 0.2 V | 0.494 V | slow, -40 °C | 0.494 to 0.544 V | extracted op-amp, other blocks schematic |
| Second integrator headroom at -3 dBFS | at least 0.2 V | 0.311 V | fast, -40 °C | 0.311 to 0.497 V | extracted op-amp, other blocks schematic |
| First and second integrator headroom with mismatch, three samples a corner (project rows) | at least 0.2 V | 0.363 V | second integrator, fast, 105 °C | 0.363 to 0.529 V | extracted op-amp, other blocks schematic |
| Op-amp 1 gain at both ends of a 0 dBFS swing (`opamp_swing`, project row) | at least 30 dB | 40.8 dB | fast, 105 °C | 40.8 to 48.1 dB | extracted op-amp, other blocks schematic |
| Start-up after a 100 µs supply ramp (`startup`) | at most 10 µs | 0 µs | every corner | | extracted op-amp, other blocks schematic |
| Start-up after a 1 µs supply ramp | at most 10 µs | 0.61 µs | slow | 0.09 to 0.61 µs | extracted op-amp, other blocks schematic |
| Start-up after power-down release | at most 10 µs | 0.90 µs | slow | 0.57 to 0.90 µs | extracted op-amp, other blocks schematic |
| Drawn op-amp alone in its first integrator (`opamp_loop`, `signoff/opamp.toml`) | at least 50° | 88.0° | slow, -40 °C | 88.0 to 92.2° | extracted op-amp alone |
| Peak SNDR with mismatch, stretch row, model against transistors on the carrier | 56 dB, 62 dB, 10% | not measured | | loop model not built | |
| Decimator bench, reset test, setup and hold slack, routing | | not measured | | decimator not built | |

The spectrum of the `sine_full` record above is `doc/plots/spectrum_typical.png`, made by `python3 -m thimod.plot spectrum` from that run's bitstream.

![Output spectrum at tt, -1 dBFS](doc/plots/spectrum_typical.png)

The same run gives dout 0.19 to 0.38 ns after the rising edge at the clk pin (`idle.dout_rise_delay_ns` and `idle.dout_fall_delay_ns`, fast to slow), which the decimator's input constraint takes. A zero start-up time after the 100 µs ramp is a real result: the bias follows the supply and is within 2% of its final values when the ramp ends.

The -3 dBFS SNDR at slow fell from 64.6 dB in the first cut to 58.8 dB. The DAC now steps about a quarter clock after the sampling edge at slow, which keeps the loop out of the 3-clock pattern at fs/6 and moves the carrier from 16 MHz to 12 to 13 MHz, and both cost in-band noise shaping. A 4096-clock record has only 13 noise bins in band once the DC bins and the signal bins are left out, so its SNDR also moves by a few dB with the starting state. The SNDR figures are from noiseless transistor simulation (ngspice devices are silent in transient), so they hold quantization and distortion only. Thermal noise and mismatch enter through the loop model, which is not built yet.

## Op-amp layout

The integrator op-amp `thimod_opamp` is drawn, with both common-mode loops, by one `klayout.db` script (`layout/thimod_opamp.py`, `make layout`, 100.6 × 120.1 µm, 12,079 µm²). Each device group sits in a row with its own guard ring: substrate taps to vss, and n-well taps to vdd around the PMOS rows. A metal-3 bus of one column per net runs beside the rows, with quiet columns between signal columns to keep outp and outn apart. The main input pair (xm1a, xm1b), the feedforward pair (xm7a, xm7b) and the two common-mode sense pairs are common-centroid (ABBA) with dummies, the mirrors are interdigitated, and the compensation and sense capacitors are MIM squares. The four 0.35 µm sense resistors are serpentines of `res_high_po`. Every port and every inner net carries a label on metal in the top cell, so benches reach inner nets of the extracted netlist by their schematic names.

![Op-amp layout](doc/plots/opamp_layout.png)

`doc/plots/opamp_layout.png` is made by `make layout-plot`. No GDS is committed; `make layout` writes `build/thimod_opamp.gds`.

`signoff/opamp.toml` (kind analog) holds the drawn op-amp to zero DRC errors in the kit's KLayout deck and in Magic's full rules, to an LVS match, and to its one locked row: the phase margin of op-amp 1 alone in its first integrator (`benches/opamp_loop.sp`, Rin, Rd1 and C1 around it and the second integrator's input as its load), simulated on Magic's extracted netlist (capacitance only). Its planted fault `tests/faults/opamp_crossed_gates.patch` ties the gates of one finger group of the main input pair to the wrong input, and LVS catches it.

The models configuration simulates the same extraction with parallel fingers merged (`make extracted`, `thimod/merge_fingers.py`). Magic's netlist gives every finger its own device, which doubled the CPU of the whole-modulator benches. The merged netlist keeps every extracted capacitor, drops only dummies whose four terminals share one net, and gave the same `idle_start` carrier within 0.3% at tt with half the CPU.

## Records

Sweeps too long for CI are make targets whose results are committed with the command that made them, misses included.

| Record | Command | What it holds |
|---|---|---|
| `doc/records/crossed_corners.csv` | `make crossed` | loop_gain, startup, opamp_swing, idle, idle_start and swing once at each crossing that the specification's ranges allow and the locked corners leave out (`records/crossed.toml`): ss at -40 °C and 1.62 V with low R and C, ff at 105 °C and 1.62 V with high R and C, and tt with low and with high R and C |
| `doc/records/carrier_starts.csv` | `make carrier-starts` | idle from six starting states at slow and fast, each at -40, 27 and 105 °C |
| `doc/records/mismatch_tt.csv`, `_slow`, `_fast`, each with a summary `.md` | `make mismatch` | 20 fixed-seed mismatch samples at each corner of op-amp 1's input offset and output common-mode offset, the comparator's offset and hysteresis, and the idle carrier |

At the crossed corners every row that the benches print is met (100 figures). The thinnest margins are the second integrator's headroom at ss, -40 °C, 1.62 V with low R and C (0.204 V against 0.2 V) and the carrier there (10.84 MHz from the defined start, 11.34 MHz from the second start). That case swings furthest because low RC and the low supply meet with the longest DAC delay. Raising C2, which scales c2 and c3 together and leaves r unchanged, would widen the headroom; it was not done in this run.

`doc/records/carrier_starts.csv` was made before the first integrator was rescaled and before the op-amp was extracted (schematic op-amp, C1 2.0 pF, R2 32 kΩ, the DAC delay as now). Its 36 carriers lie between 11.58 and 14.73 MHz. It has not been rerun on the final circuits; `idle`, `idle_start`, the mismatch rows and the crossed-corner record cover two starting states there.

Over the 20 mismatch samples of each corner (op-amp extracted, other blocks schematic) every carrier stays inside the window: 11.72 to 14.14 MHz at tt, 12.20 to 13.75 MHz at slow and 10.62 to 13.61 MHz at fast. Op-amp 1's input offset has a sigma of 3.1 to 3.7 mV, and its output common mode sits up to 39 mV from VCM (slow). The comparator's offset has a sigma of about 17.5 mV (-37 to 34 mV) and its hysteresis stays within ±1.5 mV. Offset is untrimmed and not binding, and the carriers above come from the same samples, with those offsets in place. The lowest carrier (10.62 MHz at fast, 105 °C) lies 0.12 MHz above the 10.5 MHz aimed for.

## Running it

You need the tools of this machine's image (ngspice 45, the sky130A kit in `$PDK_ROOT`, KLayout's Python module in `$PYTHON_EXE`, and the `signoff` command, which the project needs and does not contain) and Python 3 with pip. `make test` and `make typical` first run `make requirements`, which installs the packages of `requirements.txt` (numpy, matplotlib and pytest) into the Python that runs them, so both work from a new virtual environment.

```
make typical    # the whole modulator on transistors converting a -1 dBFS sine at tt, spectrum in doc/plots/spectrum_typical.png
make test       # the unit tests of the measurement routines, the loop cuts and the cell netlists
```

`make typical` draws the op-amp, extracts it and then runs one 4608-clock record, which takes about 22 minutes of CPU on a quiet machine and up to an hour on a busy one. It says so before it starts, and because `signoff sim` prints nothing until ngspice ends, it prints the elapsed time once a minute. The plot then takes the corner, supply, temperature, input level and op-amp netlist from the run folder and refuses a record that does not match them. `make signoff` runs every bench at every corner and judges each figure against the specification table (`signoff/thimod.limits.toml`, a copy of the locked table). Its last line is the verdict. `make bench BENCH=idle CORNER=slow` runs one bench at one corner while you design. CI (`.ci/run`) installs what it uses, runs `make test`, draws and extracts the op-amp (`make extracted`), runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`.

## Benches

Benches are plain ngspice decks in `benches/`. The whole-modulator decks share `benches/modulator_harness.spice`: the clock comes through 50 Ω with 100 ps edges, each input side through 100 Ω, dout drives a small flop load, and the run starts from a defined state (integrator capacitors at 0 V, DFF output and pending decision high). The starting state is a set of parameters of the harness, which `idle_start` and `make carrier-starts` change.

`loop_gain` is a command bench (`python3 -m thimod.loopgain`). It writes copies of the run's netlists into its run folder in which each op-amp output reaches its integrator through a net of its own and each common-mode loop reaches the gates it drives through a net of its own, then runs `benches/loop_gain.sp`, which holds the probes, the DC paths across the integrating capacitors and the current injections, and reads each loop gain by Tian's two-injection method. The cut is found by connectivity, so it works on the extracted op-amp.

The CPU column is ngspice's own analysis time from each run's log in the CI run above, with eight runs sharing eight cores. One clock of the whole modulator with the extracted op-amp costs 0.26 to 0.28 s of CPU, measured on the 4608-clock records. The whole run took 202 CPU minutes and 28 minutes on 8 cores. Under a machine loaded by other simulations (load 15 to 28) the same table reported 522 CPU minutes, so run it alone where you can.

| Bench | What it runs | Runs | Clocks a run | CPU a run |
|---|---|---|---|---|
| `sine` | whole modulator, -3 dBFS sine at bin 5 of 4096, 512 settling clocks | 3 | 4608 | 1218 to 1300 s |
| `sine_full` | as `sine` at -1 dBFS, tt only | 1 | 4608 | 1301 s |
| `idle` | whole modulator at zero input from the defined state, carrier over clocks 100 to 400, power | 9 and 3 samples a corner | 400 | 99 to 165 s |
| `idle_start` | as `idle` with y1 started at -0.1 V differential | 9 | 400 | 101 to 157 s |
| `swing` | whole modulator, one period of a -3 dBFS sine at 250 kHz after 100 clocks | 9 and 3 samples a corner | 500 | 107 to 200 s |
| `opamp_swing` | whole modulator with a DC input at full scale for 200 clocks, then a separate op-amp 1 with its loads held at each end of y1's swing by bench servos, gain from a 10 Hz AC analysis | 9 | 200 | 67 to 124 s |
| `loop_gain` | AC loop gains of both integrators and all four common-mode loops, at three input common modes | 9 | AC | 10 to 35 s |
| `startup` | bias block loaded by both op-amps, 100 µs and 1 µs ramps and a power-down release | 3 | | 16 to 20 s |
| `opamp_loop` (`signoff/opamp.toml`) | drawn op-amp alone in its first integrator, AC loop gain | 9 | AC | a few seconds |
| `opamp_offset`, `comparator_offset` | op-amp 1's input offset with a DC servo, the comparator's thresholds from a slow ramp up and down; run only by `make mismatch` | | DC, 1220 | |

The planted fault `tests/faults/startup_disabled.patch` reruns `startup` at every corner, and `startup_slow_ramp` catches it. The planted layout fault `tests/faults/opamp_crossed_gates.patch` is caught by LVS.

## Blocks

| Cell | Ports | Design |
|---|---|---|
| `thimod_opamp` | inp inn outp outn vcm ibias pd vdd vss | feedforward-compensated two-stage op-amp with two continuous common-mode loops, drawn (`layout/thimod_opamp.py`) |
| `thimod_comparator` | inp inn clk q qb vdd vss | StrongARM latch and NAND SR latch |
| `thimod_dff` | d clk q qb vdd vss | static transmission-gate master-slave flip-flop, the loop's one clock of delay |
| `thimod_dac` | d db outer_p outer_n inner_p inner_n vdd vss | four identical drivers (`thimod_dac_driver`, five inverters, the first two long-channel to set the DAC's delay after the edge) through Rd1 = 50 kΩ and Rd2 = 55 kΩ |
| `thimod_bias` | pd ibias1 ibias2 vcm vdd vss | beta-multiplier core mixed with a gate-source-voltage-over-R branch for 10 µA flat over temperature, start-up circuit, VCM divider, power-down |
| `thimod_clkbuf` | clk_in clk vdd vss | inverter chain giving comparator and DFF one clock edge |
| `thimod_modulator` | vinp vinn clk pd dout doutb vdd vss | top level with Rin = 50 kΩ, C1 = 3.0 pF, R2 = 21.3 kΩ, C2 = 1.4 pF and estimated wire loads |

The top-level ports are vinp and vinn (50 kΩ input resistance a side, source at most 1 kΩ, common mode VDD/2 ± 0.1 V), clk (100 MHz CMOS), pd (high powers the bias and the op-amps down), dout and doutb (the bitstream, dout high for a positive input). No cell holds an ideal element, and every MOSFET gives its junction areas and perimeters in the kit's convention (`tests/test_cells.py` checks the perimeters).

## Documents

`doc/design_review.rst` keeps the review of the plan and of the first cut with the test that covers each finding, and `doc/design_notes.md` keeps the failures met while the design was built, including the analysis of the carrier patterns.
