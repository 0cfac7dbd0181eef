# small gm/ID grid for the unit tests: the default steps, two lengths, three corners

kit = "ihp-sg13g2"
devices = ["sg13_lv_nmos", "sg13_lv_pmos"]
finger_um = 2.0
lengths_um = [0.5, 10.0]
vsb = [0.0, 0.15, 0.3, 0.6]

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
ss_125c = { section = "mos_ss", temp = 125 }
ss_m40c = { section = "mos_ss", temp = -40 }

[sets]
tests = ["tt_27c", "ss_125c", "ss_m40c"]
