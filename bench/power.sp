power: both rails of the converter with its logic as gates
* ============================================================================
* power.sp  supply power at 1.5 GS/s with a near-700 MHz input
* ============================================================================

.param fclk   = 1.5e9
.param fin    = {fclk*59/128}
.param amp    = 0.2

.include include/sources.spice
.csparam tstop = {25*tclk}
.csparam tfrom = {8*tclk}
.csparam tto = {24*tclk}
.csparam vdd_level = {vdd}
.csparam dvdd_level = {dvdd}
.include ../spice/adc_core.spice
.include ../build/logic/adc_logic_gates.spice

Vinp    inps  incm  sin(0 {amp/2} {fin})
Vinn    inns  incm  sin(0 {-amp/2} {fin})
Rinp    inps  vinp  50
Rinn    inns  vinn  50

Xadc    vinp vinn ckp ckn vref vcc dvdd 0
+       t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 ckl adc_core

* logic as standard cells, reset released two periods after the clock starts
Vrst    rsts  0  pwl(0 0 {2*tclk} 0 {2*tclk+50p} {dvdd})
Rrst    rsts  rst_n  1k
Xlogic  ckl rst_n t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1
+       code3 code2 code1 code0 dvdd 0 adc_logic
Cc3     code3  0  10f
Cc2     code2  0  10f
Cc1     code1  0  10f
Cc0     code0  0  10f

.control
set num_threads=1
save vcc dvdd i(vvcc) i(vdvdd)
tran 5p $&tstop

* sixteen periods after the first eight of the running clock
meas tran vcc_current   avg i(vvcc)  from=$&tfrom to=$&tto
meas tran dvdd_current  avg i(vdvdd) from=$&tfrom to=$&tto
let vcc_mw   = -vcc_current * vdd_level * 1e3
let dvdd_mw  = -dvdd_current * dvdd_level * 1e3
let total_mw = vcc_mw + dvdd_mw
echo "vcc_mw = $&vcc_mw"
echo "dvdd_mw = $&dvdd_mw"
echo "total_mw = $&total_mw"
.endc
.end
