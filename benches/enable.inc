* Enable time and held bits, for the control block of the enable bench.
* It reads the vectors half, bit, spacing (the transient's step) and lastcentre, and a transient
* that saved v(inp), v(inn), v(out) and v(en), with EN rising once, after the pattern has started
* on a bit boundary at time 0. It leaves three variables: enable, the time in ns from EN rising
* (50%) to the centre of the first bit from which every received bit to lastcentre is right; held,
* the number of bits read high while EN was low; and spurious, the number of zeros sent after EN rose
* that were read as ones. All are 999 when the delay or the EN edge cannot be measured or the
* transient ended before the last sample.

let tend = time[length(time) - 1]

* EN edge
let ten = -1
meas tran ten when v(en)=$&half rise=1

* Delay from the last 24 bits, where the receiver has long settled
let vin = v(inp) - v(inn)
let tinr = -1
let tinf = -1
let toutr = -1
let toutf = -1
let tlate = lastcentre - 24 * bit
meas tran tinr when vin=0 rise=1 td=$&tlate
meas tran tinf when vin=0 fall=1 td=$&tlate
meas tran toutr when v(out)=$&half rise=1 td=$&tinr
meas tran toutf when v(out)=$&half fall=1 td=$&tinf
let tpd = -1
if (tinr gt 0) & (tinf gt 0) & (toutr gt tinr) & (toutf gt tinf)
  let tpd = 0.5 * (toutr - tinr + toutf - tinf)
end

* Bits at each centre after the delay
* A bit sampled before EN rises must read low. A bit sent after EN rises must read as sent, and
* the enable time runs to the first bit after the last one that did not.
set enable = 999
set held = 999
set spurious = 999
if (ten gt 0) & (tpd gt 0) & (lastcentre + tpd lt tend - spacing)
  * Linearize makes a new plot, in which only the const plot and variables are seen.
  set delay = $&tpd
  set rising = $&ten
  linearize v(inp) v(inn) v(out)
  let vin = v(inp) - v(inn)
  let high = 0
  let ones = 0
  let settled = -1
  let k = 0
  let instant = 0.5 * bit
  while instant lt lastcentre + 0.5 * spacing
    let got = v(out)[floor((instant + $delay) / spacing + 0.5)] gt half
    if instant + $delay lt $rising
      if got
        let high = high + 1
      end
    end
    if instant ge $rising
      if settled lt 0
        let settled = instant
      end
      let sent = vin[floor(instant / spacing + 0.5)] gt 0
      if sent ne got
        let settled = instant + bit
        if got
          let ones = ones + 1
        end
      end
    end
    let k = k + 1
    let instant = (k + 0.5) * bit
  end
  set held = $&high
  set spurious = $&ones
  if (settled gt 0) & (settled lt lastcentre + 0.5 * spacing)
    let enable_time = 1e9 * (settled - $rising)
    set enable = $&enable_time
  end
end
