* Piadif tail currents over common mode: the two tails must sum to I_T wherever the switch hands over
.include fixture.inc

.param vsup={vdd} amp=0.1 kdrv=2 tbit=2.5n tclock=1
.option method=gear

VCM cm 0 PWL(0 0.1)
VEN en 0 {vsup}
VPAT pattern 0 1

.control
* A dc sweep under ngbehavior=hsa starts every point with gmin stepping, which took most of
* the run. We ramp the common mode at 10 mV/us in a transient instead, which keeps each
* solution, and read the currents back on the 10 mV grid.
let top = @vdd[dc] - 0.1
let rate = 1e4
let step = 0.01 / rate
let span = (top - 0.1) / rate
alter @vcm[pwl] = [ 0 0.1 $&span $&top ]
save @m.xdut.xfold.xmpt.msky130_fd_pr__pfet_01v8[id] @m.xdut.xfold.xmsw.msky130_fd_pr__pfet_01v8[id] @m.xdut.xfold.xmnt.msky130_fd_pr__nfet_01v8[id]
tran $&step $&span 0 $&step
linearize

* Both pairs' currents, read from the tails in the fold because the core's devices are
* renumbered once it is drawn. The PMOS pair has what the switch leaves of its tail.
let pmos = abs(@m.xdut.xfold.xmpt.msky130_fd_pr__pfet_01v8[id]) - abs(@m.xdut.xfold.xmsw.msky130_fd_pr__pfet_01v8[id])
let nmos = abs(@m.xdut.xfold.xmnt.msky130_fd_pr__nfet_01v8[id])
let total = pmos + nmos
let tail_min_ua = 1e6 * vecmin(total)
let tail_max_ua = 1e6 * vecmax(total)
let tail_ratio = tail_min_ua / tail_max_ua
print tail_min_ua tail_max_ua tail_ratio
.endc
.end
