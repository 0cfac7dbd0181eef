* A conductance of 1 pS from every node to ground. On one extraction of the core, set apart from another only
* by the order of its nodes, gmin and source stepping failed without it, and ngspice's transient fallback ran for
* over 20 minutes or, with 1 fS, settled on an output common mode of 0.83 V.
.option rshunt=1e12
