startup: replica reference after a supply ramp, whole converter on vbn
* ============================================================================
* startup.sp  replica reference start-up from a supply ramp
* ============================================================================
* The bench clock is held at its levels with no edges during the ramp. A
* running clock over the 600 ns settle would cost hours of CPU, and its kick
* on vbn is measured by the thresholds bench as vbn ripple.

* ----------------------------------------------------------------------------
* Supplies, reference and static clock
* ----------------------------------------------------------------------------
* Every bench source ramps from 0 V in 100 ns with the rails, through its
* own source resistance. The DC values give the operating point that sets
* the expected current.
.param tramp = 100n
Vsup     vsups   0       dc {vdd}  pwl(0 0 {tramp} {vdd})
Rsup     vsups   vcc     2
Vdsup    dvdds   0       dc {dvdd} pwl(0 0 {tramp} {dvdd})
Rdsup    dvdds   dvdd    2
Vref     vrefs   0       dc 0.5    pwl(0 0 {tramp} 0.5)
Rref     vrefs   vref    1k
Vckp     ckps    0       dc 1.525  pwl(0 0 {tramp} 1.525)
Vckn     ckns    0       dc 1.775  pwl(0 0 {tramp} 1.775)
Rckp     ckps    ckp     50
Rckn     ckns    ckn     50
Vinp     inps    0       dc 1.65   pwl(0 0 {tramp} 1.65)
Vinn     inns    0       dc 1.65   pwl(0 0 {tramp} 1.65)
Rinp     inps    vinp    50
Rinn     inns    vinn    50

* ----------------------------------------------------------------------------
* Whole converter
* ----------------------------------------------------------------------------
.include ../spice/adc_core.spice
Xadc     vinp vinn ckp ckn vref vcc dvdd 0
+        t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 ckl adc_core

.control
set num_threads=1
* With the default reltol the fast_hot run stopped with a time step too
* small at a clock buffer cascode while the tails turned on.
option method=gear reltol=1e-4
save xadc.xbias.vr xadc.vbn vcc i(vsup)

* ----------------------------------------------------------------------------
* Expected currents from the operating point
* ----------------------------------------------------------------------------
op
let vr_op   = v(xadc.xbias.vr)
let vbn_op  = v(xadc.vbn)
let isup_op = -i(vsup)

* ----------------------------------------------------------------------------
* Ramp and settle
* ----------------------------------------------------------------------------
* A 2 ns step limit stopped the tt run with a time step too small in a
* slice's latch steering pair while the tails turned on, so 0.5 ns is used.
tran 0.5n 600n 0 0.5n
meas tran vr_end   avg v(xadc.xbias.vr) from=560n to=600n
meas tran isup_end avg i(vsup)          from=560n to=600n

* The replica branch current is v(vr) over its own resistor, so the ratio of
* voltages is the ratio of currents. The converter's supply current, the sum
* of every tail, is held to the same bound.
let ref_error    = 100*abs(vr_end - op1.vr_op)/op1.vr_op
let supply_error = 100*abs(-isup_end - op1.isup_op)/op1.isup_op
let current_error_pct = (ref_error + supply_error + abs(ref_error - supply_error))/2
let supply_ma = 1e3*op1.isup_op
echo "current_error_pct = $&current_error_pct"
echo "supply_error_pct = $&supply_error"
echo "vbn_v = $&op1.vbn_op"
echo "vcc_ma = $&supply_ma"
.endc

.end
