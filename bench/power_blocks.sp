power_blocks: supply power of each block at the operating point
* ============================================================================
* power_blocks.sp  supply power by block at the operating point
* ============================================================================
* The blocks of adc_core are placed here one by one, connected exactly as
* adc_core and adc_array connect them, so that .probe can read the supply
* current of each. A probe reaches only instances at the top level. The
* probes made the 1.5 GS/s transient of the power bench four times slower,
* so they sit in an operating point of their own. The CML blocks draw their
* tail currents whether the clock runs or not, and the power bench gives
* the clocked total and the logic.

.param fclk   = 1.5e9

.include include/sources.spice
.csparam vdd_level  = {vdd}
.csparam dvdd_level = {dvdd}

* input at its common mode, 50 ohm a side
Rinp    incm  vinp  50
Rinn    incm  vinn  50

* ----------------------------------------------------------------------------
* Converter, block by block
* ----------------------------------------------------------------------------
.include ../spice/adc_core.spice

Xbias    vref vbn vcc 0 bias
Xclock   ckp ckn ckcp0 ckcn0 ckl vbn vcc dvdd 0 clock_buffer
XCwvbn   vbn 0 cparasitic c=150f
Xspine   ckcp0 ckcn0
+ ckcp1 ckcn1 ckcp2 ckcn2 ckcp3 ckcn3 ckcp4 ckcn4 ckcp5 ckcn5
+ ckcp6 ckcn6 ckcp7 ckcn7 ckcp8 ckcn8 ckcp9 ckcn9 ckcp10 ckcn10
+ ckcp11 ckcn11 ckcp12 ckcn12 ckcp13 ckcn13 ckcp14 ckcn14 ckcp15 ckcn15
+ ckcpth ckcnth 0 clock_spine
Xth      vinp vinn ckcpth ckcnth topp topn midp midn vbn vcc 0 track_hold
Xladder  topp topn midp midn
+ tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15
+ tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15
+ vbn vcc 0 ladder
Xs1      tp1  tn1  ckcp1  ckcn1  vbn vcc dvdd 0 t1  slice
Xs2      tp2  tn2  ckcp2  ckcn2  vbn vcc dvdd 0 t2  slice
Xs3      tp3  tn3  ckcp3  ckcn3  vbn vcc dvdd 0 t3  slice
Xs4      tp4  tn4  ckcp4  ckcn4  vbn vcc dvdd 0 t4  slice
Xs5      tp5  tn5  ckcp5  ckcn5  vbn vcc dvdd 0 t5  slice
Xs6      tp6  tn6  ckcp6  ckcn6  vbn vcc dvdd 0 t6  slice
Xs7      tp7  tn7  ckcp7  ckcn7  vbn vcc dvdd 0 t7  slice
Xs8      tp8  tn8  ckcp8  ckcn8  vbn vcc dvdd 0 t8  slice
Xs9      tp9  tn9  ckcp9  ckcn9  vbn vcc dvdd 0 t9  slice
Xs10     tp10 tn10 ckcp10 ckcn10 vbn vcc dvdd 0 t10 slice
Xs11     tp11 tn11 ckcp11 ckcn11 vbn vcc dvdd 0 t11 slice
Xs12     tp12 tn12 ckcp12 ckcn12 vbn vcc dvdd 0 t12 slice
Xs13     tp13 tn13 ckcp13 ckcn13 vbn vcc dvdd 0 t13 slice
Xs14     tp14 tn14 ckcp14 ckcn14 vbn vcc dvdd 0 t14 slice
Xs15     tp15 tn15 ckcp15 ckcn15 vbn vcc dvdd 0 t15 slice
XCwt1    t1    0 cparasitic c=17f
XCwt2    t2    0 cparasitic c=17f
XCwt3    t3    0 cparasitic c=17f
XCwt4    t4    0 cparasitic c=17f
XCwt5    t5    0 cparasitic c=17f
XCwt6    t6    0 cparasitic c=17f
XCwt7    t7    0 cparasitic c=17f
XCwt8    t8    0 cparasitic c=17f
XCwt9    t9    0 cparasitic c=17f
XCwt10   t10   0 cparasitic c=17f
XCwt11   t11   0 cparasitic c=17f
XCwt12   t12   0 cparasitic c=17f
XCwt13   t13   0 cparasitic c=17f
XCwt14   t14   0 cparasitic c=17f
XCwt15   t15   0 cparasitic c=17f
XCwckl   ckl   0 cparasitic c=15f

* supply pins by position: bias vcc 3, clock_buffer vcc 7 and dvdd 8,
* track_hold vcc 10, ladder vcc 36, slice vcc 6 and dvdd 7
* The ladder currents reach the strings from the T/H followers through
* topp and topn (pins 1 and 2), so those are probed too and the ladder is
* charged with their current at vcc.
.probe i(xbias,3) i(xclock,7) i(xclock,8) i(xth,10) i(xladder,36)
.probe i(xladder,1) i(xladder,2)
.probe i(xs1,6) i(xs2,6) i(xs3,6) i(xs4,6) i(xs5,6) i(xs6,6) i(xs7,6) i(xs8,6)
.probe i(xs9,6) i(xs10,6) i(xs11,6) i(xs12,6) i(xs13,6) i(xs14,6) i(xs15,6)
.probe i(xs1,7) i(xs2,7) i(xs3,7) i(xs4,7) i(xs5,7) i(xs6,7) i(xs7,7) i(xs8,7)
.probe i(xs9,7) i(xs10,7) i(xs11,7) i(xs12,7) i(xs13,7) i(xs14,7) i(xs15,7)

* the logic's clock load
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
Xckload  cklo  ckl   dvdd  0     sg13g2_dlygate4sd3_1

.control
set num_threads=1
op

* ----------------------------------------------------------------------------
* Supply power
* ----------------------------------------------------------------------------
let slices_vcc  = 0
let slices_dvdd = 0
let k = 1
while k <= 15
  let slices_vcc  = slices_vcc + xs$&k:vcc#branch
  let slices_dvdd = slices_dvdd + xs$&k:dvdd#branch
  let k = k + 1
end
let bias_mw       = xbias:vcc#branch * vdd_level * 1e3
let clock_mw      = xclock:vcc#branch * vdd_level * 1e3
let clock_dvdd_mw = xclock:dvdd#branch * dvdd_level * 1e3
let strings       = xladder:topp#branch + xladder:topn#branch
let th_mw         = (xth:vcc#branch - strings) * vdd_level * 1e3
let ladder_mw     = (xladder:vcc#branch + strings) * vdd_level * 1e3
let slices_mw     = slices_vcc * vdd_level * 1e3
let data_dvdd_mw  = slices_dvdd * dvdd_level * 1e3
let total_mw      = -(i(vvcc) * vdd_level + i(vdvdd) * dvdd_level) * 1e3
let blocks_mw     = bias_mw + clock_mw + clock_dvdd_mw + th_mw + ladder_mw + slices_mw + data_dvdd_mw
echo "bias_mw = $&bias_mw"
echo "clock_buffer_mw = $&clock_mw"
echo "clock_converter_dvdd_mw = $&clock_dvdd_mw"
echo "track_hold_mw = $&th_mw"
echo "ladder_mw = $&ladder_mw"
echo "slices_vcc_mw = $&slices_mw"
echo "data_converters_dvdd_mw = $&data_dvdd_mw"
echo "blocks_mw = $&blocks_mw"

* the specification's budget lines
let front_mw     = th_mw + clock_mw + clock_dvdd_mw
let reference_mw = ladder_mw + bias_mw + data_dvdd_mw
echo "budget_slices_mw = $&slices_mw"
echo "budget_clock_th_mw = $&front_mw"
echo "budget_ladder_bias_converters_mw = $&reference_mw"
echo "total_mw = $&total_mw"
.endc
.end
