* ota1_core with a common-gate booster, for the output-range study; every size is a parameter of the deck
* derived from netlist/ota1_core.spice: the boosters and the CMFB differ, the rest is the same

.subckt ota1_core vdd vss en inp inn outp outn vcm nbias pbias pcas
+ wb=4u lb=4u nb=2 lm=1u ws=0.5u ld=10u lc=3u wsrc=8u nsrc=4 wst=8u nst=4 wpcas=4u npcas=2 wct=2u nct=1 wcd=4u ncd=2 wcp=2u ncp=1 lcm=2u

* enable inverter and supply header
xmpinv enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmninv1 enb en inv1 vss sg13_lv_nmos w=0.5u l=0.5u ng=1
xmninv2 inv1 en vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
xmphdr vddi enb vdd vdd sg13_lv_pmos w=22u l=0.35u ng=11

* input pair in its own well
xmptail tail pbias vddi vdd sg13_lv_pmos w=48u l=1.0u ng=24
xmpinp foldn inp tail tail sg13_lv_pmos w=24u l=0.5u ng=12
xmpinn foldp inn tail tail sg13_lv_pmos w=24u l=0.5u ng=12

* folding sinks, and cascodes regulated by common-gate boosters whose gate line vbg sets the folding nodes
xmnsinkn foldn nbias vss vss sg13_lv_nmos w=16u l=1.0u ng=8
xmnsinkp foldp nbias vss vss sg13_lv_nmos w=16u l=1.0u ng=8
xmncasn outn ncgn foldn vss sg13_lv_nmos w=6u l=0.5u ng=3
xmncasp outp ncgp foldp vss sg13_lv_nmos w=6u l=0.5u ng=3
xmncgn dbn vbg foldn vss sg13_lv_nmos w={wb} l={lb} ng={nb}
xmncgp dbp vbg foldp vss sg13_lv_nmos w={wb} l={lb} ng={nb}
xmpbdn dbn dbn vddi vdd sg13_lv_pmos w=2u l={lm} ng=1
xmpbdp dbp dbp vddi vdd sg13_lv_pmos w=2u l={lm} ng=1
xmpbmn ncgn dbn vddi vdd sg13_lv_pmos w=2u l={lm} ng=1
xmpbmp ncgp dbp vddi vdd sg13_lv_pmos w=2u l={lm} ng=1
xmnbsn ncgn nbias vss vss sg13_lv_nmos w={ws} l=1u ng=1
xmnbsp ncgp nbias vss vss sg13_lv_nmos w={ws} l=1u ng=1
xmpvbg vbg pbias vddi vdd sg13_lv_pmos w=4u l=1u ng=2
xmnvbg vbg vbg vss vss sg13_lv_nmos w=2u l={ld} ng=1
xmncompn vss ncgn vss vss sg13_lv_nmos w=2u l={lc} ng=1
xmncompp vss ncgp vss vss sg13_lv_nmos w=2u l={lc} ng=1

* PMOS sources, fixed and CMFB-steered, with cascodes
xmpsrcn topn pbias vddi vdd sg13_lv_pmos w={wsrc} l=1.0u ng={nsrc}
xmpsrcp topp pbias vddi vdd sg13_lv_pmos w={wsrc} l=1.0u ng={nsrc}
xmpcmn topn cmc vddi vdd sg13_lv_pmos w={wst} l=1.0u ng={nst}
xmpcmp topp cmc vddi vdd sg13_lv_pmos w={wst} l=1.0u ng={nst}
xmpcasn outn pcas topn vdd sg13_lv_pmos w={wpcas} l=0.5u ng={npcas}
xmpcasp outp pcas topp vdd sg13_lv_pmos w={wpcas} l=0.5u ng={npcas}

* CMFB differential-difference pair
xmncmtaila cmta nbias vss vss sg13_lv_nmos w={wct} l=1.0u ng={nct}
xmncmtailb cmtb nbias vss vss sg13_lv_nmos w={wct} l=1.0u ng={nct}
xmncmoa cmx outp cmta vss sg13_lv_nmos w={wcp} l={lcm} ng={ncp}
xmncmra cmc vcm cmta vss sg13_lv_nmos w={wcp} l={lcm} ng={ncp}
xmncmob cmx outn cmtb vss sg13_lv_nmos w={wcp} l={lcm} ng={ncp}
xmncmrb cmc vcm cmtb vss sg13_lv_nmos w={wcp} l={lcm} ng={ncp}
xmpcmdiode cmc cmc vddi vdd sg13_lv_pmos w={wcd} l=1.0u ng={ncd}
xmpcmx cmx cmx vddi vdd sg13_lv_pmos w={wcd} l=1.0u ng={ncd}
.ends ota1_core
