* hidden-power edge sequences of sky130_fd_sc_hd__a21oi_2 at tt, 1.8 V, 25 C, 0.5 fF
.lib {models} tt
.include {netlist}
.temp 25

v_vpwr vpwr 0 1.8
v_vpb vpb 0 1.8
v_vgnd vgnd 0 0
v_vnb vnb 0 0

* first sequence levels, the second is set by alter below
v_a1 a1 0 pwl(0 1.8 1 1.8)
v_a2 a2 0 pwl(0 1.8 1 1.8)
v_b1 b1 0 pwl(0 1.8 2n 1.8 2.016667n 0 62n 0 62.016667n 1.8 122n 1.8 122.016667n 0 182n 0 182.016667n 1.8)

x_dut a1 a2 b1 vgnd vnb vpb vpwr y sky130_fd_sc_hd__a21oi_2
v_load y load_node 0
c_load load_node 0 0.5f

* Every edge starts 60 ns after the one before and ramps over 16.667 ps (10 ps
* between 20 % and 80 %). Its window runs from 20 ps before the edge start to
* 2 ns before the next one, 58.02 ns in all. Static current is the mean over the
* 0.98 ns before the window and over its last 2 ns.

.control
save time v(a1) v(b1) v(y) v(x_dut.a_27_297) i(v_vpwr) i(v_vpb) i(v_load)

* b1 toggling, a1 = a2 = 1, y held low
tran 1p 240n 0 1p
let supply = -(i(v_vpwr) + i(v_vpb))

meas tran q_supply_b1_1 integ supply from=1.98n to=60n
meas tran q_load_b1_1 integ i(v_load) from=1.98n to=60n
meas tran i_before_b1_1 avg supply from=1n to=1.98n
meas tran i_after_b1_1 avg supply from=58n to=60n
meas tran a_27_297_b1_1_fall find v(x_dut.a_27_297) at=1.98n
let energy_b1_1_fall = 1.8 * (q_supply_b1_1 - (q_load_b1_1 + abs(q_load_b1_1)) / 2) - 1.8 * (i_before_b1_1 + i_after_b1_1) / 2 * 58.02n

meas tran q_supply_b1_2 integ supply from=61.98n to=120n
meas tran q_load_b1_2 integ i(v_load) from=61.98n to=120n
meas tran i_before_b1_2 avg supply from=61n to=61.98n
meas tran i_after_b1_2 avg supply from=118n to=120n
meas tran a_27_297_b1_2_rise find v(x_dut.a_27_297) at=61.98n
let energy_b1_2_rise = 1.8 * (q_supply_b1_2 - (q_load_b1_2 + abs(q_load_b1_2)) / 2) - 1.8 * (i_before_b1_2 + i_after_b1_2) / 2 * 58.02n

meas tran q_supply_b1_3 integ supply from=121.98n to=180n
meas tran q_load_b1_3 integ i(v_load) from=121.98n to=180n
meas tran i_before_b1_3 avg supply from=121n to=121.98n
meas tran i_after_b1_3 avg supply from=178n to=180n
meas tran a_27_297_b1_3_fall find v(x_dut.a_27_297) at=121.98n
let energy_b1_3_fall = 1.8 * (q_supply_b1_3 - (q_load_b1_3 + abs(q_load_b1_3)) / 2) - 1.8 * (i_before_b1_3 + i_after_b1_3) / 2 * 58.02n

meas tran q_supply_b1_4 integ supply from=181.98n to=240n
meas tran q_load_b1_4 integ i(v_load) from=181.98n to=240n
meas tran i_before_b1_4 avg supply from=181n to=181.98n
meas tran i_after_b1_4 avg supply from=238n to=240n
meas tran a_27_297_b1_4_rise find v(x_dut.a_27_297) at=181.98n
let energy_b1_4_rise = 1.8 * (q_supply_b1_4 - (q_load_b1_4 + abs(q_load_b1_4)) / 2) - 1.8 * (i_before_b1_4 + i_after_b1_4) / 2 * 58.02n

print energy_b1_1_fall energy_b1_2_rise energy_b1_3_fall energy_b1_4_rise
destroy all

* a1 toggling, a2 = b1 = 0, y held high
alter @v_a1[pwl] = [ 0 0 2n 0 2.016667n 1.8 62n 1.8 62.016667n 0 122n 0 122.016667n 1.8 ]
alter @v_a2[pwl] = [ 0 0 1 0 ]
alter @v_b1[pwl] = [ 0 0 1 0 ]
tran 1p 180n 0 1p
let supply = -(i(v_vpwr) + i(v_vpb))

meas tran q_supply_a1_1 integ supply from=1.98n to=60n
meas tran q_load_a1_1 integ i(v_load) from=1.98n to=60n
meas tran i_before_a1_1 avg supply from=1n to=1.98n
meas tran i_after_a1_1 avg supply from=58n to=60n
let energy_a1_1_rise = 1.8 * (q_supply_a1_1 - (q_load_a1_1 + abs(q_load_a1_1)) / 2) - 1.8 * (i_before_a1_1 + i_after_a1_1) / 2 * 58.02n

meas tran q_supply_a1_2 integ supply from=61.98n to=120n
meas tran q_load_a1_2 integ i(v_load) from=61.98n to=120n
meas tran i_before_a1_2 avg supply from=61n to=61.98n
meas tran i_after_a1_2 avg supply from=118n to=120n
let energy_a1_2_fall = 1.8 * (q_supply_a1_2 - (q_load_a1_2 + abs(q_load_a1_2)) / 2) - 1.8 * (i_before_a1_2 + i_after_a1_2) / 2 * 58.02n

meas tran q_supply_a1_3 integ supply from=121.98n to=180n
meas tran q_load_a1_3 integ i(v_load) from=121.98n to=180n
meas tran i_before_a1_3 avg supply from=121n to=121.98n
meas tran i_after_a1_3 avg supply from=178n to=180n
let energy_a1_3_rise = 1.8 * (q_supply_a1_3 - (q_load_a1_3 + abs(q_load_a1_3)) / 2) - 1.8 * (i_before_a1_3 + i_after_a1_3) / 2 * 58.02n

print energy_a1_1_rise energy_a1_2_fall energy_a1_3_rise
quit
.endc
.end
