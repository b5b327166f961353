offset: slice input-referred offset from a clocked ramp on the converter's clock
* ============================================================================
* offset.sp  slice offset from the master output at a clocked ramp
* ============================================================================

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param fclk    = 1.5e9
.param first   = 2
.param samples = 12
.param span    = 0.02
.param ramp    = 14

.include include/sources.spice
.include include/slice_rig.spice

.csparam fclk    = {fclk}
.csparam first   = {first}
.csparam samples = {samples}

* ----------------------------------------------------------------------------
* Input ramp
* ----------------------------------------------------------------------------
* -10 mV to +10 mV differential about mid8 over 14 cycles, 1.43 mV a
* cycle. The threshold script reads the first 12, up to +6.4 mV, and the
* run ends after them. The widest offset of the 30 seeds is 4.9 mV. The
* ramp keeps its start and slope, which set each seed's figure: a steeper
* ramp moved every seed, and a start nearer zero lost the operating point
* of one seed (design note 5.15).
.param tstart = {first*tclk}
.param tstop  = {(first+ramp)*tclk}
.csparam tend = {(first+samples+1.5)*tclk}

Vrp      srcp  mid8  pwl(0 {-span/4} {tstart} {-span/4} {tstop} { span/4})
Vrn      srcn  mid8  pwl(0 { span/4} {tstart} { span/4} {tstop} {-span/4})

.control
set num_threads=1
* KLU solver, about a quarter less CPU (design note 5.13)
option klu
option method=gear reltol=1e-4
save v(srcp) v(srcn) v(ckcp15) v(ckcn15) v(xdut.xms.mp) v(xdut.xms.mn)
+    v(t) v(ckl) v(dvdd) v(fclk_value)

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------
tran 2p $&tend 0 5p
write offset.raw v(srcp) v(srcn) v(ckcp15) v(ckcn15) v(xdut.xms.mp) v(xdut.xms.mn)
+     v(t) v(ckl) v(dvdd) v(fclk_value)
rusage time totiter
.endc

.end
