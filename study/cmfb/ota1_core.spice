* ota1_core, attempt 4 of the output-range study: common-gate boosters, every PMOS source steered by a high-gain CMFB
* whose pair sees the outputs and vcm lifted by a pbias current through a poly resistor (make study-cmfb, schematic only).
* Written from netlist/ota1_core.spice for this study; not sized by easystart-sizer and not laid out. The sizes are those of the
* last variant of the attempt (variant 5 in study/cmfb/attempt_4.txt); the earlier variants differ as that file lists.
.subckt ota1_core vdd vss en inp inn outp outn vcm nbias pbias pcas
xmpinv enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmninv1 enb en inv1 vss sg13_lv_nmos w=0.5u l=0.5u ng=1
xmninv2 inv1 en vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
xmphdr vddi enb vdd vdd sg13_lv_pmos w=22u l=0.35u ng=11
xmptail tail pbias vddi vdd sg13_lv_pmos w=60u l=1.0u ng=30
xmpinp foldn inp tail tail sg13_lv_pmos w=28u l=0.5u ng=14
xmpinn foldp inn tail tail sg13_lv_pmos w=28u l=0.5u ng=14
xmnsinkn foldn nbias vss vss sg13_lv_nmos w=18u l=1.0u ng=9
xmnsinkp foldp nbias vss vss sg13_lv_nmos w=18u l=1.0u ng=9
xmncasn outn ncgn foldn vss sg13_lv_nmos w=20u l=0.5u ng=10
xmncasp outp ncgp foldp vss sg13_lv_nmos w=20u l=0.5u ng=10
* common-gate boosters: the folding node sits a vgs under vbg, and each booster's current is mirrored onto its cascode gate
xmncgn dbn vbg foldn vss sg13_lv_nmos w=4u l=4u ng=2
xmncgp dbp vbg foldp vss sg13_lv_nmos w=4u l=4u ng=2
xmpbdn dbn dbn vddi vdd sg13_lv_pmos w=2u l=1u ng=1
xmpbdp dbp dbp vddi vdd sg13_lv_pmos w=2u l=1u ng=1
xmpbmn ncgn dbn vddi vdd sg13_lv_pmos w=2u l=1u ng=1
xmpbmp ncgp dbp vddi vdd sg13_lv_pmos w=2u l=1u ng=1
xmnbsn ncgn nbias vss vss sg13_lv_nmos w=0.5u l=1u ng=1
xmnbsp ncgp nbias vss vss sg13_lv_nmos w=0.5u l=1u ng=1
xmpvbg vbg pbias vddi vdd sg13_lv_pmos w=4u l=1u ng=2
xmnvbg vbg vbg vss vss sg13_lv_nmos w=2u l=10u ng=1
xmncompn vss ncgn vss vss sg13_lv_nmos w=2u l=3u ng=1
xmncompp vss ncgp vss vss sg13_lv_nmos w=2u l=3u ng=1
xmpcmn topn cmc vddi vdd sg13_lv_pmos w=12u l=0.5u ng=6
xmpcmp topp cmc vddi vdd sg13_lv_pmos w=12u l=0.5u ng=6
xmpcasn outn pcas topn vdd sg13_lv_pmos w=32u l=0.5u ng=16
xmpcasp outp pcas topp vdd sg13_lv_pmos w=32u l=0.5u ng=16
* CMFB input shift: a pbias current through a poly resistor lifts each output and vcm alike
xmpshp sp pbias vddi vdd sg13_lv_pmos w=8u l=4u ng=4
xmpshn sn pbias vddi vdd sg13_lv_pmos w=8u l=4u ng=4
xmpshr sr pbias vddi vdd sg13_lv_pmos w=8u l=4u ng=4
xrshp sp outp vss rppd w=0.5u l=340u
xrshn sn outn vss rppd w=0.5u l=340u
xrshr sr vcm vss rppd w=0.5u l=340u
* bypass capacitors carry the outputs onto the CMFB pair's gates above the resistors' pole
xcbp sp outp cap_cmim w=4u l=4u
xcbn sn outn cap_cmim w=4u l=4u
xcbr sr vcm cap_cmim w=4u l=4u
* CMFB differential-difference pair, mirror-loaded, compensated by capacitors to the outputs
xmncmtaila cmta nbias vss vss sg13_lv_nmos w=1u l=1u ng=1
xmncmtailb cmtb nbias vss vss sg13_lv_nmos w=1u l=1u ng=1
xmncmoa cmx sp cmta vss sg13_lv_nmos w=0.5u l=8u ng=1
xmncmra cmc sr cmta vss sg13_lv_nmos w=0.5u l=8u ng=1
xmncmob cmx sn cmtb vss sg13_lv_nmos w=0.5u l=8u ng=1
xmncmrb cmc sr cmtb vss sg13_lv_nmos w=0.5u l=8u ng=1
xmpcmx cmx cmx vddi vdd sg13_lv_pmos w=2u l=1u ng=1
xmpcmm cmc cmx vddi vdd sg13_lv_pmos w=2u l=1u ng=1
* compensation: each capacitor in series with a nulling resistor
xrzp cmc zp vss rppd w=0.5u l=400u
xrzn cmc zn vss rppd w=0.5u l=400u
xccp zp outp cap_cmim w=7u l=7u
xccn zn outn cap_cmim w=7u l=7u
.ends ota1_core
