* Running worst of the enable bench's figures, each larger value first and last
R1 a 0 1k

.control
set worstover = 0
set worstunder = 0
set worststress = 0
set worstenable = 0
set worstheld = 0
set worstspurious = 0

set over = 250
set under = 40
set stress = 1.5
set enable = 120
set held = 0
set spurious = 2
.include ../../benches/rails_worst.inc
.include ../../benches/enable_worst.inc

set over = 60
set under = 110
set stress = 2.1
set enable = 95
set held = 3
set spurious = 0
.include ../../benches/rails_worst.inc
.include ../../benches/enable_worst.inc

echo "over_mv = $worstover"
echo "under_mv = $worstunder"
echo "stress_v = $worststress"
echo "enable_ns = $worstenable"
echo "held_bits = $worstheld"
echo "spurious_bits = $worstspurious"
.endc
.end
