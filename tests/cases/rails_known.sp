* Rails check: a node 250 mV over VDD, one 120 mV under VSS, 2.17 V across one pair
VDD vdd 0 1.8
VSS vss 0 0
VA a 0 PWL(0 0 10n 1.8 20n 2.05 30n 1.8)
VB b 0 PWL(0 0 15n 0 20n -0.12 25n 0)
XSUB a b sub
.subckt sub p n
R1 p mid 1k
R2 mid n 1k
.ends

.control
set num_threads=1
set nets = ( vdd vss a b xsub.mid )
set pairs = ( a b  a vss  xsub.mid vdd  b vdd )
save $nets
tran 0.1n 40n
let tfinal = 40n
.include ../../benches/rails.inc
echo "over_vdd_mv = $over"
echo "under_vss_mv = $under"
echo "stress_v = $stress"
echo "over at $overnet, under at $undernet, stress across $stresspair"
.endc
.end
