* PRBS-7 at each common mode in $grid, for the control block of a deck on prbs_source.inc.
* It reads the vector supply. The errors at the first and last common mode are left in the
* variables lowend and highend, and the standing current's extremes in standingmin and standingmax.

* Constants are set before any analysis to place them in the const plot, which every later plot can read.
let half = 0.5 * supply
let bit = 2.5e-9
let spacing = 5e-12
let firstcentre = 8.5 * bit
let lastcentre = firstcentre + 126 * bit

* The largest step is a third of the source's 150 ps edge (20% to 80%). At ss_cold it gave the
* same errors and delays within 1 ps of a 20 ps step, in 29% less CPU time.
let maxstep = 50e-12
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
  * The step of 5 ps is the resampling step of errors.inc, which spacing must equal.
  save v(inp) v(inn) v(out) i(vdd)
  alter vcm dc = $cm
  tran 5p 340n 0 $&maxstep

  * Supply current over the counted bits
  let isupply = -i(vdd)
  let iavg = -1
  meas tran iavg avg isupply from=20n to=337.5n
  let idd_ma = 9999
  if iavg gt 0
    let idd_ma = 1e3 * iavg
  end
  print idd_ma

  * errors.inc leaves the delay that it sampled with in the variable delay, in seconds. The
  * vector tpd stays behind in the transient's plot once linearize has made a new one.
  set delay = -1
  .include errors.inc
  let tpd_ns = 99
  if $delay gt 0
    let tpd_ns = 1e9 * $delay
  end
  print tpd_ns
  echo "errors = $errors"

  if $started eq 0
    set lowend = $errors
    set started = 1
  end
  set highend = $errors
  destroy all
end
