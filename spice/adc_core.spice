* ============================================================================
* adc_core.spice  flash converter top level
* ============================================================================
* adc_array holds every block that hangs on vbn, so the loop and start-up
* benches can put the whole converter on the reference.

.include bias.spice
.include clock_buffer.spice
.include track_hold.spice
.include ladder.spice
.include slice.spice
.include clock_spine.spice

.subckt adc_core vinp vinn ckp ckn vref vcc dvdd gnd
+ t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 ckl
Xbias    vref vbn vcc gnd bias
Xarray   vinp vinn ckp ckn vbn vcc dvdd gnd
+ t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 ckl adc_array
.ends adc_core

.subckt adc_array vinp vinn ckp ckn vbn vcc dvdd gnd
+ t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 ckl

* ----------------------------------------------------------------------------
* Clock and vbn trunk
* ----------------------------------------------------------------------------
Xclock   ckp ckn ckcp0 ckcn0 ckl vbn vcc dvdd gnd clock_buffer
XCwvbn   vbn gnd cparasitic c=150f            $ vbn trunk, about 600 um

* clock spine
Xspine   ckcp0 ckcn0
+ ckcp1 ckcn1 ckcp2 ckcn2 ckcp3 ckcn3 ckcp4 ckcn4 ckcp5 ckcn5
+ ckcp6 ckcn6 ckcp7 ckcn7 ckcp8 ckcn8 ckcp9 ckcn9 ckcp10 ckcn10
+ ckcp11 ckcn11 ckcp12 ckcn12 ckcp13 ckcn13 ckcp14 ckcn14 ckcp15 ckcn15
+ ckcpth ckcnth gnd clock_spine

* ----------------------------------------------------------------------------
* Track-and-hold and ladder
* ----------------------------------------------------------------------------
Xth      vinp vinn ckcpth ckcnth topp topn midp midn vbn vcc gnd track_hold
Xladder  topp topn midp midn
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

* thermometer lines
* Each capacitor is the wire alone, 100 um of Metal2 at the 0.169 fF/um of
* the ihp-sg13g2 flow platform. The routed logic puts one delay cell input
* (1.5 fF) on each line, which loads the lines only in decks that carry the
* logic as gates, and is missing where the logic runs through d_cosim.
XCwt1    t1    gnd cparasitic c=17f
XCwt2    t2    gnd cparasitic c=17f
XCwt3    t3    gnd cparasitic c=17f
XCwt4    t4    gnd cparasitic c=17f
XCwt5    t5    gnd cparasitic c=17f
XCwt6    t6    gnd cparasitic c=17f
XCwt7    t7    gnd cparasitic c=17f
XCwt8    t8    gnd cparasitic c=17f
XCwt9    t9    gnd cparasitic c=17f
XCwt10   t10   gnd cparasitic c=17f
XCwt11   t11   gnd cparasitic c=17f
XCwt12   t12   gnd cparasitic c=17f
XCwt13   t13   gnd cparasitic c=17f
XCwt14   t14   gnd cparasitic c=17f
XCwt15   t15   gnd cparasitic c=17f
XCwckl   ckl    gnd cparasitic c=15f     $ logic clock line, about 100 um

.ends adc_array
