* core_fold: folding-node poles of ota1_core read from a current injected at foldn or foldp
* {{ header }}
{% include "benches/_core_supply.j2" %}

* outputs held at vdd/2, so each cascode's drain current is the current through its holding source
xdutn vdd vss vdd cmi cmi outpn outnn vcm nbias pbias pcas ota1_core
vholdpn outpn 0 {vdd/2}
vholdnn outnn 0 {vdd/2}
iinjn 0 xdutn.foldn dc 0 ac 1

xdutp vdd vss vdd cmi cmi outpp outnp vcm nbias pbias pcas ota1_core
vholdpp outpp 0 {vdd/2}
vholdnp outnp 0 {vdd/2}
iinjp 0 xdutp.foldp dc 0 ac 1

.control
op
ac dec 100 1k 10g

* node pole, where the phase of the node voltage per injected ampere reaches -45 degrees
let phase_n = 180 / pi * cph(v(xdutn.foldn))
let phase_p = 180 / pi * cph(v(xdutp.foldp))
meas ac node_n_hz when phase_n=-45 cross=1
meas ac node_p_hz when phase_p=-45 cross=1

* signal path, where the cascode's share of the injected current falls 3 dB below its value at 1 kHz
let share_n = mag(i(vholdnn))
let share_p = mag(i(vholdpp))
meas ac share_n_dc find share_n at=1k
meas ac share_p_dc find share_p at=1k
let level_n = share_n_dc / sqrt(2)
let level_p = share_p_dc / sqrt(2)
meas ac path_n_hz when share_n=level_n cross=1
meas ac path_p_hz when share_p=level_p cross=1

let f_node_n_mhz = node_n_hz / 1e6
let f_node_p_mhz = node_p_hz / 1e6
let f_path_n_mhz = path_n_hz / 1e6
let f_path_p_mhz = path_p_hz / 1e6
echo "f_node_n_mhz = $&f_node_n_mhz"
echo "f_node_p_mhz = $&f_node_p_mhz"
echo "f_path_n_mhz = $&f_path_n_mhz"
echo "f_path_p_mhz = $&f_path_p_mhz"
.endc
.end
