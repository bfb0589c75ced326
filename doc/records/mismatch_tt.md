# Mismatch record

Made by `python3 -m thimod.mismatch --samples 20 --corners tt --cores 2 --work build/mismatch_tt --output doc/records/mismatch_tt.csv` with `signoff sim`, the op-amp from its extracted layout and the other blocks from their schematics, one fixed seed a sample, each corner at its own temperature.

| Corner | Figure | Samples | Missing | Mean | Sigma | Least | Greatest |
|---|---|---|---|---|---|---|---|
| tt | opamp_offset_mv | 20 | 0 | -0.108 | 2.944 | -8.351 | 5.361 |
| tt | output_cm_offset_mv | 20 | 0 | -8.971 | 16.38 | -47.26 | 30.44 |
| tt | comparator_offset_mv | 20 | 0 | -5.219 | 18.16 | -40.77 | 22.27 |
| tt | comparator_hysteresis_mv | 20 | 0 | -7e-05 | 0.021 | -0.0302 | 0.03 |
| tt | carrier_mhz | 20 | 0 | 13.18 | 0.5563 | 12.46 | 14.78 |

Every carrier that was measured lies within the 10 to 16.666 MHz window.
