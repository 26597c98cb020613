* Piadif delay breakdown: single +-200 mV edges at CM 0.9 V, timed at each stage
.include fixture.inc

.param vsup={vdd} amp=0.2 kdrv=2 tbit=2.5n tclock=1
.option method=gear

VCM cm 0 0.9
VEN en 0 {vsup}
VPAT pattern 0 PWL(0 -1 200p -1 450p 1)

.control
save v(inp) v(inn) v(srcp)

.include termination.inc
save v(inp) v(inn) v(out) v(vdd) v(xdut.fn1) v(xdut.fn2) v(xdut.ha) v(xdut.hb) v(xdut.xout.ox)

foreach start -1 1
  let finish = -1 * $start
  alter @vpat[pwl] = [ 0 $start 200p $start 450p $&finish ]
  tran 10p 3n 0 20p
  let vhalf = 0.5 * v(vdd)[0]
  let vin = v(inp) - v(inn)
  let fold = v(xdut.fn1) - v(xdut.fn2)
  let latch = v(xdut.ha) - v(xdut.hb)
  let ox = v(xdut.xout.ox)
  let outv = v(out)
  let rising = $start lt 0
  .include stages.inc
end
.endc
.end
