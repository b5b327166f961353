* ============================================================================
* cml2cmos.spice  CML to CMOS converter onto dvdd
* ============================================================================

.subckt cml2cmos inp inn vbn vcc dvdd gnd out

* Every stage drives the next one way, with no feedback, so a mismatch draw
* can only move a threshold. The pair steers most of its tail to one side,
* and the first inverter's threshold sits about 0.3 V from either drain level.

* ----------------------------------------------------------------------------
* Level shift
* ----------------------------------------------------------------------------

* followers
* collector at vcc, VCE is one VBE (0.8 to 0.9 V)
XQ1   vcc   inp   fp    gnd  npn13G2 Nx=1
XQ2   vcc   inn   fn    gnd  npn13G2 Nx=1

* second drop
* Two VBE put the pair gates near 0.44 and 0.73 V at slow_cold, which leaves
* the PMOS tail 0.63 V of drain to source. One drop leaves it 0.06 V.
XQ3   fp    fp    gp    gnd  npn13G2 Nx=1
XQ4   fn    fn    gn    gnd  npn13G2 Nx=1

* diode bypass
* 20 fF passes the rising edge to the gate at once
XC1   fp    gp    cap_cmim w=3.65u l=3.65u
XC2   fn    gn    cap_cmim w=3.65u l=3.65u

* follower sinks, one unit each
* 44 uA at slow_cold takes a falling gate through 90 % of its step in 140 ps
XM1   gp    vbn   gnd   gnd  sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XM2   gn    vbn   gnd   gnd  sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* ----------------------------------------------------------------------------
* Steering pair
* ----------------------------------------------------------------------------

* tail bias
* a fifth of a unit (10 uA) into the diode, mirrored 1:10
XM3   pr    vbn   gnd   gnd  sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4   pr    pr    vcc   vcc  sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* tail
* 103 uA at slow_cold, 115 uA at fast_hot
XM5   s     pr    vcc   vcc  sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* pair
* The bulk is tied to s to keep the common source low. At slow_cold the
* 0.29 V of gate difference steers 79 % of the tail, because the thick-oxide
* PMOS needs W = 32 um to steer 97 %, and its gate would then take five
* times the follower current to move in time.
XM6   da    gp    s     s    sg13_hv_pmos w=6u l=0.45u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XM7   db    gn    s     s    sg13_hv_pmos w=6u l=0.45u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* loads
* About 11.7 kohm. The drains settle at 0.27 and 0.95 V at slow_cold and at
* 0.28 and 0.87 V at fast_hot, so the high level stays under the lowest dvdd.
* Only db drives the inverters.
XR3   da    gnd   gnd  rppd w=0.5u l=21u b=0
XR4   db    gnd   gnd  rppd w=0.5u l=21u b=0

* ----------------------------------------------------------------------------
* Output inverters
* ----------------------------------------------------------------------------

* first inverter
* The PMOS is three times wider, which puts the threshold at 0.59 V at
* slow_cold, in the middle of the db swing. At fast_hot the threshold is
* 0.69 V and the PMOS leaks about 10 uA while db is high.
XM8   y     db    gnd   gnd  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM9   y     db    dvdd  dvdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* second inverter
* a register input and its wire, or the logic clock line, 13 to 25 fF
XM10  out   y     gnd   gnd  sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
XM11  out   y     dvdd  dvdd sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u

.ends cml2cmos
