* Delay of one input edge, for the control block of the delay and spread benches.
* It reads the variable start (-1 before a rising input edge, 1 before a falling one), the vector
* vhalf and a transient that saved v(inp), v(inn) and v(out). The delay is left in tpd, in ns,
* 99 when it cannot be measured.

* A rising input edge is timed to OUT rising and a falling one to OUT falling. OUT must stay on
* the other side of vhalf until the input crosses, because an output that starts on the wrong side
* and kicks across would otherwise pass for a short delay.
let vin = v(inp) - v(inn)
let tin = -1
let tout = -1
let tpd = 99
if $start lt 0
  meas tran tin when vin=0 rise=1
  if tin gt 0
    let before = vhalf
    meas tran before max v(out) from=0 to=$&tin
    if before lt vhalf
      meas tran tout when v(out)=$&vhalf rise=1 td=$&tin
    end
  end
else
  meas tran tin when vin=0 fall=1
  if tin gt 0
    let before = vhalf
    meas tran before min v(out) from=0 to=$&tin
    if before gt vhalf
      meas tran tout when v(out)=$&vhalf fall=1 td=$&tin
    end
  end
end
if (tin gt 0) & (tout gt tin)
  let tpd = (tout - tin) * 1e9
end
