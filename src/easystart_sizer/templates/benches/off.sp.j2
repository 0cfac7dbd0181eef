* off: vdd current of ota1 with en low, vcm and vcmi driven and the inputs at vcmi
* {{ header }}
.param vcmi = 0.3

vsup vdd 0 {vdd}
vgnd vss 0 0
vref_cm vcm 0 {vdd/2}
vref_cmi vcmi 0 {vcmi}

* A plain .op with en low can land on a false solution of the floating inner nets,
* so the block starts live and is powered down by a transient.
ven en 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
xdut vdd vss en vcmi vcmi outp outn vcm vcmi ota1
{% include "benches/_core_load.j2" %}

.control
tran 10n 40u 0 100n
let i_vdd = -i(vsup)
meas tran i_end avg i_vdd from=38u to=40u
let i_off_na = i_end * 1e9
echo "i_off_na = $&i_off_na"
.endc
.end
