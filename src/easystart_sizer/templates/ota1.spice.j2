* {{ header }}
* ota1: ota1_core with its bias generator; vcmi only passes through, for the integrator's switches
.subckt ota1 vdd vss en inp inn outp outn vcm vcmi
xbias vdd vss en nbias pbias pcas nref nstart bias_gen
xcore vdd vss en inp inn outp outn vcm nbias pbias pcas ota1_core
.ends ota1
