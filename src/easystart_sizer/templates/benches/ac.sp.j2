* ac: open-loop response of ota1 into the integrator load, inputs at vcmi with the offset nulled by a DC servo
* {{ header }}
{% include "benches/_top_open_loop.j2" %}
{% with s = "" %}{% include "benches/_core_servo.j2" %}{% endwith %}

{% include "benches/_shunt.j2" %}
{% include "benches/_keeps_sparse.j2" %}
.options sparse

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
