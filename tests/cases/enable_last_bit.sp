* Enable check: as enable_known, with the last counted bit (107, a zero) inverted as well
APAT %v([pattern]) prbs
.model prbs filesource (file="prbs7_400.tbl" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
ADEL %v([late]) late
.model late filesource (file="prbs7_400.tbl" amploffset=[0] amplscale=[1]
+ timeoffset=1.2e-9 timescale=1 timerelative=false amplstep=false)

VEN en 0 PWL(0 0 20n 0 20.1n 1.8)
VGATE gate 0 PWL(0 0 60n 0 60.01n 1)

* Each window is 1 ns wide around the output sample of one bit: bits 2 and 5 kick OUT high while
* EN is low, bits 34 and 107 (zeros) and bit 40 (a one) are inverted.
VKICK kick 0 PWL(0 0 6.95n 0 6.96n 1.8 7.95n 1.8 7.96n 0 14.45n 0 14.46n 1.8 15.45n 1.8 15.46n 0)
VFLIP flip 0 PWL(0 1 86.95n 1 86.96n -1 87.95n -1 87.96n 1 101.95n 1 101.96n -1 102.95n -1 102.96n 1
+ 269.45n 1 269.46n -1 270.45n -1 270.46n 1)

BP inp 0 V = 0.1 * v(pattern)
VN inn 0 0
BO out 0 V = v(gate) * (0.9 + 0.9 * v(late) * v(flip)) + v(kick)

.control
set num_threads=1
let half = 0.9
let bit = 2.5e-9
let spacing = 5e-12
let lastcentre = 107.5 * bit

tran 5p 273n 0 20p
.include ../../benches/enable.inc
let tpd_ns = $delay * 1e9
echo "tpd_ns = $&tpd_ns"
echo "enable_ns = $enable"
echo "held_bits = $held"
echo "spurious_bits = $spurious"
.endc
.end
