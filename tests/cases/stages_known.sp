* Stage times check: known crossings 300, 600, 900 and 1000 ps after the input, printed as a
* rising edge, then with OX later and a latch that never crosses, printed as a falling edge
VIN vin 0 PWL(0 -0.1 200p -0.1 400p 0.1)
VFOLD fold 0 PWL(0 0.1 500p 0.1 700p -0.1)
VLATCH latch 0 PWL(0 1 800p 1 1000p -1)
VOX ox 0 PWL(0 1.8 1000p 1.8 1400p 0)
VOUT out 0 PWL(0 0 1200p 0 1400p 1.8)

.control
set num_threads=1
let vhalf = 0.9

* Rising edge: the input crosses at 300 ps, the fold at 600 ps, the latch at 900 ps, OX at
* 1200 ps and OUT at 1300 ps
tran 5p 2n 0 10p
let vin = v(vin)
let fold = v(fold)
let latch = v(latch)
let ox = v(ox)
let outv = v(out)
let rising = 1
.include ../../benches/stages.inc
destroy all

* The same input printed as a falling edge, OX crossing at 1500 ps, and a latch held high
alter @vox[pwl] = [ 0 1.8 1300p 1.8 1700p 0 ]
alter @vlatch[pwl] = [ 0 1 3n 1 ]
tran 5p 2n 0 10p
let vin = v(vin)
let fold = v(fold)
let latch = v(latch)
let ox = v(ox)
let outv = v(out)
let rising = 0
.include ../../benches/stages.inc
.endc
.end
