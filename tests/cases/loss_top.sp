loss audit known-answer circuit
.include cells.spice

* rails and drives
vvdd vdd 0 1.2
vgsw gsw 0 pulse(0 1.2 0 20p 20p 180p 416.67p)
vvg vg 0 1.9
vrf rfsource 0 sin(0 0.6 2.4g)
rrf rfsource rfin 50

xdut rfin rfout vdd gsw vg 0 amplifier
rload rfout 0 50

.tran 10p 4n
.control
set num_threads=1
run
write stress_full.raw
write stress_standby.raw
.endc
.end
