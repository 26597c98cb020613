* Piadif model fit: single edges at three amplitudes and three common modes
.include fixture.inc

.param vsup={vdd} amp=0.2 kdrv=2 tbit=2.5n tclock=1
.csparam top={vsup - 0.1}
.option method=gear

VCM cm 0 0.9
VEN en 0 {vsup}
VPAT pattern 0 PWL(0 -1 200p -1 450p 1)

.control
save v(inp) v(inn) v(srcp)

* The poly termination has no voltage coefficient, so it is scaled once
.include termination.inc
save v(inp) v(inn) v(out) v(vdd)

* One line a point: common mode (V), amplitude at the pins (V), start (-1 before a rising
* edge, 1 before a falling one) and delay (ns, 99 when it cannot be measured)
* reset reloads the circuit and drops an alter, so the common mode is set after it
foreach common 0.1 0.9 $&top
  foreach level 0.05 0.1 0.2
    alterparam amp = $level
    reset
    alter vcm dc = $common
    foreach start -1 1
      let finish = -1 * $start
      alter @vpat[pwl] = [ 0 $start 200p $start 450p $&finish ]
      tran 10p 4n 0 20p
      let vhalf = 0.5 * v(vdd)[0]
      .include edge.inc
      echo "edge $common $level $start $&tpd"
    end
  end
end
.endc
.end
