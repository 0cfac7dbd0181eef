* {{ header }}
* ota1_core: PMOS-input folded cascode with regulated NMOS cascodes and continuous-time CMFB
{%- macro mos(name, d, g, s, b) -%}
{%- set dev = devices[name] -%}
x{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ dev.model }} w={{ dev.w_total }}u l={{ dev.l }}u ng={{ dev.nf }}
{%- endmacro %}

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
{{ mos("mnboostn", "ncgn", "foldn", "vss", "vss") }}
{{ mos("mnboostp", "ncgp", "foldp", "vss", "vss") }}
{{ mos("mpboostn", "ncgn", "pbias", "vddi", "vdd") }}
{{ mos("mpboostp", "ncgp", "pbias", "vddi", "vdd") }}
{{ mos("mncompn", "vss", "ncgn", "vss", "vss") }}
{{ mos("mncompp", "vss", "ncgp", "vss", "vss") }}

* PMOS sources, fixed and CMFB-steered, with cascodes
{{ mos("mpsrcn", "topn", "pbias", "vddi", "vdd") }}
{{ mos("mpsrcp", "topp", "pbias", "vddi", "vdd") }}
{{ mos("mpcmn", "topn", "cmc", "vddi", "vdd") }}
{{ mos("mpcmp", "topp", "cmc", "vddi", "vdd") }}
{{ mos("mpcasn", "outn", "pcas", "topn", "vdd") }}
{{ mos("mpcasp", "outp", "pcas", "topp", "vdd") }}

* CMFB differential-difference pair
{{ mos("mncmtaila", "cmta", "nbias", "vss", "vss") }}
{{ mos("mncmtailb", "cmtb", "nbias", "vss", "vss") }}
{{ mos("mncmoa", "cmx", "outp", "cmta", "vss") }}
{{ mos("mncmra", "cmc", "vcm", "cmta", "vss") }}
{{ mos("mncmob", "cmx", "outn", "cmtb", "vss") }}
{{ mos("mncmrb", "cmc", "vcm", "cmtb", "vss") }}
{{ mos("mpcmdiode", "cmc", "cmc", "vddi", "vdd") }}
{{ mos("mpcmx", "cmx", "cmx", "vddi", "vdd") }}
.ends ota1_core
