* run at tt, 1.8 V, 27 C
.temp 27
.param vdd=1.8
.param period=10n
.param input_cm={vdd/2} amplitude={pow(10,0/20)} frequency={5/(4096*period)} phase=0
.end
