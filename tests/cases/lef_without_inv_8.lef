VERSION 5.7 ;
# one macro, sized, and one macro with no SIZE
MACRO sky130_fd_sc_hd__a21oi_2
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.220 BY 2.720 ;
  SITE unithd ;
END sky130_fd_sc_hd__a21oi_2
MACRO sky130_fd_sc_hd__a21oi_1
  CLASS CORE ;
  SITE unithd ;
END sky130_fd_sc_hd__a21oi_1
END LIBRARY
