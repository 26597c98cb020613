* Piadif PRBS-7 at 400 Mb/s, +-100 mV at the pins, over the common-mode grid
.include fixture.inc

.param vsup={vdd} amp=0.1 kdrv=2 tbit=2.5n
.param tclock={tbit / 2 + 1n}
.option method=gear

VCM cm 0 0.1
VEN en 0 {vsup}
APAT %v([pattern]) prbs
.model prbs filesource (file="$ROOT/tests/cases/prbs7_400.tbl" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)

.control
* Constants are set before any analysis to place them in the const plot, which every later plot can read.
let supply = @vdd[dc]
let half = 0.5 * supply
let bit = 2.5e-9
let spacing = 5e-12
let firstcentre = 8.5 * bit
let lastcentre = firstcentre + 126 * bit

* Common-mode grid from the supply
set grid = ( )
let n = 0
let level = 0.1
while level lt supply - 0.1 + 1e-3
  if (n % 4 eq 0) | ((n ge 8) & (n le 16))
    set grid = ( $grid $&level )
    let top = level
  end
  let n = n + 1
  let level = 0.1 + 0.05 * n
end
if top lt supply - 0.1 - 1e-3
  let level = supply - 0.1
  set grid = ( $grid $&level )
end
echo Common-mode grid $grid V

set started = 0
set lowend = 127
set highend = 127
set standingmax = 0
set standingmin = 1e9
foreach cm $grid
  echo
  echo Common mode $cm V

  * Termination and standing current from one operating point
  * We read the current of HA and HB in the fold's PMOS cascodes, which carry all of it and
  * stay schematic when the core is drawn. Saving them keeps their currents in the operating
  * point's plot after the reset.
  save v(inp) v(inn) v(srcp) @m.xdut.xfold.xmpc1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xfold.xmpc2.msky130_fd_pr__pfet_01v8[id]
  alter vcm dc = $cm
  .include termination.inc
  let cascodes = abs(@m.xdut.xfold.xmpc1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xfold.xmpc2.msky130_fd_pr__pfet_01v8[id])
  let standing_ua = 1e6 * cascodes
  print standing_ua
  if standing_ua gt $standingmax
    set standingmax = $&standing_ua
  end
  if standing_ua lt $standingmin
    set standingmin = $&standing_ua
  end

  * Reset drops the save list and the altered source, so both are set again.
  save v(inp) v(inn) v(out) i(vdd)
  alter vcm dc = $cm
  tran 5p 340n 0 20p

  * Supply current over the counted bits
  let isupply = -i(vdd)
  let iavg = -1
  meas tran iavg avg isupply from=20n to=337.5n
  let idd_ma = 9999
  if iavg gt 0
    let idd_ma = 1e3 * iavg
  end
  print idd_ma

  .include errors.inc
  echo "errors = $errors"

  if $started eq 0
    set lowend = $errors
    set started = 1
  end
  set highend = $errors
  destroy all
end

* Worst of the ends and spread of the standing current
echo
let errors_ends = $lowend
if $highend gt $lowend
  let errors_ends = $highend
end
print errors_ends
let standing_ratio = 9999
if $standingmin gt 0
  let standing_ratio = $standingmax / $standingmin
end
print standing_ratio
.endc
.end
