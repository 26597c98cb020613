* Edge delay check: 700 ps from a rising input edge, 900 ps from a falling one
VP inp 0 PWL(0 -0.1 200p -0.1 450p 0.1)
VN inn 0 0
VO out 0 PWL(0 0 925p 0 1125p 1.8)

.control
set num_threads=1
let vhalf = 0.9

* The input crosses zero at 325 ps, and OUT crosses vhalf at 1025 ps or 1225 ps.
foreach start -1 1
  let finish = -1 * $start
  let first = 0.1 * $start
  let last = 0.1 * finish
  alter @vp[pwl] = [ 0 $&first 200p $&first 450p $&last ]
  if $start lt 0
    alter @vo[pwl] = [ 0 0 925p 0 1125p 1.8 ]
  else
    alter @vo[pwl] = [ 0 1.8 1125p 1.8 1325p 0 ]
  end
  tran 10p 3n 0 20p
  .include ../../benches/edge.inc
  if $start lt 0
    echo "rise_ns = $&tpd"
  else
    echo "fall_ns = $&tpd"
  end
end
.endc
.end
