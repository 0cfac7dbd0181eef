* core_swing: output common mode and gain of ota1_core with the outputs held 0.4 V apart either way
* {{ header }}
{% include "benches/_core_supply.j2" %}

xdut vdd vss vdd inp inn outp outn vcm nbias pbias pcas ota1_core
{% include "benches/_core_load.j2" %}

{% with s = "" %}{% include "benches/_core_servo.j2" %}{% endwith %}

{% include "benches/_shunt.j2" %}
{% include "benches/_keeps_sparse.j2" %}
.options sparse
{% include "benches/_swing_sweep.j2" %}
.end
