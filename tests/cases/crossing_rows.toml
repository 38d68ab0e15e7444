# rows of a crossing test

[[corner]]
name = "tt"
vdd = 1.2

[[spec]]
name = "power"
figure = "pa.pout_dbm"
min = 9
unit = "dBm"

[[spec]]
name = "stress"
figure = "pa.vgs_lv_v"       # peak over every device
max = 1.5
unit = "V"

[[spec]]
name = "power_tt"
figure = "pa.pout_dbm"
min = 12
corners = ["tt"]
reason = "judged at typical only"

[[spec]]
name = "power_stretch"
figure = "pa.pout_dbm"
min = 14
stretch = true
