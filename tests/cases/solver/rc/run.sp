* rc steps in the integrator bench's layout
.option seed=1 klu
.param settle_band=0.001
.param settle_fine_band=0.0001
.include cells.spice
vphi1 phi1 0 pwl(0 1.2 100n 1.2 101n 0)
vphi2 phi2 0 pwl(0 0 110n 0 111n 1.2 300n 1.2 301n 0)
vup up 0 pwl(0 0 102n 0 103n 0.2)
vdown down 0 pwl(0 0 102n 0 103n -0.2)
vtarget_up target_up 0 0.1
vtarget_down target_down 0 -0.1
vcm cm 0 0.6
xup up out_up rc
xdown down out_down rc
.control
tran 1n 400n
meas tran out_v avg v(out_up) from=250n to=300n
meas tran i_average avg i(vup) from=250n to=300n
let i_load_ua = -i_average * 1e6
echo "out_v = $&out_v"
echo "i_load_ua = $&i_load_ua"
wrdata integrator_step_1.txt v(out_up) v(phi1) v(phi2) v(target_up) v(cm)
wrdata integrator_step_2.txt v(out_down) v(phi1) v(phi2) v(target_down) v(cm)
.endc
.end
