# Thimod

Thimod is a second-order, fully differential, continuous-time sigma-delta modulator in SKY130 for the shared readout channel of an industrial sensor chip. It converts a 500 kHz band at a 100 MHz clock into a one-bit stream from a 1.62 to 1.98 V supply and from -40 to 105 °C. The loop oscillates by itself. One explicit clock cycle of delay, a D flip-flop behind a StrongARM comparator, sits inside a dominant first-order inner loop and sets a PWM carrier near fs/8, so the one-bit quantizer acts as a time quantizer and no external carrier or multibit quantizer is needed. The integrators are active-RC with the kit's `res_high_po` resistors and MIM capacitors, and the DAC takes the supply rails as its reference, so the conversion is ratiometric to VDD. Full scale is 1.0 V differential peak.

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

The project is judged by `signoff`, a tool that the project needs and does not contain. Only a run whose last line is SIGNOFF PASS is signed off, and this design is not: the loop model, the decimator and the op-amp layout are still open and listed in `signoff/pending`, so a whole run ends in SIGNOFF OPEN.

All figures come from one `signoff run signoff/thimod.toml` of 2026-12-20 on the schematic (transistors with junction areas and estimated wire loads, no layout extracted yet). Each corner row runs at tt 1.8 V, slow (ss, 1.62 V, high R and C) and fast (ff, 1.98 V, low R and C), and where the table says so at -40, 27 and 105 °C at each of them.

| Row | Limit | Worst | Where | Range | Source |
|---|---|---|---|---|---|
| Carrier at zero input (`idle`), every corner and temperature | 10 to 16.666 MHz | 15.99 MHz | slow, 27 °C | 12.29 to 15.99 MHz | schematic |
| Power at zero input (`idle`) | at most 7.2 mW | 1.13 mW | tt | | schematic |
| SNDR, -1 dBFS, 4096 clocks (`sine_full`) | at least 56 dB | 63.4 dB | tt | | schematic |
| SNDR, -3 dBFS, 4096 clocks (`sine`) | at least 56 dB | 64.6 dB | slow | 64.6 to 65.6 dB | schematic |
| First integrator loop UGF (`loop_gain`) | at least 100 MHz | 262 MHz | slow, 105 °C | 262 to 468 MHz | schematic |
| First integrator phase margin | at least 50° | 89.1° | slow, -40 °C | 89.1 to 91.4° | schematic |
| Second integrator loop UGF | at least 100 MHz | 267 MHz | slow, 105 °C | 267 to 475 MHz | schematic |
| Second integrator phase margin | at least 50° | 87.5° | slow, -40 °C | 87.5 to 89.4° | schematic |
| First-stage common-mode loop phase margin, op-amp 1 and 2 | at least 50° | 70.0° | slow, -40 °C | 70.0 to 74.8° | schematic |
| Output common-mode loop phase margin, op-amp 1 and 2 | at least 50° | 83.8° | fast, -40 °C | 83.8 to 111.5° | schematic |
| First integrator UGF with op-amp 1's inputs 50 mV below or above VCM (project rows) | at least 100 MHz | 257 MHz | slow, 105 °C, below | 257 to 471 MHz | schematic |
| Phase margins of op-amp 1's three loops with its inputs 50 mV below or above VCM (project rows) | at least 50° | 66.4° | first-stage common-mode loop, slow, -40 °C, below | 66.4 to 112.4° | schematic |
| First integrator headroom at -3 dBFS (`swing`, input common mode VDD/2 - 0.1 V) | at least 0.2 V | 0.345 V | fast, 27 °C | 0.345 to 0.420 V | schematic |
| Second integrator headroom at -3 dBFS | at least 0.2 V | 0.360 V | fast, 27 °C | 0.360 to 0.503 V | schematic |
| Start-up after a 100 µs supply ramp (`startup`) | at most 10 µs | 0 µs | every corner | | schematic |
| Start-up after a 1 µs supply ramp | at most 10 µs | 0.62 µs | slow | 0.10 to 0.62 µs | schematic |
| Start-up after power-down release | at most 10 µs | 0.89 µs | slow | 0.57 to 0.89 µs | schematic |
| Peak SNDR with mismatch, stretch row, model against transistors on the carrier | 56 dB, 62 dB, 10% | not measured | | | loop model not built |
| Decimator bench, reset test, setup and hold slack, routing | | not measured | | | decimator not built |

The spectrum of the `sine_full` record above is `doc/plots/spectrum_typical.png`, made by `python3 -m thimod.plot spectrum` from that run's bitstream.

![Output spectrum at tt, -1 dBFS](doc/plots/spectrum_typical.png)

The same run gives dout 0.18 to 0.38 ns after the rising edge at the clk pin (`idle.dout_rise_delay_ns` and `idle.dout_fall_delay_ns`, fast to slow), which the decimator's input constraint takes. A zero start-up time after the 100 µs ramp is a real result: the bias follows the supply and is within 2% of its final values when the ramp ends. A 4096-clock record has only 13 noise bins in band once the DC bins and the signal bins are left out, so its SNDR moves by a few dB with the starting state and the input amplitude (an earlier run of the same circuits with a less complete initial state gave 66.7 dB at -1 dBFS and 59.0 to 66.2 dB at -3 dBFS).

The SNDR figures are from noiseless transistor simulation (ngspice devices are silent in transient), so they hold quantization and distortion only. Thermal noise and mismatch enter through the loop model, which is not built yet.

## Running it

You need the tools of this machine's image (ngspice 45, the sky130A kit in `$PDK_ROOT`, and the `signoff` command, which the project needs and does not contain) and Python 3 with the packages in `requirements.txt`.

```
make typical    # the whole modulator on transistors converting a -1 dBFS sine at tt, spectrum in doc/plots/spectrum_typical.png
make test       # the unit tests of the measurement routines
```

`make signoff` runs every bench at every corner and judges each figure against the specification table (`signoff/thimod.limits.toml`, a copy of the locked table). Its last line is the verdict. `make bench BENCH=idle CORNER=slow` runs one bench at one corner while you design. CI (`.ci/run`) installs what it uses, runs `make test`, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`.

## Benches

Benches are plain ngspice decks in `benches/`. The whole-modulator decks share `benches/modulator_harness.spice`: the clock comes through 50 Ω with 100 ps edges, each input side through 100 Ω, dout drives a small flop load, and the run starts from a defined state (integrator capacitors at 0 V, DFF output and pending decision high).

The CPU column is ngspice's own "Total analysis time" from each run's log in the same sign-off run, with eight runs sharing eight cores. One clock of the whole modulator costs 0.17 to 0.18 s of CPU, measured on the 4608-clock records. The whole run took 90 CPU minutes and 18 minutes on 8 cores.

| Bench | What it runs | Runs | Clocks a run | CPU a run |
|---|---|---|---|---|
| `sine` | whole modulator, -3 dBFS sine at bin 5 of 4096, 512 settling clocks | 3 | 4608 | 774 to 822 s |
| `sine_full` | as `sine` at -1 dBFS, tt only | 1 | 4608 | 817 s |
| `idle` | whole modulator at zero input from the defined state, carrier over clocks 100 to 400, power | 10 | 400 | 82 to 124 s |
| `swing` | whole modulator, one period of a -3 dBFS sine at 250 kHz after 100 clocks | 9 | 500 | 97 to 177 s |
| `loop_gain` | AC loop gains of both integrators and all four common-mode loops, at three input common modes | 9 | AC | 5 to 15 s |
| `startup` | bias block loaded by both op-amps, 100 µs and 1 µs ramps and a power-down release | 3 | | 18 to 19 s |

The planted fault `tests/faults/startup_disabled.patch` reruns `startup` at every corner, and `startup_slow_ramp` catches it at tt and slow.

## Blocks

| Cell | Ports | Design |
|---|---|---|
| `thimod_opamp` | inp inn outp outn vcm ibias pd vdd vss | feedforward-compensated two-stage op-amp with two continuous common-mode loops |
| `thimod_comparator` | inp inn clk q qb vdd vss | StrongARM latch and NAND SR latch |
| `thimod_dff` | d clk q qb vdd vss | static transmission-gate master-slave flip-flop, the loop's one clock of delay |
| `thimod_dac` | d db outer_p outer_n inner_p inner_n vdd vss | rail-to-rail inverter drivers through Rd1 = 50 kΩ and Rd2 = 55 kΩ |
| `thimod_bias` | pd ibias1 ibias2 vcm vdd vss | beta-multiplier core mixed with a gate-source-voltage-over-R branch for 10 µA flat over temperature, start-up circuit, VCM divider, power-down |
| `thimod_clkbuf` | clk_in clk vdd vss | inverter chain giving comparator and DFF one clock edge |
| `thimod_modulator` | vinp vinn clk pd dout doutb vdd vss | top level with Rin, C1, R2, C2 and estimated wire loads |

The top-level ports are vinp and vinn (50 kΩ input resistance a side, source at most 1 kΩ, common mode VDD/2 ± 0.1 V), clk (100 MHz CMOS), pd (high powers every current down), dout and doutb (the bitstream, dout high for a positive input).

## Documents

`doc/design_review.rst` keeps the review of the plan with the test that covers each finding, and `doc/design_notes.md` keeps the failures met while the design was built.
