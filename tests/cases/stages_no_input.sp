* Stage times check: an input that never crosses zero fails every stage
VIN vin 0 -0.1
VFOLD fold 0 PWL(0 0.1 500p 0.1 700p -0.1)
VLATCH latch 0 PWL(0 1 800p 1 1000p -1)
VOX ox 0 PWL(0 1.8 1000p 1.8 1400p 0)
VOUT out 0 PWL(0 0 1200p 0 1400p 1.8)

.control
set num_threads=1
let vhalf = 0.9
tran 5p 2n 0 10p
let vin = v(vin)
let fold = v(fold)
let latch = v(latch)
let ox = v(ox)
let outv = v(out)
let rising = 1
.include ../../benches/stages.inc
.endc
.end
