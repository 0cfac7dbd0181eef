* swing: gain and output common mode of ota1 with its own bias generator, outputs balanced and {{ "%g" % (2 * output_range) }} V apart either way
* {{ header }}
{% include "benches/_top_open_loop.j2" %}
{% with s = "" %}{% include "benches/_core_servo.j2" %}{% endwith %}

* Under ngspice's KLU solver, which the sign-off configuration sets for every bench, runs of this deck on the
* extracted top stall for many minutes (operating points that fall through gmin and source stepping, or a
* transient that makes no progress), where Sparse 1.3 takes seconds to a minute, so the deck keeps Sparse 1.3.
.options sparse

{% include "benches/_swing_sweep.j2" %}
.end
