* The cells of bench trip
* piadif_core, extracted by Magic
.subckt piadif_core INP INN FN1 FN2 FP1 FP2 SN SP HA HB VSS VDD
.ends
