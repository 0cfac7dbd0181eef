* core_swing: output common mode and gain of ota1_core with the outputs held 0.4 V apart either way
* {{ header }}
{% include "benches/_core_supply.j2" %}

xdut vdd vss vdd inp inn outp outn vcm nbias pbias pcas ota1_core
{% include "benches/_core_load.j2" %}

{% with s = "" %}{% include "benches/_core_servo.j2" %}{% endwith %}

* A conductance of 1 pS from every node to ground. On one extraction of the core, set apart from another only
* by the order of its nodes, gmin and source stepping failed without it, and ngspice's transient fallback ran for
* over 20 minutes or, with 1 fS, settled on an output common mode of 0.83 V.
.option rshunt=1e12
{% include "benches/_swing_sweep.j2" %}
.end
