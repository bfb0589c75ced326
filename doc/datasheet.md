# Thimod datasheet

Thimod is a second-order, fully differential, continuous-time sigma-delta modulator for SKY130 at 1.8 V. It converts a 500 kHz band at a 100 MHz clock into a one-bit stream, and its sinc3 decimator turns the stream into 16-bit words at 4 MS/s. The loop oscillates by itself: one clock of delay in a D flip-flop behind a StrongARM comparator, inside a dominant first-order inner loop, sets a PWM carrier near fs/8, so no external carrier and no multibit quantizer are needed. The integrators are active-RC with the kit's `res_high_po` resistors and MIM capacitors, and the feedback DAC takes the supply rails as its reference, so the conversion is ratiometric to VDD. You would use it to read a resistive bridge fed from the same supply.

```
 vinp ──Rin──┐                  ┌──Rd2── DAC (inner)
             ├─ INT1 ── y1 ─R2──┤
 DAC ───Rd1──┘   C1             └─ INT2 ── y2 ── COMP ── DFF ──┬── dout, doutb ── sinc3 /25 ── data, valid
 (outer)                           C2      StrongARM    clk     │
                                           + SR latch           │
 DAC drivers (outer and inner) <────────────────────────────────┘
 (one side drawn; every resistor, capacitor and path exists twice)
```

@@SOURCES@@

## Pins

| Pin | Direction | Level | Load or drive | Function |
|---|---|---|---|---|
| vinp, vinn | analog input | common mode VDD/2 ± 0.1 V, 1.0 V differential peak at full scale | Rin to a virtual ground on each side (table Input below), source at most 1 kΩ | differential input |
| clk | input | CMOS, 0 to VDD | one NAND input of 1.1 µm NMOS and 1.5 µm PMOS gates | 100 MHz clock; the comparator samples on its rising edge |
| pd | input | CMOS, high = power-down | two minimum inverters and the bias block's switches | power-down, asynchronous |
| dout, doutb | output | CMOS, 0 to VDD | characterised into 2 fF plus 10 fF of wire | bitstream and its complement; dout high for a positive input |
| vdd, vss | supply | 1.62 to 1.98 V | | supply and ground |

dout changes @@DOUT_MIN@@ to @@DOUT_MAX@@ ns after the rising edge of clk at the pin (fastest at fast, slowest at slow), so you must take it on the falling edge, as the decimator does.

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

@@RESULTS@@

## Power

@@POWER@@

## Start-up and power-down

@@STARTUP@@

## Input

@@INPUT@@

## Output

The bitstream is a pulse-width-modulated carrier whose duty cycle follows the input. With dout read as +1 when high and -1 when low, its mean is (vinp - vinn)/VDD, because the DAC feeds back ±VDD differential through Rd1 = Rin. The conversion is therefore ratiometric: a bridge fed from the same VDD reads the same code at any supply. Full scale (1.0 V differential peak) is a mean of ±0.556 at 1.8 V and ±0.617 at 1.62 V.

The decimator sums the bitstream through three cascaded 25-sample moving sums and delivers a word every 25 clocks. A constant high input reads +15625 (25³), a constant low input -15625, and every code is odd. No bitstream can overflow it. A differential input vin reads about 15625 · vin / VDD, so full scale at 1.8 V reads ±8681. valid rises on the 7th rising edge after the edge that launches a word's newest bit. The group delay is 43 clocks (430 ns) from the centre of the filter's 73-bit impulse response to the word. data and valid are 0 while rst_n is low, and the first three words after reset are still settling. Ignore the words while pd is high and for the release time in the table above.

@@DECIMATOR@@

## Carrier

@@CARRIER@@

## Curves

@@CURVES@@

## Changes from the published loop

Thimod keeps the delay-based inner loop of Woestyn et al. ("A selectable-bandwidth 3.5 mW, 0.03 mm² self-oscillating Sigma Delta modulator with 71 dB dynamic range at 5 MHz and 65 dB at 10 MHz bandwidth", Section 3) and changes the rest.

| | Published loop | Thimod |
|---|---|---|
| Outer loop | third order | second order |
| Clock | 1 GHz | 100 MHz |
| Band, oversampling ratio | 5 or 10 MHz, OSR 100 or 50 | 500 kHz, OSR 100 |
| Carrier | near fs/8 | 11 to 14 MHz (fs/9 to fs/7) |
| Integrator op-amp | feedforward two-stage, GHz class | feedforward two-stage, 200 to 355 MHz in its loop |
| DAC | resistive NRZ | resistive NRZ from the rails, with two long-channel inverters that delay each step by 0.8 to 1.0 ns |

A third-order loop at 1 GHz needs integrator op-amps whose loops close well above 1 GHz. At this kit's slow corner (ss, 1.62 V, -40 °C) the op-amp in its integrator reaches 200 to 260 MHz, so the clock comes down to 100 MHz and the band to 500 kHz, and the outer loop is cut to second order so that the loop stays stable with the op-amps' excess phase at every corner. The price is noise shaping. By the textbook estimate for an ideal loop, one order less gives up 20 to 30 dB of quantization noise at this oversampling ratio (not simulated here), and the model's quantization-limited peak SNDR is @@QUANT_RANGE@@ dB over the corners, against the 62 dB of the stretch row.

The DAC delay is the second change. With the DAC stepping within half a clock of the sampling edge, both 3-clock and 4-clock runs of dout are self-consistent at zero input, and a pure 3-clock pattern reads fs/6, on the edge of the carrier's window. Delaying the step by long-channel inverters, whose delay grows with slow MOS where RC is also high, keeps every pattern the loop falls into inside the window. It costs in-band noise shaping at the slow corner, where the delay is longest: the transistor SNDR at -3 dBFS fell from 64.6 to about 59 dB there.
