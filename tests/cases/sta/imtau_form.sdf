(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "imtau_test")
 (PROGRAM "imtau sdf")
 (DIVIDER /)
 (TIMESCALE 1ps)
 (CELL
  (CELLTYPE "imtau_test")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT adder\.carry4_driver/X _077_/A (57.300) (56.100))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_xnor2_1")
  (INSTANCE _084_)
  (DELAY
   (ABSOLUTE
    (IOPATH (posedge A) Y (101.600) (105.200))
    (IOPATH (negedge A) Y (99.900) (104.700))
    (COND B == 1'b1 (IOPATH A Y (99.000) (105.200)))
    (COND B == 1'b0 (IOPATH A Y (101.200) (81.500)))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_buf_8")
  (INSTANCE adder\.carry4_driver)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (117.200) (123.600))
   )
  )
 )
)
