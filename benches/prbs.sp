* Piadif PRBS-7 at 400 Mb/s, +-100 mV at the pins, CM 0.1 V to VDD-0.1 V in 0.2 V steps
.include prbs_source.inc

.control
let supply = @vdd[dc]
let gridstep = 0.2
.include grid.inc
.include prbs_loop.inc

* Worst of the ends and spread of the standing current
echo
.include ends.inc
print errors_ends
let standing_ratio = 9999
if $standingmin gt 0
  let standing_ratio = $standingmax / $standingmin
end
print standing_ratio
.endc
.end
