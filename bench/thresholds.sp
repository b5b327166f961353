thresholds: comparator thresholds of the front end from a clocked ramp
* ============================================================================
* thresholds.sp  thresholds and DNL from a 48-cycle ramp
* ============================================================================

* The ramp rises 10 mV a cycle from -0.24 to +0.24 V differential. The
* post script reads each comparator's master 5 ps before its latching edge,
* where it still tracks the input, and interpolates the zero crossing
* between two cycles (design note 4.11). A denser ramp for a check is
* --at cycles=96, which the configuration passes on to the post script.
.param fclk   = 1.5e9
.param first  = 4
.param cycles = 48
.param vstart = -0.24
.param vstop  = 0.24

.include include/sources.spice
.csparam tstop = {(first+cycles+2)*tclk}
.csparam tsettle = {first*tclk}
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
* KLU solver, a third less CPU than Sparse here (design note 5.20)
option klu

* The slices are simulated from their extracted layout, whose master nets
* are named xms_mp and xms_mn.
save vinp vinn xadc.xarray.ckcp8 xadc.xarray.ckcn8 xadc.vbn ckl dvdd fclk_value
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ v(xadc.xarray.xs1.xms_mp) v(xadc.xarray.xs1.xms_mn) v(xadc.xarray.xs2.xms_mp) v(xadc.xarray.xs2.xms_mn)
+ v(xadc.xarray.xs3.xms_mp) v(xadc.xarray.xs3.xms_mn) v(xadc.xarray.xs4.xms_mp) v(xadc.xarray.xs4.xms_mn)
+ v(xadc.xarray.xs5.xms_mp) v(xadc.xarray.xs5.xms_mn) v(xadc.xarray.xs6.xms_mp) v(xadc.xarray.xs6.xms_mn)
+ v(xadc.xarray.xs7.xms_mp) v(xadc.xarray.xs7.xms_mn) v(xadc.xarray.xs8.xms_mp) v(xadc.xarray.xs8.xms_mn)
+ v(xadc.xarray.xs9.xms_mp) v(xadc.xarray.xs9.xms_mn) v(xadc.xarray.xs10.xms_mp) v(xadc.xarray.xs10.xms_mn)
+ v(xadc.xarray.xs11.xms_mp) v(xadc.xarray.xs11.xms_mn) v(xadc.xarray.xs12.xms_mp) v(xadc.xarray.xs12.xms_mn)
+ v(xadc.xarray.xs13.xms_mp) v(xadc.xarray.xs13.xms_mn) v(xadc.xarray.xs14.xms_mp) v(xadc.xarray.xs14.xms_mn)
+ v(xadc.xarray.xs15.xms_mp) v(xadc.xarray.xs15.xms_mn)
tran 5p $&tstop
write thresholds.raw all

* vbn ripple once the clock runs
meas tran vbn_ripple pp v(xadc.vbn) from=$&tsettle to=$&tstop
let ripple_mv = vbn_ripple * 1e3
echo "vbn_ripple_mv = $&ripple_mv"
rusage time totiter
.endc
.end
