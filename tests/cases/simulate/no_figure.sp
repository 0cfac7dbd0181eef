* no_figure: a deck that simulates and prints nothing
vin in 0 1
rload in 0 1k
.control
op
.endc
.end
