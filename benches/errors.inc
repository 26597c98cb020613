* Bit errors at each bit centre after the measured delay, for the control block of a PRBS bench.
* It reads the vectors half, bit, spacing (the transient's step), firstcentre and lastcentre,
* and a transient that saved v(inp), v(inn) and v(out). The count is left in the variable errors,
* 127 when the delay cannot be measured or the transient ended before the last sample.

* Last point of the transient
* A transient that stops on an error (timestep too small) keeps the points it made, and
* linearize pads the rest with zeros, which would read as a run of correct zeros.
let tend = time[length(time) - 1]

* Delay from a rising and a falling input edge after settling
let vin = v(inp) - v(inn)
let tinr = -1
let tinf = -1
let toutr = -1
let toutf = -1
meas tran tinr when vin=0 rise=5
meas tran tinf when vin=0 fall=5
meas tran toutr when v(out)=$&half rise=1 td=$&tinr
meas tran toutf when v(out)=$&half fall=1 td=$&tinf
let tpd = -1
if (tinr gt 0) & (tinf gt 0) & (toutr gt 0) & (toutf gt 0)
  let tpd = 0.5 * (toutr - tinr + toutf - tinf)
end

* Errors at each bit centre after the delay
set errors = 127
if (tpd gt 0) & (lastcentre + tpd lt tend - spacing)
  set delay = $&tpd
  * Linearize resamples at the tran step, which spacing must equal.
  linearize v(inp) v(inn) v(out)
  let vin = v(inp) - v(inn)
  let wrong = 0
  let k = 0
  while k lt 127
    let instant = firstcentre + k * bit
    let sent = vin[floor(instant / spacing + 0.5)] gt 0
    let got = v(out)[floor((instant + $delay) / spacing + 0.5)] gt half
    if sent ne got
      let wrong = wrong + 1
    end
    let k = k + 1
  end
  set errors = $&wrong
end
