Latch fingers off the grid
==========================

**Seen.** With the cross-coupled fingers at 2.075 um, and later at 1.575 um, `make layout`
ended with "2 problems occurred", and `signoff run signoff/piadif_core.toml` failed LVS: the
layout had 10 NMOS devices against 6 in the schematic, with an unmatched source/drain net of four
devices between HA, HB and VSS. DRC passed. Widths of 2.05 um, 2.1 um, 1.57 um and 1.58 um drew
and matched.

**Cause.** Half of 2.075 um and of 1.575 um falls between the 5 nm grid points, and the script
centres each finger on its strip, so the generator's contacts and the drain strips no longer met
on the grid. We did not trace it further into the generator.

**Fix.** The latch widths are kept on a 10 nm grid: 1.2 um for the diodes and 1.58 um for the
cross-coupled devices, a ratio of 1.32.
