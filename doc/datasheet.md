# Thimod datasheet

Thimod is a second-order, fully differential, continuous-time sigma-delta modulator for SKY130 at 1.8 V. It converts a 500 kHz band at a 100 MHz clock into a one-bit stream, and its sinc3 decimator turns the stream into 16-bit words at 4 MS/s. The loop oscillates by itself: one clock of delay in a D flip-flop behind a StrongARM comparator, inside a dominant first-order inner loop, sets a PWM carrier near fs/8, so no external carrier and no multibit quantizer are needed. The integrators are active-RC with the kit's `res_high_po` resistors and MIM capacitors, and the feedback DAC takes the supply rails as its reference, so the conversion is ratiometric to VDD. You would use it to read a resistive bridge fed from the same supply.

```
 vinp ──Rin──┐                  ┌──Rd2── DAC (inner)
             ├─ INT1 ── y1 ─R2──┤
 DAC ───Rd1──┘   C1             └─ INT2 ── y2 ── COMP ── DFF ──┬── BUF ── dout, doutb ── sinc3 /25 ── data, valid
 (outer)                           C2      StrongARM    clk     │
                                           + SR latch           │
 DAC drivers (outer and inner) <────────────────────────────────┘
 (one side drawn; every resistor, capacitor and path exists twice)
```

Every figure below names its source. "Transistors" means the sign-off run of the final circuits (`bash .ci/run` on a clean clone of commit 555118b, 2026-12-21), in which the integrator op-amp is simulated from its extracted layout (capacitance only) and every other block from its schematic with junction areas and estimated wire loads, with 150 fF on each output pin. ngspice devices are silent in transient, so every transistor SNDR is noiseless. "Model" means the loop model (`model` bench), which simulates each block on transistors at the same corner and then runs the loop for 65,536 clocks a point with thermal noise sized from `.noise` (an estimate) and 10 ps rms of clock jitter; its figures, three mismatch samples a corner included, come from the same sign-off run. "Records" means the make targets of the README's Records section, run on the same circuits (commit 1f24aa0). The decimator's figures come from Icarus on the RTL and from the OpenROAD flow on sky130hd.

## Pins

| Pin | Direction | Level | Load or drive | Function |
|---|---|---|---|---|
| vinp, vinn | analog input | common mode VDD/2 ± 0.1 V, 1.0 V differential peak at full scale | Rin to a virtual ground on each side (table Input below), source at most 1 kΩ | differential input |
| clk | input | CMOS, 0 to VDD | one NAND input of 1.1 µm NMOS and 1.5 µm PMOS gates | 100 MHz clock; the comparator samples on its rising edge |
| pd | input | CMOS, high = power-down | the power-down inverters of the clock buffer, the flip-flop and both op-amps, and the bias block's switches | power-down, asynchronous |
| dout, doutb | output | CMOS, 0 to VDD | at most 150 fF each (the decimator's input and its wire), every transistor figure taken with 150 fF on each pin | bitstream and its complement; dout high for a positive input |
| vdd, vss | supply | 1.62 to 1.98 V | | supply and ground |

With 150 fF on the pin, dout changes 0.36 to 0.73 ns after the rising edge of clk at the pin (fastest at fast, -40 °C, slowest at slow, -40 °C, transistors), so you must take it on the falling edge, as the decimator does. A smaller load makes it earlier, and the DAC's timing does not depend on the pin load.

| Decimator pin | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | the modulator's 100 MHz clock |
| rst_n | input | 1 | reset, active low; assertion is asynchronous, release must be synchronised to clk |
| dout | input | 1 | the modulator's bitstream, taken on the falling edge of clk |
| data | output | 16 | two's-complement word, held between strobes |
| valid | output | 1 | high for one clock when data is new, once every 25 clocks |

## Operating conditions

| Condition | Range |
|---|---|
| Supply VDD | 1.62 to 1.98 V |
| Temperature | -40 to 105 °C |
| Clock | 100 MHz, 50% duty cycle, 100 ps edges; 10 ps rms of jitter is allowed for in the model |
| Input common mode | VDD/2 ± 0.1 V |
| Input source resistance | at most 1 kΩ a side |

The corners in the tables are tt (1.8 V, 27 °C unless a temperature is given), slow (ss, 1.62 V, high R and C, -40 °C) and fast (ff, 1.98 V, low R and C, 105 °C). Rows marked "every temperature" were run at -40, 27 and 105 °C at each corner.

## Performance

| Parameter | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|
| Peak SNDR in 500 kHz, with noise, jitter and mismatch (3 samples a corner, and 3 at slow and 105 °C) | 59.1 (slow, 105 °C) | 62.2 (tt) | 64.8 (fast) | dB | model |
| Peak SNDR in 500 kHz, nominal devices | 61.4 (slow) | 62.9 | 63.9 (fast) | dB | model |
| Peak SNDR without noise or jitter (quantization and distortion) | 61.8 (slow) | 63.0 | 65.1 (fast) | dB | model |
| Input level of the peak | -1 | -1 | 0 | dBFS | model |
| Thermal noise against a full-scale sine (estimate from `.noise`) | 83.3 (fast) | 83.8 | 84.3 (slow) | dB | model |
| Input-referred noise, first integrator, in band (estimate from `.noise`) | 61 (slow) | 65 | 69 (fast) | nV/√Hz | model |
| Clock jitter (10 ps rms) against a full-scale sine (estimate) | 71.7 | 72.6 | 73.7 | dB | model |
| SNDR at -3 dBFS, 4096 clocks | 61.2 (tt) | 61.2 | 64.2 (fast) | dB | transistors |
| SNDR at -1 dBFS, 4096 clocks, tt: two runs of the `sine_full` deck on the same circuits, one noiseless record each, which moves by several dB with the carrier's pattern | 63.5 (commit e69c61f, default solver settings) | | 66.3 (sign-off run, device bypass) | dB | transistors |
| Carrier at zero input, every temperature | 11.72 (fast, 105 °C) | 12.84 | 13.45 (slow, -40 °C) | MHz | transistors |
| Carrier over 1001 starting states with noise, locked and crossed corners | 10.00 (fast and ss with low RC, 1 of 1001 starts each) | | 16.33 (tt, high RC) | MHz | records (model, `make start-sweep` on commit 6de18cf) |
| Model against transistors on the carrier | 0.3 | 7.0 (tt) | 7.0 (tt) | % | model and transistors |
| Integrator loop unity-gain frequency, both integrators, every temperature | 173 (slow, 105 °C) | 233 | 309 (fast, -40 °C) | MHz | transistors |
| Integrator loop phase margin | 85.4 | 87.0 | 89.8 | ° | transistors |
| Common-mode loop phase margins, input common mode VDD/2 ± 0.1 V | 63.7 (slow, -40 °C, low) | 72.1 | 107.2 | ° | transistors |
| Op-amp DC gain in its integrator, op-amp 1 | 42.0 (fast) | 45.3 | 46.6 (slow) | dB | model |
| Op-amp 1 gain at the ends of a 0 dBFS swing | 40.1 (fast, 105 °C) | 44.0 | 45.7 (slow, -40 °C) | dB | transistors |
| First integrator headroom to the rails at -3 dBFS | 0.457 (slow, mismatch) | 0.528 | 0.547 (tt, 105 °C) | V | transistors |
| Second integrator headroom to the rails at -3 dBFS | 0.458 (fast, mismatch) | 0.538 | 0.569 (tt, 105 °C) | V | transistors |
| Comparator delay at 1 mV of overdrive | 0.30 (fast) | 0.43 | 1.07 (slow) | ns | model |
| DAC step after the clk pin's rising edge, by its charge | 0.82 (fast) | 1.00 | 1.48 (slow) | ns | model |
| dout after the clk pin's rising edge, 150 fF on the pin | 0.36 (fast, -40 °C) | 0.50 | 0.73 (slow, -40 °C) | ns | transistors |

Typical is tt at 27 °C. The `sine`, `sine_full` and `swing` decks run with ngspice's device bypass, which picks another carrier pattern than the default settings; the run of commit e69c61f read 60.2 to 64.6 dB at -3 dBFS and 0.440 V of second-integrator headroom at fast, -40 °C. The binding figure is the model's peak SNDR with mismatch (at least 56 dB at every corner). The 4096-clock transistor figures spread by a few dB with the carrier's pattern, because a short record holds only 13 noise bins in band (`doc/records/model_record_length.csv`), and the model's noiseless 4096-clock figure lies within 2.3 dB of them at every corner (`doc/records/model_against_sine.csv`). Offset is untrimmed and not specified; the comparator's offset has a sigma of about 17.5 mV at y2 (`make mismatch`), which moves the carrier's patterns, and inside the loop it is divided by the integrators' gain before it reaches the input.

## Power

Supply power at zero input with 150 fF on each output pin, from the transistor `idle` runs:

| Corner | -40 °C | 27 °C | 105 °C |
|---|---|---|---|
| tt, 1.8 V | 1.141 mW | 1.152 mW | 1.166 mW |
| slow, 1.62 V | 0.889 mW | 0.901 mW | 0.914 mW |
| fast, 1.98 V | 1.480 mW | 1.492 mW | 1.520 mW |

The power of each block was not measured apart. The decimator's power was not simulated.

With pd high and the clock running (`power_down`, transistors), the current from vdd is 0.047 µA at tt (limit 1 µA), 0.028 µA at slow and 9.1 µA at fast. At fast most of it is subthreshold leakage of the DAC drivers' output devices, which are sized for on-resistance. In power-down the input source still supplies current into the DAC (table Input below).

## Start-up and power-down

| Event | Min | Typ | Max | Source |
|---|---|---|---|---|
| Bias settled after a 100 µs supply ramp | 0 µs | 0 µs | 0 µs | transistors (`startup`) |
| Bias settled after a 1 µs supply ramp | 0.11 µs (fast) | 0.30 µs | 0.60 µs (slow) | transistors (`startup`) |
| Bias settled after pd falls | 0.60 µs (fast) | 0.74 µs | 0.97 µs (slow) | transistors (`startup`) |
| Clocks from pd falling to a valid bitstream | 37 (fast) | 58 | 98 (slow) | transistors (`power_down`) |

"Settled" means both bias currents within ±20% of 10 µA with the start-up branch off. A valid bitstream is one whose carrier, averaged over every four periods, lies inside 10 to 16.666 MHz to the end of the record, with all four integrator outputs 0.2 V or more from the rails. pd is asynchronous, so the first clock after its release can be short. A 0 µs settling after the 100 µs ramp is a real result: the bias follows the supply and is within 2% of its final value when the ramp ends. After an input of 1.5 times full scale the integrators return to their normal swing within 5 clocks of the overload's end (`doc/records/model_overload.csv`; 6 clocks on transistors at tt).

## Input

Each input drives a virtual ground through Rin, so the differential input resistance is 2·Rin. Rin is a `res_high_po` resistor and follows the kit's corner and temperature:

| Corner | Rin | Differential input resistance | Source |
|---|---|---|---|
| fast (low R, 105 °C) | 45.3 kΩ | 90.7 kΩ | model's element deck |
| tt, 27 °C | 50.0 kΩ | 100.0 kΩ | model's element deck |
| slow (high R, -40 °C) | 54.4 kΩ | 108.9 kΩ | model's element deck |

The input common mode must lie within VDD/2 ± 0.1 V, and the source resistance adds to Rin, so a source of 1 kΩ lowers the gain by 2%. In power-down the summing nodes sit near VCM/2 and each input sees Rin + Rd1 (about 100 kΩ) to vss, so the source supplies 7.4 µA (slow), 9.0 µA (tt) or 10.9 µA (fast) a side (`power_down`, transistors). None of that current comes from vdd.

## Output

The bitstream is a pulse-width-modulated carrier whose duty cycle follows the input. With dout read as +1 when high and -1 when low, its mean is (vinp - vinn)/VDD, because the DAC feeds back ±VDD differential through Rd1 = Rin. The conversion is therefore ratiometric: a bridge fed from the same VDD reads the same code at any supply. Full scale (1.0 V differential peak) is a mean of ±0.556 at 1.8 V and ±0.617 at 1.62 V.

The decimator sums the bitstream through three cascaded 25-sample moving sums and delivers a word every 25 clocks. A constant high input reads +15625 (25³), a constant low input -15625, and every code is odd. No bitstream can overflow it. A differential input vin reads about 15625 · vin / VDD, so full scale at 1.8 V reads ±8681. valid rises on the 7th rising edge after the edge that launches a word's newest bit. The group delay is 43 clocks (430 ns) from the centre of the filter's 73-bit impulse response to the word. data and valid are 0 while rst_n is low, and the first three words after reset are still settling. Ignore the words while pd is high and for the release time in the table above.

| Decimator figure | Value | Source |
|---|---|---|
| Words checked against a direct-form reference | 680 in seven bitstreams, 0 failures | Icarus on the RTL |
| Unknown output bits after reset | 0 in 120 words | Icarus on the RTL |
| Setup slack at 100 MHz, slow corner, 5% derate | 0.63 ns | OpenROAD, routed, sky130hd |
| Hold slack, fast corner, 5% derate | 0.25 ns | OpenROAD, routed, sky130hd |
| Router and DRC violations | 0 | OpenROAD, routed, sky130hd |
| Cells, area | 791 cells, 8,932 µm² with taps, on a 151 µm square die | OpenROAD, routed, sky130hd |

## Carrier

At zero input the loop oscillates in patterns of dout runs (for example 4, 4, 4, 5 clocks). Several patterns are consistent, and the loop wanders between bursts of shorter and longer runs, so the carrier depends on the state the loop starts from and on its noise. Quote it as a range:

| Case | Range | Source |
|---|---|---|
| Defined start (integrators at 0 V, dout high), every corner and temperature | 11.72 to 13.45 MHz | transistors (`idle`) |
| Second start (y1 at -0.1 V), every corner and temperature | 11.64 to 14.29 MHz | transistors (`idle_start`) |
| Defined start, three mismatch samples a corner | 11.68 to 13.94 MHz | transistors (the model bench's idle run) |
| Every 400-clock window of 2000 clocks from 30 starts: the start sweep's misses and each corner's lowest and highest at their own corners, crossed corners included, and six fixed starts at slow, 105 °C and fast, -40 °C | 10.00 to 15.13 MHz, three windows at 10.00 | records (transistors, `make carrier-starts` on commit 30990b0) |
| Held from the orbit of any consistent pattern of up to 24 clocks, with noise, every corner and mismatch sample of the sign-off run (the analysis before commit d6ce908) | 11.29 to 14.23 MHz | model |
| The same at the locked and crossed corners | 10.63 to 15.38 MHz | records (model, `doc/records/model_patterns.csv`) |
| 1001 starting states with noise at the locked and crossed corners | 10.00 to 16.33 MHz | records (model, `make start-sweep` on commit 6de18cf) |
| Surviving patterns, every run from a consistent pattern's orbit and 201 starts with and without noise, carrier over 1000 clocks, every corner, mismatch sample and slow at 105 °C (CI run of commit a463c96, same circuits); not a bound over every start, as the rows above and below show | 10.62 to 14.83 MHz | model |
| From that sweep's lowest and highest starts at tt, 27 °C and slow, -40 °C, over clocks 100 to 400 | 12.88 to 14.09 MHz | transistors (`idle_worst` with its start edited by hand, `signoff sim` on commit bc46391) |
| From that sweep's lowest start at fast, 105 °C (y1 0.667 V, y2 -0.069 V, dout high, decision low) | 11.68 MHz | transistors (`idle_worst`, CI run of commit a463c96) |
| From that sweep's highest start at fast, 105 °C (y1 0.831 V, y2 0.513 V, dout and decision high) | 10.00 MHz, pure 5-clock runs | transistors (`idle_worst_high`, `signoff sim` on commit 7be115c) |

Every case in the table lies inside the specified fs/10 to fs/6 (10 to 16.666 MHz), and three sit on its lower end (10.00 MHz): the loop can hold pure 5-clock runs, exactly fs/10, for a whole 300- or 400-clock window on transistors at fast, 105 °C and -40 °C, at ss, -40 °C with low RC and at ff, 105 °C with high RC, and over 300-clock windows the loop model reaches both 10.00 MHz and 16.67 MHz (fs/6, just above the 16.666 MHz limit) at fast, tt and slow from some starts (design notes, section Patterns from the loop model). The carrier is therefore not bounded inside 10.5 to 16.0 MHz over starting states, and the row `carrier_highest_start_fast` stands open. This follows from the one clock of delay: a pure run of N clocks high and N low holds when 1 ≤ N/2 - td - a N² < 2, with td the delay to the DAC step and a = c1 c2 / (8 c3) the outer loop's lag, so neighbouring run lengths always hold together and pure 4-clock runs never hold alone. No setting of c3, the DAC delay, a hysteresis or c2 removes both fs/6 and fs/10 (design notes, section Why the loop always keeps fs/6 or fs/10 within reach). Plan your carrier filtering and any interference budget for the whole 10 to 16.666 MHz window, not for the 11.72 to 13.45 MHz that the defined start gives. The start sweep of the records finds 7 of 7007 runs outside 10.5 to 16.0 MHz: 3 at fast and 3 at ss, -40 °C, 1.62 V with low R and C, where one start each holds pure 5-clock runs, and 1 at tt with high R and C, mostly 3-clock runs at 16.33 MHz.

## Curves

![Output spectrum at tt, -1 dBFS](plots/spectrum_typical.png)

Spectrum of dout at tt with a -1 dBFS input, one 4096-clock record after 128 settling clocks, from the sign-off run's `sine_full` deck (transistors, noiseless). Made by `python3 -m thimod.plot spectrum`.

![SNDR against input level](plots/sndr_against_level.png)

SNDR against input level from the loop model with noise and jitter at the three corners (`doc/records/model_sweep.csv`), with the noiseless 4096-clock transistor points of the sign-off run. Made by `python3 -m thimod.curves sndr`.

![Carrier against corner and starting state](plots/carrier_starts.png)

Zero-input carrier from seven starting states at the locked and crossed corners (model, `doc/records/model_carrier_starts.csv`), with the transistor carrier of the model bench's own idle run from the defined start. Made by `python3 -m thimod.curves carrier`.

![Integrator loop gain](plots/loop_gain.png)

Loop gain of both integrators in place at tt, 27 °C, from the sign-off run's `loop_gain` bench (extracted op-amp). Made by `python3 -m thimod.curves loopgain`.

![Op-amp layout](plots/opamp_layout.png)

The drawn integrator op-amp with both common-mode loops, 99.1 × 135.1 µm, DRC-clean and LVS-matched in `signoff/opamp.toml`. Made by `make layout-plot`.

## Changes from the published loop

Thimod keeps the delay-based inner loop of Woestyn et al. ("A selectable-bandwidth 3.5 mW, 0.03 mm² self-oscillating Sigma Delta modulator with 71 dB dynamic range at 5 MHz and 65 dB at 10 MHz bandwidth", Section 3) and changes the rest.

| | Published loop | Thimod |
|---|---|---|
| Outer loop | third order | second order |
| Clock | 1 GHz | 100 MHz |
| Band, oversampling ratio | 5 or 10 MHz, OSR 100 or 50 | 500 kHz, OSR 100 |
| Carrier | near fs/8 | 11.6 to 14.3 MHz on transistors over corners, temperatures and two starts |
| Integrator op-amp | feedforward two-stage, GHz class | feedforward two-stage, 173 to 309 MHz in its loop |
| DAC | resistive NRZ | resistive NRZ from the rails, with two long-channel inverters in each driver, so each step comes 0.8 to 1.5 ns after the clock edge |

A third-order loop at 1 GHz needs integrator op-amps whose loops close well above 1 GHz. At this kit's slow corner (ss, 1.62 V, -40 °C) the op-amp in its integrator reaches 218 to 227 MHz, so the clock comes down to 100 MHz and the band to 500 kHz, and the outer loop is cut to second order so that the loop stays stable with the op-amps' excess phase at every corner. The price is noise shaping. By the textbook estimate for an ideal loop, one order less gives up 20 to 30 dB of quantization noise at this oversampling ratio (not simulated here), and the model's quantization-limited peak SNDR is 61.8 to 65.1 dB over the corners, against the 62 dB of the stretch row.

The DAC delay is the second change. With the DAC stepping within half a clock of the sampling edge, both 3-clock and 4-clock runs of dout are self-consistent at zero input, and a pure 3-clock pattern reads fs/6, on the edge of the carrier's window. Delaying the step by long-channel inverters, whose delay grows with slow MOS where RC is also high, keeps every pattern the loop falls into inside the window. It costs in-band noise shaping at the slow corner, where the delay is longest: the 4096-clock transistor SNDR at -3 dBFS there fell from 64.6 to 58.8 dB when the delay went in. On the final circuits it read 60.2 dB at the default solver settings (commit e69c61f) and 63.8 dB with device bypass in the sign-off run, two patterns of the same short record.

The inner loop's strength is the third change. The loop model enumerates every zero-input pattern of up to 24 clocks and tries each against the circuit's noise. With C2 raised from 1.4 to 2.0 pF for the second integrator's headroom, it showed the carrier at low RC falling to about 10.4 MHz, so Rd2 came down from 55 to 47.8 kΩ, which makes the inner loop 1.15 times stronger. It costs 0.6 to 1.6 dB of peak SNDR, and the 62 dB stretch row is missed at slow.
