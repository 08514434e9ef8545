* three cells, subcircuit lines only
.subckt sky130_fd_sc_hd__inv_8 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__a21oi_2 A1 A2 B1 VGND VNB VPB VPWR Y
.ends
* .subckt sky130_fd_sc_hd__nand4_1 in a comment only
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
.ends
