Thimod SNDR with its conditions left to the arguments
.param period=10n
.param input_cm={vdd/2} amplitude={0.5*vdd} frequency={5/(4096*period)} phase=0
.end
