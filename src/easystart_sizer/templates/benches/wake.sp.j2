* wake: ota1 woken from its zero-current state by en edges and a supply ramp, against a kicked reference run
* {{ header }}
.param vcmi = 0.3
.param t_edge = 10n
{%- set t1 = on %}
{%- set t2 = (t1 + short) | round(3) %}
{%- set t3 = (t2 + on) | round(3) %}
{%- set t4 = (t3 + long) | round(3) %}
{%- set t5 = (t4 + on) | round(3) %}
{%- set t6 = (t5 + ramp) | round(3) %}
{%- set t7 = (t6 + ramp) | round(3) %}
* schedule of the cycled run: on, short off, on, long off, on, supply low, ramp, on (us)
.param t1 = {{ t1 }}u t2 = {{ t2 }}u t3 = {{ t3 }}u t4 = {{ t4 }}u t5 = {{ t5 }}u t6 = {{ t6 }}u t7 = {{ t7 }}u
.param cycled = 0
.param kick = 1
.param servo = 1
.param offset = 0
* partial runs: each line preset a fraction of the way from its zero-current value to its live one
.param fraction = 0
* bands as sources, so that the control section can read them; a line error of
* wake_band * n * kT/q (n of {{ slope_factor }}) moves a weak-inversion device's current by wake_band
vband band 0 {wake_band}
bline_band line_band 0 v = {wake_band} * {{ slope_factor }} * {{ boltzmann_over_charge }} * (temper + 273.15)
.param live_nbias = 0 live_pbias = 0 live_pcas = 0 live_nref = 0 live_nstart = 0

* supply and enable, held high in the reference run
vsup vdd 0 pwl(0 {vdd} {t5} {vdd} {t5 + t_edge} {vdd*(1 - cycled)} {t6} {vdd*(1 - cycled)} {t7} {vdd})
ven en 0 pwl(0 {vdd} {t1} {vdd} {t1 + t_edge} {vdd*(1 - cycled)} {t2} {vdd*(1 - cycled)} {t2 + t_edge} {vdd}
+ {t3} {vdd} {t3 + t_edge} {vdd*(1 - cycled)} {t4} {vdd*(1 - cycled)} {t4 + t_edge} {vdd}
+ {t5} {vdd} {t5 + t_edge} {vdd*(1 - cycled)} {t6} {vdd*(1 - cycled)} {t7} {vdd})
vgnd vss 0 0
evcm vcm 0 vdd 0 0.5
vref_cmi vcmi 0 {vcmi}

xdut vdd vss en inp inn outp outn vcm vcmi ota1
{% include "benches/_core_load.j2" %}

{% include "benches/_top_inputs.j2" %}

* zero-current state (PMOS lines at vdd, NMOS lines at vss), or a partial charge towards the live state
.ic v(xdut.pbias)={vdd - fraction*(vdd - live_pbias)} v(xdut.pcas)={vdd - fraction*(vdd - live_pcas)}
+ v(xdut.nbias)={fraction*live_nbias} v(xdut.nref)={fraction*live_nref} v(xdut.nstart)={fraction*live_nstart}

* noopiter: the preset operating point of a partial run goes straight to gmin stepping. On one extraction
* the direct Newton start failed at ff_1v32_m40c with the start-up device removed, and a raised gmin, which
* cured that, left another extraction's partial run settled 0.3 mV off its lines.
* reltol 1e-4: at the default, the reference run of one mismatch sample on the symmetric core's extraction
* ended in a time step too small during the kick, and another sample's operating point fell back to a transient.
{% include "benches/_keeps_sparse.j2" %}
.options method=gear noopiter sparse reltol=1e-4
{% include "benches/_shunt.j2" %}
.control
* offset of this sample with the servo closed
alterparam kick=0
reset
op
let offset_v = v(inp) - v(inn)
let offset_mv = offset_v * 1000
echo "offset_mv = $&offset_mv"
set offset = "$&offset_v"

* reference run, kicked live
alterparam servo=0
alterparam offset=$offset
alterparam kick=1
reset
tran 2n {{ reference }}u 0 20n
let i_vdd = -i(vsup)
let out_cm = (v(outp) + v(outn)) / 2
wrdata wake_reference.txt i_vdd out_cm v(en) v(vdd) v(xdut.nbias) v(xdut.pbias) v(xdut.pcas) v(xdut.nref) v(xdut.nstart)
meas tran reference_i avg i_vdd from={{ reference - 0.2 }}u to={{ reference }}u
meas tran reference_cm avg out_cm from={{ reference - 0.2 }}u to={{ reference }}u
set reference_i = "$&reference_i"
set reference_cm = "$&reference_cm"
{%- for line in lines %}
meas tran live avg v(xdut.{{ line }}) from={{ reference - 0.2 }}u to={{ reference }}u
set live_{{ line }} = "$&live"
{%- endfor %}

* cycled run from the zero-current state
alterparam kick=0
alterparam cycled=1
reset
tran 2n {{ (t7 + on) | round(3) }}u 0 20n
let i_vdd = -i(vsup)
let out_cm = (v(outp) + v(outn)) / 2
wrdata wake_cycled.txt i_vdd out_cm v(en) v(vdd) v(xdut.nbias) v(xdut.pbias) v(xdut.pcas) v(xdut.nref) v(xdut.nstart)

* second reading of the first cycle: the last fall of the largest error, each error in units of its band
let worst = abs(i_vdd - $reference_i) / (v(band) * $reference_i)
let error = abs(out_cm - $reference_cm) / (v(band) * $reference_cm)
let worst = (worst + error + abs(worst - error)) / 2
{%- for line in lines %}
let error = abs(v(xdut.{{ line }}) - $live_{{ line }}) / v(line_band)
let worst = (worst + error + abs(worst - error)) / 2
{%- endfor %}
* no fall when the cycle never settles, so the bench lists this measure as one that may fail
meas tran t_wake_first_s when worst=1 fall=last from=0 to={{ on }}u

* partial runs, en high from the start
alterparam cycled=0
{%- for line in lines %}
alterparam live_{{ line }}=$live_{{ line }}
{%- endfor %}
{%- for fraction in fractions %}
alterparam fraction={{ fraction }}
reset
tran 2n {{ on }}u 0 20n
let i_vdd = -i(vsup)
let out_cm = (v(outp) + v(outn)) / 2
wrdata wake_partial_{{ loop.index }}.txt i_vdd out_cm v(en) v(vdd) v(xdut.nbias) v(xdut.pbias) v(xdut.pcas) v(xdut.nref) v(xdut.nstart)
{%- endfor %}
.endc
.end
