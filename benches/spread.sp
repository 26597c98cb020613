* Piadif delay spread: single edges over the common-mode grid at 1.6, 1.8 and 1.98 V
.include fixture.inc

.param vsup={vdd} amp=0.2 kdrv=2 tbit=2.5n tclock=1
.option method=gear

VCM cm 0 0.9
VEN en 0 {vsup}
VPAT pattern 0 PWL(0 -1 200p -1 450p 1)

.control
save v(inp) v(inn) v(srcp)

* Results over every point
let tpd_min_ns = 99
let tpd_max_ns = 0
let failed = 0

* Termination scaling, measured once because the poly termination has no
* voltage coefficient
.include termination.inc

echo "vdd_v cm_v rise_ns fall_ns"
foreach supply 1.6 1.8 1.98
  alterparam vsup = $supply
  reset
  save v(inp) v(inn) v(out)

  * Common-mode grid in mV
  let top = floor($supply * 1000 - 100 + 0.5)
  set grid = ( )
  let common = 100
  while common lt top
    let step = (common - 100) / 50
    if step - 4 * floor(step / 4) eq 0
      set grid = ( $grid $&common )
    else
      if common gt 499
        if common lt 901
          set grid = ( $grid $&common )
        end
      end
    end
    let common = common + 50
  end
  set grid = ( $grid $&top )

  * Each edge starts from the settled operating point on its own side
  foreach point $grid
    let volts = $point / 1000
    alter vcm dc = $&volts
    set row = "$supply $&volts"
    foreach start -1 1
      let finish = -1 * $start
      alter @vpat[pwl] = [ 0 $start 200p $start 450p $&finish ]
      tran 10p 3n 0 20p
      let vhalf = $supply / 2
      .include edge.inc
      if tpd gt 98
        let failed = 1
      end
      if tpd lt tpd_min_ns
        let tpd_min_ns = tpd
      end
      if tpd gt tpd_max_ns
        let tpd_max_ns = tpd
      end
      set row = "$row $&tpd"
    end
    echo $row
  end
end

* Spread, 99999 ps when an edge is missing
let spread_ps = (tpd_max_ns - tpd_min_ns) * 1000
if failed
  let spread_ps = 99999
end
echo "tpd_min_ns = $&tpd_min_ns"
echo "tpd_max_ns = $&tpd_max_ns"
echo "spread_ps = $&spread_ps"
.endc
.end
