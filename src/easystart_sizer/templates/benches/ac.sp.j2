* ac: open-loop response of ota1 into the integrator load, inputs at vcmi with the offset nulled by a DC servo
* {{ header }}
.param vcmi = {{ '%g' % vcmi }}

vsup vdd 0 {vdd}
vgnd vss 0 0
vref_cm vcm 0 {vdd/2}
vref_cmi cmi 0 {vcmi}

xdut vdd vss vdd inp inn outp outn vcm cmi ota1

* integration-phase load; for the sampling phase the series resistors take ci and cs out at ac alone,
* since a node left floating at DC upsets the operating point
.param side_cl = {(-1.6e-16 + sqrt(2.56e-32 + 6e-15*cl)) / 3e-15 * 1e-6}
.param side_cs = {(-1.6e-16 + sqrt(2.56e-32 + 6e-15*cs)) / 3e-15 * 1e-6}
.param side_ci = {(-1.6e-16 + sqrt(2.56e-32 + 6e-15*ci)) / 3e-15 * 1e-6}
xclp outp vss cap_cmim l={side_cl} w={side_cl}
xcln outn vss cap_cmim l={side_cl} w={side_cl}
rcip outp cip 1m
rcin outn cin 1m
xcip cip sip cap_cmim l={side_ci} w={side_ci}
xcin cin sin cap_cmim l={side_ci} w={side_ci}
xcsp sip vss cap_cmim l={side_cs} w={side_cs}
xcsn sin vss cap_cmim l={side_cs} w={side_cs}
* DC path for the nodes between ci and cs, far below any frequency of interest
rsip sip vss 1e14
rsin sin vss 1e14

{% with s = "" %}{% include "benches/_core_servo.j2" %}{% endwith %}

.control
op
let out_cm_v = (v(outp) + v(outn)) / 2
let offset_mv = (v(inp) - v(inn)) * 1000
echo "out_cm_v = $&out_cm_v"
echo "offset_mv = $&offset_mv"
ac dec 40 1 10g
let gdb = db(v(outp) - v(outn))
let ph = 180 / pi * cph(v(outp) - v(outn))
meas ac gain_db find gdb at=1
meas ac ft_hz when gdb=0 cross=last
meas ac ph_ft find ph at=ft_hz
let ft_mhz = ft_hz / 1e6
let pm_deg = 180 + ph_ft
echo "ft_mhz = $&ft_mhz"
echo "pm_deg = $&pm_deg"

alter @rcip[ac] = 1e15
alter @rcin[ac] = 1e15
ac dec 40 1 10g
let gdb = db(v(outp) - v(outn))
let ph = 180 / pi * cph(v(outp) - v(outn))
meas ac ft_light_hz when gdb=0 cross=last
meas ac ph_light find ph at=ft_light_hz
let ft_light_mhz = ft_light_hz / 1e6
let pm_light_deg = 180 + ph_light
echo "ft_light_mhz = $&ft_light_mhz"
echo "pm_light_deg = $&pm_light_deg"
.endc
.end
