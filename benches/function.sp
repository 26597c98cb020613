* Piadif function: enable, then PRBS-7 at 400 Mb/s, +-100 mV at CM 0.9 V
.include fixture.inc

.param vsup={vdd} amp=0.1 kdrv=2 tbit=2.5n
.param tenable=20n tstart=420n tclock={tstart + tbit / 2 + 1n}
.option method=gear

VCM cm 0 0.9
VEN en 0 PWL(0 0 {tenable} 0 {tenable + 100p} {vsup})
APAT %v([pattern]) prbs
.model prbs filesource (file="$ROOT/tests/cases/prbs7_400.tbl" amploffset=[0] amplscale=[1]
+ timeoffset={tstart} timescale=1 timerelative=false amplstep=false)

.control
* Constants are set before any analysis to place them in the const plot, which every later plot can read.
let half = 0.5 * @vdd[dc]
let bit = 2.5e-9
let spacing = 5e-12
let firstcentre = 420e-9 + 8.5 * bit
let lastcentre = firstcentre + 126 * bit

* Scale the source by the termination at this corner
.include termination.inc
print rterm

save v(inp) v(inn) v(out)
tran 5p 780n 0 10p
.include errors.inc
echo "errors = $errors"
.endc
.end
