* ============================================================================
* slice_rig.spice  one slice on the converter's bias, clock and ladder
* ============================================================================
* The deck includes sources.spice first and drives srcp and srcn from mid8.

.include ../../spice/clock_spine.spice

* ----------------------------------------------------------------------------
* Bias and clock
* ----------------------------------------------------------------------------
Xbias    vref  vbn   vcc   0     bias
Xclock   ckp   ckn   ckcp0 ckcn0 ckl   vbn   vcc   dvdd  0  clock_buffer
XCwvbn   vbn   0     cparasitic c=150f

Xspine   ckcp0 ckcn0
+        ckcp1 ckcn1 ckcp2 ckcn2 ckcp3 ckcn3 ckcp4 ckcn4 ckcp5 ckcn5
+        ckcp6 ckcn6 ckcp7 ckcn7 ckcp8 ckcn8 ckcp9 ckcn9 ckcp10 ckcn10
+        ckcp11 ckcn11 ckcp12 ckcn12 ckcp13 ckcn13 ckcp14 ckcn14 ckcp15 ckcn15
+        ckcpth ckcnth 0 clock_spine

* logic clock line and the first cell of the logic's clock delay line
XCwckl   ckl   0     cparasitic c=15f
Xckload  cklo  ckl   dvdd  0     sg13g2_dlygate4sd3_1

* ----------------------------------------------------------------------------
* Clock load of slices 1 to 14
* ----------------------------------------------------------------------------
* Stand-in for the clock side of one slice: both clock pairs with their
* tails, and one npn13G2 in place of each pair whose emitters they feed.
* Each stand-in has its base on a 1.1 kohm latch load, as the real pairs
* do. With bases tied straight to vcc the operating point failed at -20 C
* and 85 C, where the HBT self-heating model returned NaN.
.subckt clock_load ckcp ckcn vbn vcc gnd
XR1   vcc   bgm   gnd  rppd w=1u l=4u b=0
XR2   vcc   bgs   gnd  rppd w=1u l=4u b=0
XR3   vcc   blm   gnd  rppd w=1u l=4u b=0
XR4   vcc   bls   gnd  rppd w=1u l=4u b=0
XQ1   vcc   bgm   egm   gnd  npn13G2 Nx=1
XQ2   vcc   bgs   egs   gnd  npn13G2 Nx=1
XQ3   vcc   blm   elm   gnd  npn13G2 Nx=1
XQ4   vcc   bls   els   gnd  npn13G2 Nx=1
XQ5   egm   ckcn  eg    gnd  npn13G2 Nx=1
XQ6   egs   ckcp  eg    gnd  npn13G2 Nx=1
XQ7   elm   ckcp  el    gnd  npn13G2 Nx=1
XQ8   els   ckcn  el    gnd  npn13G2 Nx=1
XM1   eg    vbn   gnd   gnd  sg13_hv_nmos w=10u  l=1u ng=2 m=5 as=3.4p   ad=1.9p   ps=21.36u pd=10.76u
XM2   el    vbn   gnd   gnd  sg13_hv_nmos w=9.4u l=1u ng=2 m=6 as=3.196p ad=1.786p ps=20.16u pd=10.16u
.ends clock_load

Xclk1    ckcp1  ckcn1  vbn  vcc  0  clock_load
Xclk2    ckcp2  ckcn2  vbn  vcc  0  clock_load
Xclk3    ckcp3  ckcn3  vbn  vcc  0  clock_load
Xclk4    ckcp4  ckcn4  vbn  vcc  0  clock_load
Xclk5    ckcp5  ckcn5  vbn  vcc  0  clock_load
Xclk6    ckcp6  ckcn6  vbn  vcc  0  clock_load
Xclk7    ckcp7  ckcn7  vbn  vcc  0  clock_load
Xclk8    ckcp8  ckcn8  vbn  vcc  0  clock_load
Xclk9    ckcp9  ckcn9  vbn  vcc  0  clock_load
Xclk10   ckcp10 ckcn10 vbn  vcc  0  clock_load
Xclk11   ckcp11 ckcn11 vbn  vcc  0  clock_load
Xclk12   ckcp12 ckcn12 vbn  vcc  0  clock_load
Xclk13   ckcp13 ckcn13 vbn  vcc  0  clock_load
Xclk14   ckcp14 ckcn14 vbn  vcc  0  clock_load

* ----------------------------------------------------------------------------
* Track-and-hold and ladder
* ----------------------------------------------------------------------------
* The T/H input rests at the input common mode. It is here for its clock
* load at the end of the spine and for the ladder's levels and kick-back.
Rthp     incm  thinp 50
Rthn     incm  thinn 50

Xth      thinp thinn ckcpth ckcnth topp topn midp midn vbn vcc 0 track_hold

* taps other than 8 carry only their own wiring
Xladder  topp  topn  midp  midn
+        tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15
+        tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15
+        vbn vcc 0 ladder

* ----------------------------------------------------------------------------
* Slice under test, at spine position 15
* ----------------------------------------------------------------------------
* The input is driven about the common mode of tap 8, taken through two
* 1 kohm resistors (mid8), so it follows the real ladder over corners. The
* T/H offset in a mismatch sample (21 mV seen) is left out, because it
* belongs to the T/H and would push the threshold off the offset ramp.
* 400 ohm a side is the source resistance of tap 15, the worst tap.
Rmidp    tp8   mid8  1k
Rmidn    tn8   mid8  1k
Rsp      srcp  inp   400
Rsn      srcn  inn   400
XCtp     inp   0     cparasitic c=50f
XCtn     inn   0     cparasitic c=50f

Xdut     inp   inn   ckcp15 ckcn15 vbn vcc dvdd 0 t slice

* thermometer line and the logic's heaviest input on it, from the routed
* netlist (tools/thermometer_load.py)
.include ../../build/logic/thermometer_load.spice
