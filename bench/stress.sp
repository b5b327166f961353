stress: highest HBT voltages of the whole converter at the top supply
* ============================================================================
* stress.sp  VCE, VBC and tail headroom over 16 cycles
* ============================================================================
* The input overdrives full scale by 10 % to reach both ends of every stage.

.param fclk   = 1.5e9
.param fin    = {fclk*59/128}
.param amp    = 0.22

.include include/sources.spice
.csparam tstop = {16*tclk}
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
