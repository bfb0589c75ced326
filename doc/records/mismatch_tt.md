# Mismatch record

Made by `python3 -m thimod.mismatch --samples 20 --corners tt --cores 3 --work build/mismatch_tt --output doc/records/mismatch_tt.csv` with `signoff sim`, the op-amp from its extracted layout and the other blocks from their schematics, one fixed seed a sample, each corner at its own temperature.

| Corner | Figure | Samples | Missing | Mean | Sigma | Least | Greatest |
|---|---|---|---|---|---|---|---|
| tt | opamp_offset_mv | 20 | 0 | 0.2402 | 3.414 | -6.886 | 7.364 |
| tt | output_cm_offset_mv | 20 | 0 | 3.517 | 14.03 | -24.18 | 21.75 |
| tt | comparator_offset_mv | 20 | 0 | 1.737 | 17.56 | -37 | 33.5 |
| tt | comparator_hysteresis_mv | 20 | 0 | 0.3902 | 0.5351 | -1.485 | 1.016 |
| tt | carrier_mhz | 20 | 0 | 12.41 | 0.563 | 11.72 | 14.14 |

Every carrier that was measured lies within the 10 to 16.666 MHz window.
