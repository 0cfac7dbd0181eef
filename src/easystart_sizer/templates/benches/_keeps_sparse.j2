* Under ngspice's KLU solver, which the sign-off configuration sets for every bench, runs of this deck on some
* extractions stall for many minutes (operating points that fall through gmin and source stepping, or a
* transient that makes no progress), where Sparse 1.3 takes seconds to a minute, so the deck keeps Sparse 1.3.