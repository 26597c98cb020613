* Source scaled by the termination at this point, so that the pins see amp.
* The save list must hold v(inp), v(inn) and v(srcp). The circuit is left reset with the new
* kdrv, and the operating point stays the current plot until the next analysis.
op
let rterm = (v(inp) - v(inn)) / ((v(srcp) - v(inp)) / 50)
let kdrv = (rterm + 100) / rterm
alterparam kdrv = $&kdrv
reset
