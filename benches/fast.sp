* Piadif PRBS-7 at 600 Mb/s, +-100 mV at the pins, at CM 0.1 V and VDD - 0.1 V
.include fixture.inc

.param vsup={vdd} amp=0.1 kdrv=2 tbit={1 / 600e6}
.param tclock={tbit / 2 + 1n}
.option method=gear

VCM cm 0 0.1
VEN en 0 {vsup}
APAT %v([pattern]) prbs
.model prbs filesource (file="$ROOT/tests/cases/prbs7_600.tbl" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)

.control
* Constants are set before any analysis to place them in the const plot, which every later plot can read.
let supply = @vdd[dc]
let half = 0.5 * supply
let bit = 1 / 600e6
let spacing = 5e-12
let firstcentre = 8.5 * bit
let lastcentre = firstcentre + 126 * bit
let level = supply - 0.1
set ends = ( 0.1 $&level )

foreach cm $ends
  echo
  echo Common mode $cm V

  * Source scaled by the termination at this point
  save v(inp) v(inn) v(srcp)
  alter vcm dc = $cm
  .include termination.inc

  * Reset drops the save list and the altered source, so both are set again.
  save v(inp) v(inn) v(out)
  alter vcm dc = $cm
  tran 5p 230n 0 20p

  .include errors.inc
  echo "errors = $errors"
  destroy all
end
.endc
.end
