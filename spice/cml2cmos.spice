* ============================================================================
* cml2cmos.spice  CML to CMOS converter onto dvdd
* ============================================================================

.subckt cml2cmos inp inn vbn vcc dvdd gnd out

* The pair's drain currents are compared as currents on dvdd, so the output
* node x switches where the two currents cross and no threshold has to sit
* in the middle of a voltage swing. No stage feeds back, so a mismatch draw
* can only move the crossing.

* ----------------------------------------------------------------------------
* Level shift
* ----------------------------------------------------------------------------

* followers
* collector at vcc, VCE is one VBE (0.8 to 0.9 V)
XQ1   vcc   inp   fp    gnd  npn13G2 Nx=1
XQ2   vcc   inn   fn    gnd  npn13G2 Nx=1

* second drop
* Two VBE put the pair gates near 0.42 and 0.69 V at slow_cold, which leaves
* the PMOS tail 0.37 to 0.40 V of drain to source with the 3 um pair, enough
* for 141 uA against 145 uA with the 6 um pair. One drop leaves it nothing.
XQ3   fp    fp    gp    gnd  npn13G2 Nx=1
XQ4   fn    fn    gn    gnd  npn13G2 Nx=1

* diode bypass
* 20 fF passes the rising edge to the gate at once
XC1   fp    gp    cap_cmim w=3.65u l=3.65u
XC2   fn    gn    cap_cmim w=3.65u l=3.65u

* follower sinks, two units each
* 88 uA at slow_cold. The falling gate slews on this current alone, and
* each half unit taken off costs 5 to 13 ps at slow_cold.
XM1   gp    vbn   gnd   gnd  sg13_hv_nmos w=20u l=1u ng=4 as=6.8p ad=3.8p ps=42.72u pd=21.52u
XM2   gn    vbn   gnd   gnd  sg13_hv_nmos w=20u l=1u ng=4 as=6.8p ad=3.8p ps=42.72u pd=21.52u

* ----------------------------------------------------------------------------
* Steering pair
* ----------------------------------------------------------------------------

* tail bias
* a fifth of a unit (10 uA) into the diode, mirrored 1:15
XM3   pr    vbn   gnd   gnd  sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4   pr    pr    vcc   vcc  sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* tail
* 145 uA at slow_cold
XM5   s     pr    vcc   vcc  sg13_hv_pmos w=30u l=1u ng=2 as=10.2p ad=5.7p ps=61.36u pd=30.76u

* pair
* The bulk is tied to s to keep the common source low. The kit's shortest
* thick-oxide PMOS at 3 um keeps the gate small against the feed-forward
* capacitors. It steers less of the tail than 6 um did, but took 18 ps off
* the delay at slow_cold and 85 C.
XM6   da    gp    s     s    sg13_hv_pmos w=3u l=0.4u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XM7   db    gn    s     s    sg13_hv_pmos w=3u l=0.4u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u

* feed-forward
* Each gate drives the other side's drain through 88 fF, so a drain moves
* with the gates before its diode current has changed. Nothing returns from
* the drains to the gates, so the capacitors close no loop, and they carry
* no DC. They took 88 ps off the delay at slow_cold and 85 C.
XC3   da    gn    cap_cmim w=5u l=11.8u
XC4   db    gp    cap_cmim w=5u l=11.8u

* bleeds
* 0.3 unit (15 uA) from each drain, so the mirrors copy only the current
* above it. This cut the dvdd current at tt by a fifth at the same delay.
XM8   da    vbn   gnd   gnd  sg13_hv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM9   db    vbn   gnd   gnd  sg13_hv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* diodes
* Thin-oxide diodes hold both drains between 0.80 and 1.04 V at slow_cold,
* inside the dvdd domain.
XM10  da    da    gnd   gnd  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM11  db    db    gnd   gnd  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ----------------------------------------------------------------------------
* Current comparator
* ----------------------------------------------------------------------------

* da up to dvdd
* 1:3, then 1:1.5 in the PMOS mirror. The pull-up path has the extra
* mirror, so its gain is trimmed until the two x edges come out equal at
* slow_cold and 85 C.
XM12  pm    da    gnd   gnd  sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM13  pm    pm    dvdd  dvdd sg13_lv_pmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
XM15  x     pm    dvdd  dvdd sg13_lv_pmos w=2.7u l=0.13u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u

* db down
XM14  x     db    gnd   gnd  sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* ----------------------------------------------------------------------------
* Output inverter
* ----------------------------------------------------------------------------

* One stage, sized for the 32 fF that a thermometer line carried with the
* synthesised logic's five gate inputs, because a second inverter costs
* about 50 ps at slow_cold and 85 C, more than the lighter x node saves.
* The routed logic leaves 18.4 fF on a line, and the clock converter drives
* the ckl line with the logic's clock pin, so the stage has room at both.
XM16  out   x     gnd   gnd  sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XM17  out   x     dvdd  dvdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends cml2cmos
