* {{ header }}
* ota1_core: PMOS-input folded cascode with regulated NMOS cascodes and continuous-time CMFB
{%- macro mos(name, d, g, s, b) -%}
{%- set dev = devices[name] -%}
x{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ dev.model }} w={{ dev.w_total }}u l={{ dev.l }}u ng={{ dev.nf }}
{%- endmacro %}
{%- macro resistor(name, a, b) -%}
{%- set dev = devices[name] -%}
{%- for index in range(dev.segments) %}
x{{ name }}{{ index if dev.segments > 1 else "" }} {{ a if loop.first else name ~ "_" ~ index }} {{ b if loop.last else name ~ "_" ~ (index + 1) }} vss {{ dev.model }} w={{ '%g' % dev.w }}u l={{ '%g' % dev.l }}u
{%- endfor %}
{%- endmacro %}
{%- macro capacitor(name, top, bottom) -%}
{%- set dev = devices[name] -%}
x{{ name }} {{ top }} {{ bottom }} {{ dev.model }} w={{ '%g' % dev.w }}u l={{ '%g' % dev.l }}u
{%- endmacro %}
{%- set common_gate = "mncgn" in devices %}

.subckt ota1_core vdd vss en inp inn outp outn vcm nbias pbias pcas

* enable inverter and supply header
{{ mos("mpinv", "enb", "en", "vdd", "vdd") }}
{{ mos("mninv1", "enb", "en", "inv1", "vss") }}
{{ mos("mninv2", "inv1", "en", "vss", "vss") }}
{{ mos("mphdr", "vddi", "enb", "vdd", "vdd") }}

* input pair in its own well
{{ mos("mptail", "tail", "pbias", "vddi", "vdd") }}
{{ mos("mpinp", "foldn", "inp", "tail", "tail") }}
{{ mos("mpinn", "foldp", "inn", "tail", "tail") }}

* folding sinks and regulated cascodes
{{ mos("mnsinkn", "foldn", "nbias", "vss", "vss") }}
{{ mos("mnsinkp", "foldp", "nbias", "vss", "vss") }}
{{ mos("mncasn", "outn", "ncgn", "foldn", "vss") }}
{{ mos("mncasp", "outp", "ncgp", "foldp", "vss") }}
{%- if common_gate %}

* common-gate boosters: each folding node sits a vgs under vbg, and the booster current is mirrored onto the
* cascode gate against a sink
{{ mos("mncgn", "dbn", "vbg", "foldn", "vss") }}
{{ mos("mncgp", "dbp", "vbg", "foldp", "vss") }}
{{ mos("mpbdn", "dbn", "dbn", "vddi", "vdd") }}
{{ mos("mpbdp", "dbp", "dbp", "vddi", "vdd") }}
{{ mos("mpbmn", "ncgn", "dbn", "vddi", "vdd") }}
{{ mos("mpbmp", "ncgp", "dbp", "vddi", "vdd") }}
{{ mos("mnbsn", "ncgn", "nbias", "vss", "vss") }}
{{ mos("mnbsp", "ncgp", "nbias", "vss", "vss") }}
{{ mos("mpvbg", "vbg", "pbias", "vddi", "vdd") }}
{%- if "cvbg" in devices %}
{{ capacitor("cvbg", "vbg", "vss") }}
{%- endif %}
{%- if "rvbg" in devices %}
{{- resistor("rvbg", "vbg", "vbgd") }}
{{ mos("mnvbg", "vbgd", "vbgd", "vss", "vss") }}
{%- else %}
{{ mos("mnvbg", "vbg", "vbg", "vss", "vss") }}
{%- endif %}
{%- else %}
{{ mos("mnboostn", "ncgn", "foldn", "vss", "vss") }}
{{ mos("mnboostp", "ncgp", "foldp", "vss", "vss") }}
{{ mos("mpboostn", "ncgn", "pbias", "vddi", "vdd") }}
{{ mos("mpboostp", "ncgp", "pbias", "vddi", "vdd") }}
{%- endif %}
{{ mos("mncompn", "vss", "ncgn", "vss", "vss") }}
{{ mos("mncompp", "vss", "ncgp", "vss", "vss") }}

{% if "mpsrcn" in devices -%}
* PMOS sources, fixed and CMFB-steered, with cascodes
{{ mos("mpsrcn", "topn", "pbias", "vddi", "vdd") }}
{{ mos("mpsrcp", "topp", "pbias", "vddi", "vdd") }}
{%- else -%}
* PMOS sources, all CMFB-steered, with cascodes
{%- endif %}
{{ mos("mpcmn", "topn", "cmc", "vddi", "vdd") }}
{{ mos("mpcmp", "topp", "cmc", "vddi", "vdd") }}
{{ mos("mpcasn", "outn", "pcas", "topn", "vdd") }}
{{ mos("mpcasp", "outp", "pcas", "topp", "vdd") }}
{%- if "mpshp" in devices %}

* CMFB inputs: a pbias current through each resistor lifts the outputs and vcm alike, and the bypass capacitors
* carry fast changes past the resistors
{{ mos("mpshp", "sp", "pbias", "vddi", "vdd") }}
{{ mos("mpshn", "sn", "pbias", "vddi", "vdd") }}
{{ mos("mpshr", "sr", "pbias", "vddi", "vdd") }}
{{- resistor("rshp", "sp", "outp") }}
{{- resistor("rshn", "sn", "outn") }}
{{- resistor("rshr", "sr", "vcm") }}
{{ capacitor("cbp", "sp", "outp") }}
{{ capacitor("cbn", "sn", "outn") }}
{{ capacitor("cbr", "sr", "vcm") }}

* CMFB differential-difference pair with degenerated split tails, mirror-loaded onto cmc
{{ mos("mncmtoa", "cmtoa", "nbias", "vss", "vss") }}
{{ mos("mncmtra", "cmtra", "nbias", "vss", "vss") }}
{{ mos("mncmtob", "cmtob", "nbias", "vss", "vss") }}
{{ mos("mncmtrb", "cmtrb", "nbias", "vss", "vss") }}
{{- resistor("rdega", "cmtoa", "cmtra") }}
{{- resistor("rdegb", "cmtob", "cmtrb") }}
{{ mos("mncmoa", "cmx", "sp", "cmtoa", "vss") }}
{{ mos("mncmra", "cmc", "sr", "cmtra", "vss") }}
{{ mos("mncmob", "cmx", "sn", "cmtob", "vss") }}
{{ mos("mncmrb", "cmc", "sr", "cmtrb", "vss") }}
{{ mos("mpcmx", "cmx", "cmx", "vddi", "vdd") }}
{{ mos("mpcmm", "cmc", "cmx", "vddi", "vdd") }}
{% if "mpcmd" in devices %}
* cmc diode, cascoded like the steered sources, and a scaled replica of one folding node, held under vbg like the
* folding nodes, that sets its current
{{ mos("mpcmd", "cmd", "cmc", "vddi", "vdd") }}
{{ mos("mpcmk", "cmc", "pcas", "cmd", "vdd") }}
{{ mos("mnrs", "rf", "nbias", "vss", "vss") }}
{{ mos("mprp", "rf", "pbias", "vddi", "vdd") }}
{{ mos("mnrc", "cmc", "vbg", "rf", "vss") }}
{%- elif "rzp" in devices %}
* compensation: each capacitor in series with a nulling resistor
{{- resistor("rzp", "cmc", "zp") }}
{{- resistor("rzn", "cmc", "zn") }}
{{ capacitor("ccp", "zp", "outp") }}
{{ capacitor("ccn", "zn", "outn") }}
{%- else %}
* compensation from cmc to each output
{{ capacitor("ccp", "cmc", "outp") }}
{{ capacitor("ccn", "cmc", "outn") }}
{%- endif %}
{%- else %}

* CMFB differential-difference pair
{{ mos("mncmtaila", "cmta", "nbias", "vss", "vss") }}
{{ mos("mncmtailb", "cmtb", "nbias", "vss", "vss") }}
{{ mos("mncmoa", "cmx", "outp", "cmta", "vss") }}
{{ mos("mncmra", "cmc", "vcm", "cmta", "vss") }}
{{ mos("mncmob", "cmx", "outn", "cmtb", "vss") }}
{{ mos("mncmrb", "cmc", "vcm", "cmtb", "vss") }}
{{ mos("mpcmdiode", "cmc", "cmc", "vddi", "vdd") }}
{{ mos("mpcmx", "cmx", "cmx", "vddi", "vdd") }}
{%- endif %}
.ends ota1_core
