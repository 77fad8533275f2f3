(DELAYFILE
  (SDFVERSION "3.0")
  (TIMESCALE 1ps)
  (CELL (CELLTYPE "cell") (INSTANCE u1)
    (DELAY (ABSOLUTE (IOPATH A Y (180:150:200) (10:15:20))))
  )
)
