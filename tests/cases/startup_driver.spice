* pa_driver stand-in with set start-up waveforms
.subckt pa_driver rfin gsw en vddd vss gate1 lgret
* the coil's return end has a DC path, as CB and RS give the drawn driver one
rlgret lgret vss 1meg
bgate gate1 vss v = @GATE@
bout out1 vss v = @OUT@
bgsw gsw vss v = @GSW@
rrfin rfin vss 1meg
ren en vss 1meg
rvddd vddd vss 1meg
.ends

* coil stand-in: an ideal inductor
.subckt coil a b l=1n
l1 a b {l}
.ends
