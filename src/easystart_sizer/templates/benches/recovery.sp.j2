* recovery: ota1 with its own bias generator in the integration phase, both outputs pushed together by about {{ '%g' % recovery.push_v }} V from the settled block, and the common mode's return
* {{ header }}
.param vcmi = {{ '%g' % vcmi }}

vsup vdd 0 {vdd}
vgnd vss 0 0
vref_cm vcm 0 {vdd/2}
vref_cmi cmi 0 {vcmi}

xdut vdd vss vdd sump sumn outp outn vcm cmi ota1

* integration-phase load: ci from each output to the opposite summing node, cs from each summing node to a
* fixed level, cl on each output
{% include "benches/_cap_sides.j2" %}
xclp outp vss cap_cmim l={side_cl} w={side_cl}
xcln outn vss cap_cmim l={side_cl} w={side_cl}
xcip outp sumn cap_cmim l={side_ci} w={side_ci}
xcin outn sump cap_cmim l={side_ci} w={side_ci}
xcsp sump cmi cap_cmim l={side_cs} w={side_cs}
xcsn sumn cmi cap_cmim l={side_cs} w={side_cs}

* The summing nodes need a DC level. 1 GOhm across each ci and 1 GOhm from each summing node to a level that
* puts it at vcmi when the output sits at vcm hold the outputs at twice the offset. Their corner, near 150 Hz,
* is far below the loop's.
vbalance balance 0 {2 * vcmi - vdd / 2}
rfp outp sumn 1g
rfn outn sump 1g
rgp sump balance 1g
rgn sumn balance 1g

* equal charge into both outputs, push_v on the load's common-mode capacitance, up in the first run and down in the second
.param push_v = {{ '%g' % recovery.push_v }} push_at = {{ '%g' % (recovery.push_at * 1e9) }}n push_width = {{ '%g' % (recovery.push_width * 1e9) }}n push_edge = 0.2n
.param push_sign = 1
.param c_cm = {cl + ci * cs / (ci + cs)}
.param i_push = {push_sign * push_v * c_cm / push_width}
ipushp 0 outp dc 0 ac 1 pulse(0 {i_push} {push_at} {push_edge} {push_edge} {push_width - push_edge} 1)
ipushn 0 outn dc 0 ac 1 pulse(0 {i_push} {push_at} {push_edge} {push_edge} {push_width - push_edge} 1)
* a copy of the push for the post script
vpush push 0 pulse(0 {push_sign} {push_at} {push_edge} {push_edge} {push_width - push_edge} 1)

.options method=gear reltol=1e-4
.control
op
let out_cm_v = (v(outp) + v(outn)) / 2
let in_cm_v = (v(sump) + v(sumn)) / 2
echo "out_cm_v = $&out_cm_v"
echo "in_cm_v = $&in_cm_v"

* loop speed: the common-mode impedance of the outputs falls 3 dB from its low-frequency value at the loop's unity gain
ac dec 40 1k 10g
let zdb = db((v(outp) + v(outn)) / 2)
meas ac z_low_db find zdb at=10k
let z_corner_db = z_low_db - 3.0103
meas ac cm_loop_hz when zdb=z_corner_db fall=1
let cm_loop_mhz = cm_loop_hz / 1e6
echo "cm_loop_mhz = $&cm_loop_mhz"
* hand estimate of the recovery time for a loop of one pole at that frequency
let recovery_estimate_ns = 1e9 * {{ '%.6g' % recovery.log_band }} / (2 * pi * cm_loop_hz)
echo "recovery_estimate_ns = $&recovery_estimate_ns"

* push up, then push down
tran 0.1n {{ '%g' % (recovery.length * 1e9) }}n 0 {{ '%g' % (recovery.step * 1e9) }}n
let cm = (v(outp) + v(outn)) / 2
let vdiff = v(outp) - v(outn)
wrdata recovery_1.txt cm v(push) vdiff
alterparam push_sign = -1
reset
tran 0.1n {{ '%g' % (recovery.length * 1e9) }}n 0 {{ '%g' % (recovery.step * 1e9) }}n
let cm = (v(outp) + v(outn)) / 2
let vdiff = v(outp) - v(outn)
wrdata recovery_2.txt cm v(push) vdiff
.endc
.end
