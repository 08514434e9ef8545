* three cells, subcircuit lines only
.SUBCKT sky130_fd_sc_hd__inv_8 A VGND VNB VPB VPWR Y
.ENDS sky130_fd_sc_hd__inv_8
.SUBCKT sky130_fd_sc_hd__a21oi_2 A1 A2 B1 VGND VNB VPB VPWR Y
.ENDS sky130_fd_sc_hd__a21oi_2
.SUBCKT sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
.ENDS sky130_fd_sc_hd__dfrtp_1
