* core_fold: folding-node poles of ota1_core read from a current injected at foldn or foldp
* {{ header }}
{% include "benches/_core_supply.j2" %}

* Each output is held by a large capacitor, whose zero-volt source reads the cascode's drain current. At DC the
* outputs are free, so the CMFB sets their common mode and steers the top current as in use, and a servo that
* opens above a nanohertz keeps them balanced.
{%- for side in ("n", "p") %}

xdut{{ side }} vdd vss vdd inp{{ side }} inn{{ side }} outp{{ side }} outn{{ side }} vcm nbias pbias pcas ota1_core
vholdp{{ side }} outp{{ side }} heldp{{ side }} 0
choldp{{ side }} heldp{{ side }} 0 1
vholdn{{ side }} outn{{ side }} heldn{{ side }} 0
choldn{{ side }} heldn{{ side }} 0 1
eerr{{ side }} err{{ side }} 0 outp{{ side }} outn{{ side }} 1
rlp{{ side }} err{{ side }} lp{{ side }} 1g
clp{{ side }} lp{{ side }} 0 1
einp{{ side }} inp{{ side }} cmi lp{{ side }} 0 -0.5
einn{{ side }} inn{{ side }} cmi lp{{ side }} 0 0.5
iinj{{ side }} 0 xdut{{ side }}.fold{{ side }} dc 0 ac 1
{%- endfor %}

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
