.param vcmi = {{ '%g' % vcmi }}

vsup vdd 0 {vdd}
vgnd vss 0 0
vref_cm vcm 0 {vdd/2}
vref_cmi cmi 0 {vcmi}

xdut vdd vss vdd inp inn outp outn vcm cmi ota1

* integration-phase load; for the sampling phase the series resistors take ci and cs out at ac alone,
* since a node left floating at DC upsets the operating point
{% include "benches/_cap_sides.j2" %}
xclp outp vss cap_cmim l={side_cl} w={side_cl}
xcln outn vss cap_cmim l={side_cl} w={side_cl}
rcip outp cip 1m
rcin outn cin 1m
xcip cip sip cap_cmim l={side_ci} w={side_ci}
xcin cin sin cap_cmim l={side_ci} w={side_ci}
xcsp sip vss cap_cmim l={side_cs} w={side_cs}
xcsn sin vss cap_cmim l={side_cs} w={side_cs}
* DC path for the nodes between ci and cs, far below any frequency of interest
rsip sip vss 1e14
rsin sin vss 1e14
