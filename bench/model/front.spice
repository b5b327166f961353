* ============================================================================
* front.spice  T/H, ladder and preamplifier loads for the model's block runs
* ============================================================================
* The T/H drives the ladder, whose taps carry the fifteen preamplifiers of
* the slices as loads. The bias and the clock buffer feed both blocks as in
* the converter. The deck brings the supplies, the clock and reference
* sources and the input sources inps and inns.

.include {root}/spice/clock_spine.spice
.include {root}/spice/preamp.spice

* input, 50 ohm a side
Rinp    inps   vinp  50
Rinn    inns   vinn  50

* bias, clock and spine
Xbias   vref vbn vcc 0 bias
XCwvbn  vbn 0 cparasitic c=150f
Xclock  ckp ckn ckcp0 ckcn0 ckl vbn vcc dvdd 0 clock_buffer
Xspine  ckcp0 ckcn0
+       ckcp1 ckcn1 ckcp2 ckcn2 ckcp3 ckcn3 ckcp4 ckcn4 ckcp5 ckcn5
+       ckcp6 ckcn6 ckcp7 ckcn7 ckcp8 ckcn8 ckcp9 ckcn9 ckcp10 ckcn10
+       ckcp11 ckcn11 ckcp12 ckcn12 ckcp13 ckcn13 ckcp14 ckcn14 ckcp15 ckcn15
+       ckcpth ckcnth 0 clock_spine

* track-and-hold and ladder
Xth     vinp vinn ckcpth ckcnth topp topn midp midn vbn vcc 0 track_hold
Xladder topp topn midp midn
+       tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15
+       tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15
+       vbn vcc 0 ladder

* preamplifier loads
Xp1     tp1  tn1  po1  pn1  vbn vcc 0 preamp
Xp2     tp2  tn2  po2  pn2  vbn vcc 0 preamp
Xp3     tp3  tn3  po3  pn3  vbn vcc 0 preamp
Xp4     tp4  tn4  po4  pn4  vbn vcc 0 preamp
Xp5     tp5  tn5  po5  pn5  vbn vcc 0 preamp
Xp6     tp6  tn6  po6  pn6  vbn vcc 0 preamp
Xp7     tp7  tn7  po7  pn7  vbn vcc 0 preamp
Xp8     tp8  tn8  po8  pn8  vbn vcc 0 preamp
Xp9     tp9  tn9  po9  pn9  vbn vcc 0 preamp
Xp10    tp10 tn10 po10 pn10 vbn vcc 0 preamp
Xp11    tp11 tn11 po11 pn11 vbn vcc 0 preamp
Xp12    tp12 tn12 po12 pn12 vbn vcc 0 preamp
Xp13    tp13 tn13 po13 pn13 vbn vcc 0 preamp
Xp14    tp14 tn14 po14 pn14 vbn vcc 0 preamp
Xp15    tp15 tn15 po15 pn15 vbn vcc 0 preamp
