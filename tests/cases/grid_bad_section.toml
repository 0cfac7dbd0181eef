# a corner whose library section the kit does not have

kit = "ihp-sg13g2"
devices = ["sg13_lv_nmos", "sg13_lv_pmos"]
finger_um = 2.0
lengths_um = [0.5, 1.0]
vsb = [0.0, 0.15]

[vgs]
start = 0.0
stop = 1.32
step = 0.01

[[vds]]
start = 0.01
stop = 0.4
step = 0.01

[[vds]]
start = 0.45
stop = 1.35
step = 0.05

[corners]
tt_27c = { section = "mos_tt", temp = 27 }
nokit_27c = { section = "mos_nokit", temp = 27 }
