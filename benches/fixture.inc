* Piadif testbench fixture: LVDS source, receiver and flip-flop load
.include ../cells/piadif.spice

* The blocks that stay schematic. A configuration that lists a block gives its own netlist first,
* and ngspice keeps the first definition of a subcircuit.
.include ../cells/piadif_term.spice
.include ../cells/piadif_bias.spice
.include ../cells/piadif_fold.spice
.include ../cells/piadif_out.spice

* Supplies and reference
VDD vdd 0 {vsup}
VBENCH vbench 0 {vsup}
IREF vbench iref 20u
VB1 bias1 0 {vsup}
VB0 bias0 0 0

* LVDS source, 50 Ohm per side. kdrv scales the open-circuit swing so that the pins see amp.
BSP srcp 0 V = v(cm) + 0.5 * {amp * kdrv} * v(pattern)
BSN srcn 0 V = v(cm) - 0.5 * {amp * kdrv} * v(pattern)
RSP srcp inp 50
RSN srcn inn 50

XDUT inp inn ct out en bias1 bias0 iref vdd 0 piadif

* Flip-flop load, clocked at each received bit centre
VCLK clk 0 PULSE(0 {vsup} {tclock} 50p 50p {tbit / 2 - 50p} {tbit})
XLOAD clk out 0 0 vbench vbench q sky130_fd_sc_hd__dfxtp_1
