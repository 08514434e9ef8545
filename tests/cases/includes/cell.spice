* a cell netlist
.subckt case_cell A Y VPWR VGND
R1 A Y 1k
.ends
