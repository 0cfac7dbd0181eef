* bias_gen for the output-range study, attempt 4: netlist/bias_gen.spice with the pcas diode 7.2 um wide instead of 1.2 um,
* so that the pcas line sits higher and the PMOS cascodes keep their vds with an output 0.2 V above vcm

.subckt bias_gen vdd vss en nbias pbias pcas nref nstart

* enable inverter and supply header
xmpinv enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmninv1 enb en inv1 vss sg13_lv_nmos w=0.5u l=0.5u ng=1
xmninv2 inv1 en vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
xmphdr vddb enb vdd vdd sg13_lv_pmos w=4u l=0.3u ng=2

* reference: the sense device's gate-source voltage across the resistor
xmpdiode pbias pbias vddb vdd sg13_lv_pmos w=2u l=1.0u ng=1
xmpmirror nstart pbias vddb vdd sg13_lv_pmos w=2u l=1.0u ng=1
xmnfollow pbias nstart nref vss sg13_lv_nmos w=2u l=4.0u ng=1
xmnsense nstart nref vss vss sg13_lv_nmos w=1u l=10.0u ng=1
xrref0 nref rref_1 vss rppd w=0.5u l=51.0u
xrref1 rref_1 rref_2 vss rppd w=0.5u l=51.0u
xrref2 rref_2 rref_3 vss rppd w=0.5u l=51.0u
xrref3 rref_3 rref_4 vss rppd w=0.5u l=51.0u
xrref4 rref_4 rref_5 vss rppd w=0.5u l=51.0u
xrref5 rref_5 rref_6 vss rppd w=0.5u l=51.0u
xrref6 rref_6 rref_7 vss rppd w=0.5u l=51.0u
xrref7 rref_7 rref_8 vss rppd w=0.5u l=51.0u
xrref8 rref_8 rref_9 vss rppd w=0.5u l=51.0u
xrref9 rref_9 rref_10 vss rppd w=0.5u l=51.0u
xrref10 rref_10 rref_11 vss rppd w=0.5u l=51.0u
xrref11 rref_11 rref_12 vss rppd w=0.5u l=51.0u
xrref12 rref_12 rref_13 vss rppd w=0.5u l=51.0u
xrref13 rref_13 rref_14 vss rppd w=0.5u l=51.0u
xrref14 rref_14 rref_15 vss rppd w=0.5u l=51.0u
xrref15 rref_15 rref_16 vss rppd w=0.5u l=51.0u
xrref16 rref_16 rref_17 vss rppd w=0.5u l=51.0u
xrref17 rref_17 rref_18 vss rppd w=0.5u l=51.0u
xrref18 rref_18 rref_19 vss rppd w=0.5u l=51.0u
xrref19 rref_19 rref_20 vss rppd w=0.5u l=51.0u
xrref20 rref_20 vss vss rppd w=0.5u l=51.0u

* start-up, on only while pbias sits far above nstart
xmnstart pbias pbias nstart vss sg13_lv_nmos w=0.5u l=8.0u ng=1

* nbias diode fed by two fingers and a stack of three, 7/3 of the pbias finger current
xmpnb nbias pbias vddb vdd sg13_lv_pmos w=4u l=1.0u ng=2
xmpnbs1 nbs1 pbias vddb vdd sg13_lv_pmos w=2u l=1.0u ng=1
xmpnbs2 nbs2 pbias nbs1 vdd sg13_lv_pmos w=2u l=1.0u ng=1
xmpnbs3 nbias pbias nbs2 vdd sg13_lv_pmos w=2u l=1.0u ng=1
xmnnb nbias nbias vss vss sg13_lv_nmos w=2u l=1.0u ng=1

* PMOS cascode line
xmnpc1 pcs nbias vss vss sg13_lv_nmos w=2u l=1.0u ng=1
xmnpc2 pcas nbias pcs vss sg13_lv_nmos w=2u l=1.0u ng=1
xmppc pcas pcas vddb vdd sg13_lv_pmos w=7.2u l=10.0u ng=1

* storage and compensation
xcnbias nbias vss cap_cmim w=10.0u l=10.0u
xcpbias pbias vdd cap_cmim w=7.0u l=7.0u
xcpcas pcas vdd cap_cmim w=7.0u l=7.0u
xcnstart nstart vss cap_cmim w=10.0u l=10.0u
.ends bias_gen
