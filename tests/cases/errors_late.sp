* Error count check: PRBS-7 received 3 ns late, more than a bit, with no errors
APAT %v([pattern]) prbs
.model prbs filesource (file="prbs7_400.tbl" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
ADEL %v([late]) late
.model late filesource (file="prbs7_400.tbl" amploffset=[0] amplscale=[1]
+ timeoffset=3e-9 timescale=1 timerelative=false amplstep=false)

BP inp 0 V = 0.1 * v(pattern)
VN inn 0 0
BO out 0 V = 0.9 + 0.9 * v(late)

.control
set num_threads=1
let half = 0.9
let bit = 2.5e-9
let spacing = 5e-12
let firstcentre = 8.5 * bit
let lastcentre = firstcentre + 126 * bit

set delay = -1
tran 5p 340n 0 20p
.include ../../benches/errors.inc
let tpd_ns = $delay * 1e9
echo "tpd_ns = $&tpd_ns"
echo "errors = $errors"
.endc
.end
