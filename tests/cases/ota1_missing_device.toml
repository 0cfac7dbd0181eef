[ota1_core.mpinv]
model = "sg13_lv_pmos"
w = 0.5
l = 0.13
nf = 1
