* ============================================================================
* clock_spine.spice  sample clock wiring from buffer to T/H
* ============================================================================
* The spine runs from the buffer past slices 1 to 15 and ends at the T/H, so
* the T/H edge always lags the comparator edges.

.subckt clock_spine ckcp0 ckcn0
+ ckcp1 ckcn1 ckcp2 ckcn2 ckcp3 ckcn3 ckcp4 ckcn4 ckcp5 ckcn5
+ ckcp6 ckcn6 ckcp7 ckcn7 ckcp8 ckcn8 ckcp9 ckcn9 ckcp10 ckcn10
+ ckcp11 ckcn11 ckcp12 ckcn12 ckcp13 ckcn13 ckcp14 ckcn14 ckcp15 ckcn15
+ ckcpth ckcnth gnd

* slice pitch
XRp1    ckcp0  ckcp1  Rparasitic R=1.5   $ 40 um of Metal3, 1 um wide
XRn1    ckcn0  ckcn1  Rparasitic R=1.5
XCp1    ckcp1   gnd    cparasitic c=8f   $ same segment with its two vias
XCn1    ckcn1   gnd    cparasitic c=8f
XRp2    ckcp1  ckcp2  Rparasitic R=1.5
XRn2    ckcn1  ckcn2  Rparasitic R=1.5
XCp2    ckcp2   gnd    cparasitic c=8f
XCn2    ckcn2   gnd    cparasitic c=8f
XRp3    ckcp2  ckcp3  Rparasitic R=1.5
XRn3    ckcn2  ckcn3  Rparasitic R=1.5
XCp3    ckcp3   gnd    cparasitic c=8f
XCn3    ckcn3   gnd    cparasitic c=8f
XRp4    ckcp3  ckcp4  Rparasitic R=1.5
XRn4    ckcn3  ckcn4  Rparasitic R=1.5
XCp4    ckcp4   gnd    cparasitic c=8f
XCn4    ckcn4   gnd    cparasitic c=8f
XRp5    ckcp4  ckcp5  Rparasitic R=1.5
XRn5    ckcn4  ckcn5  Rparasitic R=1.5
XCp5    ckcp5   gnd    cparasitic c=8f
XCn5    ckcn5   gnd    cparasitic c=8f
XRp6    ckcp5  ckcp6  Rparasitic R=1.5
XRn6    ckcn5  ckcn6  Rparasitic R=1.5
XCp6    ckcp6   gnd    cparasitic c=8f
XCn6    ckcn6   gnd    cparasitic c=8f
XRp7    ckcp6  ckcp7  Rparasitic R=1.5
XRn7    ckcn6  ckcn7  Rparasitic R=1.5
XCp7    ckcp7   gnd    cparasitic c=8f
XCn7    ckcn7   gnd    cparasitic c=8f
XRp8    ckcp7  ckcp8  Rparasitic R=1.5
XRn8    ckcn7  ckcn8  Rparasitic R=1.5
XCp8    ckcp8   gnd    cparasitic c=8f
XCn8    ckcn8   gnd    cparasitic c=8f
XRp9    ckcp8  ckcp9  Rparasitic R=1.5
XRn9    ckcn8  ckcn9  Rparasitic R=1.5
XCp9    ckcp9   gnd    cparasitic c=8f
XCn9    ckcn9   gnd    cparasitic c=8f
XRp10   ckcp9  ckcp10 Rparasitic R=1.5
XRn10   ckcn9  ckcn10 Rparasitic R=1.5
XCp10   ckcp10  gnd    cparasitic c=8f
XCn10   ckcn10  gnd    cparasitic c=8f
XRp11   ckcp10 ckcp11 Rparasitic R=1.5
XRn11   ckcn10 ckcn11 Rparasitic R=1.5
XCp11   ckcp11  gnd    cparasitic c=8f
XCn11   ckcn11  gnd    cparasitic c=8f
XRp12   ckcp11 ckcp12 Rparasitic R=1.5
XRn12   ckcn11 ckcn12 Rparasitic R=1.5
XCp12   ckcp12  gnd    cparasitic c=8f
XCn12   ckcn12  gnd    cparasitic c=8f
XRp13   ckcp12 ckcp13 Rparasitic R=1.5
XRn13   ckcn12 ckcn13 Rparasitic R=1.5
XCp13   ckcp13  gnd    cparasitic c=8f
XCn13   ckcn13  gnd    cparasitic c=8f
XRp14   ckcp13 ckcp14 Rparasitic R=1.5
XRn14   ckcn13 ckcn14 Rparasitic R=1.5
XCp14   ckcp14  gnd    cparasitic c=8f
XCn14   ckcn14  gnd    cparasitic c=8f
XRp15   ckcp14 ckcp15 Rparasitic R=1.5
XRn15   ckcn14 ckcn15 Rparasitic R=1.5
XCp15   ckcp15  gnd    cparasitic c=8f
XCn15   ckcn15  gnd    cparasitic c=8f

* run to the T/H
XRpth    ckcp15 ckcpth Rparasitic R=3       $ 80 um
XRnth    ckcn15 ckcnth Rparasitic R=3
XCpth    ckcpth gnd    cparasitic c=16f
XCnth    ckcnth gnd    cparasitic c=16f

.ends clock_spine
