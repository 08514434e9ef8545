(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "adder")
 (VENDOR "Parallax")
 (PROGRAM "STA")
 (DIVIDER /)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "adder")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT a[0] _49_/A (0.000000::0.000000))
    (INTERCONNECT _79_/Y _80_/A (0.000000::0.000000))
    (INTERCONNECT _80_/Y _81_/A (0.000000::0.000000))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__nand2_1")
  (INSTANCE _79_)
  (DELAY
   (ABSOLUTE
    (COND B == 1'b1
     (IOPATH A Y (0.021000::0.021000) (0.013000::0.013000)))
    (COND A == 1'b1
     (IOPATH B Y (0.023000::0.023000) (0.017000::0.017000)))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__nand2_1")
  (INSTANCE _80_)
  (DELAY
   (ABSOLUTE
    (COND B == 1'b1
     (IOPATH A Y (0.021000::0.021000) (0.013000::0.013000)))
    (COND A == 1'b1
     (IOPATH B Y (0.023457::0.023457) (0.017000::0.017000)))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__a21oi_2")
  (INSTANCE \$abc\$81)
  (DELAY
   (ABSOLUTE
    (COND !A1 & !A2
     (IOPATH B1 Y (0.030125::0.030125) (0.014250::0.014250)))
    (COND A1 & !A2
     (IOPATH B1 Y (0.031125::0.031125) (0.015250::0.015250)))
    (IOPATH A1 Y (0.040000) (0.041000))
   )
  )
 )
)
