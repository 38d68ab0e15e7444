hinge-e standby: supplies and EN stepped with the drive on
.include spice/hinge_e.spice

* drive and mode switches
.param pin_dbm=0 rf_on=1
.param ramp_on=1 ramp_start=5n ramp_time=100n
.param en_start=0 en_fall=1 en_rise=250n

* VG at the start of a transient
.param vg_preset=0

* rails; VDD and VDDD ramp together, VDDIO and IREF are up from the start
vvdd vdd 0 pwl(0 {vdd*(1 - ramp_on)} {ramp_start} {vdd*(1 - ramp_on)} {ramp_start + ramp_time} {vdd})
vvddd vddd 0 pwl(0 {vdd*(1 - ramp_on)} {ramp_start} {vdd*(1 - ramp_on)} {ramp_start + ramp_time} {vdd})
vvddio vddio 0 {vddio}
vvref vref 0 {vddio}
iiref vref iref 10u

* drive applied at t = 0
brf rfsource 0 v = {0.6325*pow(10, pin_dbm/20)*rf_on} * sin(6.283185307179586 * 2.4e9 * time)
rrf rfsource rfin 50

* EN falls at en_fall and rises at en_rise, through 1 kohm with 50 ps edges
ven ensource 0 pwl(0 {en_start*vdd} {en_fall} {en_start*vdd} {en_fall + 50p} 0 {en_rise} 0 {en_rise + 50p} {vdd})
ren ensource en 1k
vpc pcsource 0 {vdd}
rpc3 pcsource pc3 1k
rpc2 pcsource pc2 1k
rpc1 pcsource pc1 1k
rpc0 pcsource pc0 1k

xdut rfin rfout vdd vddd vddio iref en pc3 pc2 pc1 pc0 0 hinge_e
rload rfout 0 50

.ic v(xdut.vg)={vg_preset}

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* save device terminals only
shell tclsh $ROOT/benches/pa_probes.tcl
source pa_probes.cir
set standby_saves = ( $stress_nets rfin en vdd vddd xdut.gsw xdut.vg i(vvddd) )

* ramp VDD and VDDD with EN low and the drive on, then raise EN
* The run starts from the unpowered state, so the slow footer gate starts where a
* power-up leaves it and not at an operating point.
reset
save $standby_saves
tran 5p 500n 0 5p
meas tran standby_drive_a avg i(vvddd) from=200n to=250n
let vddd_standby_drive_ua = -standby_drive_a*1e6
print vddd_standby_drive_ua
write stress_ramp.raw $stress_nets
wrdata standby_ramp.txt v(en) v(xdut.gsw) v(xdut.vg) v(vddd)
destroy all

* drop EN for 10 ns from full drive with VG up
alterparam ramp_on = 0
alterparam en_start = 1
alterparam en_fall = 40n
alterparam en_rise = 50n
reset
op
let vg_dc = v(xdut.vg)
alterparam vg_preset = $&vg_dc
reset
save $standby_saves
tran 5p 320n 0 5p
write stress_toggle.raw $stress_nets
wrdata standby_toggle.txt v(en) v(xdut.gsw) v(xdut.vg) v(vddd)
destroy all

* hold EN low without drive
alterparam rf_on = 0
alterparam en_start = 0
alterparam en_fall = 1
alterparam en_rise = 1
alterparam vg_preset = 0
reset
save $standby_saves
tran 0.1n 200n 0 0.1n
meas tran standby_idle_a avg i(vvddd) from=150n to=200n
let vddd_standby_idle_ua = -standby_idle_a*1e6
print vddd_standby_idle_ua
write stress_idle.raw $stress_nets
.endc
.end
