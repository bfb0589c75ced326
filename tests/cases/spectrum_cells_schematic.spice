* The cells of bench sine_full
* thimod_opamp
.subckt thimod_opamp inp inn outp outn vcm ibias pd vdd vss
.ends
