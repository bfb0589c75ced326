* The cells of bench sine_full
* thimod_opamp, extracted by the project
.subckt thimod_opamp inp inn outp outn vcm ibias pd vdd vss
.ends
