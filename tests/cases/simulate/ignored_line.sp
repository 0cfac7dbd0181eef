* ignored_line: a resistor with one node, which ngspice drops with a warning and runs on
vin in 0 {vdd}
rload in 0 1k
rbroken in
.control
op
print v(in)
.endc
.end
