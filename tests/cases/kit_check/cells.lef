VERSION 5.7 ;
MACRO sky130_fd_sc_hd__inv_8
  CLASS CORE ;
  SIZE 4.140 BY 2.720 ;
END sky130_fd_sc_hd__inv_8
MACRO sky130_fd_sc_hd__a21oi_2
  CLASS CORE ;
  SIZE 3.220 BY 2.720 ;
END sky130_fd_sc_hd__a21oi_2
MACRO sky130_fd_sc_hd__dfrtp_1
  CLASS CORE ;
  SIZE 9.200 BY 2.720 ;
END sky130_fd_sc_hd__dfrtp_1
END LIBRARY
