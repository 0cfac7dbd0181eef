* A conductance of 1 pS from every node to ground. Extractions of one layout differ in the order of their
* nodes, and on some of them gmin and source stepping failed without it: core_ac at ff_1v32_m40c fell into
* ngspice's transient fallback and ran for over 20 minutes (with 1 fS it settled on an output common mode of
* 0.83 V), ac there had not finished after 30 minutes in a CI run, and a partial run of the wake bench at
* ff_1v32_m40c gave no operating point.
.option rshunt=1e12
