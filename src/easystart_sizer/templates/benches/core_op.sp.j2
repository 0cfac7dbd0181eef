* core_op: operating point of ota1_core with the saturation margin of every device
* {{ header }}
{% include "benches/_core_supply.j2" %}

xdut vdd vss vdd inp inn outp outn vcm nbias pbias pcas ota1_core
{% include "benches/_core_load.j2" %}
{% with s = "" %}{% include "benches/_core_servo.j2" %}{% endwith %}

.control
op
let out_cm_v = (v(outp) + v(outn)) / 2
let fold_v = v(xdut.foldn)
let i_vdd_ua = -i(vsup) * 1e6
echo "out_cm_v = $&out_cm_v"
echo "fold_v = $&fold_v"
echo "i_vdd_ua = $&i_vdd_ua"

* saturation margin, vds - vdsat, of every active device
{%- for device in active %}
let margin_{{ device.name }}_mv = 1000 * (abs(@n.xdut.x{{ device.name }}.n{{ device.model }}[vds]) - abs(@n.xdut.x{{ device.name }}.n{{ device.model }}[vdss]))
echo "margin_{{ device.name }}_mv = $&margin_{{ device.name }}_mv"
{%- endfor %}

* mirror ratios, device current over fingers times the bench diode's current
let i_unit_n = @n.xdn.nsg13_lv_nmos[ids]
let i_unit_p = @n.xdp.nsg13_lv_pmos[ids]
{%- for device in mirrors %}
let ratio_{{ device.name }} = @n.xdut.x{{ device.name }}.n{{ device.model }}[ids] / ({{ device.nf }} * i_unit_{{ device.model[-4] }})
echo "ratio_{{ device.name }} = $&ratio_{{ device.name }}"
{%- endfor %}
.endc
.end
