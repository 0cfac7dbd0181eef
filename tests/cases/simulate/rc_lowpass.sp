* rc_lowpass: corner of the lowpass cell and a divider that reads vdd
vin in 0 dc {vdd} ac 1
xfilter in out lowpass

* three quarters of vdd
rtop in mid 1k
rbottom mid 0 3k

.control
op
let mid_v = v(mid)
echo "mid_v = $&mid_v"
ac dec 1000 10k 10meg
let gain = db(v(out))
meas ac corner_hz when gain=-3.0103 cross=1
.endc
.end
