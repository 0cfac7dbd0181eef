* core_op: operating point of ota1_core with the saturation margin of every device
* {{ header }}
{%- set common_gate = active | selectattr("name", "equalto", "mncgn") | list %}
{% include "benches/_core_supply.j2" %}

xdut vdd vss vdd inp inn outp outn vcm nbias pbias pcas ota1_core
{% include "benches/_core_load.j2" %}
{% with s = "" %}{% include "benches/_core_servo.j2" %}{% endwith %}

.control
op
let out_cm_v = (v(outp) + v(outn)) / 2
let fold_v = v(xdut.foldn)
let i_vdd_ua = -i(vsup) * 1e6
let header_drop_mv = (v(vdd) - v(xdut.vddi)) * 1000
echo "header_drop_mv = $&header_drop_mv"
echo "out_cm_v = $&out_cm_v"
echo "fold_v = $&fold_v"
echo "i_vdd_ua = $&i_vdd_ua"

* folding-node pole, cascode source conductance over the capacitance of foldn
* the kit's model reports overlap capacitance apart from cdd, css and cgg, so it is added here
let c_fold = @n.xdut.xmncasn.nsg13_lv_nmos[css] + @n.xdut.xmncasn.nsg13_lv_nmos[cjs] + @n.xdut.xmncasn.nsg13_lv_nmos[cgsol] + @n.xdut.xmnsinkn.nsg13_lv_nmos[cdd] + @n.xdut.xmnsinkn.nsg13_lv_nmos[cjd] + @n.xdut.xmnsinkn.nsg13_lv_nmos[cgdol] + @n.xdut.xmpinp.nsg13_lv_pmos[cdd] + @n.xdut.xmpinp.nsg13_lv_pmos[cjd] + @n.xdut.xmpinp.nsg13_lv_pmos[cgdol] + {% if common_gate %}@n.xdut.xmncgn.nsg13_lv_nmos[css] + @n.xdut.xmncgn.nsg13_lv_nmos[cjs] + @n.xdut.xmncgn.nsg13_lv_nmos[cgsol]{% else %}@n.xdut.xmnboostn.nsg13_lv_nmos[cgg] + @n.xdut.xmnboostn.nsg13_lv_nmos[cgsol] + @n.xdut.xmnboostn.nsg13_lv_nmos[cgdol]{% endif %}
let c_fold_ff = c_fold * 1e15
let gm_cas_us = (@n.xdut.xmncasn.nsg13_lv_nmos[gm] + @n.xdut.xmncasn.nsg13_lv_nmos[gmb]) * 1e6
let f_fold_mhz = gm_cas_us / (2 * pi * c_fold_ff) * 1e3
echo "c_fold_ff = $&c_fold_ff"
echo "gm_cas_us = $&gm_cas_us"
echo "f_fold_mhz = $&f_fold_mhz"

* pbias line and CMFB loop, for the hand estimate of the power-up settling in core_power
let c_diode = @n.xdp.nsg13_lv_pmos[cgg] + @n.xdp.nsg13_lv_pmos[cgsol] + @n.xdp.nsg13_lv_pmos[cgdol]
let c_tail = @n.xdut.xmptail.nsg13_lv_pmos[cgg] + @n.xdut.xmptail.nsg13_lv_pmos[cgsol] + @n.xdut.xmptail.nsg13_lv_pmos[cgdol]
{%- if common_gate %}
let c_vbg = @n.xdut.xmpvbg.nsg13_lv_pmos[cgg] + @n.xdut.xmpvbg.nsg13_lv_pmos[cgsol] + @n.xdut.xmpvbg.nsg13_lv_pmos[cgdol]
let c_shift = @n.xdut.xmpshp.nsg13_lv_pmos[cgg] + @n.xdut.xmpshp.nsg13_lv_pmos[cgsol] + @n.xdut.xmpshp.nsg13_lv_pmos[cgdol]
let c_pbias_ff = 1e15 * (c_diode + c_tail + c_vbg + 3 * c_shift)
{%- else %}
let c_src = @n.xdut.xmpsrcn.nsg13_lv_pmos[cgg] + @n.xdut.xmpsrcn.nsg13_lv_pmos[cgsol] + @n.xdut.xmpsrcn.nsg13_lv_pmos[cgdol]
let c_boost = @n.xdut.xmpboostn.nsg13_lv_pmos[cgg] + @n.xdut.xmpboostn.nsg13_lv_pmos[cgsol] + @n.xdut.xmpboostn.nsg13_lv_pmos[cgdol]
let c_pbias_ff = 1e15 * (c_diode + c_tail + 2 * c_src + 2 * c_boost)
{%- endif %}
let g_pbias_us = 1e6 * (@n.xdp.nsg13_lv_pmos[gm] + @n.xdp.nsg13_lv_pmos[gds])
let gm_tail_us = 1e6 * @n.xdut.xmptail.nsg13_lv_pmos[gm]
{%- if not common_gate %}
let gm_src_us = 1e6 * @n.xdut.xmpsrcn.nsg13_lv_pmos[gm]
{%- endif %}
let gm_cmo_us = 1e6 * @n.xdut.xmncmoa.nsg13_lv_nmos[gm]
let gm_cmr_us = 1e6 * @n.xdut.xmncmra.nsg13_lv_nmos[gm]
let gm_cmdiode_us = 1e6 * @n.xdut.{{ "xmpcmx" if common_gate else "xmpcmdiode" }}.nsg13_lv_pmos[gm]
let gm_cmsrc_us = 1e6 * @n.xdut.xmpcmn.nsg13_lv_pmos[gm]
echo "c_pbias_ff = $&c_pbias_ff"
echo "g_pbias_us = $&g_pbias_us"
echo "gm_tail_us = $&gm_tail_us"
{%- if not common_gate %}
echo "gm_src_us = $&gm_src_us"
{%- endif %}
echo "gm_cmo_us = $&gm_cmo_us"
echo "gm_cmr_us = $&gm_cmr_us"
echo "gm_cmdiode_us = $&gm_cmdiode_us"
echo "gm_cmsrc_us = $&gm_cmsrc_us"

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
{%- if output_range %}

* outp at the top of the output range, as in the sizer's range check
alter vod dc = {{ -2 * output_range }}
op
let range_out_cm_v = (v(outp) + v(outn)) / 2
echo "range_out_cm_v = $&range_out_cm_v"
{%- for device in active %}
let range_margin_{{ device.name }}_mv = 1000 * (abs(@n.xdut.x{{ device.name }}.n{{ device.model }}[vds]) - abs(@n.xdut.x{{ device.name }}.n{{ device.model }}[vdss]))
echo "range_margin_{{ device.name }}_mv = $&range_margin_{{ device.name }}_mv"
let range_id_{{ device.name }}_ua = 1e6 * abs(@n.xdut.x{{ device.name }}.n{{ device.model }}[ids])
echo "range_id_{{ device.name }}_ua = $&range_id_{{ device.name }}_ua"
{%- endfor %}
{%- endif %}
.endc
.end
