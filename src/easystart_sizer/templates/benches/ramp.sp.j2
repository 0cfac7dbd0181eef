* ramp: ota1 powered up from empty capacitors by a fast and a slow supply ramp, en following vdd
* {{ header }}
.param vcmi = 0.3
.param t_ramp = 10n
.param kick = 1
.param servo = 1
.param offset = 0

vsup vdd 0 pwl(0 0 {t_ramp} {vdd})
ven en 0 pwl(0 0 {t_ramp} {vdd})
vgnd vss 0 0
evcm vcm 0 vdd 0 0.5
vref_cmi vcmi 0 {vcmi}

xdut vdd vss en inp inn outp outn vcm vcmi ota1
{% include "benches/_core_load.j2" %}

{% include "benches/_top_inputs.j2" %}

{% include "benches/_keeps_sparse.j2" %}
* At the default reltol the fast ramp at tt on one extraction read stuck, once after a time step too small,
* while reltol 1e-4 or steps of at most 20 ns read it starting at every corner, so the deck runs at reltol 1e-4.
.options method=gear reltol=1e-4 sparse
.control
* offset of this sample with the servo closed, at the full supply
alterparam kick=0
alterparam t_ramp=1p
reset
op
let offset_v = v(inp) - v(inn)
set offset = "$&offset_v"

* reference run, kicked live at the full supply
alterparam servo=0
alterparam offset=$offset
alterparam kick=1
reset
tran 2n 4u 0 20n
let i_vdd = -i(vsup)
meas tran i_reference avg i_vdd from=3.8u to=4u
set i_reference = "$&i_reference"

* fast and slow ramps from empty capacitors, each followed by 3 us at the full supply
alterparam kick=0
{%- for ramp in ramps %}
alterparam t_ramp={{ ramp }}u
reset
tran 2n {{ (ramp + 3) | round(3) }}u 0 100n uic
let i_vdd = -i(vsup)
meas tran i_end avg i_vdd from={{ (ramp + 2.8) | round(3) }}u to={{ (ramp + 3) | round(3) }}u
let ratio = i_end / $i_reference
echo "end_ratio_{{ loop.index }} = $&ratio"
set ratio_{{ loop.index }} = "$&ratio"
{%- endfor %}

* stuck when the current after either ramp stays under 10% of the reference run's
let stuck = {% for ramp in ramps %}($ratio_{{ loop.index }} lt 0.1){{ " or " if not loop.last }}{% endfor %}
echo "stuck = $&stuck"
.endc
.end
