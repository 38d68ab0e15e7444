* Stand-ins for the kit devices and two levels of cells

* resistor stand-ins
.subckt sg13_lv_nmos d g s b w=1u l=0.13u ng=1 m=1
rds d s 1meg
rgs g s 1meg
rbs b s 1meg
.ends sg13_lv_nmos

.subckt sg13_lv_pmos d g s b w=1u l=0.13u ng=1 m=1
rds d s 1meg
rgs g s 1meg
rbs b s 1meg
.ends sg13_lv_pmos

.subckt sg13_hv_nmos d g s b w=1u l=0.45u ng=1 m=1
rds d s 1meg
rgs g s 1meg
rbs b s 1meg
.ends sg13_hv_nmos

.subckt sg13_hv_pmos d g s b w=1u l=0.4u ng=1 m=1
rds d s 1meg
rgs g s 1meg
rbs b s 1meg
.ends sg13_hv_pmos

* coil and load network
.subckt coil a b l=1n
l1 a mid {l}
r1 mid b 0.2
r2 a b 300
.ends coil

.subckt pa_load d rfout vdd vss
xlch vdd d coil l=4n
.ends pa_load

* inner level
* The controlled sources fix every node, so each peak follows from the drives alone.
.subckt driver in out vdd vss
e1 half vss in vss 0.5
e2 out vss in vss 0.25
xm1 out half vss vss sg13_lv_nmos w=2u l=0.13u
xm2 vss half vdd vdd
+ sg13_lv_pmos w=4u
+ l=0.13u
.ends driver

* outer level
.subckt stage in vg drain vdd vio vss
xdrv in sw vdd vss driver
xm3 drain vg sw vss sg13_hv_nmos w=10u l=0.45u
xm4 vg vss vio vio sg13_hv_pmos w=1u l=0.4u
rload drain vss 1k
.ends stage
