* divider: a kit rppd resistor over an ideal one, at the corner's supply
vin in 0 {vdd}
xtop in out 0 rppd w=1u l=10u
rbottom out 0 {rbottom}
.control
op
let out_v = v(out)
echo "out_v = $&out_v"
wrdata divider_out.txt v(out)
.endc
.end
