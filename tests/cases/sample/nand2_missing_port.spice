* the output port is missing
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR
.ends sky130_fd_sc_hd__nand2_1
