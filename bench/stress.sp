stress: HBT voltages and tail headroom of the whole converter at full scale plus 10 %
* ============================================================================
* stress.sp  VCE, VBC and tail headroom over 5 cycles
* ============================================================================
* The input overdrives full scale by 10 % to reach both ends of every stage.
* The post script leaves out the first period. The sine starts from zero
* at tdelay, so the operating point sees no input, and the T/H, which holds
* about 0.15 of a period after each bench edge, holds near the negative
* peak at 2 periods, the positive peak at 3 and -0.88 of it at 4. Every
* comparator decides both ways by the latching edge at 3.5 periods and its
* converter has settled by the end of the fifth.

.param fclk   = 1.5e9
.param fin    = {fclk*59/128}
.param amp    = 0.22
.param tdelay = {0.52/fclk}

.include include/sources.spice
.csparam tstop = {5*tclk}
.include ../spice/adc_core.spice
.include ../build/stress/save.spice
.save v(fclk_value)

Vinp    inps  incm  sin(0 {amp/2} {fin} {tdelay})
Vinn    inns  incm  sin(0 {-amp/2} {fin} {tdelay})
Rinp    inps  vinp  50
Rinn    inns  vinn  50

Xadc    vinp vinn ckp ckn vref vcc dvdd 0
+       t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 ckl adc_core

.control
set num_threads=1
* KLU solver, about a quarter less CPU (design note 5.13)
option klu
tran 5p $&tstop
write stress.raw
.endc
.end
