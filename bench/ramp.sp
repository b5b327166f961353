ramp: 128-cycle ramp through the converter and its logic
* ============================================================================
* ramp.sp  codes over a ramp slightly beyond full scale
* ============================================================================

.param fclk   = 1.5e9
.param first  = 4
.param cycles = 128
.param vstart = -0.22
.param vstop  = 0.22

.include include/sources.spice
.csparam tstop = {(first+cycles+3)*tclk}
.include include/logic_cosim.spice
.include ../spice/adc_core.spice

* ramp input, 50 ohm a side
.param t0 = {first*tclk}
Vinp    inps  incm  pwl(0 {vstart/2} {t0} {vstart/2} {t0+cycles*tclk} {vstop/2})
Vinn    inns  incm  pwl(0 {-vstart/2} {t0} {-vstart/2} {t0+cycles*tclk} {-vstop/2})
Rinp    inps  vinp  50
Rinn    inns  vinn  50

Xadc    vinp vinn ckp ckn vref vcc dvdd 0
+       t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 ckl adc_core

.control
set num_threads=1
* KLU solver, about a quarter less CPU (design note 5.13)
option klu
save code3 code2 code1 code0 ckl dvdd fclk_value
tran 5p $&tstop
write ramp.raw code3 code2 code1 code0 ckl dvdd fclk_value
.endc
.end
