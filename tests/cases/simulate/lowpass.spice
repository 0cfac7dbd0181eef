* lowpass: series resistor into a 20 um by 20 um MIM capacitor
.subckt lowpass in out
rseries in out {rseries}
xc out 0 cap_cmim w=20u l=20u
.ends lowpass
