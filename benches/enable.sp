* Piadif enable: EN rises under PRBS-7 at 400 Mb/s, +-100 mV, and falls under a held one
.include fixture.inc

.param vsup={vdd} amp=0.1 kdrv=2 tbit=2.5n
.param tclock={tbit / 2 + 1n}
.option method=gear

VCM cm 0 0.9

* VSS as a node, for the rails check
VSSREAD vss 0 0

* EN comes from a standard cell, as on the chip, so that the pin sees a real edge
VEN enin 0 PWL(0 0 20n 0 20.1n {vsup})
XENBUF enin 0 0 vbench vbench en sky130_fd_sc_hd__buf_1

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

* Every node of the macro, checked against the rails
set nets = (
+ bias0 bias1 ct en inn inp iref out xdut.enb xdut.fn1 xdut.fn2 xdut.fp1 xdut.fp2 xdut.ha xdut.hb
+ xdut.hold xdut.sn xdut.sp xdut.vbt xdut.xbias.t0 xdut.xbias.tn0 xdut.xbias.t1 xdut.xbias.tn1
+ xdut.xbias.ts1 xdut.xbias.t2 xdut.xbias.tn2 xdut.xbias.ts2 xdut.vbn xdut.vbnf xdut.vbp xdut.vbpf xdut.vcn xdut.vcp xdut.xbias.l0
+ xdut.xbias.l1 xdut.xbias.l2 xdut.xbias.nl0 xdut.xbias.nl1 xdut.xbias.nl2 xdut.xbias.npf
+ xdut.xbias.nr xdut.xbias.s1 xdut.xbias.s2 xdut.xbias.t xdut.holdb xdut.xbias.xn xdut.xbias.yp
+ xdut.xbias.zn xdut.xbias.zp xdut.xcore.sn1 xdut.xcore.sn2 xdut.xfold.rg xdut.xfold.swd
+ xdut.xfold.trk xdut.xfold.vref xdut.xfold.zt xdut.xfold.vbl
+ xdut.xfold.gq xdut.xfold.gsp xdut.xfold.xsp
+ xdut.xbias.zp2 xdut.xout.ng xdut.xout.ob xdut.xout.ox xdut.xout.gate
+ xdut.xout.gateb xdut.xout.rn
+ )

* Terminal nodes of every device, two by two, from the schematics (the extracted core has the
* same nets). The rails are the nodes vdd and vss.
set pairs = (
* Input core
+ inn xdut.fn2  inn xdut.fp2  inn xdut.sn  inn xdut.sp  inn xdut.xcore.sn2  inp xdut.fn1
+ inp xdut.fp1  inp xdut.sn  inp xdut.sp  inp xdut.xcore.sn1  vss xdut.ha  vss xdut.hb
+ xdut.fn1 xdut.sn  xdut.fn1 xdut.xcore.sn1  xdut.fn2 xdut.sn  xdut.fn2 xdut.xcore.sn2
+ xdut.fp1 xdut.sp  xdut.fp2 xdut.sp  xdut.ha xdut.hb  xdut.sn xdut.xcore.sn1
+ xdut.sn xdut.xcore.sn2
* Fold
+ en vdd  en xdut.xfold.trk  en xdut.xfold.vref  en xdut.xfold.zt  vdd vss  vdd xdut.fn1
+ vdd xdut.fn2  vdd xdut.ha  vdd xdut.hb  vdd xdut.sp  vdd xdut.vbp  vdd xdut.vbpf  vdd xdut.vcp
+ vdd xdut.xfold.rg  vdd xdut.xfold.trk  vdd xdut.xfold.vref  vdd xdut.xfold.zt  vss xdut.enb
+ vss xdut.fn1  vss xdut.fn2  vss xdut.fp1  vss xdut.fp2  vss xdut.sn  vss xdut.vbn  vss xdut.vbnf
+ vss xdut.vbp  vss xdut.vcn  vss xdut.xfold.swd  vss xdut.xfold.trk  vss xdut.xfold.vref
+ xdut.enb xdut.fp1  xdut.enb xdut.fp2  xdut.enb xdut.xfold.swd  xdut.fn1 xdut.fp1  xdut.fn1 xdut.ha
+ xdut.fn1 xdut.vbpf  xdut.fn1 xdut.vcn  xdut.fn1 xdut.vcp  xdut.fn1 xdut.xfold.trk
+ xdut.fn2 xdut.fp2  xdut.fn2 xdut.hb  xdut.fn2 xdut.vbpf  xdut.fn2 xdut.vcn  xdut.fn2 xdut.vcp
+ xdut.fn2 xdut.xfold.trk  xdut.fp1 xdut.vbnf  xdut.fp1 xdut.vcn  xdut.fp2 xdut.vbnf
+ xdut.fp2 xdut.vcn  xdut.ha xdut.vbn  xdut.ha xdut.vcp  xdut.hb xdut.vbn  xdut.hb xdut.vcp
+ xdut.sn xdut.xfold.swd  xdut.sp xdut.vbp  xdut.sp xdut.xfold.swd  xdut.sp xdut.xfold.vref
+ xdut.vbn xdut.xfold.vref  xdut.vbp xdut.xfold.vref  xdut.vcp xdut.xfold.trk
+ xdut.vcp xdut.xfold.zt  xdut.xfold.rg xdut.xfold.vref  xdut.xfold.swd xdut.xfold.trk
+ xdut.xfold.swd xdut.xfold.vref  xdut.xfold.trk xdut.xfold.zt
+ xdut.ha xdut.xfold.vbl  xdut.hb xdut.xfold.vbl  vss xdut.xfold.vbl
+ vdd xdut.xfold.vbl  xdut.vbp xdut.xfold.vbl
+ xdut.sp xdut.xfold.gsp  vss xdut.xfold.gsp  vdd xdut.xfold.gsp  xdut.enb xdut.xfold.gsp
+ xdut.enb xdut.xfold.gq  vdd xdut.xfold.gq  xdut.xfold.gq xdut.xfold.gsp  xdut.xfold.gq xdut.xfold.xsp
+ xdut.xfold.gsp xdut.xfold.xsp  vdd xdut.xfold.xsp  vss xdut.xfold.xsp  xdut.enb xdut.xfold.xsp
+ xdut.vbt xdut.xfold.xsp  xdut.vbn xdut.xfold.xsp
* Bias
+ bias0 vss  bias0 xdut.xbias.l1  bias0 xdut.xbias.s1  bias1 vss  bias1 xdut.xbias.l2
+ bias1 xdut.xbias.s2  en vss  en xdut.enb  en xdut.vbp  en xdut.vbpf  en xdut.vcp  en xdut.xbias.l0
+ en xdut.xbias.s1  en xdut.xbias.s2  en xdut.xbias.t  en xdut.xbias.zp  iref vss
+ iref xdut.xbias.l0  iref xdut.xbias.l1  iref xdut.xbias.l2  iref xdut.xbias.nl0
+ iref xdut.xbias.nl1  iref xdut.xbias.nl2  iref xdut.xbias.nr  vdd xdut.enb  vdd xdut.hold
+ vdd xdut.vbn  vdd xdut.vbnf  vdd xdut.vcn  vdd xdut.xbias.t  vdd xdut.holdb  vdd xdut.xbias.yp
+ vdd xdut.xbias.zp  vss xdut.hold  vss xdut.vbpf  vss xdut.vcp  vss xdut.xbias.l0
+ vss xdut.xbias.l1  vss xdut.xbias.l2  vss xdut.xbias.nl0  vss xdut.xbias.nl1  vss xdut.xbias.nl2
+ vss xdut.xbias.npf  vss xdut.xbias.nr  vss xdut.xbias.s1  vss xdut.xbias.s2  vss xdut.xbias.t
+ vss xdut.holdb  vss xdut.xbias.xn  vss xdut.xbias.zn  xdut.enb xdut.vbn  xdut.enb xdut.vbnf
+ xdut.enb xdut.vcn  xdut.enb xdut.xbias.npf  xdut.enb xdut.xbias.xn  xdut.enb xdut.xbias.zn
+ xdut.hold xdut.holdb  xdut.vbn xdut.vbp  xdut.vbn xdut.vcp  xdut.vbn xdut.xbias.npf
+ xdut.vbn xdut.xbias.t  xdut.vbnf xdut.vbp  xdut.vbnf xdut.vcn  xdut.vbnf xdut.xbias.zn
+ xdut.vbp xdut.vcn  xdut.vbp xdut.xbias.l0  xdut.vbp xdut.xbias.s1  xdut.vbp xdut.xbias.s2
+ xdut.vbpf xdut.vcn  xdut.vbpf xdut.vcp  xdut.vbpf xdut.xbias.npf  xdut.vbpf xdut.xbias.zp
+ xdut.vcn xdut.xbias.npf  xdut.vcn xdut.xbias.xn  xdut.vcn xdut.xbias.zn  xdut.vcp xdut.xbias.yp
+ xdut.vcp xdut.xbias.zp  xdut.xbias.l0 xdut.xbias.nl0  xdut.xbias.l1 xdut.xbias.nl1
+ xdut.xbias.l1 xdut.xbias.s1  xdut.xbias.l2 xdut.xbias.nl2  xdut.xbias.l2 xdut.xbias.s2
+ xdut.xbias.t xdut.holdb  xdut.vbpf xdut.xbias.zp2  vdd xdut.xbias.zp2  xdut.vbnf xdut.xbias.zp2
+ xdut.vcp xdut.xbias.zp2  xdut.vbnf vdd
+ xdut.xbias.t0 iref  xdut.xbias.t0 xdut.xbias.tn0  iref xdut.xbias.tn0  vss xdut.xbias.tn0
+ vss xdut.xbias.t0  xdut.xbias.t1 iref  xdut.xbias.t1 xdut.xbias.tn1  iref xdut.xbias.tn1
+ vss xdut.xbias.tn1  vss xdut.xbias.t1  xdut.xbias.t2 iref  xdut.xbias.t2 xdut.xbias.tn2
+ iref xdut.xbias.tn2  vss xdut.xbias.tn2  vss xdut.xbias.t2  xdut.vbt en  xdut.vbt xdut.xbias.t0
+ en xdut.xbias.t0  xdut.vbt xdut.xbias.ts1  en xdut.xbias.ts1  xdut.xbias.ts1 bias0
+ xdut.xbias.ts1 xdut.xbias.t1  bias0 xdut.xbias.t1  vss xdut.xbias.ts1  xdut.vbt xdut.xbias.ts2
+ en xdut.xbias.ts2  xdut.xbias.ts2 bias1  xdut.xbias.ts2 xdut.xbias.t2  bias1 xdut.xbias.t2
+ vss xdut.xbias.ts2  xdut.vbt vdd  vss xdut.vbt  xdut.sp xdut.vbt  en vdd
* Output
+ out vdd  out vss  out xdut.hold  out xdut.xout.ng  out xdut.xout.ox  vdd xdut.xout.ng
+ vdd xdut.xout.ob  vdd xdut.xout.ox  vss xdut.xout.ob  vss xdut.xout.ox
+ xdut.hb xdut.xout.ox  xdut.ha xdut.xout.ob  xdut.hold xdut.xout.ng
+ xdut.hold xdut.xout.ox  xdut.vbn xdut.xout.ob  xdut.xout.ng xdut.xout.ox
+ xdut.xout.ob xdut.xout.ox  xdut.xout.ng xdut.xout.gate  vdd xdut.xout.gate  out xdut.xout.gate
+ vss xdut.xout.gate  xdut.hold xdut.holdb  vdd xdut.holdb  vss xdut.holdb
+ xdut.xout.gate xdut.holdb  xdut.xout.gate xdut.xout.rn  xdut.holdb xdut.xout.rn
+ vss xdut.xout.rn  xdut.xout.ox xdut.xout.rn  xdut.xout.gateb xdut.xout.rn  vss xdut.xout.gateb
+ xdut.vbn xdut.xout.rn  xdut.xout.gate xdut.xout.gateb  vdd xdut.xout.gateb  vdd xdut.xout.rn
+ xdut.sp vss  xdut.vbnf xdut.vcp
* Termination
+ ct inn  ct inp
+ )

* Source scaled by the termination, once, as the poly termination has no voltage coefficient
save v(inp) v(inn) v(srcp)
.include termination.inc

set worstenable = 0
set worstheld = 0
set worstspurious = 0
set worstdisabled = 0
set worstsettle = 0
set worstout = 0
set worstover = 0
set worstunder = 0
set worststress = 0
foreach cm $grid
  echo
  echo Common mode $cm V

  * EN rises at 20 ns under PRBS-7
  save v(inp) v(inn) v(out) v(en) $nets vdd vss
  alter vcm dc = $cm
  alter vrun dc = 1
  alter @ven[pwl] = [ 0 0 20n 0 20.1n $&supply ]
  alter @vclk[pulse] = [ 0 $&supply $&clockstart 50p 50p $&clockhigh $&bit ]
  tran 5p $&tstop 0 20p
  let tfinal = tstop
  .include rails.inc
  let vrefpeak = vecmax(v(xdut.xfold.vref))
  echo "rails at $cm V, EN rising: $over mV over VDD at $overnet, $under mV under VSS at $undernet, $stress V across $stresspair, VREF up to $&vrefpeak V"
  .include rails_worst.inc
  .include enable.inc
  echo "enable at $cm V: $enable ns, $held bits high while disabled, $spurious zeros read as ones"
  .include enable_worst.inc
  destroy all

  * EN falls at 10 ns under a steady one
  * The clock is slowed to one edge, because its edges would otherwise set the step of a
  * microsecond of transient. OUT is held high before EN falls, so it must fall.
  save v(out) v(en) i(vdd) $nets vdd vss
  alter vcm dc = $cm
  alter vrun dc = 0
  alter @ven[pwl] = [ 0 $&supply $&tfall $&supply 10.1n 0 ]
  alter @vclk[pulse] = [ 0 $&supply $&clockstart 50p 50p 1u 2u ]
  tran 100p 1010n 0 5n
  let tfinal = 1010n
  .include rails.inc
  let vrefpeak = vecmax(v(xdut.xfold.vref))
  echo "rails at $cm V, EN falling: $over mV over VDD at $overnet, $under mV under VSS at $undernet, $stress V across $stresspair, VREF up to $&vrefpeak V"
  .include rails_worst.inc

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

* EN rising a quarter, half and three quarters of a bit later at CM 0.9 V, so that HOLD ends at
* every phase of a bit. Each record stops 20 bits short of the main runs, still about 30 bits
* after the slowest enable, because the delay is taken over its last 24 bits.
setplot const
let lastcentre = 87.5 * bit
let tstop = lastcentre + 4n
foreach quarter 1 2 3
  echo
  echo Common mode 0.9 V with EN $quarter quarter bits late

  setplot const
  let enstart = 20n + $quarter * 0.25 * bit
  let enend = enstart + 0.1n
  save v(inp) v(inn) v(out) v(en) $nets vdd vss
  alter vcm dc = 0.9
  alter vrun dc = 1
  alter @ven[pwl] = [ 0 0 $&enstart 0 $&enend $&supply ]
  alter @vclk[pulse] = [ 0 $&supply $&clockstart 50p 50p $&clockhigh $&bit ]
  tran 5p $&tstop 0 20p
  let tfinal = tstop
  .include rails.inc
  echo "rails at 0.9 V, EN $quarter/4 bit late: $over mV over VDD at $overnet, $under mV under VSS at $undernet, $stress V across $stresspair"
  .include rails_worst.inc
  .include enable.inc
  echo "enable at 0.9 V, EN $quarter/4 bit late: $enable ns, $held bits high while disabled, $spurious zeros read as ones"
  .include enable_worst.inc
  destroy all
end

* Worst of every run
echo
echo "enable_ns = $worstenable"
echo "held_bits = $worstheld"
echo "spurious_bits = $worstspurious"
echo "disabled_ua = $worstdisabled"
echo "disable_settle_ns = $worstsettle"
echo "disable_out_ns = $worstout"
echo "over_vdd_mv = $worstover"
echo "under_vss_mv = $worstunder"
echo "stress_v = $worststress"
.endc
.end
