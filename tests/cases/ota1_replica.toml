# ota1_core with common-gate boosters and the replica-biased one-stage CMFB, the core of study/cmfb/design_7.toml

kit = "ihp-sg13g2"

[ota1_core]
topology = "folded_cascode"
booster = "common_gate"
cmfb = "shifted_replica"
# ft and gain are least at slow, hot and low supply
sizing_corner = "ss_1v08_125c"
predict = ["tt_1v20_27c", "ss_1v08_125c"]
headroom = ["ss_1v08_m40c", "ss_1v08_125c"]
# every active device saturated at the slow supply end, cold and hot, with the outputs at vcm and vcm +- swing_v
margin_mv = 15
swing_v = 0.025
# each output's excursion from vcm at the ends of the first integrator's range (make study-modulator gives 0.195 V),
# where every device must also keep the margin
range_v = 0.2
range_check = "stop"
vcmi = 0.3

# Bias lines as the bias generator's diodes carry them. The nbias diode is two fingers wide to lower the sinks'
# vdsat, and the pcas diode 5 um wide so that the PMOS cascodes keep their vds with an output 0.2 V above vcm.
[ota1_core.lines]
nbias = { model = "sg13_lv_nmos", w = 4, l = 1, current_ua = 1.75 }
pbias = { model = "sg13_lv_pmos", w = 2, l = 1, current_ua = 0.75 }
pcas = { model = "sg13_lv_pmos", w = 5, l = 10, current_ua = 0.75 }

# branch currents are a device's at the sizing corner, in uA
[ota1_core.groups.header]
devices = ["mphdr"]
model = "sg13_lv_pmos"
l = 0.35
drop_mv = 15
current_ua = "tail + vbg_source + 2 * (steered + booster_diode + booster_mirror) + 3 * shift + 7 + 4.4"

[ota1_core.groups.tail]
devices = ["mptail"]
line = "pbias"
current_ua = 20.8

[ota1_core.groups.pair]
devices = ["mpinp", "mpinn"]
model = "sg13_lv_pmos"
l = 0.5
gm_id = 15.5
current_ua = "tail / 2"

# The replica tracks the bias generator's errors, so the sinks leave the cascodes less than in attempt 5 and
# the replica's current pays for it.
[ota1_core.groups.sink]
devices = ["mnsinkn", "mnsinkp"]
line = "nbias"
current_ua = 17.5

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
gm_id = 19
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
l = 4
gm_id = 17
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
l = 0.13
density_ua_um = 0.25
current_ua = "cascode - shift"

[ota1_core.groups.pcascode]
devices = ["mpcasn", "mpcasp"]
model = "sg13_lv_pmos"
l = 0.5
gm_id = 19.3
current_ua = "steered"

[ota1_core.groups.shift]
devices = ["mpshp", "mpshn", "mpshr"]
model = "sg13_lv_pmos"
l = 4
gm_id = 13
current_ua = 0.7

# The cmc diode and its cascode run at the steered sources' and PMOS cascodes' densities, a quarter of their
# current, so that the diode sits at the steered sources' vds.
[ota1_core.groups.cmfb_diode]
devices = ["mpcmd"]
mirror = "steered"
current_ua = "steered / 4"

[ota1_core.groups.cmfb_cascode]
devices = ["mpcmk"]
mirror = "pcascode"
current_ua = "steered / 4"

# The replica is a quarter of one folding node, counted in fingers so that the ratio holds at every corner: five
# sink fingers against the sinks' twenty, and five pbias fingers against the half tail's 18.5 plus the shift and
# booster currents. Its common-gate device runs near the boosters' density, so that the replica node sits where
# the folding nodes do.
[ota1_core.fixed.mnrs]
model = "sg13_lv_nmos"
w = 2
l = 1
nf = 5

[ota1_core.fixed.mprp]
model = "sg13_lv_pmos"
w = 2
l = 1
nf = 5

[ota1_core.fixed.mnrc]
model = "sg13_lv_nmos"
w = 2
l = 4
nf = 9

[ota1_core.fixed.cvbg]
model = "cap_cmim"
w = 10
l = 10
plate = "vss"

# The vbg diode runs at the boosters' gm/ID and length, so both vgs track over temperature and the folding nodes
# sit about this resistor's drop above ground.
[ota1_core.fixed.rvbg]
model = "rppd"
w = 0.5
l = 46.6
segments = 5

# the booster sinks, half a finger on nbias, set each booster's current
[ota1_core.fixed.mnbsn]
model = "sg13_lv_nmos"
w = 1
l = 1

[ota1_core.fixed.mnbsp]
model = "sg13_lv_nmos"
w = 1
l = 1

# split CMFB tails, two fingers each
[ota1_core.fixed.mncmtoa]
model = "sg13_lv_nmos"
w = 2
l = 1
nf = 2

[ota1_core.fixed.mncmtra]
model = "sg13_lv_nmos"
w = 2
l = 1
nf = 2

[ota1_core.fixed.mncmtob]
model = "sg13_lv_nmos"
w = 2
l = 1
nf = 2

[ota1_core.fixed.mncmtrb]
model = "sg13_lv_nmos"
w = 2
l = 1
nf = 2

# the CMFB pair, low enough in vgs that the low output's tail keeps its vds when cold
[ota1_core.fixed.mncmoa]
model = "sg13_lv_nmos"
w = 2
l = 2

[ota1_core.fixed.mncmra]
model = "sg13_lv_nmos"
w = 2
l = 2

[ota1_core.fixed.mncmob]
model = "sg13_lv_nmos"
w = 2
l = 2

[ota1_core.fixed.mncmrb]
model = "sg13_lv_nmos"
w = 2
l = 2

# shift resistors of about 116 kOhm, 85 mV at the shift current, and their bypass capacitors, large against the
# CMFB pair's gates so that the shifted inputs follow the outputs past the loop's unity gain
[ota1_core.fixed.rshp]
model = "rppd"
w = 0.5
l = 45
segments = 5

[ota1_core.fixed.rshn]
model = "rppd"
w = 0.5
l = 45
segments = 5

# the reference's resistor a little longer, which centres the common mode over the corners and the range
[ota1_core.fixed.rshr]
model = "rppd"
w = 0.5
l = 52.5
segments = 5

[ota1_core.fixed.cbp]
model = "cap_cmim"
w = 12
l = 12

[ota1_core.fixed.cbn]
model = "cap_cmim"
w = 12
l = 12

[ota1_core.fixed.cbr]
model = "cap_cmim"
w = 12
l = 12

# degeneration of each CMFB half, about 66 kOhm
[ota1_core.fixed.rdega]
model = "rppd"
w = 0.5
l = 16
segments = 8

[ota1_core.fixed.rdegb]
model = "rppd"
w = 0.5
l = 16
segments = 8

# the CMFB's mirror at the cmc diode's length and about its density, so that cmx sits where cmc does
[ota1_core.fixed.mpcmx]
model = "sg13_lv_pmos"
w = 2
l = 0.13
nf = 12

[ota1_core.fixed.mpcmm]
model = "sg13_lv_pmos"
w = 2
l = 0.13
nf = 12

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
