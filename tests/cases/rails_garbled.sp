* Rails check: a node that was not saved, pairs that do not come in twos, a transient cut short
VDD vdd 0 1.8
VSS vss 0 0
VA a 0 PWL(0 0 10n 1.8 20n 2.05 30n 1.8)
VB b 0 PWL(0 0 15n 0 20n -0.12 25n 0)

.control
set num_threads=1
save a b vdd vss
tran 0.1n 40n

* Node lost, read as a net and as a pair
set nets = ( a lost b )
set pairs = ( a b  lost vdd )
let tfinal = 40n
.include ../../benches/rails.inc
echo "lost_over_mv = $over"
echo "lost_under_mv = $under"
echo "lost_stress_v = $stress"

* Odd pair list
set nets = ( a b )
set pairs = ( a b  vdd )
.include ../../benches/rails.inc
echo "odd_over_mv = $over"
echo "odd_stress_v = $stress"

* Transient stopped at 40 ns of 50 ns
set pairs = ( a b )
let tfinal = 50n
.include ../../benches/rails.inc
echo "early_over_mv = $over"
echo "early_under_mv = $under"
echo "early_stress_v = $stress"
.endc
.end
