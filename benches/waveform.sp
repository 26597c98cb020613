* Piadif received waveform: PRBS-7 at 400 Mb/s, +-100 mV at CM 0.9 V, written out for the datasheet
.include fixture.inc

.param vsup={vdd} amp=0.1 kdrv=2 tbit=2.5n
.param tclock={tbit / 2 + 1n}
.option method=gear

VCM cm 0 0.9
VEN en 0 {vsup}
APAT %v([pattern]) prbs
.model prbs filesource (file="$ROOT/tests/cases/prbs7_400.tbl" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)

.control
* Constants are set before any analysis to place them in the const plot, which every later plot can read.
let half = 0.5 * @vdd[dc]
let bit = 2.5e-9
let spacing = 5e-12
let firstcentre = 8.5 * bit
let lastcentre = firstcentre + 126 * bit

* Scale the source by the termination at this corner
.include termination.inc

save v(inp) v(inn) v(out)
tran 5p 340n 0 20p

* Input and output at the simulator's own time points, one time column under a header line.
* The file goes into the run folder, which is the current directory of the run.
let vin = v(inp) - v(inn)
let vout = v(out)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata waveform.txt vin vout
let points = length(time)
echo "points = $&points"

.include errors.inc
echo "errors = $errors"
.endc
.end
