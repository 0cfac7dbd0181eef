* divider with a load capacitor, tau = 5 ns
.subckt rc in out
r1 in out 10k
r2 out 0 10k
c1 out 0 1p
.ends
