# Stress rows with four unequal maxima
[[corner]]
name = "tt"

[[spec]]
name = "pout"
figure = "pa.pout_dbm"
min = 9

[[spec]]
name = "vgs_lv"
figure = "pa.vgs_lv_v"
max = 1.5

[[spec]]
name = "vgd_lv"
figure = "pa.vgd_lv_v"
max = 1.4

[[spec]]
name = "vgs_hv"
figure = "pa.vgs_hv_v"
max = 3.3

[[spec]]
name = "vgd_hv"
figure = "pa.vgd_hv_v"
max = 3.0   # lower than vgs_hv, so a swapped rating shows
