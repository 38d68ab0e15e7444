hinge-e two-port stability at the self-biased point
.include spice/hinge_e.spice

* rails and reference
vvdd vdd 0 {vdd}
vvddd vddd 0 {vdd}
vvddio vddio 0 {vddio}
iiref vddio iref 10u

* enabled at code 15
ven en 0 {vdd}
vpc3 pc3 0 {vdd}
vpc2 pc2 0 {vdd}
vpc1 pc1 0 {vdd}
vpc0 pc0 0 {vdd}

* 50 ohm ports, no drive
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50

xdut rfin rfout vdd vddd vddio iref en pc3 pc2 pc1 pc0 0 hinge_e

.control
sp lin 101 1g 6g

* name the reference impedance, which wrs2p needs
let Rbase = 50
wrs2p kstab.s2p
.endc
.end
