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
xdc pcas pcas vddb vddb sg13_lv_pmos w=1u l=10u ng=1
