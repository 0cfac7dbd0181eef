# ota1_core with NMOS boosters and the diode-loaded CMFB, the design file of the core signed off before the
# common-gate redesign (design/ota1.toml at 8ff2ab1), kept for the folded model's tests

kit = "ihp-sg13g2"

[ota1_core]
topology = "folded_cascode"
booster = "nmos"
cmfb = "diode"
# ft and gain are least at slow, hot and low supply
sizing_corner = "ss_1v08_125c"
predict = ["tt_1v20_27c", "ss_1v08_125c"]
# every active device saturated at the slow supply end, cold and hot, with the outputs at vcm and vcm +- swing_v
headroom = ["ss_1v08_m40c", "ss_1v08_125c"]
margin_mv = 15
swing_v = 0.025
# each output's excursion from vcm at the ends of the first integrator's range (make study-modulator gives 0.195 V)
range_v = 0.2
# this core leaves devices under the margin at the range's ends, so the sizer reports them without stopping
range_check = "report"
vcmi = 0.3

# bias lines as the bias generator's diodes carry them
[ota1_core.lines]
nbias = { model = "sg13_lv_nmos", w = 2, l = 1, current_ua = 1.75 }
pbias = { model = "sg13_lv_pmos", w = 2, l = 1, current_ua = 0.75 }
pcas = { model = "sg13_lv_pmos", w = 1, l = 10, current_ua = 0.75 }

# branch currents are a device's at the sizing corner, in uA
[ota1_core.groups.header]
devices = ["mphdr"]
model = "sg13_lv_pmos"
l = 0.35
drop_mv = 12
current_ua = "tail + 2 * (cascode + booster_load + cmfb_tail)"

[ota1_core.groups.tail]
devices = ["mptail"]
line = "pbias"
current_ua = 15

[ota1_core.groups.pair]
devices = ["mpinp", "mpinn"]
model = "sg13_lv_pmos"
l = 0.5
gm_id = 16.5
current_ua = "tail / 2"

[ota1_core.groups.sink]
devices = ["mnsinkn", "mnsinkp"]
line = "nbias"
current_ua = 14

[ota1_core.groups.cascode]
devices = ["mncasn", "mncasp"]
model = "sg13_lv_nmos"
l = 0.5
gm_id = 17
current_ua = "sink - pair"

# A large step drives each booster's output to a rail, and its load current alone pulls it back, so the load
# current sets how fast the cascode recovers. One booster finger at a lower gm/ID also lifts the folding nodes.
[ota1_core.groups.booster_load]
devices = ["mpboostn", "mpboostp"]
line = "pbias"
current_ua = 1.2

[ota1_core.groups.booster]
devices = ["mnboostn", "mnboostp"]
model = "sg13_lv_nmos"
l = 4
gm_id = 10
current_ua = "booster_load"

# slows the booster loop, which peaked at the fast corner without it
[ota1_core.groups.mos_cap]
devices = ["mncompn", "mncompp"]
model = "sg13_lv_nmos"
l = 2
cap_ff = 40

[ota1_core.groups.source]
devices = ["mpsrcn", "mpsrcp"]
line = "pbias"
current_ua = 3

[ota1_core.groups.steered]
devices = ["mpcmn", "mpcmp"]
mirror = "cmfb_load"
current_ua = "cascode - source"

[ota1_core.groups.pcascode]
devices = ["mpcasn", "mpcasp"]
model = "sg13_lv_pmos"
l = 0.5
gm_id = 9
current_ua = "cascode"

[ota1_core.groups.cmfb_tail]
devices = ["mncmtaila", "mncmtailb"]
line = "nbias"
current_ua = 1.75

[ota1_core.groups.cmfb_pair]
devices = ["mncmoa", "mncmra", "mncmob", "mncmrb"]
model = "sg13_lv_nmos"
l = 2
gm_id = 13
current_ua = "cmfb_tail / 2"

# the reference diode carries both references' current, the other diode both sense devices'
[ota1_core.groups.cmfb_load]
devices = ["mpcmdiode", "mpcmx"]
model = "sg13_lv_pmos"
l = 1
gm_id = 12
current_ua = "cmfb_tail"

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

# bias_gen: threshold-referenced current reference. The sense device runs near its
# zero-temperature-coefficient point across a poly resistor of nearly zero temperature coefficient.

[bias_gen.mpinv]
role = "switch"
model = "sg13_lv_pmos"
w = 0.5
l = 0.13
nf = 1

[bias_gen.mninv1]
role = "switch"
model = "sg13_lv_nmos"
w = 0.5
l = 0.5
nf = 1

[bias_gen.mninv2]
role = "switch"
model = "sg13_lv_nmos"
w = 0.5
l = 0.5
nf = 1

[bias_gen.mphdr]
role = "switch"
model = "sg13_lv_pmos"
w = 2
l = 0.3
nf = 2

[bias_gen.mpdiode]
model = "sg13_lv_pmos"
l = 1
nf = 1

[bias_gen.mpmirror]
model = "sg13_lv_pmos"
l = 1
nf = 1

[bias_gen.mnfollow]
model = "sg13_lv_nmos"
l = 4
nf = 1

[bias_gen.mnsense]
role = "reference"
model = "sg13_lv_nmos"
w = 1
l = 10
nf = 1

[bias_gen.rref]
model = "rppd"
w = 0.5
l = 51
segments = 21

[bias_gen.mnstart]
role = "switch"
model = "sg13_lv_nmos"
w = 0.5
l = 8
nf = 1

[bias_gen.mpnb]
model = "sg13_lv_pmos"
l = 1
nf = 2

[bias_gen.mpnbs1]
model = "sg13_lv_pmos"
l = 1
nf = 1

[bias_gen.mpnbs2]
model = "sg13_lv_pmos"
l = 1
nf = 1

[bias_gen.mpnbs3]
model = "sg13_lv_pmos"
l = 1
nf = 1

[bias_gen.mnnb]
model = "sg13_lv_nmos"
l = 1
nf = 1

[bias_gen.mnpc1]
model = "sg13_lv_nmos"
l = 1
nf = 1

[bias_gen.mnpc2]
model = "sg13_lv_nmos"
l = 1
nf = 1

[bias_gen.mppc]
role = "reference"
model = "sg13_lv_pmos"
w = 1.2
l = 10
nf = 1

# storage and compensation capacitors, each with the rail of its bottom plate
[bias_gen.cnbias]
model = "cap_cmim"
w = 10
l = 10
plate = "vss"

[bias_gen.cpbias]
model = "cap_cmim"
w = 7
l = 7
plate = "vdd"

[bias_gen.cpcas]
model = "cap_cmim"
w = 7
l = 7
plate = "vdd"

[bias_gen.cnstart]
model = "cap_cmim"
w = 10
l = 10
plate = "vss"

# switches of the integrator bench around ota1_core, in 2 um fingers. The two in series during integration stay
# under ron_share / gm of the input pair (thesis equation 4.6) at each corner, with the sampled and reference
# levels centred on input_cm, below vcmi, so that NMOS switches reach the largest step.
[integrator]
cell = "ota1_core"
model = "sg13_lv_nmos"
l = 0.13
input_cm = 0.2
ron_share = 0.2
corners = ["tt_1v20_27c", "ss_1v08_125c", "ss_1v08_m40c"]

# device order in each layout row, left to right
[layout.ota1_core]
nmos = [
    "mninv1", "mninv2", "mncmtaila", "mncmoa", "mncmra", "mncompn", "mnboostn", "mnsinkn", "mncasn",
    "mncasp", "mnsinkp", "mnboostp", "mncompp", "mncmrb", "mncmob", "mncmtailb",
]
pmos = [
    "mpinv", "mphdr", "mpcmdiode", "mpcasn", "mpcmn", "mpsrcn", "mpboostn", "mpinp",
    "mptail", "mpinn", "mpboostp", "mpsrcp", "mpcmp", "mpcasp", "mpcmx",
]
