* Edge delay check: outputs that start on the wrong side or never switch must fail
VP inp 0 PWL(0 -0.1 200p -0.1 450p 0.1)
VN inn 0 0
VO out 0 PWL(0 1.8 725p 1.8 925p 0 1225p 0 1425p 1.8)

.control
set num_threads=1
let vhalf = 0.9

* Rising input, OUT starts high and kicks down 500 ps after the input crosses
set start = -1
tran 10p 3n 0 20p
.include ../../benches/edge.inc
echo "kick_rise_ns = $&tpd"

* Falling input, OUT starts low and kicks up before it falls
set start = 1
alter @vp[pwl] = [ 0 0.1 200p 0.1 450p -0.1 ]
alter @vo[pwl] = [ 0 0 725p 0 925p 1.8 1225p 1.8 1425p 0 ]
tran 10p 3n 0 20p
.include ../../benches/edge.inc
echo "kick_fall_ns = $&tpd"

* Rising input, OUT never switches
set start = -1
alter @vp[pwl] = [ 0 -0.1 200p -0.1 450p 0.1 ]
alter @vo[pwl] = [ 0 0 3n 0 ]
tran 10p 3n 0 20p
.include ../../benches/edge.inc
echo "stuck_ns = $&tpd"
.endc
.end
