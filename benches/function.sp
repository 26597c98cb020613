* Piadif function: enable, then PRBS-7 at 400 Mb/s, +-100 mV at CM 0.9 V
.include fixture.inc

.param vsup={vdd} amp=0.1 kdrv=2 tbit=2.5n
.param tenable=20n tstart=420n tclock={tstart + tbit / 2 + 1n}
.option method=gear

VCM cm 0 0.9
VEN en 0 PWL(0 0 {tenable} 0 {tenable + 100p} {vsup})
APAT %v([pattern]) prbs
.model prbs filesource (file="$ROOT/tests/cases/prbs7_400.tbl" amploffset=[0] amplscale=[1]
+ timeoffset={tstart} timescale=1 timerelative=false amplstep=false)

.control
* Scale the source by the termination at this corner
op
let rterm = (v(inp) - v(inn)) / ((v(srcp) - v(inp)) / 50)
let kdrv = (rterm + 100) / rterm
print rterm
alterparam kdrv = $&kdrv
reset
save v(inp) v(inn) v(out) v(vdd)
tran 5p 780n 0 10p
let vhalf = 0.5 * v(vdd)[0]

* Delay of the receiver, from a rising and a falling input edge after settling
let vin = v(inp) - v(inn)
let tinr = -1
let tinf = -1
let toutr = -1
let toutf = -1
meas tran tinr when vin=0 rise=5
meas tran tinf when vin=0 fall=5
meas tran toutr when v(out)=$&vhalf rise=1 td=$&tinr
meas tran toutf when v(out)=$&vhalf fall=1 td=$&tinf
let tpdr = -1
let tpdf = -1
if tinr gt 0
  let tpdr = toutr - tinr
end
if tinf gt 0
  let tpdf = toutf - tinf
end

print tpdr tpdf

* Count errors at each bit centre after the measured delay
set errors = 127
if tpdr gt 0
  if tpdf gt 0
    let tpd = 0.5 * (tpdr + tpdf)
    set delay = $&tpd
    set threshold = $&vhalf
    linearize v(inp) v(inn) v(out)
    let vin = v(inp) - v(inn)
    let first = (420e-9 + 8.5 * 2.5e-9) / 5e-12
    let late = $delay / 5e-12
    let errors = 0
    let k = 0
    while k lt 127
      let sent = vin[floor(first + k * 500 + 0.5)] gt 0
      let got = v(out)[floor(first + k * 500 + late + 0.5)] gt $threshold
      if sent ne got
        let errors = errors + 1
      end
      let k = k + 1
    end
    set errors = $&errors
  end
end
echo "errors = $errors"
.endc
.end
