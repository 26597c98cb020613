* Worse of the two ends, in both orders, and with no common mode run
R1 a 0 1k

.control
set lowend = 0
set highend = 3
.include ../../benches/ends.inc
echo "high_worse = $&errors_ends"
set lowend = 5
set highend = 0
.include ../../benches/ends.inc
echo "low_worse = $&errors_ends"
set lowend = 127
set highend = 127
.include ../../benches/ends.inc
echo "none_run = $&errors_ends"
.endc
.end
