* swing: gain and output common mode of ota1 with its own bias generator, outputs balanced and {{ "%g" % (2 * output_range) }} V apart either way
* {{ header }}
{% include "benches/_top_open_loop.j2" %}
{% with s = "" %}{% include "benches/_core_servo.j2" %}{% endwith %}

{% include "benches/_keeps_sparse.j2" %}
.options sparse

{% include "benches/_swing_sweep.j2" %}
.end
