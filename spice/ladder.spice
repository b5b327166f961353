* ============================================================================
* ladder.spice  differential rppd reference ladder
* ============================================================================

.subckt ladder topp topn midp midn
+ tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15
+ tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15
+ vbn vcc gnd

* ----------------------------------------------------------------------------
* p string
* ----------------------------------------------------------------------------

* top strap
* The port and tap 1 are one net. 1.2 ohm of rsil joins them, because a
* subcircuit cannot short two ports, and its 0.6 mV drop is the same on
* both strings.
XRp0   topp  tp1   gnd  rsil w=10u l=0.5u b=0

* segments
* 25 ohm each (rppd w=8u l=0.5u, 260 ohm/sq plus heads) at 0.5 mA a
* string. At 50 ohm and 0.25 mA the far taps settled with a 210 ps time
* constant and the spread between slices passed 1.5 mV rms at 27 C.
XRp1   tp1   tp2   gnd  rppd w=8u l=0.5u b=0
XRp2   tp2   tp3   gnd  rppd w=8u l=0.5u b=0
XRp3   tp3   tp4   gnd  rppd w=8u l=0.5u b=0
XRp4   tp4   tp5   gnd  rppd w=8u l=0.5u b=0
XRp5   tp5   tp6   gnd  rppd w=8u l=0.5u b=0
XRp6   tp6   tp7   gnd  rppd w=8u l=0.5u b=0
XRp7   tp7   tp8   gnd  rppd w=8u l=0.5u b=0
XRp8   tp8   tp9   gnd  rppd w=8u l=0.5u b=0
XRp9   tp9   tp10  gnd  rppd w=8u l=0.5u b=0
XRp10  tp10  tp11  gnd  rppd w=8u l=0.5u b=0
XRp11  tp11  tp12  gnd  rppd w=8u l=0.5u b=0
XRp12  tp12  tp13  gnd  rppd w=8u l=0.5u b=0
XRp13  tp13  tp14  gnd  rppd w=8u l=0.5u b=0
XRp14  tp14  tp15  gnd  rppd w=8u l=0.5u b=0

* sink, 10 units
* 0.5 mA; drain at the top less 0.175 V, 1.03 V lowest at slow_cold
XMp    tp15  vbf   gnd  gnd  sg13_hv_nmos w=10u l=1u ng=2 m=10 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* midpoint feed
* A copy of the strap and of segments 1 to 7 carries its own 0.5 mA sink,
* so its drop matches the string's from the top to tap 8 and no DC flows
* between the two feeds. The spread at slow_cold was 1.65 mV rms when the
* string was fed at the top alone.
XRpm0  midp  mp0   gnd  rsil w=10u l=0.5u b=0
XRpm1  mp0   mp1   gnd  rppd w=8u l=0.5u b=0
XRpm2  mp1   mp2   gnd  rppd w=8u l=0.5u b=0
XRpm3  mp2   mp3   gnd  rppd w=8u l=0.5u b=0
XRpm4  mp3   mp4   gnd  rppd w=8u l=0.5u b=0
XRpm5  mp4   mp5   gnd  rppd w=8u l=0.5u b=0
XRpm6  mp5   mp6   gnd  rppd w=8u l=0.5u b=0
XRpm7  mp6   tp8   gnd  rppd w=8u l=0.5u b=0
XMpm   tp8   vbf   gnd  gnd  sg13_hv_nmos w=10u l=1u ng=2 m=10 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* ----------------------------------------------------------------------------
* n string
* ----------------------------------------------------------------------------

* top strap
XRn0   topn  tn15  gnd  rsil w=10u l=0.5u b=0

* segments
XRn1   tn15  tn14  gnd  rppd w=8u l=0.5u b=0
XRn2   tn14  tn13  gnd  rppd w=8u l=0.5u b=0
XRn3   tn13  tn12  gnd  rppd w=8u l=0.5u b=0
XRn4   tn12  tn11  gnd  rppd w=8u l=0.5u b=0
XRn5   tn11  tn10  gnd  rppd w=8u l=0.5u b=0
XRn6   tn10  tn9   gnd  rppd w=8u l=0.5u b=0
XRn7   tn9   tn8   gnd  rppd w=8u l=0.5u b=0
XRn8   tn8   tn7   gnd  rppd w=8u l=0.5u b=0
XRn9   tn7   tn6   gnd  rppd w=8u l=0.5u b=0
XRn10  tn6   tn5   gnd  rppd w=8u l=0.5u b=0
XRn11  tn5   tn4   gnd  rppd w=8u l=0.5u b=0
XRn12  tn4   tn3   gnd  rppd w=8u l=0.5u b=0
XRn13  tn3   tn2   gnd  rppd w=8u l=0.5u b=0
XRn14  tn2   tn1   gnd  rppd w=8u l=0.5u b=0

* sink, 10 units
XMn    tn1    vbf   gnd  gnd  sg13_hv_nmos w=10u l=1u ng=2 m=10 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* midpoint feed
XRnm0  midn  mn0   gnd  rsil w=10u l=0.5u b=0
XRnm1  mn0   mn1   gnd  rppd w=8u l=0.5u b=0
XRnm2  mn1   mn2   gnd  rppd w=8u l=0.5u b=0
XRnm3  mn2   mn3   gnd  rppd w=8u l=0.5u b=0
XRnm4  mn3   mn4   gnd  rppd w=8u l=0.5u b=0
XRnm5  mn4   mn5   gnd  rppd w=8u l=0.5u b=0
XRnm6  mn5   mn6   gnd  rppd w=8u l=0.5u b=0
XRnm7  mn6   tn8   gnd  rppd w=8u l=0.5u b=0
XMnm   tn8   vbf   gnd  gnd  sg13_hv_nmos w=10u l=1u ng=2 m=10 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* ----------------------------------------------------------------------------
* Sink gate filter
* ----------------------------------------------------------------------------

* filter
* 10 kohm and 1 pF, 16 MHz corner, keeps clock kicks on vbn out of the
* tap currents; the gates draw no DC, so vbf equals vbn
XRf    vbn   vbf   gnd  rppd w=0.5u l=19u b=0
XCf    vbf   gnd   cap_cmim w=26u l=26u

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

* tap lines
* about 100 um from the ladder to each slice
XCwp1   tp1    gnd  cparasitic c=15f
XCwp2   tp2    gnd  cparasitic c=15f
XCwp3   tp3    gnd  cparasitic c=15f
XCwp4   tp4    gnd  cparasitic c=15f
XCwp5   tp5    gnd  cparasitic c=15f
XCwp6   tp6    gnd  cparasitic c=15f
XCwp7   tp7    gnd  cparasitic c=15f
XCwp8   tp8    gnd  cparasitic c=15f
XCwp9   tp9    gnd  cparasitic c=15f
XCwp10  tp10   gnd  cparasitic c=15f
XCwp11  tp11   gnd  cparasitic c=15f
XCwp12  tp12   gnd  cparasitic c=15f
XCwp13  tp13   gnd  cparasitic c=15f
XCwp14  tp14   gnd  cparasitic c=15f
XCwp15  tp15   gnd  cparasitic c=15f
XCwn1   tn1    gnd  cparasitic c=15f
XCwn2   tn2    gnd  cparasitic c=15f
XCwn3   tn3    gnd  cparasitic c=15f
XCwn4   tn4    gnd  cparasitic c=15f
XCwn5   tn5    gnd  cparasitic c=15f
XCwn6   tn6    gnd  cparasitic c=15f
XCwn7   tn7    gnd  cparasitic c=15f
XCwn8   tn8    gnd  cparasitic c=15f
XCwn9   tn9    gnd  cparasitic c=15f
XCwn10  tn10   gnd  cparasitic c=15f
XCwn11  tn11   gnd  cparasitic c=15f
XCwn12  tn12   gnd  cparasitic c=15f
XCwn13  tn13   gnd  cparasitic c=15f
XCwn14  tn14   gnd  cparasitic c=15f
XCwn15  tn15   gnd  cparasitic c=15f

.ends ladder
