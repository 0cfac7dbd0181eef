* bias_op: operating point of ota1 with its bias generator, outputs held balanced by a DC servo
.param vcmi = 0.3
.include ../../../netlist/ota1_core.spice
.include ../../../netlist/bias_gen.spice
.include ../../../netlist/ota1.spice

vsup vdd 0 {vdd}
vgnd vss 0 0
vref_cm vcm 0 {vdd/2}
vref_cmi vcmi 0 {vcmi}
xdut vdd vss vdd inp inn outp outn vcm vcmi ota1

eerr err 0 outp outn 1
rlp err lp 1g
clp lp 0 1
einp inp vcmi lp 0 -0.5
einn inn vcmi lp 0 0.5

.control
op
let i_total_ua = -i(vsup) * 1e6
let i_bias_gen_ua = abs(@n.xdut.xbias.xmphdr.nsg13_lv_pmos[ids]) * 1e6
let i_reference_ua = abs(@n.xdut.xbias.xmpdiode.nsg13_lv_pmos[ids]) * 1e6
let i_nbias_ua = @n.xdut.xbias.xmnnb.nsg13_lv_nmos[ids] * 1e6
let i_start_na = @n.xdut.xbias.xmnstart.nsg13_lv_nmos[ids] * 1e9
let nbias_ratio = i_nbias_ua / (7 / 3 * i_reference_ua)
let header_drop_mv = (v(vdd) - v(xdut.xbias.vddb)) * 1000
echo "i_total_ua = $&i_total_ua"
echo "i_bias_gen_ua = $&i_bias_gen_ua"
echo "i_reference_ua = $&i_reference_ua"
echo "i_nbias_ua = $&i_nbias_ua"
echo "nbias_ratio = $&nbias_ratio"
echo "i_start_na = $&i_start_na"
echo "header_drop_mv = $&header_drop_mv"
.endc
.end
