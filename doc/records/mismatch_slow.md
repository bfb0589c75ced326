# Mismatch record

Made by `python3 -m thimod.mismatch --samples 20 --corners slow --cores 3 --work build/mismatch_slow --output doc/records/mismatch_slow.csv` with `signoff sim`, the op-amp from its extracted layout and the other blocks from their schematics, one fixed seed a sample, each corner at its own temperature.

| Corner | Figure | Samples | Missing | Mean | Sigma | Least | Greatest |
|---|---|---|---|---|---|---|---|
| slow | opamp_offset_mv | 20 | 0 | 0.1753 | 3.702 | -7.648 | 7.641 |
| slow | output_cm_offset_mv | 20 | 0 | 11.23 | 18.55 | -21.72 | 38.84 |
| slow | comparator_offset_mv | 20 | 0 | 1.725 | 17.6 | -37 | 34 |
| slow | comparator_hysteresis_mv | 20 | 0 | -0.4316 | 0.6472 | -1.482 | 0.519 |
| slow | carrier_mhz | 20 | 0 | 12.93 | 0.4696 | 12.2 | 13.75 |

Every carrier that was measured lies within the 10 to 16.666 MHz window.
