* nan_figure: one good figure and one that is not a number
vin in 0 1
rload in 0 1k
.control
op
let current_ma = -i(vin) * 1e3
echo "current_ma = $&current_ma"
echo "ratio = nan"
.endc
.end
