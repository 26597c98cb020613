* Piadif saturation margin: VDS - VDSAT of every saturated device over the common-mode grid, +-100 mV
.include fixture.inc

.param vsup={vdd} amp=0.1 kdrv=2 tbit=2.5n tclock=1
.option method=gear

VCM cm 0 0.9
VEN en 0 {vsup}
VPAT pattern 0 PWL(0 -1 2n -1 2.2n 1)

.control
* Devices meant to be saturated, by model
set nfets = ( xcore.xmn1 xcore.xmn2 xcore.xmda xcore.xmdb xcore.xmxa xcore.xmxb )
set nfets = ( $nfets xfold.xmrs xfold.xmswd xfold.xmnt xfold.xmtr xfold.xmbl xfold.xmns1 xfold.xmns2 xfold.xmnc1 xfold.xmnc2 xfold.xmba xfold.xmbb )
set nfets = ( $nfets xbias.xmrt xbias.xmlt0 xbias.xmlt1 xbias.xmlt2 xbias.xmtlt0 xbias.xmtlt1 xbias.xmtlt2 xbias.xmnb xbias.xmnpf xbias.xmnfc xbias.xmnfd xbias.xmnct xbias.xmncp )
set nfets = ( $nfets xout.xmob xout.xmoa xout.xmok )
set pfets = ( xcore.xmp1 xcore.xmp2 )
set pfets = ( $pfets xfold.xmpt xfold.xmbs xfold.xmrep xfold.xmsw xfold.xmptc xfold.xmptrd xfold.xmptr1 xfold.xmptr2 xfold.xmpf1 xfold.xmpf2 xfold.xmpc1 xfold.xmpc2 )
set pfets = ( $pfets xbias.xmtd xbias.xmpm xbias.xmpn xbias.xmpfc xbias.xmpfd xbias.xmpfd2 xbias.xmpfc2 xbias.xmpcn xbias.xmpct )
set pfets = ( $pfets xout.xmpob xout.xmpoa )

* Left out at every point:
*   xbias.xmrb, xmlb0 to xmlb2, xmtlb0 to xmtlb2  lower halves of the self-cascodes, in triode by design
*   xbias.xmncr, xmpcr          set the cascode levels, in triode by design
*   xbias.xmb1, xmb2, xme0 to xme2, xmtb1, xmtb2, xmte0 to xmte2, xmenp, xmenn  code and enable switches
*   xbias.xmcf, xmcg, xmcp, xmcc, xmcn, xmck, xmcd, xmce, xmcx, xmcy, xmcb  enable clamps
*   xbias.xmtc, xmts, xmtk, xmh1p, xmh1n, xmh2p, xmh2n  output hold, at its rails once settled
*   xfold.xmct, xmcr, xmcs, xmcz, xmcb1, xmcb2, xmcv  enable clamps
*   xout.xmoxc, xmgp1, xmgp2, xmgn1, xmgn2  clamp and output gate
* Left out on one input sign only:
*   xcore.xmxa, xmxb            the latch's on-side cross device, in triode by design
*   xcore.xmn1, xmn2, xmp1, xmp2  the input device that is turned off
*   xout.xmoa, xmpoa            the one that holds OX at its rail, in triode by design
* A device added to the cells must be added to one of the lists above by hand.
set skipped_high = ( xcore.xmxa xcore.xmn2 xcore.xmp1 xout.xmoa xfold.xmba )
set skipped_low = ( xcore.xmxb xcore.xmn1 xcore.xmp2 xout.xmpoa xfold.xmbb )

* A device under 1 uA is off at that point (the idle pair's tail, its tracking
* copy, the code leg switched out), so its margin there is not judged.
let floor_a = 1e-6

* Worst margin of each device and where it happened
set devices = ( $nfets $pfets )
let nfet_count = 0
foreach dev $nfets
  let nfet_count = nfet_count + 1
end
let count = nfet_count
foreach dev $pfets
  let count = count + 1
end
let worst = vector(count) * 0 + 9.999
let worst_cm = vector(count) * 0
let worst_sign = vector(count) * 0
let points = vector(count) * 0
let failed = 0

* Vectors made before the first analysis sit in the const plot, which every later plot can read.
let supply = @vdd[dc]
let half = supply / 2
let volts = 0

* Termination scaling, once, as the poly termination has no voltage coefficient
save v(inp) v(inn) v(srcp)
.include termination.inc

* Common-mode grid in mV
let top = floor(supply * 1000 - 100 + 0.5)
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
echo Common-mode grid $grid mV

* Each point starts from the other sign, so the latch is decided by the input
foreach point $grid
  let volts = $point / 1000
  foreach sign 1 -1
    let start = -1 * $sign
    alter vcm dc = $&volts
    alter @vpat[pwl] = [ 0 $&start 2n $&start 2.2n $sign ]
    save v(out)
    tran 10p 12n 0 50p

    * OUT must have followed the input
    let last = v(out)[length(v(out)) - 1]
    let wrong = ((last gt half) ne ($sign gt 0))
    if wrong
      echo "OUT did not follow the input at CM $&volts V, sign $sign"
      let failed = 1
    end

    if $sign gt 0
      set skipped = ( $skipped_high )
    else
      set skipped = ( $skipped_low )
    end

    let k = 0
    foreach dev $devices
      set judged = 1
      foreach name $skipped
        strcmp same $dev $name
        if $same eq 0
          set judged = 0
        end
      end
      if k lt nfet_count
        set model = msky130_fd_pr__nfet_01v8
      else
        set model = msky130_fd_pr__pfet_01v8
      end
      let id = abs(@m.xdut.{$dev}.{$model}[id])
      if id lt floor_a
        set judged = 0
      end
      if $judged eq 1
        let margin = abs(@m.xdut.{$dev}.{$model}[vds]) - abs(@m.xdut.{$dev}.{$model}[vdsat])
        let points[k] = points[k] + 1
        if margin lt worst[k]
          let worst[k] = margin
          let worst_cm[k] = volts
          let worst_sign[k] = $sign
        end
      end
      let k = k + 1
    end
  end
end

* Smallest margin of each device
echo
echo "device smallest_mv cm_v sign points"
let sat_margin_mv = 9999
let k = 0
foreach dev $devices
  if worst[k] gt 9
    echo "$dev off at every point"
  else
    let margin_mv = floor(worst[k] * 1e4 + 0.5) / 10
    let cm_v = worst_cm[k]
    if worst_sign[k] gt 0
      set sign = +
    else
      set sign = -
    end
    let judged_points = points[k]
    echo "$dev $&margin_mv $&cm_v $sign $&judged_points"
    if margin_mv lt sat_margin_mv
      let sat_margin_mv = margin_mv
    end
  end
  let k = k + 1
end

* A point whose OUT went the wrong way, or a run that judged nothing, fails
if failed
  let sat_margin_mv = -9999
end
if sat_margin_mv gt 9998
  let sat_margin_mv = -9999
end
echo "sat_margin_mv = $&sat_margin_mv"
.endc
.end
