* Error count check: the transient stops at 337.3 ns, before the last output sample at 337.45 ns
APAT %v([pattern]) prbs
.model prbs filesource (file="prbs7_400.tbl" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
ADEL %v([late]) late
.model late filesource (file="prbs7_400.tbl" amploffset=[0] amplscale=[1]
+ timeoffset=1.2e-9 timescale=1 timerelative=false amplstep=false)

BP inp 0 V = 0.1 * v(pattern)
VN inn 0 0
BO out 0 V = 0.9 + 0.9 * v(late)

* A current that has no solution from 337.3 ns on, so the transient stops there
* with timestep too small.
RSTUCK stuck 0 1
BSTUCK 0 stuck I = time < 337.3n ? 0 : (v(stuck) > 0.5 ? -1 : 1)

.control
set num_threads=1
let half = 0.9
let bit = 2.5e-9
let spacing = 5e-12
let firstcentre = 8.5 * bit
let lastcentre = firstcentre + 126 * bit

tran 5p 340n 0 20p
let end_ns = time[length(time) - 1] * 1e9
echo "end_ns = $&end_ns"
.include ../../benches/errors.inc
echo "errors = $errors"
.endc
.end
