* The cells of bench spread
* sky130_fd_sc_hd__dfxtp_1
.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q
.ends
