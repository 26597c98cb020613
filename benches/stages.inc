* Stage times of one edge, for the control block of the breakdown bench.
* It reads the vectors vin, fold, latch, ox, outv, vhalf and rising (1 for a rising input edge,
* 0 for a falling one). It prints rise_fold_ps, rise_latch_ps, rise_ox_ps and rise_out_ps, or the
* same with fall: the time from the input's zero crossing to the first crossing of each stage after
* it (fold and latch through zero, OX and OUT through vhalf), or 9999 when the input or that stage
* does not cross.
let tin = -1
let tfold = -1
let tlatch = -1
let tox = -1
let tout = -1
meas tran tin when vin=0 cross=1
if tin gt 0
  meas tran tfold when fold=0 cross=1 td=$&tin
  meas tran tlatch when latch=0 cross=1 td=$&tin
  meas tran tox when ox=$&vhalf cross=1 td=$&tin
  meas tran tout when outv=$&vhalf cross=1 td=$&tin
end

* A failed meas keeps its old value, so each stage is judged against the input's time
let times = vector(4)
let times[0] = tfold
let times[1] = tlatch
let times[2] = tox
let times[3] = tout
let ps = (times - tin) * 1e12 * (times gt tin) + 9999 * (times le tin)
if tin le 0
  let ps = ps * 0 + 9999
end
let fold_ps = ps[0]
let latch_ps = ps[1]
let ox_ps = ps[2]
let out_ps = ps[3]
if rising
  echo "rise_fold_ps = $&fold_ps"
  echo "rise_latch_ps = $&latch_ps"
  echo "rise_ox_ps = $&ox_ps"
  echo "rise_out_ps = $&out_ps"
else
  echo "fall_fold_ps = $&fold_ps"
  echo "fall_latch_ps = $&latch_ps"
  echo "fall_ox_ps = $&ox_ps"
  echo "fall_out_ps = $&out_ps"
end
