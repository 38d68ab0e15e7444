* Stand-ins for a loss audit: resistor devices, coils and the amplifier's blocks

* resistor stand-ins
.subckt sg13_lv_nmos d g s b w=1u l=0.13u ng=1 m=1
rds d s 1k
rgs g s 1meg
.ends sg13_lv_nmos

.subckt sg13_hv_nmos d g s b w=1u l=0.45u ng=1 m=1
rds d s 1k
rgs g s 1meg
.ends sg13_hv_nmos

.subckt coil a b l=1n
l1 a mid {l}
r1 mid b 0.5
r2 a b 250
.ends coil

* blocks
.subckt pa_driver rfin gsw vss
xlg rfin lgret coil l=8n
rs lgret vss 240
.ends pa_driver

.subckt pa_cascode d g vg vss
xm1 mid g vss vss sg13_lv_nmos w=560u l=0.13u
xm2 d vg mid vss sg13_hv_nmos w=780u l=0.45u
.ends pa_cascode

.subckt pa_load d rfout vdd vss
xlch vdd d coil l=4n
cs d series 5p
xlm series rfout coil l=1n
xlt rfout trap coil l=1n
ct trap vss 1p
.ends pa_load

.subckt amplifier rfin rfout vdd gsw vg vss
xdrv rfin gsw vss pa_driver
xcas d gsw vg vss pa_cascode
xload d rfout vdd vss pa_load
.ends amplifier
