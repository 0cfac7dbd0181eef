* core_power: ota1_core enabled from a discharged state, and its output common mode settling
* {{ header }}
{% include "benches/_core_supply.j2" %}

ven en 0 pwl(0 0 1u 0 1.001u {vdd})
xdut vdd vss en inph innh outp outn vcm nbias pbias pcas ota1_core
{% include "benches/_core_load.j2" %}
{% with s = "" %}{% include "benches/_core_servo.j2" %}{% endwith %}

* The servo does not act within a transient, and an extracted core's offset walks the outputs apart
* and moves the common mode with them. Feedback of 0.1 holds the difference, as in the wake bench.
.param hold = 0.1
eholdp inph inp outp outn {-0.5*hold}
eholdn innh inn outp outn {0.5*hold}

.ic v(outp)=0 v(outn)=0 v(xdut.vddi)=0 v(xdut.tail)=0 v(xdut.topn)=0 v(xdut.topp)=0
.control
tran 1n 6u uic
let out_cm = (v(outp) + v(outn)) / 2
meas tran out_cm_tran_v avg out_cm from=5.5u to=6u
let cm_error = abs(out_cm - out_cm_tran_v)
meas tran t_cm_s when cm_error=0.01*out_cm_tran_v cross=last
let cm_settle_ns = (t_cm_s - 1e-6) * 1e9
echo "cm_settle_ns = $&cm_settle_ns"

* kick on the bench's pbias line when the header raises vddi
meas tran pbias_peak max v(pbias) from=1u to=1.05u
meas tran pbias_final avg v(pbias) from=5.5u to=6u
let pbias_kick_mv = (pbias_peak - pbias_final) * 1000
echo "pbias_kick_mv = $&pbias_kick_mv"
.endc
.end
