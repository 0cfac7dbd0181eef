* failed_measure: a gain that never reaches the level the measure waits for
vin in 0 dc 0 ac 1
rseries in out 1k
cout out 0 1n
.control
ac dec 20 1k 10meg
let gain = db(v(out))
meas ac corner_hz when gain=-3.0103 cross=1
meas ac rise_hz when gain=10 cross=1
.endc
.end
