* Piadif PRBS-7 at 400 Mb/s, +-100 mV at the pins, CM 0.1 V to VDD-0.1 V in 50 mV steps
.include prbs_source.inc

.control
let supply = @vdd[dc]
let gridstep = 0.05
.include grid.inc
.include prbs_loop.inc

echo
.include ends.inc
print errors_ends
.endc
.end
