# Design notes

Each entry is a failure met while the design was built, with its cause and the fix. Figures name the run that showed them.

## Benches

- The defined start set `.ic` on `xmod.dout`, and ngspice stopped with an `.ic` syntax error. A port of a subcircuit has no node of its own under the instance name, so the initial condition must name the net at the level above (`dout`, `doutb`). Fixed in `benches/modulator_harness.spice`.
- Control-mode `meas` cannot read a `.param`, so `val=vdd/2` failed. The benches read the supply from `v(vdd)` at the start of the run and pass it as `$&half`.
