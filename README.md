# Thimod

Thimod is a second-order, fully differential, continuous-time sigma-delta modulator in SKY130 for the shared readout channel of an industrial sensor chip. It converts a 500 kHz band at a 100 MHz clock into a one-bit stream from a 1.62 to 1.98 V supply and from -40 to 105 °C. The loop oscillates by itself. One explicit clock cycle of delay, a D flip-flop behind a StrongARM comparator, sits inside a dominant first-order inner loop and sets a PWM carrier near fs/8, so the one-bit quantizer acts as a time quantizer and no external carrier or multibit quantizer is needed. The integrators are active-RC with the kit's `res_high_po` resistors and MIM capacitors, and the DAC takes the supply rails as its reference, so the conversion is ratiometric to VDD. Full scale is 1.0 V differential peak.

The published loop of Woestyn et al. ("A selectable-bandwidth 3.5 mW, 0.03 mm² self-oscillating Sigma Delta modulator", Section 3) is third order at 1 GHz. An op-amp with that bandwidth does not close at this kit's slow corner, so Thimod keeps the inner loop, cuts the outer loop to second order and clocks at 100 MHz (oversampling ratio 100). The price is noise shaping: the ideal clocked loop gives about 62 to 66 dB of quantization SNR over the corners instead of the third-order loop's margin.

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

Every figure below comes from the schematic (transistors with junction areas and estimated wire loads, no layout yet), from the sign-off run named in the last column. The sign-off tool is `signoff`; only a run that ends in SIGNOFF PASS is signed off, and this design is not: the loop model, the decimator and the op-amp layout are still open and listed in `signoff/pending`.

RESULTS_TABLE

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

CPU_TABLE

## Blocks

| Cell | Ports | Design |
|---|---|---|
| `thimod_opamp` | inp inn outp outn vcm ibias pd vdd vss | feedforward-compensated two-stage op-amp with two continuous common-mode loops |
| `thimod_comparator` | inp inn clk q qb vdd vss | StrongARM latch and NAND SR latch |
| `thimod_dff` | d clk q qb vdd vss | static transmission-gate master-slave flip-flop, the loop's one clock of delay |
| `thimod_dac` | d db outer_p outer_n inner_p inner_n vdd vss | rail-to-rail inverter drivers through Rd1 = 50 kΩ and Rd2 = 55 kΩ |
| `thimod_bias` | pd ibias1 ibias2 vcm vdd vss | constant-gm reference of 10 µA with start-up, VCM divider, power-down |
| `thimod_clkbuf` | clk_in clk vdd vss | inverter chain giving comparator and DFF one clock edge |
| `thimod_modulator` | vinp vinn clk pd dout doutb vdd vss | top level with Rin, C1, R2, C2 and estimated wire loads |

The top-level ports are vinp and vinn (50 kΩ input resistance a side, source at most 1 kΩ, common mode VDD/2 ± 0.1 V), clk (100 MHz CMOS), pd (high powers every current down), dout and doutb (the bitstream, dout high for a positive input).

## Documents

`doc/design_review.rst` keeps the review of the plan with the test that covers each finding, and `doc/design_notes.md` keeps the failures met while the design was built.
