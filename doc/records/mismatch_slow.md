# Mismatch record

Made by `python3 -m thimod.mismatch --samples 20 --corners slow --cores 2 --work build/mismatch_slow --output doc/records/mismatch_slow.csv` with `signoff sim`, the op-amp from its extracted layout and the other blocks from their schematics, one fixed seed a sample, each corner at its own temperature.

| Corner | Figure | Samples | Missing | Mean | Sigma | Least | Greatest |
|---|---|---|---|---|---|---|---|
| slow | opamp_offset_mv | 20 | 0 | -0.07849 | 3.28 | -9.249 | 6.207 |
| slow | output_cm_offset_mv | 20 | 0 | -6.373 | 22.08 | -57.46 | 48.18 |
| slow | comparator_offset_mv | 20 | 0 | -5.096 | 18.61 | -42.97 | 23.84 |
| slow | comparator_hysteresis_mv | 20 | 0 | -0.00772 | 0.021 | -0.0566 | 0.0228 |
| slow | carrier_mhz | 20 | 0 | 13.54 | 0.3372 | 12.97 | 14.14 |

Every carrier that was measured lies within the 10 to 16.666 MHz window.
