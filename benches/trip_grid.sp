* Piadif trip points on a common-mode grid of 0.1 V steps from 0.1 V to VDD - 0.1 V
.include fixture.inc

.param vsup={vdd} amp=1 kdrv=1 tbit=2.5n tclock=1
.csparam top={vsup - 0.1}
.csparam vhalf={vsup / 2}

.option method=gear

VCM cm 0 PWL(0 0.1)
VEN en 0 {vsup}
VPAT pattern 0 PWL(0 -0.12)

.control
* Grid in tenths of a volt, with the top end where VDD is not on the grid
let tenth = 1
set modes = ( )
while tenth lt top * 10 - 0.05
  let mode = tenth / 10
  set modes = ( $modes $&mode )
  let tenth = tenth + 1
end
set modes = ( $modes $&top )
.include trip.inc
.endc
.end
