* Piadif termination: two 50 Ohm poly halves with a centre tap
.subckt piadif_term INP INN CT

XRP INP CT sky130_fd_pr__res_generic_po w=20 l=20.7  $ about one square, 20 um wide for 2 mA
XRN CT INN sky130_fd_pr__res_generic_po w=20 l=20.7

.ends piadif_term
