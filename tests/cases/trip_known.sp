* Trip search check: a switch with hysteresis trips up at 12 mV and down at -4 mV at CM 0.1 V,
* 4 mV lower at 0.9 V and 8 mV lower at 1.7 V
.param vsup=1.8 amp=1 kdrv=1
.csparam top={vsup - 0.1}
.csparam vhalf={vsup / 2}

VDD vdd 0 {vsup}
VCM cm 0 PWL(0 0.1)
VPAT pattern 0 PWL(0 -0.12)
BSP srcp 0 V = v(cm) + 0.5 * {amp * kdrv} * v(pattern)
BSN srcn 0 V = v(cm) - 0.5 * {amp * kdrv} * v(pattern)
RSP srcp inp 50
RSN srcn inn 50
RTERM inp inn 100

* Comparator
BSENSE sense 0 V = v(inp) - v(inn) + 0.005 * (v(cm) - 0.1)
SLATCH node 0 sense 0 hysteresis
.model hysteresis sw vt=0.004 vh=0.008 ron=1 roff=1e9
RPULL vdd node 10k
CNODE node 0 1f
BOUT out 0 V = {vsup} - v(node)

.control
set num_threads=1
set modes = ( 0.1 0.9 1.7 )
.include ../../benches/trip.inc
.endc
.end
