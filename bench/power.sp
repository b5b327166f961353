power: both rails of the converter with its logic as gates
* ============================================================================
* power.sp  supply power at 1.5 GS/s, codes checked
* ============================================================================
* The logic has a supply of its own, at 0 V in the operating point and up to
* dvdd over the first period. Powered at the operating point, its gates made
* gmin and source stepping fail. Reset is released two periods after the
* clock starts.

.param fclk   = 1.5e9
.param fin    = {fclk*59/128}
.param amp    = 0.2

.include include/sources.spice
.csparam tstop      = {26*tclk}
.csparam tfrom      = {8*tclk}
.csparam tto        = {24*tclk}
.csparam vdd_level  = {vdd}
.csparam dvdd_level = {dvdd}

* sine input, 50 ohm a side
Vinp    inps  incm  sin(0 {amp/2} {fin})
Vinn    inns  incm  sin(0 {-amp/2} {fin})
Rinp    inps  vinp  50
Rinn    inns  vinn  50

* ----------------------------------------------------------------------------
* Converter and logic
* ----------------------------------------------------------------------------
.include ../spice/adc_core.spice
.include ../build/flow/adc_logic_gates.spice

Xadc    vinp vinn ckp ckn vref vcc dvdd 0
+       t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 ckl adc_core

Vdlogic dlogic  0  pwl(0 0 {tclk} {dvdd})
Vrst    rsts  0  pwl(0 0 {2*tclk} 0 {2*tclk+50p} {dvdd})
Rrst    rsts  rst_n  1k
Xlogic  ckl rst_n t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1
+       code3 code2 code1 code0 dlogic 0 adc_logic
Cc3     code3  0  10f
Cc2     code2  0  10f
Cc1     code1  0  10f
Cc0     code0  0  10f

.control
set num_threads=1
* KLU solver, about a quarter less CPU (design note 5.13)
option klu
save ckl dvdd t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+    code0 code1 code2 code3 fclk_value i(vvcc) i(vdvdd) i(vdlogic)
tran 5p $&tstop

* the logic clock must run and the code must move
* Both measures enter the power figure, so the run fails if either finds
* nothing.
let vhalf = dvdd_level / 2
meas tran ckl_period trig v(ckl) val=$&vhalf rise=1 td=$&tfrom targ v(ckl) val=$&vhalf rise=2 td=$&tfrom
meas tran code_edge when v(code0)=$&vhalf cross=1 td=$&tfrom

* sixteen periods after the first eight
meas tran vcc_current   avg i(vvcc)  from=$&tfrom to=$&tto
meas tran dvdd_current  avg i(vdvdd) from=$&tfrom to=$&tto
meas tran logic_current avg i(vdlogic) from=$&tfrom to=$&tto
let vcc_mw   = -vcc_current * vdd_level * 1e3
let dvdd_mw  = -(dvdd_current + logic_current) * dvdd_level * 1e3
let logic_mw = -logic_current * dvdd_level * 1e3
let running  = (ckl_period gt 0) * (code_edge gt tfrom)
let total_mw = (vcc_mw + dvdd_mw) * running / running
echo "vcc_mw = $&vcc_mw"
echo "dvdd_mw = $&dvdd_mw"
echo "logic_mw = $&logic_mw"
echo "total_mw = $&total_mw"

* each code against its thermometer (bench/post/capture.py)
write power.raw ckl dvdd t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+     code0 code1 code2 code3 fclk_value
.endc
.end
