* Piadif trip points: slow differential ramps at the trip common modes
.include fixture.inc

.param vsup={vdd} amp=1 kdrv=1 tbit=2.5n tclock=1
.csparam top={vsup - 0.1}
.csparam vhalf={vsup / 2}

.option method=gear

VCM cm 0 PWL(0 0.1)
VEN en 0 {vsup}
VPAT pattern 0 PWL(0 -0.12)

.control
* The extremes over the corners lie at the ends, in the hand-over and just above it
let upper = top - 0.2
set modes = ( 0.1 0.6 0.7 0.8 0.9 1.0 1.2 1.4 $&upper $&top )
.include trip.inc
.endc
.end
