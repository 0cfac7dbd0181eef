* finger_op: gm/ID, current density, gm/gds and ft of one 2 um finger at the currents of ota1_core
* each case is a diode fed by its design current, mirrored into a finger held at |vds| = 0.3 V

.param vds_hold = 0.3
vsup vdd 0 {vdd}

* input pair, PMOS L 0.5 um, 0.63 uA a finger
ipin dpin 0 0.63u
xdpin dpin dpin vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
vhpin hpin 0 {vdd - vds_hold}
xmpin hpin dpin vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1

* PMOS current sources, L 1 um, 0.75 uA a finger
ipsrc dpsrc 0 0.75u
xdpsrc dpsrc dpsrc vdd vdd sg13_lv_pmos w=2u l=1u ng=1
vhpsrc hpsrc 0 {vdd - vds_hold}
xmpsrc hpsrc dpsrc vdd vdd sg13_lv_pmos w=2u l=1u ng=1

* folding sinks, NMOS L 1 um, 1.75 uA a finger
insink vdd dnsink 1.75u
xdnsink dnsink dnsink 0 0 sg13_lv_nmos w=2u l=1u ng=1
vhnsink hnsink 0 {vds_hold}
xmnsink hnsink dnsink 0 0 sg13_lv_nmos w=2u l=1u ng=1

* cascodes, NMOS L 0.5 um, 2.05 uA a finger
incas vdd dncas 2.05u
xdncas dncas dncas 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
vhncas hncas 0 {vds_hold}
xmncas hncas dncas 0 0 sg13_lv_nmos w=2u l=0.5u ng=1

* sink finger whose drain is held through an inductor, so that an AC current sees only the drain
* its gate copies the diode's voltage through a buffer, so that the gate is an AC ground
egcap gcap 0 dnsink 0 1
vhcap hcap 0 {vds_hold}
lhcap hcap dcap 1e3
iacap 0 dcap dc 0 ac 1
xmcap dcap gcap 0 0 sg13_lv_nmos w=2u l=1u ng=1

* supply header when off, PMOS L 0.3 um, gate at vdd and full supply across it
xmphdr 0 vdd vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1

.control
op
let hdr_off_pa = abs(@n.xmphdr.nsg13_lv_pmos[ids]) * 1e12
echo "hdr_off_pa = $&hdr_off_pa"
set cases = ( mpin mpsrc mnsink mncas )
set kinds = ( pmos pmos nmos nmos )
let index = 1
foreach case $cases
  set kind = $kinds[$&index]
  let index = index + 1
  let id = abs(@n.x{$case}.nsg13_lv_{$kind}[ids])
  let gm = @n.x{$case}.nsg13_lv_{$kind}[gm]
  let gds = @n.x{$case}.nsg13_lv_{$kind}[gds]
  let cgg = @n.x{$case}.nsg13_lv_{$kind}[cgg] + @n.x{$case}.nsg13_lv_{$kind}[cgsol] + @n.x{$case}.nsg13_lv_{$kind}[cgdol]
  let gm_id = gm / id
  let id_w = id / 2e-6
  let gm_gds = gm / gds
  let ft_mhz = gm / (2 * pi * cgg) / 1e6
  let vgs_mv = abs(@n.x{$case}.nsg13_lv_{$kind}[vgs]) * 1000
  let vdsat_mv = abs(@n.x{$case}.nsg13_lv_{$kind}[vdss]) * 1000
  echo "{$case}_gm_id = $&gm_id"
  echo "{$case}_id_w = $&id_w"
  echo "{$case}_gm_gds = $&gm_gds"
  echo "{$case}_ft_mhz = $&ft_mhz"
  echo "{$case}_vgs_mv = $&vgs_mv"
  echo "{$case}_vdsat_mv = $&vdsat_mv"
end

* drain capacitance from the operating point, without and with the overlap that the model reports apart
let cap_cdd_ff = (@n.xmcap.nsg13_lv_nmos[cdd] + @n.xmcap.nsg13_lv_nmos[cjd]) * 1e15
let cap_overlap_ff = cap_cdd_ff + @n.xmcap.nsg13_lv_nmos[cgdol] * 1e15
echo "cap_cdd_ff = $&cap_cdd_ff"
echo "cap_overlap_ff = $&cap_overlap_ff"
ac lin 1 100meg 100meg
let cap_ac_ff = imag(1 / v(dcap)) / (2 * pi * 1e8) * 1e15
echo "cap_ac_ff = $&cap_ac_ff"
.endc
.end
