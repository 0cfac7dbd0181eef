* core_swing for the output-range study, attempt 4: benches/core_swing.sp with the pcas diode 6 um wide, as the study's bias_gen draws it
* written from the generated bench, with only the pcas diode changed; the study core needs the wider diode (study/cmfb/attempt_4.txt)
.param vcmi = 0.3
.param ibn = 1.75u
.param ibp = 0.75u
.param ibc = 0.75u

vsup vdd 0 {vdd}
vsupb vddb 0 {vdd}
vgnd vss 0 0
vref_cm vcm 0 {vdd/2}
vref_cmi cmi 0 {vcmi}

* bias lines from kit diodes fed by ideal currents, on their own supply so that i(vsup) is the core alone
inb vddb nbias {ibn}
xdn nbias nbias vss vss sg13_lv_nmos w=2u l=1u ng=1
ipb pbias vss {ibp}
xdp pbias pbias vddb vddb sg13_lv_pmos w=2u l=1u ng=1
ipc pcas vss {ibc}
xdc pcas pcas vddb vddb sg13_lv_pmos w=6u l=10u ng=1


xdut vdd vss vdd inp inn outp outn vcm nbias pbias pcas ota1_core
.param side_cl = {(-1.6e-16 + sqrt(2.56e-32 + 6e-15*cl)) / 3e-15 * 1e-6}
.param side_cs = {(-1.6e-16 + sqrt(2.56e-32 + 6e-15*cs)) / 3e-15 * 1e-6}
.param side_ci = {(-1.6e-16 + sqrt(2.56e-32 + 6e-15*ci)) / 3e-15 * 1e-6}
xclp outp vss cap_cmim l={side_cl} w={side_cl}
xcln outn vss cap_cmim l={side_cl} w={side_cl}
xcip outp sip cap_cmim l={side_ci} w={side_ci}
xcin outn sin cap_cmim l={side_ci} w={side_ci}
xcsp sip vss cap_cmim l={side_cs} w={side_cs}
xcsn sin vss cap_cmim l={side_cs} w={side_cs}
* DC path for the nodes between ci and cs, far below any frequency of interest
rsip sip vss 1e14
rsin sin vss 1e14


* DC servo holds outp - outn at -v(vod) and opens above a nanohertz
vod vod 0 0
eerr err vod outp outn 1
rlp err lp 1g
clp lp 0 1
einp inp cmia lp 0 -0.5
einn inn cmib lp 0 0.5
vinp cmia cmi dc 0 ac 0.5
vinn cmib cmi dc 0 ac -0.5


.control
foreach side 0 1 2
  if $side = 1
    alter vod dc = 0.4
  end
  if $side = 2
    alter vod dc = -0.4
  end
  op
  let out_cm_v = (v(outp) + v(outn)) / 2
  let out_diff_v = v(outp) - v(outn)
  echo "out_cm_{$side}_v = $&out_cm_v"
  echo "out_diff_{$side}_v = $&out_diff_v"
  let cm_shift_mv = 1000 * (out_cm_v - v(vcm))
  echo "cm_shift_{$side}_mv = $&cm_shift_mv"
  ac dec 40 1 10g
  let gdb = db(v(outp) - v(outn))
  meas ac gain_db find gdb at=1
  meas ac ft_hz when gdb=0 cross=last
  let ft_mhz = ft_hz / 1e6
  echo "gain_{$side}_db = $&gain_db"
  echo "ft_{$side}_mhz = $&ft_mhz"
end
.endc
.end
