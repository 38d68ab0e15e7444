* pa_driver stand-in with set start-up waveforms
.subckt pa_driver rfin gsw en vddd vss
bgate gate1 vss v = @GATE@
bout out1 vss v = @OUT@
bgsw gsw vss v = @GSW@
rrfin rfin vss 1meg
ren en vss 1meg
rvddd vddd vss 1meg
.ends
