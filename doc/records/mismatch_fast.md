# Mismatch record

Made by `python3 -m thimod.mismatch --samples 20 --corners fast --cores 3 --work build/mismatch_fast --output doc/records/mismatch_fast.csv` with `signoff sim`, the op-amp from its extracted layout and the other blocks from their schematics, one fixed seed a sample, each corner at its own temperature.

| Corner | Figure | Samples | Missing | Mean | Sigma | Least | Greatest |
|---|---|---|---|---|---|---|---|
| fast | opamp_offset_mv | 20 | 0 | 0.2892 | 3.12 | -6.069 | 7.039 |
| fast | output_cm_offset_mv | 20 | 0 | 12.15 | 11.94 | -11.74 | 27.71 |
| fast | comparator_offset_mv | 20 | 0 | 1.9 | 17.41 | -35.5 | 32 |
| fast | comparator_hysteresis_mv | 20 | 0 | 0.3631 | 0.4893 | -0.9865 | 1.513 |
| fast | carrier_mhz | 20 | 0 | 11.68 | 0.6057 | 10.62 | 13.61 |

Every carrier that was measured lies within the 10 to 16.666 MHz window.
