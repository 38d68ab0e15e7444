* pa_driver stand-in with a set GSW pulse at 2.4 GHz
.subckt pa_driver rfin gsw en vddd vss gate1 lgret
vgsw gsw vss pulse(0 1.2 100p @RISE@ @FALL@ @WIDTH@ {1/2.4e9})
rrfin rfin vss 1meg
ren en vss 1meg
rvddd vddd vss 1meg
rgate gate1 lgret 1
rlgret lgret vss 1meg
.ends

