* Error count check: PRBS-7 received 1.2 ns late with counted bits 60, 61 and 100 inverted
APAT %v([pattern]) prbs
.model prbs filesource (file="prbs7_400.tbl" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
ADEL %v([late]) late
.model late filesource (file="prbs7_400.tbl" amploffset=[0] amplscale=[1]
+ timeoffset=1.2e-9 timescale=1 timerelative=false amplstep=false)

* Each window is 1 ns wide around the output sample of one counted bit.
VFLIP flip 0 PWL(0 1 171.75n 1 171.76n -1 172.75n -1 172.76n 1 174.25n 1 174.26n -1 175.25n -1 175.26n 1
+ 271.75n 1 271.76n -1 272.75n -1 272.76n 1)

BP inp 0 V = 0.1 * v(pattern)
VN inn 0 0
BO out 0 V = 0.9 + 0.9 * v(late) * v(flip)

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
