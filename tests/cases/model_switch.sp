model switch: pa_switch with known parameters
.model sw pa_switch beta1=2 vt1=0.4 beta2=0.5 vt2=0.6 k1sat=1 vt1sat=0.3 a1sat=1 ksat=0.05 vtsat=0.9 asat=1 cd=0.4p cm=2p cgate=1.5p vsoft=0.01

* switch on, 0.1 V and 3 V on the drain
vgon gon 0 1.2
vvg vg 0 1.8
vdlin dlin 0 0.1
nlin dlin gon vg 0 sw
vdsat dsat 0 3
nsat dsat gon vg 0 sw

* switch off, drain ramped to 2 V with M2 off and with M2 fully on
vgoff goff 0 0
vvgoff vgoff 0 0
vvgon vgon 0 5
vramp dramp 0 pwl(0 0 0.1n 0 1.1n 2)
noff dramp goff vgoff 0 sw
non dramp2 goff vgon 0 sw
vramp2 dramp2 0 pwl(0 0 0.1n 0 1.1n 2)

.control
pre_osdi @OSDI@
set wr_singlescale
set wr_vecnames
op
let ilin = -i(vdlin)
let isat = -i(vdsat)
print ilin isat
tran 1p 1.2n 0 1p
wrdata charge_off.txt v(dramp) i(vramp)
let vramp_i = i(vramp2)
wrdata charge_on.txt v(dramp2) vramp_i
.endc
.end
