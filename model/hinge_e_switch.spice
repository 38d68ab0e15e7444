* hinge-e top level with the pa_switch model in place of pa_cascode
.include pa_switch_fit.spice

.subckt hinge_e RFIN RFOUT VDD VDDD VDDIO IREF EN PC[3] PC[2] PC[1] PC[0] VSS

* input match and tapered driver, with its input coil lumped off the drawn core
xdrv RFIN gsw EN VDDD VSS gate1 lgret pa_driver
xlg gate1 lgret coil l=8n

* resonator at the switch gate: 4.2 nH with 5.0 pF
xresgate gsw VSS pa_resonator l=4.2n side=57.6u

* switch and cascode, modelled
nswitch d gsw vg VSS pa_switch_fit

* cascode-gate bias
xbias IREF vg EN PC[3] PC[2] PC[1] PC[0] VDDIO VSS pa_bias

* choke, resonator, match and trap
xload d RFOUT VDD VSS pa_load
.ends hinge_e
