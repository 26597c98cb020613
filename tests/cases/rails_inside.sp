* Rails check: every node inside the rails, 1.4 V at most across a pair
VDD vdd 0 1.8
VSS vss 0 0
VA a 0 PWL(0 0.2 10n 1.6 20n 0.2)
VB b 0 PWL(0 1.6 10n 0.2 20n 1.6)

.control
set num_threads=1
set nets = ( a b )
set pairs = ( a b )
save $nets vdd vss
tran 0.1n 20n
let tfinal = 20n
.include ../../benches/rails.inc
echo "over_vdd_mv = $over"
echo "under_vss_mv = $under"
echo "stress_v = $stress"
.endc
.end
