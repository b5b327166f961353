bias_loop: loop gain of the replica reference with the whole converter on vbn
* ============================================================================
* bias_loop.sp  replica reference loop gain and phase margin
* ============================================================================

.param fclk = 1.5e9

.include include/sources.spice
.include ../spice/adc_core.spice

* ----------------------------------------------------------------------------
* Reference core, loop opened at fb
* ----------------------------------------------------------------------------
* fb is a MOS gate, so the 1 kH choke passes the DC point from vr and the
* 1 kF capacitor carries the test signal without loading either side.
Xcore    vref  fb  vr  vbn  vcc  0  bias_core
Lbreak   vr      fb      1k
Cinject  fb      vtest   1k
Vtest    vtest   0       dc 0 ac 1

* ----------------------------------------------------------------------------
* Whole converter on vbn
* ----------------------------------------------------------------------------
* The AC point has the clock at its starting level, with the T/H in hold.
Vinp     inps  0  1.65
Vinn     inns  0  1.65
Rinp     inps  vinp  50
Rinn     inns  vinn  50
Xarray   vinp vinn ckp ckn vbn vcc dvdd 0
+        t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 ckl adc_array

.control
set num_threads=1
option method=gear

* ----------------------------------------------------------------------------
* Loop gain
* ----------------------------------------------------------------------------
ac dec 40 1k 10g
let loop = -v(vr)/v(fb)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_at find loop_deg at=unity_hz
let dc_gain = loop_db[0]
let phase_margin_deg = 180 + phase_at
let unity_gain_mhz = unity_hz/1e6
echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_gain_mhz = $&unity_gain_mhz"
echo "loop_dc_gain_db = $&dc_gain"
.endc

.end
