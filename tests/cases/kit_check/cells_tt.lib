library ("cells_tt") {
    cell ("sky130_fd_sc_hd__inv_8") {
        cell_footprint : "sky130_fd_sc_hd__inv";
        area : 11.260800000;
    }
    cell (sky130_fd_sc_hd__a21oi_2) {
        cell_footprint : "sky130_fd_sc_hd__a21oi";
    }
    cell("sky130_fd_sc_hd__dfrtp_1") {
        cell_footprint : "sky130_fd_sc_hd__dfrtp";
    }
}
