bias_loop: loop gain of the replica reference, opened at the amplifier gate
* ============================================================================
* bias_loop.sp  replica reference loop gain and phase margin
* ============================================================================

* ----------------------------------------------------------------------------
* Supply and reference
* ----------------------------------------------------------------------------
Vsup     vcc     0       {vdd}
Vref     vrefs   0       0.5
Rref     vrefs   vref    1k

* ----------------------------------------------------------------------------
* Reference core, loop opened at fb
* ----------------------------------------------------------------------------
* fb is a MOS gate, so the 1 kH choke passes the DC point from vr and the
* 1 kF capacitor carries the test signal without loading either side.
* bias_core is not a listed cell, so its file is included here.
.include ../spice/bias.spice
Xcore    vref  fb  vr  vbn  vcc  0  bias_core
Lbreak   vr      fb      1k
Cinject  fb      vtest   1k
Vtest    vtest   0       dc 0 ac 1

* ----------------------------------------------------------------------------
* vbn load stand-in
* ----------------------------------------------------------------------------
* Stands in for the converter until adc_core carries the whole load: 350 unit
* tails with their drains at a typical tail level, the trunk wire, and the
* ladder's filtered copy of vbn with ten sink units behind it.
XMload   dload   vbn     0  0  sg13_hv_nmos w=10u l=1u ng=2 m=350 as=3.4p ad=1.9p ps=21.36u pd=10.76u
Vdload   dload   0       0.7
XCtrunk  vbn     0       cparasitic c=150f
XRfilt   vbn     vbnf    0  rppd w=1u l=190u b=0
XCfilt   vbnf    0       cap_cmim w=26u l=26u
XMsink   dsink   vbnf    0  0  sg13_hv_nmos w=10u l=1u ng=2 m=10 as=3.4p ad=1.9p ps=21.36u pd=10.76u
Vdsink   dsink   0       0.7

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
