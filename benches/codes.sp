* Piadif bias codes: delay, bit errors and supply current at each code, +-100 mV at the common-mode ends
.include fixture.inc

.param vsup={vdd} amp=0.1 kdrv=2 tbit=2.5n tclock=1
.option method=gear

VCM cm 0 0.1
VEN en 0 {vsup}

* The lane sends PRBS-7 while RUN is 1 and the single edge of STEP while RUN is 0.
VRUN run 0 0
VSTEP step 0 PWL(0 -1 200p -1 450p 1)
BPAT pattern 0 V = v(run) * v(prbs) + (1 - v(run)) * v(step)
APAT %v([prbs]) prbs
.model prbs filesource (file="$ROOT/tests/cases/prbs7_400.tbl" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)

.control
* Constants are set before any analysis to place them in the const plot, which every later plot can read.
let supply = @vdd[dc]
let half = 0.5 * supply
let vhalf = half
let bit = 2.5e-9
let spacing = 5e-12
let firstcentre = 8.5 * bit
let lastcentre = firstcentre + 126 * bit
let clockstart = 0.5 * bit + 1n
let clockhigh = 0.5 * bit - 50p
let level = supply - 0.1
set ends = ( 0.1 $&level )
set delays = ( )
set errors_code = ( )
set supplies = ( )

* Source scaled by the termination, once, as the poly termination has no voltage coefficient
save v(inp) v(inn) v(srcp)
.include termination.inc

foreach code 0 1 2 3
  let upper = floor($code / 2)
  let lower = $code - 2 * upper
  let b1 = supply * upper
  let b0 = supply * lower
  set b1 = $&b1
  set b0 = $&b0

  * Single edges both ways at both ends, each from the operating point on its own side
  set worst = 0
  foreach cm $ends
    set edges = ( )
    foreach start -1 1
      let finish = -1 * $start
      save v(inp) v(inn) v(out)
      alter vb1 dc = $b1
      alter vb0 dc = $b0
      alter vcm dc = $cm
      alter vrun dc = 0
      alter @vstep[pwl] = [ 0 $start 200p $start 450p $&finish ]
      alter @vclk[pulse] = [ 0 $&supply 1 50p 50p 1u 2u ]
      tran 10p 6n 0 20p
      .include edge.inc
      set edges = ( $edges $&tpd )
      if tpd gt $worst
        set worst = $&tpd
      end
      destroy all
    end
    echo "code $code at $cm V: rise $edges[1] ns, fall $edges[2] ns"
  end
  set delays = ( $delays $worst )

  * PRBS-7 at both ends: bit errors and the VDD current over the counted bits
  set wrong = 0
  set current = 0
  foreach cm $ends
    save v(inp) v(inn) v(out) i(vdd)
    alter vb1 dc = $b1
    alter vb0 dc = $b0
    alter vcm dc = $cm
    alter vrun dc = 1
    alter @vclk[pulse] = [ 0 $&supply $&clockstart 50p 50p $&clockhigh $&bit ]
    tran 5p 340n 0 20p
    let isupply = -i(vdd)
    let iavg = -1
    meas tran iavg avg isupply from=20n to=337.5n
    let idd_ma = 9999
    if iavg gt 0
      let idd_ma = 1e3 * iavg
    end
    if idd_ma gt $current
      set current = $&idd_ma
    end
    set milliamps = $&idd_ma
    .include errors.inc
    echo "code $code at $cm V: $errors errors, $milliamps mA"
    if $errors gt $wrong
      set wrong = $errors
    end
    destroy all
  end
  set errors_code = ( $errors_code $wrong )
  set supplies = ( $supplies $current )
end

echo
echo "code0_delay_ns = $delays[1]"
echo "code1_delay_ns = $delays[2]"
echo "code2_delay_ns = $delays[3]"
echo "code3_delay_ns = $delays[4]"
echo "code0_errors = $errors_code[1]"
echo "code1_errors = $errors_code[2]"
echo "code2_errors = $errors_code[3]"
echo "code3_errors = $errors_code[4]"
echo "code0_supply_ma = $supplies[1]"
echo "code1_supply_ma = $supplies[2]"
echo "code2_supply_ma = $supplies[3]"
echo "code3_supply_ma = $supplies[4]"
.endc
.end
