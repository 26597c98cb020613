* Piadif delay: single edges both ways, +-200 mV at CM 0.9 V
.include fixture.inc

.param vsup={vdd} amp=0.2 kdrv=2 tbit=2.5n tclock=1
.option method=gear

VCM cm 0 0.9
VEN en 0 {vsup}
VPAT pattern 0 PWL(0 -1 200p -1 450p 1)

.control
save v(inp) v(inn) v(out) v(srcp) v(vdd)

* Termination scaling
op
let rterm = (v(inp) - v(inn)) / ((v(srcp) - v(inp)) / 50)
let kdrv = (rterm + 100) / rterm
alterparam kdrv = $&kdrv
reset

* Each edge starts from the operating point on its own side, which is the fully
* settled state before the edge.

* Rising edge
tran 10p 3n 0 20p
let vhalf = 0.5 * v(vdd)[0]
let vin = v(inp) - v(inn)
let tinr = -1
let toutr = -1
meas tran tinr when vin=0 rise=1
if tinr gt 0
  meas tran toutr when v(out)=$&vhalf rise=1 td=$&tinr
end
let tpd = 99
if toutr gt tinr
  if tinr gt 0
    let tpd = (toutr - tinr) * 1e9
  end
end
set rise = $&tpd

* Falling edge
alter @vpat[pwl] = [ 0 1 200p 1 450p -1 ]
tran 10p 3n 0 20p
let vhalf = 0.5 * v(vdd)[0]
let vin = v(inp) - v(inn)
let tinf = -1
let toutf = -1
meas tran tinf when vin=0 fall=1
if tinf gt 0
  meas tran toutf when v(out)=$&vhalf fall=1 td=$&tinf
end
let tpd = 99
if toutf gt tinf
  if tinf gt 0
    let tpd = (toutf - tinf) * 1e9
  end
end
set fall = $&tpd

* Worse edge
let tpd_rise_ns = $rise
let tpd_fall_ns = $fall
let tpd_ns = tpd_rise_ns
if tpd_fall_ns gt tpd_ns
  let tpd_ns = tpd_fall_ns
end
echo "tpd_rise_ns = $&tpd_rise_ns"
echo "tpd_fall_ns = $&tpd_fall_ns"
echo "tpd_ns = $&tpd_ns"
.endc
.end
