* ota1_core with a common-gate booster and an ideal common-mode loop, for the output-range study
* derived from netlist/ota1_core.spice; the behavioural source holds the output common mode at vcm

.subckt ota1_core vdd vss en inp inn outp outn vcm nbias pbias pcas
+ wb=4u lb=4u nb=2 lm=1u ws=0.5u ld=10u lc=3u wsrc=8u nsrc=4 wst=8u nst=4 wpcas=4u npcas=2
* sizes of the CMFB that this netlist leaves out, so that the study deck drives both netlists alike
+ wct=2u nct=1 wcd=4u ncd=2 wcp=2u ncp=1 lcm=2u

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

* ideal common-mode loop in place of the CMFB, an analysis bound and never a design
bcmfb cmc 0 v = max(0.2, min(1.0, 0.6 + 30 * ((v(outp) + v(outn)) / 2 - v(vcm))))
.ends ota1_core
