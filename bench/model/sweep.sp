sweep: thresholds of the whole converter from a DC sweep in track mode
* ============================================================================
* sweep.sp  converter thresholds at DC, clock held high
* ============================================================================
* The clock is held high, so the T/H tracks and every slice's preamplifier
* sees the DC input less its threshold. Each threshold is read where the
* preamplifier outputs of its slice cross.

.include {root}/bench/model/held_clock.spice
.include {root}/spice/adc_core.spice

* input, 50 ohm a side; the n side mirrors the p side about the common mode
Vin     inps   incm  0
Einn    inns   incm  inps  incm  -1
Rinp    inps   vinp  50
Rinn    inns   vinn  50

Xadc    vinp vinn ckp ckn vref vcc dvdd 0
+       t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 ckl adc_core

.control
set num_threads=1
save vinp vinn
+ xadc.xarray.xs1.po xadc.xarray.xs1.pn xadc.xarray.xs2.po xadc.xarray.xs2.pn
+ xadc.xarray.xs3.po xadc.xarray.xs3.pn xadc.xarray.xs4.po xadc.xarray.xs4.pn
+ xadc.xarray.xs5.po xadc.xarray.xs5.pn xadc.xarray.xs6.po xadc.xarray.xs6.pn
+ xadc.xarray.xs7.po xadc.xarray.xs7.pn xadc.xarray.xs8.po xadc.xarray.xs8.pn
+ xadc.xarray.xs9.po xadc.xarray.xs9.pn xadc.xarray.xs10.po xadc.xarray.xs10.pn
+ xadc.xarray.xs11.po xadc.xarray.xs11.pn xadc.xarray.xs12.po xadc.xarray.xs12.pn
+ xadc.xarray.xs13.po xadc.xarray.xs13.pn xadc.xarray.xs14.po xadc.xarray.xs14.pn
+ xadc.xarray.xs15.po xadc.xarray.xs15.pn
dc Vin -0.12 0.12 0.0025
write sweep.raw all
.endc
.end
