* modulator loop bench: ideal switched-capacitor loop, single-ended equivalent of the differential one
* The ideal switches, opamps, comparator and DAC belong to this test only and model no cell of the design.
.param vfs = 0.4
* not 0.3 of full scale, where the quantizer input comes within rounding of zero and the bits turn on noise
.param vin = {0.31 * vfs}

* non-overlapping two-phase clocks at 5 MHz
vph1 ph1 0 pulse(0 1 2n 1n 1n 95n 200n)
vph2 ph2 0 pulse(0 1 102n 1n 1n 95n 200n)
* the latch starts in its reset state (+vfs) and first strobes in the second period's ph1
vstrobe strobe 0 pulse(0 1 240n 1n 1n 20n 200n)
* 1 kohm keeps every RC near 1 ns, which the solver follows. At 1 ohm the steps ring by about a millivolt.
.model switch sw vt=0.5 vh=0 ron=1k roff=1e12

vu u 0 {vin}

* first integrator, cs/ci = b1 = a1
s1 u cs_in ph1 0 switch
s2 dac cs_in ph2 0 switch
s3 cs_out 0 ph1 0 switch
s4 cs_out g1 ph2 0 switch
cs cs_in cs_out 550f
ci g1 x1 1.1p
e1 x1 0 0 g1 1e6

* second integrator, cx/ci2 = c = 1 and cu/ci2 = b2 = a2
s5 x1 cx_in ph1 0 switch
s6 0 cx_in ph2 0 switch
s7 cx_out 0 ph1 0 switch
s8 cx_out g2 ph2 0 switch
cx cx_in cx_out 1p
s9 u cu_in ph1 0 switch
s10 dac cu_in ph2 0 switch
s11 cu_out 0 ph1 0 switch
s12 cu_out g2 ph2 0 switch
cu cu_in cu_out 1.5p
ci2 g2 x2 1p
e2 x2 0 0 g2 1e6

* comparator, latch and DAC
bcompare decision 0 v = v(x2) >= 0 ? vfs : -vfs
s13 decision held strobe 0 switch
chold held 0 1p ic={vfs}
edac dac 0 held 0 1

.options method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.2n 8u 0 0.5n uic
wrdata loop_bench.txt v(x1) v(dac) v(x2)
.endc
.end
