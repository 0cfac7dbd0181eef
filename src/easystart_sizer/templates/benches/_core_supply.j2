.param vcmi = {{ '%g' % bias.vcmi }}
.param ibn = {{ '%g' % bias.nbias.current_ua }}u
.param ibp = {{ '%g' % bias.pbias.current_ua }}u
.param ibc = {{ '%g' % bias.pcas.current_ua }}u

vsup vdd 0 {vdd}
vsupb vddb 0 {vdd}
vgnd vss 0 0
vref_cm vcm 0 {vdd/2}
vref_cmi cmi 0 {vcmi}

* bias lines from kit diodes fed by ideal currents, on their own supply so that i(vsup) is the core alone
{#- a diode wider than two table fingers is drawn in fingers of about 2 um, as the sizer reads it #}
{%- macro fingers(width) %}{{ [1, (width // 2) | int] | max }}{% endmacro %}
inb vddb nbias {ibn}
xdn nbias nbias vss vss {{ bias.nbias.model }} w={{ '%g' % bias.nbias.w }}u l={{ '%g' % bias.nbias.l }}u ng={{ fingers(bias.nbias.w) }}
ipb pbias vss {ibp}
xdp pbias pbias vddb vddb {{ bias.pbias.model }} w={{ '%g' % bias.pbias.w }}u l={{ '%g' % bias.pbias.l }}u ng={{ fingers(bias.pbias.w) }}
ipc pcas vss {ibc}
xdc pcas pcas vddb vddb {{ bias.pcas.model }} w={{ '%g' % bias.pcas.w }}u l={{ '%g' % bias.pcas.l }}u ng={{ fingers(bias.pcas.w) }}
