* ============================================================================
* logic_cosim.spice  converter logic in Icarus through d_cosim
* ============================================================================
* Every bridge carries an explicit 1 ps delay, because the XSPICE default of
* 1 ns is most of a clock period. Reset is released two clock periods after
* the clock starts.

.model logic_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/adc_logic"]
.model to_bit  adc_bridge(in_low={dvdd/2} in_high={dvdd/2} rise_delay=1p fall_delay=1p)
.model to_volt dac_bridge(out_low=0 out_high={dvdd} t_rise=10p t_fall=10p)

Vrst    rsts  0  pwl(0 0 {2*tclk} 0 {2*tclk+50p} {dvdd})
Rrst    rsts  rst_n  1k

Abits   [ckl rst_n t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1]
+       [dckl drst d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1] to_bit
Alogic  [dckl drst d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1]
+       [dc3 dc2 dc1 dc0] logic_rtl
Acode   [dc3 dc2 dc1 dc0] [code3 code2 code1 code0] to_volt
