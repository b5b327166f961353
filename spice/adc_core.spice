* ============================================================================
* adc_core.spice  flash converter top level
* ============================================================================
.include bias.spice
.include clock_buffer.spice
.include track_hold.spice
.include ladder.spice
.include slice.spice

.subckt adc_core vinp vinn ckp ckn vref vcc dvdd gnd
+ t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 ckl

* ----------------------------------------------------------------------------
* Bias and clock
* ----------------------------------------------------------------------------
Xbias    vref vbn vcc gnd bias
Xclock   ckp ckn ckcp0 ckcn0 ckl vbn vcc dvdd gnd clock_buffer
XCwvbn   vbn gnd cparasitic c=150f            $ vbn trunk, about 600 um

* clock spine
* The spine runs from the buffer past slices 1 to 15 and ends at the T/H, so
* the T/H edge always lags the comparator edges.
XRsp1    ckcp0  ckcp1  Rparasitic R=1.5   $ 40 um of Metal3, 1 um wide
XRsn1    ckcn0  ckcn1  Rparasitic R=1.5
XCsp1    ckcp1   gnd    cparasitic c=8f   $ same segment with its two vias
XCsn1    ckcn1   gnd    cparasitic c=8f
XRsp2    ckcp1  ckcp2  Rparasitic R=1.5
XRsn2    ckcn1  ckcn2  Rparasitic R=1.5
XCsp2    ckcp2   gnd    cparasitic c=8f
XCsn2    ckcn2   gnd    cparasitic c=8f
XRsp3    ckcp2  ckcp3  Rparasitic R=1.5
XRsn3    ckcn2  ckcn3  Rparasitic R=1.5
XCsp3    ckcp3   gnd    cparasitic c=8f
XCsn3    ckcn3   gnd    cparasitic c=8f
XRsp4    ckcp3  ckcp4  Rparasitic R=1.5
XRsn4    ckcn3  ckcn4  Rparasitic R=1.5
XCsp4    ckcp4   gnd    cparasitic c=8f
XCsn4    ckcn4   gnd    cparasitic c=8f
XRsp5    ckcp4  ckcp5  Rparasitic R=1.5
XRsn5    ckcn4  ckcn5  Rparasitic R=1.5
XCsp5    ckcp5   gnd    cparasitic c=8f
XCsn5    ckcn5   gnd    cparasitic c=8f
XRsp6    ckcp5  ckcp6  Rparasitic R=1.5
XRsn6    ckcn5  ckcn6  Rparasitic R=1.5
XCsp6    ckcp6   gnd    cparasitic c=8f
XCsn6    ckcn6   gnd    cparasitic c=8f
XRsp7    ckcp6  ckcp7  Rparasitic R=1.5
XRsn7    ckcn6  ckcn7  Rparasitic R=1.5
XCsp7    ckcp7   gnd    cparasitic c=8f
XCsn7    ckcn7   gnd    cparasitic c=8f
XRsp8    ckcp7  ckcp8  Rparasitic R=1.5
XRsn8    ckcn7  ckcn8  Rparasitic R=1.5
XCsp8    ckcp8   gnd    cparasitic c=8f
XCsn8    ckcn8   gnd    cparasitic c=8f
XRsp9    ckcp8  ckcp9  Rparasitic R=1.5
XRsn9    ckcn8  ckcn9  Rparasitic R=1.5
XCsp9    ckcp9   gnd    cparasitic c=8f
XCsn9    ckcn9   gnd    cparasitic c=8f
XRsp10   ckcp9  ckcp10 Rparasitic R=1.5
XRsn10   ckcn9  ckcn10 Rparasitic R=1.5
XCsp10   ckcp10  gnd    cparasitic c=8f
XCsn10   ckcn10  gnd    cparasitic c=8f
XRsp11   ckcp10 ckcp11 Rparasitic R=1.5
XRsn11   ckcn10 ckcn11 Rparasitic R=1.5
XCsp11   ckcp11  gnd    cparasitic c=8f
XCsn11   ckcn11  gnd    cparasitic c=8f
XRsp12   ckcp11 ckcp12 Rparasitic R=1.5
XRsn12   ckcn11 ckcn12 Rparasitic R=1.5
XCsp12   ckcp12  gnd    cparasitic c=8f
XCsn12   ckcn12  gnd    cparasitic c=8f
XRsp13   ckcp12 ckcp13 Rparasitic R=1.5
XRsn13   ckcn12 ckcn13 Rparasitic R=1.5
XCsp13   ckcp13  gnd    cparasitic c=8f
XCsn13   ckcn13  gnd    cparasitic c=8f
XRsp14   ckcp13 ckcp14 Rparasitic R=1.5
XRsn14   ckcn13 ckcn14 Rparasitic R=1.5
XCsp14   ckcp14  gnd    cparasitic c=8f
XCsn14   ckcn14  gnd    cparasitic c=8f
XRsp15   ckcp14 ckcp15 Rparasitic R=1.5
XRsn15   ckcn14 ckcn15 Rparasitic R=1.5
XCsp15   ckcp15  gnd    cparasitic c=8f
XCsn15   ckcn15  gnd    cparasitic c=8f
XRspth   ckcp15 ckcpth Rparasitic R=3        $ 80 um run to the T/H
XRsnth   ckcn15 ckcnth Rparasitic R=3
XCspth   ckcpth gnd    cparasitic c=16f
XCsnth   ckcnth gnd    cparasitic c=16f

* ----------------------------------------------------------------------------
* Track-and-hold and ladder
* ----------------------------------------------------------------------------
Xth      vinp vinn ckcpth ckcnth topp topn vbn vcc gnd track_hold
Xladder  topp topn
+ tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15
+ tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15
+ vbn vcc gnd ladder

* ----------------------------------------------------------------------------
* Comparator slices
* ----------------------------------------------------------------------------
Xs1      tp1  tn1  ckcp1  ckcn1  vbn vcc dvdd gnd t1  slice
Xs2      tp2  tn2  ckcp2  ckcn2  vbn vcc dvdd gnd t2  slice
Xs3      tp3  tn3  ckcp3  ckcn3  vbn vcc dvdd gnd t3  slice
Xs4      tp4  tn4  ckcp4  ckcn4  vbn vcc dvdd gnd t4  slice
Xs5      tp5  tn5  ckcp5  ckcn5  vbn vcc dvdd gnd t5  slice
Xs6      tp6  tn6  ckcp6  ckcn6  vbn vcc dvdd gnd t6  slice
Xs7      tp7  tn7  ckcp7  ckcn7  vbn vcc dvdd gnd t7  slice
Xs8      tp8  tn8  ckcp8  ckcn8  vbn vcc dvdd gnd t8  slice
Xs9      tp9  tn9  ckcp9  ckcn9  vbn vcc dvdd gnd t9  slice
Xs10     tp10 tn10 ckcp10 ckcn10 vbn vcc dvdd gnd t10 slice
Xs11     tp11 tn11 ckcp11 ckcn11 vbn vcc dvdd gnd t11 slice
Xs12     tp12 tn12 ckcp12 ckcn12 vbn vcc dvdd gnd t12 slice
Xs13     tp13 tn13 ckcp13 ckcn13 vbn vcc dvdd gnd t13 slice
Xs14     tp14 tn14 ckcp14 ckcn14 vbn vcc dvdd gnd t14 slice
Xs15     tp15 tn15 ckcp15 ckcn15 vbn vcc dvdd gnd t15 slice

* thermometer lines, 100 um each with three vote gate inputs
XCwt1    t1    gnd cparasitic c=20f
XCwt2    t2    gnd cparasitic c=20f
XCwt3    t3    gnd cparasitic c=20f
XCwt4    t4    gnd cparasitic c=20f
XCwt5    t5    gnd cparasitic c=20f
XCwt6    t6    gnd cparasitic c=20f
XCwt7    t7    gnd cparasitic c=20f
XCwt8    t8    gnd cparasitic c=20f
XCwt9    t9    gnd cparasitic c=20f
XCwt10   t10   gnd cparasitic c=20f
XCwt11   t11   gnd cparasitic c=20f
XCwt12   t12   gnd cparasitic c=20f
XCwt13   t13   gnd cparasitic c=20f
XCwt14   t14   gnd cparasitic c=20f
XCwt15   t15   gnd cparasitic c=20f
XCwckl   ckl    gnd cparasitic c=15f     $ logic clock line, about 100 um

.ends adc_core
