* Piadif input-referred noise of the front end, latch opened, at three common modes
.include fixture.inc

.param vsup={vdd} amp=1 kdrv=2 tbit=2.5n tclock=1
.option method=gear

VCM cm 0 0.9
VEN en 0 {vsup}
VPAT pattern 0 DC 1 AC 1

.control
* Vectors made before the first analysis sit in the const plot, which every later plot can read.
let worst_uv = 0
let failed = 0
let gain = 0
let input_uv = 0
let top = @vdd[dc] - 0.1
set modes = ( 0.1 0.9 $&top )

* The termination is measured with the input at +1 V on VPAT, and the noise at zero input.
* The cross-coupled devices are turned off with a 2 V threshold shift, so HA and HB see only
* their diodes and the operating point at zero input is stable. What is left is the linear front
* end: pairs, folds, cascodes and diodes. Its noise at the pins is what moves the trip points.
save v(inp) v(inn) v(srcp)
.include termination.inc
save all
alter vpat dc = 0
alter @m.xdut.xcore.xmxa.msky130_fd_pr__nfet_01v8[delvto] = 2
alter @m.xdut.xcore.xmxb.msky130_fd_pr__nfet_01v8[delvto] = 2

* With amp = 1 and the source scaled by the termination, one volt on VPAT is one volt at the pins.
* The output noise from 1 kHz to 10 GHz is referred to the pins through the gain at 1 MHz, because
* the input-referred density grows without bound above the front end's bandwidth.
foreach mode $modes
  alter vcm dc = $mode
  ac lin 1 1e6 1e6
  let gain = mag(v(xdut.hb) - v(xdut.ha))
  noise v(xdut.hb, xdut.ha) vpat dec 20 1e3 1e10
  let input_uv = -1
  if gain gt 0
    let input_uv = 1e6 * onoise_total / gain
  end
  echo "common mode $mode V"
  echo "gain = $&gain"
  echo "input_noise_uv = $&input_uv"
  if input_uv le 0
    let failed = 1
  end
  if input_uv gt worst_uv
    let worst_uv = input_uv
  end
end

* Largest of the three, failing when any is missing
if failed
  let worst_uv = 99999
end
echo "noise_uv = $&worst_uv"
.endc
.end
