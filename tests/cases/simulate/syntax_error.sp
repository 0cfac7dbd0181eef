* syntax_error: an unclosed brace, on which ngspice stops
vin in 0 dc {vdd
rload in 0 1k
.control
op
print v(in)
.endc
.end
