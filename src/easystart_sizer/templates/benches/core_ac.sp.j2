* core_ac: open-loop response of ota1_core into the integrator load, bias lines from the bench
* {{ header }}
{% include "benches/_core_supply.j2" %}

* full integration-phase load
xdut vdd vss vdd inp inn outp outn vcm nbias pbias pcas ota1_core
{% include "benches/_core_load.j2" %}
{% with s = "" %}{% include "benches/_core_servo.j2" %}{% endwith %}

* sampling-phase load, cl alone
xdutl vdd vss vdd inpl innl outpl outnl vcm nbias pbias pcas ota1_core
xclpl outpl vss cap_cmim l={side_cl} w={side_cl}
xclnl outnl vss cap_cmim l={side_cl} w={side_cl}
{% with s = "l" %}{% include "benches/_core_servo.j2" %}{% endwith %}

{% include "benches/_shunt.j2" %}
{% include "benches/_keeps_sparse.j2" %}
.options sparse
.control
op
let out_cm_v = (v(outp) + v(outn)) / 2
echo "out_cm_v = $&out_cm_v"
ac dec 40 1 10g
let gdb = db(v(outp) - v(outn))
let ph = 180 / pi * cph(v(outp) - v(outn))
let gdbl = db(v(outpl) - v(outnl))
let phl = 180 / pi * cph(v(outpl) - v(outnl))
meas ac gain_db find gdb at=1
meas ac ft_hz when gdb=0 cross=last
meas ac ph_ft find ph at=ft_hz
meas ac ftl_hz when gdbl=0 cross=last
meas ac ph_ftl find phl at=ftl_hz
let ft_mhz = ft_hz / 1e6
let pm_deg = 180 + ph_ft
let pm_light_deg = 180 + ph_ftl
echo "ft_mhz = $&ft_mhz"
echo "pm_deg = $&pm_deg"
echo "pm_light_deg = $&pm_light_deg"
.endc
.end
