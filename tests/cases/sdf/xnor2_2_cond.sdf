(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "cmp4")
 (DIVIDER /)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__xnor2_2")
  (INSTANCE _43_)
  (DELAY
   (ABSOLUTE
    (COND B
     (IOPATH A Y (0.068394:0.068394:0.068394) (0.081160:0.081160:0.081160)))
    (COND !B
     (IOPATH A Y (0.090836:0.090836:0.090836) (0.041834:0.041834:0.041834)))
    (COND A
     (IOPATH B Y (0.065942:0.065942:0.065942) (0.076941:0.076941:0.076941)))
    (COND !A
     (IOPATH B Y (0.076620:0.076620:0.076620) (0.034543:0.034543:0.034543)))))))
