* aglay_tap: current between the rails at the corner supply
xdut vdd 0 aglay_tap
vdd vdd 0 {vdd}
.control
set num_threads=1
op
let current_na = abs(i(vdd)) * 1e9
echo "rail_current_na = $&current_na"
.endc
.end
