* a21oi_2 node between the A1/A2 and B1 pull-ups with A1 and A2 high and B1 low
.lib {models} tt
.include {netlist}
.temp 25

v_vpwr vpwr 0 1.8
v_vpb vpb 0 1.8
v_vgnd vgnd 0 0
v_vnb vnb 0 0
v_a1 a1 0 pwl(0 0 1n 0 1.016667n 1.8)
v_a2 a2 0 1.8
v_b1 b1 0 0
x_dut a1 a2 b1 vgnd vnb vpb vpwr y sky130_fd_sc_hd__a21oi_2
c_load y 0 13f

* the level at the operating point with A1 high, then 1 ns and 59 ns after A1 rises
.control
alter @v_a1[pwl] = [ 0 1.8 1 1.8 ]
op
let node_op = v(x_dut.a_27_297)
print node_op
alter @v_a1[pwl] = [ 0 0 1n 0 1.016667n 1.8 ]
tran 1p 61n 0 50p
meas tran node_1ns find v(x_dut.a_27_297) at=2n
meas tran node_59ns find v(x_dut.a_27_297) at=60n
meas tran output_59ns find v(y) at=60n
quit
.endc
.end
