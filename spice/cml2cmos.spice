* ============================================================================
* cml2cmos.spice  CML to CMOS converter onto dvdd
* ============================================================================

.subckt cml2cmos inp inn vbn vcc dvdd gnd out

* voltage to current
* Each follower drives 30 kohm of rppd into a thin-oxide diode, so a resistor
* is the only crossing from the 2.5 V side. About 30 uA a side at tt, and the
* 330 mV swing moves 11 uA between the sides. The 19 fF across each resistor
* passes the edge as a 100 uA kick. vbn is not used by this version.
XQ1   vcc   inp   ep    gnd  npn13G2 Nx=1
XQ2   vcc   inn   en    gnd  npn13G2 Nx=1
XR1   ep    dp    gnd   rppd w=0.5u l=58u b=0
XR2   en    dn    gnd   rppd w=0.5u l=58u b=0
XC1   ep    dp    cap_cmim w=3.6u l=3.6u
XC2   en    dn    cap_cmim w=3.6u l=3.6u

* thin-oxide loads
* Diodes clamp dp and dn below 0.8 V. The cross-coupled pair of the same width
* cancels the diode conductance, so the 11 uA difference swings dp and dn by
* 0.2 V; it sits at the edge of a latch, so a mismatch draw can leave a few
* mV of hysteresis, which a CML swing overrides.
XM1   dp    dp    gnd   gnd  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2   dn    dn    gnd   gnd  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3   dp    dn    gnd   gnd  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4   dn    dp    gnd   gnd  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* dvdd comparator
* dp pulls x up through the PMOS mirror, dn pulls it down, both 1:2; the
* threshold sits about 25 mV off zero, so the input needs a full CML swing
XM5   pm    dp    gnd   gnd  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM6   pm    pm    dvdd  dvdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM7   x     pm    dvdd  dvdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM8   x     dn    gnd   gnd  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output inverters
* the second drives about 25 fF of gate inputs and wiring
XM9   y     x     gnd   gnd  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM10  y     x     dvdd  dvdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM11  out   y     gnd   gnd  sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM12  out   y     dvdd  dvdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

.ends cml2cmos
