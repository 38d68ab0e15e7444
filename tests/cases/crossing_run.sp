* run at ff_cold, 1.3 V, -40 C
.lib /kit/models/cornerMOSlv.lib mos_ff
.lib /kit/models/cornerMOShv.lib mos_ff
.lib /kit/models/cornerRES.lib res_bcs
.lib /kit/models/cornerCAP.lib cap_bcs
.lib /kit/models/cornerHBT.lib hbt_bcs
.option seed=1
.temp -40
.param vdd=1.3
.param vddio=3.6
.include cells.spice
vvdd vdd 0 {vdd}
.param vdd=1.3
.param vddio=3.6
.end
