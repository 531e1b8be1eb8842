* ports of sky130_fd_sc_hd__dfxtp_1 for the direct search tests, no devices
.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB
+ VPB VPWR Q
.ends
