* shifted CMFB input with its bypass capacitor, and a nulled compensation branch: vcm and z reach only passives
.subckt shifted_cmfb vdd vss pbias out vcm
xmpsh sr pbias vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xmncm cmc sr vss vss sg13_lv_nmos w=2u l=1u ng=1
xmnout out cmc vss vss sg13_lv_nmos w=2u l=1u ng=1
xrshr0 sr rshr_1 vss rppd w=0.5u l=20u
xrshr1 rshr_1 vcm vss rppd w=0.5u l=20u
xcbr sr vcm cap_cmim w=4u l=4u
xrz cmc z vss rppd w=0.5u l=20u
xcc z out cap_cmim w=4u l=4u
.ends shifted_cmfb
