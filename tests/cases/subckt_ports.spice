* a cell whose port list runs onto a second line
.subckt case_cell A B VGND VNB
+ VPB VPWR Y
R1 A Y 1k
.ends case_cell
