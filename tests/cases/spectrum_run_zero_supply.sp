* run at tt, 0 V, 27 C
.temp 27
.param vdd=0
.param input_cm={vdd/2} amplitude={pow(10,0/20)} frequency={5/(4096*period)} phase=0
.end
