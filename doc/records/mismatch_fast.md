# Mismatch record

Made by `python3 -m thimod.mismatch --samples 20 --corners fast --cores 2 --work build/mismatch_fast --output doc/records/mismatch_fast.csv` with `signoff sim`, the op-amp from its extracted layout and the other blocks from their schematics, one fixed seed a sample, each corner at its own temperature.

| Corner | Figure | Samples | Missing | Mean | Sigma | Least | Greatest |
|---|---|---|---|---|---|---|---|
| fast | opamp_offset_mv | 20 | 0 | -0.1107 | 2.691 | -7.598 | 4.633 |
| fast | output_cm_offset_mv | 20 | 0 | -5.483 | 12.87 | -35.33 | 25.18 |
| fast | comparator_offset_mv | 20 | 0 | -5.283 | 17.84 | -43.63 | 19.86 |
| fast | comparator_hysteresis_mv | 20 | 0 | 0.00105 | 0.04521 | -0.0978 | 0.0824 |
| fast | carrier_mhz | 20 | 0 | 12.03 | 0.3192 | 11.53 | 12.68 |

Every carrier that was measured lies within the 10 to 16.666 MHz window.
