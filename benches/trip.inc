* Trip points at the common modes in $modes, for the control block of a trip deck
save v(inp) v(inn) v(srcp)

* signoff runs ngspice with ngbehavior=hsa, where a dc sweep solves
* every point from scratch, so the latch forgets its state inside the
* hysteresis. We sweep with slow ramps in a transient instead. A time step moves
* the pins by at most 3 mV in the coarse pass and 0.1 mV in the fine pass, and
* the trip points come out within about 0.1 mV of a dc sweep that keeps its state.

* Results
let hyst_min_mv = 999
let hyst_max_mv = 0
let worst_trip_mv = 0
let failed = 0

* Ramp timing, in volts at the pins and seconds. These vectors are made before
* the first analysis, so they sit in the const plot and every later plot sees them.
let edge = 0.05
let coarse = 0.003
let coarse_time = 50e-9
let ramp = coarse_time * 2 * edge / coarse
let move = 20e-9
let settle = 60e-9
let block = settle + 2 * ramp
let margin = 0.0035
let fine = 1e-4
let fine_time = 50e-9
let window = fine_time * 2 * margin / fine
let slew = 2 * fine_time
let fine_block = settle + 3 * slew + 2 * window
let level = 0
let t = 0
let k = 0
set vhalf = $&vhalf

* Source scaled by the termination, so that the levels below are at the pins
.include termination.inc
save v(inp) v(inn) v(out)

* Coarse pass
set common = "0 0.1"
let level = -edge
set wave = "0 $&level"
let t = 0
foreach mode $modes
  let t = t + move
  set common = "$common $&t $mode"
  set wave = "$wave $&t $&level"
  let t = t + settle - move
  set wave = "$wave $&t $&level"
  let t = t + ramp
  let level = edge
  set wave = "$wave $&t $&level"
  let t = t + ramp
  let level = -edge
  set wave = "$wave $&t $&level"
  set common = "$common $&t $mode"
end
alter @vcm[pwl] = [ $common ]
alter @vpat[pwl] = [ $wave ]
tran 1n $&t 0 $&coarse_time

* Fine windows around the coarse trip points
let vin = v(inp) - v(inn)
set common = "0 0.1"
set wave = "0 $&level"
let k = 0
let t = 0
foreach mode $modes
  * The first 20 ns of a block move the common mode with the input held low. A step
  * of up to 1.8 V kicks the fold nodes, and the latch may toggle while they settle,
  * so the input is held 40 ns more and the search starts with the ramp.
  let start = k * block + settle
  let turn = start + ramp
  let tup = -1
  let tdown = -1
  let up = -1
  let down = -1
  meas tran tup when v(out)=$vhalf rise=1 td=$&start
  meas tran tdown when v(out)=$vhalf fall=1 td=$&turn
  if tup gt start
    if tup lt turn
      meas tran up find vin at=$&tup
    end
  end
  if tdown gt turn
    if tdown lt start + 2 * ramp
      meas tran down find vin at=$&tdown
    end
  end
  if up eq -1
    let failed = 1
    let up = 0
  end
  if down eq -1
    let failed = 1
    let down = 0
  end
  let t = t + move
  set common = "$common $&t $mode"
  set wave = "$wave $&t $&level"
  let t = t + settle - move
  set wave = "$wave $&t $&level"
  let t = t + slew
  let level = up - margin
  set wave = "$wave $&t $&level"
  let t = t + window
  let level = up + margin
  set wave = "$wave $&t $&level"
  let t = t + slew
  let level = down + margin
  set wave = "$wave $&t $&level"
  let t = t + window
  let level = down - margin
  set wave = "$wave $&t $&level"
  let t = t + slew
  let level = -edge
  set wave = "$wave $&t $&level"
  set common = "$common $&t $mode"
  let k = k + 1
end

* Fine pass, 0.1 mV a step
alter @vcm[pwl] = [ $common ]
alter @vpat[pwl] = [ $wave ]
tran 1n $&t 0 $&fine_time
let vin = v(inp) - v(inn)
let k = 0
foreach mode $modes
  let start = k * fine_block + settle + slew
  let turn = start + window + slew
  let tup = -1
  let tdown = -1
  let up = -1
  let down = -1
  meas tran tup when v(out)=$vhalf rise=1 td=$&start
  meas tran tdown when v(out)=$vhalf fall=1 td=$&turn
  let hyst_mv = 999
  let offset_mv = 999
  if tup gt start + fine_time
    if tup lt turn - slew
      if tdown gt turn + fine_time
        if tdown lt turn + window
          meas tran up find vin at=$&tup
          meas tran down find vin at=$&tdown
          let hyst_mv = (up - down) * 1000
          let offset_mv = (up + down) * 500
        end
      end
    end
  end
  if hyst_mv eq 999
    let failed = 1
  else
    if hyst_mv lt hyst_min_mv
      let hyst_min_mv = hyst_mv
    end
    if hyst_mv gt hyst_max_mv
      let hyst_max_mv = hyst_mv
    end
    if abs(up) * 1000 gt worst_trip_mv
      let worst_trip_mv = abs(up) * 1000
    end
    if abs(down) * 1000 gt worst_trip_mv
      let worst_trip_mv = abs(down) * 1000
    end
  end
  echo "common mode $mode V"
  echo "hyst_mv = $&hyst_mv"
  echo "offset_mv = $&offset_mv"
  let k = k + 1
end

* Failing figures when a trip point is missing
if failed
  let hyst_min_mv = 0
  let hyst_max_mv = 999
  let worst_trip_mv = 999
end
echo "hyst_min_mv = $&hyst_min_mv"
echo "hyst_max_mv = $&hyst_max_mv"
echo "worst_trip_mv = $&worst_trip_mv"
