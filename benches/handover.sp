* Piadif PRBS-7 at 400 Mb/s, +-100 mV at the pins, at the hand-over's 50 mV points off the 0.2 V grid
.include prbs_source.inc

.control
let supply = @vdd[dc]
set grid = ( 0.55 0.6 0.65 0.75 0.8 0.85 )
.include prbs_loop.inc
.endc
.end
