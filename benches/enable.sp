* Piadif enable: EN rises under PRBS-7 at 400 Mb/s, +-100 mV, and falls under a held one
.include fixture.inc

.param vsup={vdd} amp=0.1 kdrv=2 tbit=2.5n
.param tclock={tbit / 2 + 1n}
.option method=gear

VCM cm 0 0.9
VEN en 0 PWL(0 0 20n 0 20.1n {vsup})

* The lane sends PRBS-7 while RUN is 1 and a steady one while RUN is 0.
VRUN run 0 1
BPAT pattern 0 V = v(run) * v(prbs) + 1 - v(run)
APAT %v([prbs]) prbs
.model prbs filesource (file="$ROOT/tests/cases/prbs7_400.tbl" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)

.control
* Constants are set before any analysis to place them in the const plot, which every later plot can read.
let supply = @vdd[dc]
let half = 0.5 * supply
let bit = 2.5e-9
let spacing = 5e-12
let lastcentre = 107.5 * bit
let tstop = lastcentre + 4n
let tfall = 10n
let clockstart = 0.5 * bit + 1n
let clockhigh = 0.5 * bit - 50p
let level = supply - 0.1
set grid = ( 0.1 0.9 $&level )

* Source scaled by the termination, once, as the poly termination has no voltage coefficient
save v(inp) v(inn) v(srcp)
.include termination.inc

set worstenable = 0
set worstheld = 0
set worstspurious = 0
set worstdisabled = 0
set worstsettle = 0
set worstout = 0
foreach cm $grid
  echo
  echo Common mode $cm V

  * EN rises at 20 ns under PRBS-7
  save v(inp) v(inn) v(out) v(en)
  alter vcm dc = $cm
  alter vrun dc = 1
  alter @ven[pwl] = [ 0 0 20n 0 20.1n $&supply ]
  alter @vclk[pulse] = [ 0 $&supply $&clockstart 50p 50p $&clockhigh $&bit ]
  tran 5p $&tstop 0 20p
  .include enable.inc
  echo "enable at $cm V: $enable ns, $held bits high while disabled, $spurious zeros read as ones"
  if $enable gt $worstenable
    set worstenable = $enable
  end
  if $held gt $worstheld
    set worstheld = $held
  end
  if $spurious gt $worstspurious
    set worstspurious = $spurious
  end
  destroy all

  * EN falls at 10 ns under a steady one
  * The clock is slowed to one edge, because its edges would otherwise set the step of a
  * microsecond of transient. OUT is held high before EN falls, so it must fall.
  save v(out) v(en) i(vdd)
  alter vcm dc = $cm
  alter vrun dc = 0
  alter @ven[pwl] = [ 0 $&supply $&tfall $&supply 10.1n 0 ]
  alter @vclk[pulse] = [ 0 $&supply $&clockstart 50p 50p 1u 2u ]
  tran 100p 1010n 0 5n
  let idd = -i(vdd)
  let ioff = -1
  let toff = -1
  let tout = -1
  meas tran ioff avg idd from=910n to=1010n
  meas tran toff when idd=1u fall=last
  meas tran tout when v(out)=$&half fall=1
  let disabled = 999
  if ioff gt -1
    let disabled = 1e6 * ioff
  end
  let settle = 999
  if (toff gt tfall) & (idd[length(idd) - 1] lt 1u)
    let settle = 1e9 * (toff - tfall)
  end
  let outfall = 999
  if tout gt tfall
    let outfall = 1e9 * (tout - tfall)
  end
  echo "disabled at $cm V: $&disabled uA, under 1 uA $&settle ns after EN falls, OUT low after $&outfall ns"
  if disabled gt $worstdisabled
    set worstdisabled = $&disabled
  end
  if settle gt $worstsettle
    set worstsettle = $&settle
  end
  if outfall gt $worstout
    set worstout = $&outfall
  end
  destroy all
end

* Worst of the common modes
echo
echo "enable_ns = $worstenable"
echo "held_bits = $worstheld"
echo "spurious_bits = $worstspurious"
echo "disabled_ua = $worstdisabled"
echo "disable_settle_ns = $worstsettle"
echo "disable_out_ns = $worstout"
.endc
.end
