power: both rails of the converter with its logic as gates
* ============================================================================
* power.sp  supply power at 1.5 GS/s with a near-700 MHz input
* ============================================================================
* The run starts from zero with no operating point, because with the logic
* as transistors gmin and source stepping lose it to NaN from the HBT
* self-heating model. The rails and every bench source ramp up together over
* 30 ns with the clock held, and the clock starts after 675 periods (450 ns),
* because the reference takes about 300 ns to start and settle at tt.

.param fclk    = 1.5e9
.param fin     = {fclk*59/128}
.param amp     = 0.2
.param tclk    = {1/fclk}
.param powerup = {675*tclk}
.param tramp   = 30n
.param tedge   = 30p

.csparam tstop      = {powerup+25*tclk}
.csparam tfrom      = {powerup+8*tclk}
.csparam tto        = {powerup+24*tclk}
.csparam vdd_level  = {vdd}
.csparam dvdd_level = {dvdd}

* ----------------------------------------------------------------------------
* Power-up sources
* ----------------------------------------------------------------------------
Vvcc    vcc    0      pwl(0 0 {tramp} {vdd})
Vdvdd   dvdd   0      pwl(0 0 {tramp} {dvdd})
Vref    vrefs  0      pwl(0 0 {tramp} 0.5)
Rref    vrefs  vref   1k

* bench clock, 50 ohm a side, held until the power-up ends
Vckcm   ckcm   0      pwl(0 0 {tramp} 1.65)
Vckp    ckps   ckcm   pulse(-0.125 0.125 {powerup+tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
Vckn    ckns   ckcm   pulse(0.125 -0.125 {powerup+tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
Rckp    ckps   ckp    50
Rckn    ckns   ckn    50

* sine input, 50 ohm a side
Vincm   incm   0      pwl(0 0 {tramp} 1.65)
Vinp    inps   incm   sin(0 {amp/2} {fin})
Vinn    inns   incm   sin(0 {-amp/2} {fin})
Rinp    inps   vinp   50
Rinn    inns   vinn   50

* ----------------------------------------------------------------------------
* Converter and logic
* ----------------------------------------------------------------------------
.include ../spice/adc_core.spice
.include ../build/logic/adc_logic_gates.spice

Xadc    vinp vinn ckp ckn vref vcc dvdd 0
+       t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 ckl adc_core

* logic as standard cells, reset released two periods after the clock starts
Vrst    rsts  0  pwl(0 0 {powerup+2*tclk} 0 {powerup+2*tclk+50p} {dvdd})
Rrst    rsts  rst_n  1k
Xlogic  ckl rst_n t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1
+       code3 code2 code1 code0 dvdd 0 adc_logic
Cc3     code3  0  10f
Cc2     code2  0  10f
Cc1     code1  0  10f
Cc0     code0  0  10f

.control
set num_threads=1
save vcc dvdd ckl code0 i(vvcc) i(vdvdd)
tran 5p $&tstop 0 5p uic

* the logic clock must run and the code must move
* Both measures enter the power figure, so the run fails if either finds
* nothing.
let vhalf = dvdd_level / 2
meas tran ckl_period trig v(ckl) val=$&vhalf rise=1 td=$&tfrom targ v(ckl) val=$&vhalf rise=2 td=$&tfrom
meas tran code_edge when v(code0)=$&vhalf cross=1 td=$&tfrom

* sixteen periods after the first eight of the running clock
meas tran vcc_current   avg i(vvcc)  from=$&tfrom to=$&tto
meas tran dvdd_current  avg i(vdvdd) from=$&tfrom to=$&tto
let vcc_mw   = -vcc_current * vdd_level * 1e3
let dvdd_mw  = -dvdd_current * dvdd_level * 1e3
let running  = (ckl_period > 0) * (code_edge > tfrom)
let total_mw = (vcc_mw + dvdd_mw) * running / running
echo "vcc_mw = $&vcc_mw"
echo "dvdd_mw = $&dvdd_mw"
echo "total_mw = $&total_mw"
.endc
.end
