# a typical corner whose cs/ci of 0.55 differs from b1
[[corner]]
name = "tt_1v20_27c"
process = "tt"
vdd = 1.2
temp = 27
params = {cs = 550e-15, ci = 1.0e-12, vfs = 0.4}
