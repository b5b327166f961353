stress: HBT voltages and tail headroom of the whole converter at full scale plus 10 %
* ============================================================================
* stress.sp  VCE, VBC and tail headroom over 5 cycles
* ============================================================================
* The input overdrives full scale by 10 % to reach both ends of every stage.
* The post script leaves out the first period. After it the input peaks at
* 1.63 clock periods (negative) and 2.71 (positive), both while the T/H
* tracks, and the samples at 2 and 3 periods lie beyond the end thresholds,
* so every comparator decides both ways by the latching edge at 3.5 periods
* and its converter has settled by the end of the fifth. The held samples
* reach only -0.47 and +0.67 of the peak here, against -0.995 and +0.99 at
* periods 6 and 7, which leaves the T/H's highest VBC 10 to 14 mV under a
* 16-period record.

.param fclk   = 1.5e9
.param fin    = {fclk*59/128}
.param amp    = 0.22

.include include/sources.spice
.csparam tstop = {5*tclk}
.include ../spice/adc_core.spice
.include ../build/stress/save.spice
.save v(fclk_value)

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
tran 5p $&tstop
write stress.raw
.endc
.end
