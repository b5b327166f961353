held: held output of the T/H near 700 MHz, full scale
* ============================================================================
* held.sp  T/H with its ladder load, clocked at 1.5 GS/s
* ============================================================================
* 15/32 of the clock (703.1 MHz) puts 15 whole periods in 32 samples. The
* clock is low for the first half period, so the T/H holds at n*tclk.

.param fclk   = 1.5e9
.param fin    = {fclk*15/32}
.param amp    = 0.2

.include {root}/bench/include/sources.spice
.csparam tstop = {41*tclk}
.include {root}/bench/model/front.spice

* full-scale sine
Vinp    inps   incm  sin(0 {amp/2} {fin})
Vinn    inns   incm  sin(0 {-amp/2} {fin})

.control
set num_threads=1
option klu
save topp topn vinp vinn fclk_value
tran 5p $&tstop
write held.raw all
.endc
.end
