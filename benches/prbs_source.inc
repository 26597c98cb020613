* PRBS-7 at 400 Mb/s, +-100 mV at the pins, for the decks that loop over common modes
.include fixture.inc

.param vsup={vdd} amp=0.1 kdrv=2 tbit=2.5n
.param tclock={tbit / 2 + 1n}
.option method=gear

VCM cm 0 0.1
VEN en 0 {vsup}
APAT %v([pattern]) prbs
.model prbs filesource (file="$ROOT/tests/cases/prbs7_400.tbl" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
