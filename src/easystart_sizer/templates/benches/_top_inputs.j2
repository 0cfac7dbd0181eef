* inputs at vcmi, offset found by a DC servo in the first operating point and then held fixed
vofs cmia vcmi {offset/2}
vofsn cmib vcmi {-offset/2}
eerr err 0 outp outn 1
rlp err lp 1g
clp lp 0 1
einp inpa cmia lp 0 {-0.5*servo}
einn inna cmib lp 0 {0.5*servo}

* The differential output has no restoring force in open loop, so after a power-down it stays
* where the discharge left it, and under mismatch that moves the common mode. Feedback of 0.1
* holds it near zero (a loop about ft/10 wide) and leaves the common-mode loop alone.
.param hold = 0.1
eholdp inp inpa outp outn {-0.5*hold}
eholdn inn inna outp outn {0.5*hold}

* reference run only, pulls pbias down for 100 ns to start the reference without the start-up device
ikick xdut.pbias 0 pwl(0 0 10n {2u*kick} 100n {2u*kick} 110n 0)