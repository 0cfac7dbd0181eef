{% include "benches/_cap_sides.j2" %}
xclp outp vss cap_cmim l={side_cl} w={side_cl}
xcln outn vss cap_cmim l={side_cl} w={side_cl}
xcip outp sip cap_cmim l={side_ci} w={side_ci}
xcin outn sin cap_cmim l={side_ci} w={side_ci}
xcsp sip vss cap_cmim l={side_cs} w={side_cs}
xcsn sin vss cap_cmim l={side_cs} w={side_cs}
* DC path for the nodes between ci and cs, far below any frequency of interest
rsip sip vss 1e14
rsin sin vss 1e14
