* Piadif pulse-width distortion, 1010 at 400 Mb/s, +-100 mV at the pins, at CM 0.1 V and VDD - 0.1 V
.include fixture.inc

.param vsup={vdd} amp=0.1 kdrv=2 tbit=2.5n
.param tclock={tbit / 2 + 1n}
.option method=gear

VCM cm 0 0.1
VEN en 0 {vsup}
APAT %v([pattern]) alternate
.model alternate filesource (file="$ROOT/tests/cases/alternate_400.tbl" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)

.control
* Constants are set before any analysis to place them in the const plot, which every later plot can read.
let supply = @vdd[dc]
let half = 0.5 * supply
let bit = 2.5e-9
let level = supply - 0.1
set ends = ( 0.1 $&level )

foreach cm $ends
  echo
  echo Common mode $cm V

  * Source scaled by the termination at this point
  save v(inp) v(inn) v(srcp)
  alter vcm dc = $cm
  .include termination.inc

  * Reset drops the save list and the altered source, so both are set again.
  save v(out)
  alter vcm dc = $cm
  tran 5p 102.5n 0 30p

  * Pulses after the first four
  * The 40 bits give 39 output edges, so 38 whole pulses. A missing edge leaves k short of 40.
  let worst = 0
  let previous = -1
  let k = 5
  while k le 39
    let crossing = -1
    meas tran crossing when v(out)=$&half cross=$&k
    if crossing le 0
      break
    end
    if previous gt 0
      let deviation = abs(crossing - previous - bit)
      if deviation gt worst
        let worst = deviation
      end
    end
    let previous = crossing
    let k = k + 1
  end
  let pwd_ps = 9999
  if k gt 39
    let pwd_ps = 1e12 * worst
  end
  print pwd_ps
  destroy all
end
.endc
.end
