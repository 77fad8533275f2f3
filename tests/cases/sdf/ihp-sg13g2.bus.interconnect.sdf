// Edited from the SG13G2 bus SDF that imzed sdf write --kit ihp-sg13g2 --libs lib wrote: an INTERCONNECT is added.
(DELAYFILE
  (SDFVERSION "3.0")
  (DESIGN "bus")
  (VENDOR "imzed")
  (PROGRAM "imzed sdf write --kit ihp-sg13g2")
  (DIVIDER /)
  (VOLTAGE 1.32:1.2:1.08)
  (PROCESS "fast:typ:slow")
  (TEMPERATURE -40:25:125)
  (TIMESCALE 1ps)
  (CELL
    (CELLTYPE "sg13g2_inv_1")
    (INSTANCE en0)
    (DELAY
      (ABSOLUTE
        (IOPATH A Y (49.221:65.456:84.031) (48.208:61.864:79.587))
      )
    )
  )
  (CELL
    (CELLTYPE "sg13g2_ebufn_2")
    (INSTANCE driver0)
    (DELAY
      (ABSOLUTE
        (INTERCONNECT driver0/Z pick/A1 (500:500:500))
        (IOPATH A Z (95.507:159.827:229.330) (91.912:142.751:205.433))
        (IOPATH TE_B Z () () (84.548:111.975:240.842) (51.811:104.780:158.027) (67.315:86.404:211.598) (61.012:104.977:163.273))
      )
    )
  )
  (CELL
    (CELLTYPE "sg13g2_ebufn_2")
    (INSTANCE driver1)
    (DELAY
      (ABSOLUTE
        (IOPATH A Z (95.507:159.827:229.330) (91.912:142.751:205.433))
        (IOPATH TE_B Z () () (94.699:125.835:255.877) (68.422:125.336:179.598) (59.530:75.168:199.577) (77.859:127.319:187.240))
      )
    )
  )
  (CELL
    (CELLTYPE "sg13g2_ebufn_2")
    (INSTANCE driver2)
    (DELAY
      (ABSOLUTE
        (IOPATH A Z (95.507:159.827:229.330) (91.912:142.751:205.433))
        (IOPATH TE_B Z () () (94.699:125.835:255.877) (68.422:125.336:179.598) (59.530:75.168:199.577) (77.859:127.319:187.240))
      )
    )
  )
  (CELL
    (CELLTYPE "sg13g2_a21oi_1")
    (INSTANCE pick)
    (DELAY
      (ABSOLUTE
        (IOPATH A1 Y (53.041:91.619:149.114) (50.527:91.056:147.717))
        (IOPATH A2 Y (76.416:109.823:156.094) (68.834:91.567:130.117))
        (CONDELSE (IOPATH B1 Y (71.837:97.343:133.996) (47.055:61.792:80.767)))
        (COND A1 == 1'b0 && A2 == 1'b0 (IOPATH B1 Y (55.689:76.453:100.978) (46.255:61.082:80.104)))
        (COND A1 == 1'b0 && A2 == 1'b1 (IOPATH B1 Y (63.589:87.073:118.282) (46.471:61.409:80.488)))
        (COND A1 == 1'b1 && A2 == 1'b0 (IOPATH B1 Y (71.837:97.343:133.996) (47.055:61.792:80.767)))
      )
    )
  )
)
