library ("garbled") {
    cell ("sky130_fd_sc_hd__inv_8") {
    }
    cell ("sky130_fd_sc_hd__a21oi_2 {
    }
}
