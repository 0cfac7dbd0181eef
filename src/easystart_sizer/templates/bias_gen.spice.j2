* {{ header }}
* bias_gen: switchable threshold-referenced current reference with start-up
{%- macro mos(name, d, g, s, b) -%}
{%- set dev = devices[name] -%}
x{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ dev.model }} w={{ dev.w_total }}u l={{ dev.l }}u ng={{ dev.nf }}
{%- endmacro %}
{%- macro resistor(name, a, b, body) -%}
{%- set dev = devices[name] -%}
{%- for index in range(dev.segments) %}
x{{ name }}{{ index }} {{ a if loop.first else name ~ "_" ~ index }} {{ b if loop.last else name ~ "_" ~ (index + 1) }} {{ body }} {{ dev.model }} w={{ dev.w }}u l={{ dev.l }}u
{%- endfor %}
{%- endmacro %}
{%- macro capacitor(name, top) -%}
{%- set dev = devices[name] -%}
x{{ name }} {{ top }} {{ dev.plate }} {{ dev.model }} w={{ dev.w }}u l={{ dev.l }}u
{%- endmacro %}

.subckt bias_gen vdd vss en nbias pbias pcas nref nstart

* enable inverter and supply header
{{ mos("mpinv", "enb", "en", "vdd", "vdd") }}
{{ mos("mninv1", "enb", "en", "inv1", "vss") }}
{{ mos("mninv2", "inv1", "en", "vss", "vss") }}
{{ mos("mphdr", "vddb", "enb", "vdd", "vdd") }}

* reference: the sense device's gate-source voltage across the resistor
{{ mos("mpdiode", "pbias", "pbias", "vddb", "vdd") }}
{{ mos("mpmirror", "nstart", "pbias", "vddb", "vdd") }}
{{ mos("mnfollow", "pbias", "nstart", "nref", "vss") }}
{{ mos("mnsense", "nstart", "nref", "vss", "vss") }}
{{- resistor("rref", "nref", "vss", "vss") }}

* start-up, on only while pbias sits far above nstart
{{ mos("mnstart", "pbias", "pbias", "nstart", "vss") }}

* nbias diode fed by two fingers and a stack of three, 7/3 of the pbias finger current
{{ mos("mpnb", "nbias", "pbias", "vddb", "vdd") }}
{{ mos("mpnbs1", "nbs1", "pbias", "vddb", "vdd") }}
{{ mos("mpnbs2", "nbs2", "pbias", "nbs1", "vdd") }}
{{ mos("mpnbs3", "nbias", "pbias", "nbs2", "vdd") }}
{{ mos("mnnb", "nbias", "nbias", "vss", "vss") }}

* PMOS cascode line
{{ mos("mnpc1", "pcs", "nbias", "vss", "vss") }}
{{ mos("mnpc2", "pcas", "nbias", "pcs", "vss") }}
{{ mos("mppc", "pcas", "pcas", "vddb", "vdd") }}

* storage and compensation
{{ capacitor("cnbias", "nbias") }}
{{ capacitor("cpbias", "pbias") }}
{{ capacitor("cpcas", "pcas") }}
{{ capacitor("cnstart", "nstart") }}
.ends bias_gen
