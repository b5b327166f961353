th: held output of the track-and-hold in the converter near 700 MHz
* ============================================================================
* th.sp  track-and-hold distortion and ladder settling in place
* ============================================================================
* The T/H drives the real ladder and slices inside the whole converter.
* 15/32 of the clock (703.1 MHz) puts 15 whole periods in 32 samples and
* lies above 700 MHz, so the figure errs on the safe side.

.param fclk   = 1.5e9
.param fin    = {fclk*15/32}
.param amp    = 0.2

.include include/sources.spice
.csparam tstop = {41*tclk}
.include ../spice/adc_core.spice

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
save xadc.xarray.topp xadc.xarray.topn fclk_value
+ xadc.xarray.tp1 xadc.xarray.tp2 xadc.xarray.tp3 xadc.xarray.tp4 xadc.xarray.tp5
+ xadc.xarray.tp6 xadc.xarray.tp7 xadc.xarray.tp8 xadc.xarray.tp9 xadc.xarray.tp10
+ xadc.xarray.tp11 xadc.xarray.tp12 xadc.xarray.tp13 xadc.xarray.tp14 xadc.xarray.tp15
+ xadc.xarray.tn1 xadc.xarray.tn2 xadc.xarray.tn3 xadc.xarray.tn4 xadc.xarray.tn5
+ xadc.xarray.tn6 xadc.xarray.tn7 xadc.xarray.tn8 xadc.xarray.tn9 xadc.xarray.tn10
+ xadc.xarray.tn11 xadc.xarray.tn12 xadc.xarray.tn13 xadc.xarray.tn14 xadc.xarray.tn15
tran 5p $&tstop
write th.raw all
.endc
.end
