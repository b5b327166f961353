sine: near-700 MHz full-scale sine through the converter and its logic
* ============================================================================
* sine.sp  SNDR of 128 coherent samples
* ============================================================================
* 691.40625 MHz is 59/128 of the clock, so 128 samples hold 59 whole periods.

.param fclk   = 1.5e9
.param fin    = {fclk*59/128}
.param amp    = 0.2

.include include/sources.spice
.csparam tstop = {135*tclk}
.include include/logic_cosim.spice
.include ../spice/adc_core.spice

* sine input, 50 ohm a side
Vinp    inps  incm  sin(0 {amp/2} {fin})
Vinn    inns  incm  sin(0 {-amp/2} {fin})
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
write sine.raw code3 code2 code1 code0 ckl dvdd fclk_value
.endc
.end
