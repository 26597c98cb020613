* Common-mode grid check: no step, then a step of 0 V, must give no common mode
R1 a 0 1k

.control
let supply = 1.8
.include ../../benches/grid.inc
echo "missing: $grid end"
let gridstep = 0
.include ../../benches/grid.inc
echo "zero: $grid end"
.endc
.end
