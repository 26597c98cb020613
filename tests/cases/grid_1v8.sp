* Common-mode grids at VDD 1.8 V in 0.2 V and 50 mV steps
R1 a 0 1k

.control
let supply = 1.8
let gridstep = 0.2
.include ../../benches/grid.inc
echo "coarse: $grid end"
let gridstep = 0.05
.include ../../benches/grid.inc
echo "fine: $grid end"
.endc
.end
