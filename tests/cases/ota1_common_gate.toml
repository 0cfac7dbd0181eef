# ota1_core with common-gate boosters and the shifted, mirror-loaded CMFB, sized as study/cmfb/design_5.toml

[ota1_core]
topology = "folded_cascode"
booster = "common_gate"
cmfb = "shifted_mirror"
sizing_corner = "ss_1v08_125c"
predict = ["tt_1v20_27c", "ss_1v08_125c"]
headroom = ["ss_1v08_m40c", "ss_1v08_125c"]
margin_mv = 15
swing_v = 0.025
range_v = 0.2
range_check = "stop"
vcmi = 0.3

# the pcas diode is 6 um wide, as in the study's core_swing bench, so that the PMOS cascodes keep their vds with
# an output 0.2 V above vcm
[ota1_core.lines]
nbias = { model = "sg13_lv_nmos", w = 2, l = 1, current_ua = 1.75 }
pbias = { model = "sg13_lv_pmos", w = 2, l = 1, current_ua = 0.75 }
pcas = { model = "sg13_lv_pmos", w = 6, l = 10, current_ua = 0.75 }

# branch currents are a device's at the sizing corner, in uA
[ota1_core.groups.header]
devices = ["mphdr"]
model = "sg13_lv_pmos"
l = 0.35
drop_mv = 15
current_ua = "tail + vbg_source + 2 * (steered + booster_diode + booster_mirror) + 3 * shift + 2 * cmfb_load"

[ota1_core.groups.tail]
devices = ["mptail"]
line = "pbias"
current_ua = 23.5

[ota1_core.groups.pair]
devices = ["mpinp", "mpinn"]
model = "sg13_lv_pmos"
l = 0.5
gm_id = 15.5
current_ua = "tail / 2"

[ota1_core.groups.sink]
devices = ["mnsinkn", "mnsinkp"]
line = "nbias"
current_ua = 18

# the booster sinks, half a finger on nbias, set each booster's current
[ota1_core.groups.cascode]
devices = ["mncasn", "mncasp"]
model = "sg13_lv_nmos"
l = 0.5
gm_id = 20.5
current_ua = "sink - pair - booster"

[ota1_core.groups.booster]
devices = ["mncgn", "mncgp"]
model = "sg13_lv_nmos"
l = 4
gm_id = 15.5
current_ua = 0.44

[ota1_core.groups.booster_diode]
devices = ["mpbdn", "mpbdp"]
model = "sg13_lv_pmos"
l = 1
gm_id = 12
current_ua = "booster"

[ota1_core.groups.booster_mirror]
devices = ["mpbmn", "mpbmp"]
mirror = "booster_diode"
current_ua = "booster"

[ota1_core.groups.vbg_source]
devices = ["mpvbg"]
line = "pbias"
current_ua = 1.15

[ota1_core.groups.vbg_diode]
devices = ["mnvbg"]
model = "sg13_lv_nmos"
l = 10
gm_id = 6
current_ua = "vbg_source"

[ota1_core.groups.mos_cap]
devices = ["mncompn", "mncompp"]
model = "sg13_lv_nmos"
l = 3
cap_ff = 50

# No fixed sources: the steered sources carry the whole top current, which is the NMOS cascode's less the
# shift current that reaches the output through the shift resistor.
[ota1_core.groups.steered]
devices = ["mpcmn", "mpcmp"]
model = "sg13_lv_pmos"
l = 0.5
gm_id = 14.5
current_ua = "cascode - shift"

[ota1_core.groups.pcascode]
devices = ["mpcasn", "mpcasp"]
model = "sg13_lv_pmos"
l = 0.5
gm_id = 19
current_ua = "steered"

[ota1_core.groups.shift]
devices = ["mpshp", "mpshn", "mpshr"]
model = "sg13_lv_pmos"
l = 4
gm_id = 13
current_ua = 0.7

[ota1_core.groups.cmfb_load]
devices = ["mpcmx", "mpcmm"]
model = "sg13_lv_pmos"
l = 1
gm_id = 8
current_ua = 1.5

# devices narrower than a finger
[ota1_core.fixed.mnbsn]
model = "sg13_lv_nmos"
w = 0.5
l = 1

[ota1_core.fixed.mnbsp]
model = "sg13_lv_nmos"
w = 0.5
l = 1

[ota1_core.fixed.mncmtoa]
model = "sg13_lv_nmos"
w = 1
l = 1

[ota1_core.fixed.mncmtra]
model = "sg13_lv_nmos"
w = 1
l = 1

[ota1_core.fixed.mncmtob]
model = "sg13_lv_nmos"
w = 1
l = 1

[ota1_core.fixed.mncmtrb]
model = "sg13_lv_nmos"
w = 1
l = 1

# the CMFB pair, long enough to keep its gain at the range's ends
[ota1_core.fixed.mncmoa]
model = "sg13_lv_nmos"
w = 0.5
l = 8

[ota1_core.fixed.mncmra]
model = "sg13_lv_nmos"
w = 0.5
l = 8

[ota1_core.fixed.mncmob]
model = "sg13_lv_nmos"
w = 0.5
l = 8

[ota1_core.fixed.mncmrb]
model = "sg13_lv_nmos"
w = 0.5
l = 8

# shift resistors of about 180 kOhm, 0.12 V at the shift current, and their bypass capacitors
[ota1_core.fixed.rshp]
model = "rppd"
w = 0.5
l = 340
segments = 1

[ota1_core.fixed.rshn]
model = "rppd"
w = 0.5
l = 340
segments = 1

[ota1_core.fixed.rshr]
model = "rppd"
w = 0.5
l = 340
segments = 1

[ota1_core.fixed.cbp]
model = "cap_cmim"
w = 4
l = 4

[ota1_core.fixed.cbn]
model = "cap_cmim"
w = 4
l = 4

[ota1_core.fixed.cbr]
model = "cap_cmim"
w = 4
l = 4

# degeneration of each CMFB half, and the nulling resistors and capacitors of the common-mode loop
[ota1_core.fixed.rdega]
model = "rppd"
w = 0.5
l = 400
segments = 1

[ota1_core.fixed.rdegb]
model = "rppd"
w = 0.5
l = 400
segments = 1

[ota1_core.fixed.rzp]
model = "rppd"
w = 0.5
l = 300
segments = 1

[ota1_core.fixed.rzn]
model = "rppd"
w = 0.5
l = 300
segments = 1

[ota1_core.fixed.ccp]
model = "cap_cmim"
w = 6
l = 6

[ota1_core.fixed.ccn]
model = "cap_cmim"
w = 6
l = 6

# enable inverter, narrower than a table finger
[ota1_core.fixed.mpinv]
role = "switch"
model = "sg13_lv_pmos"
w = 0.5
l = 0.13

[ota1_core.fixed.mninv1]
role = "switch"
model = "sg13_lv_nmos"
w = 0.5
l = 0.5

[ota1_core.fixed.mninv2]
role = "switch"
model = "sg13_lv_nmos"
w = 0.5
l = 0.5
