* Piadif delay: single edges both ways, +-200 mV at CM 0.9 V
.include fixture.inc

.param vsup={vdd} amp=0.2 kdrv=2 tbit=2.5n tclock=1
.option method=gear

VCM cm 0 0.9
VEN en 0 {vsup}
VPAT pattern 0 PWL(0 -1 200p -1 450p 1)

.control
save v(inp) v(inn) v(srcp)

.include termination.inc
save v(inp) v(inn) v(out) v(vdd)

* Each edge starts from the operating point on its own side, which is the fully
* settled state before the edge.
set edges = ( )
foreach start -1 1
  let finish = -1 * $start
  alter @vpat[pwl] = [ 0 $start 200p $start 450p $&finish ]
  tran 10p 3n 0 20p
  let vhalf = 0.5 * v(vdd)[0]
  .include edge.inc
  set edges = ( $edges $&tpd )
end

* Worse edge
let tpd_rise_ns = $edges[1]
let tpd_fall_ns = $edges[2]
let tpd_ns = tpd_rise_ns
if tpd_fall_ns gt tpd_ns
  let tpd_ns = tpd_fall_ns
end
echo "tpd_rise_ns = $&tpd_rise_ns"
echo "tpd_fall_ns = $&tpd_fall_ns"
echo "tpd_ns = $&tpd_ns"
.endc
.end
