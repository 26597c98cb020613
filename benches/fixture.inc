* Piadif testbench fixture: LVDS source, receiver and flip-flop load
.include receiver.inc

* Flip-flop load, clocked at each received bit centre
VCLK clk 0 PULSE(0 {vsup} {tclock} 50p 50p {tbit / 2 - 50p} {tbit})
XLOAD clk out 0 0 vbench vbench q sky130_fd_sc_hd__dfxtp_1
