* core_off: vdd current of ota1_core after en falls, bias lines live
* {{ header }}
{% include "benches/_core_supply.j2" %}

* A plain .op with en low lands on a false solution of the floating inner nodes
* (vdd sinking about 0.1 uA), so we settle the power-down state by a transient.
ven en 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
xdut vdd vss en inp inn outp outn vcm nbias pbias pcas ota1_core
{% include "benches/_core_load.j2" %}
vinp inp cmi 0
vinn inn cmi 0

.control
tran 10n 40u
let i_vdd = -i(vsup)
meas tran i_mid avg i_vdd from=18u to=20u
meas tran i_end avg i_vdd from=38u to=40u
let i_core_off_na = i_end * 1e9
let i_core_off_mid_na = i_mid * 1e9
echo "i_core_off_na = $&i_core_off_na"
echo "i_core_off_mid_na = $&i_core_off_mid_na"
.endc
.end
