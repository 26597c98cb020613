* Error count check: an output that never switches gives no delay, so the count fails
APAT %v([pattern]) prbs
.model prbs filesource (file="prbs7_400.tbl" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)

BP inp 0 V = 0.1 * v(pattern)
VN inn 0 0
VO out 0 0

.control
set num_threads=1
let half = 0.9
let bit = 2.5e-9
let spacing = 5e-12
let firstcentre = 8.5 * bit
let lastcentre = firstcentre + 126 * bit

tran 5p 340n 0 20p
.include ../../benches/errors.inc
echo "errors = $errors"
.endc
.end
