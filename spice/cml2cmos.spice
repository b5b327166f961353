* ============================================================================
* cml2cmos.spice  CML to CMOS converter onto dvdd
* ============================================================================

.subckt cml2cmos inp inn vbn vcc dvdd gnd out

* Every stage drives the next one way, with no cross-coupled pair or other
* positive feedback, so no mismatch draw can make a latch. Only the static
* threshold moves. At tt the 330 mV input swing steers 7.5 uA between the
* sides against a 1.6 uA sigma of threshold current (sum below), which is
* 4.8 sigma. vbn is not used by this version.

* followers
* 23 to 31 uA a side at tt; the collector at vcc keeps VCE near 0.8 V
XQ1   vcc   inp   ep    gnd  npn13G2 Nx=1
XQ2   vcc   inn   en    gnd  npn13G2 Nx=1

* voltage to current
* 34 kohm is the only crossing from the 2.5 V side. ep near 1.74 V and dp
* near 0.70 V give 31 uA on the high side, 23 uA on the low side at tt.
XR1   ep    dp    gnd   rppd w=0.5u l=66u b=0
XR2   en    dn    gnd   rppd w=0.5u l=66u b=0

* edge kick
* 26 fF x 330 mV in 60 ps is 140 uA, which moves dp by its whole static
* step before the diode and mirror gates could charge from 7.5 uA
XC1   ep    dp    cap_cmim w=4.2u l=4.2u
XC2   en    dn    cap_cmim w=4.2u l=4.2u

* degenerated diodes
* W/L = 2 at 27 uA gives gm near 160 uS, and 2.6 kohm of rppd takes it to
* 113 uS, 4.2 /V of current. Vth sigma 5.5 mV (W*L 0.5 um^2) is then 2.3 %
* of the current a device. The 70 mV source drop keeps dn near 0.63 V, so
* the low side still carries 18 uA at 2.375 V and -20 C.
XM1   dp    dp    s1    gnd  sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2   dn    dn    s2    gnd  sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XR1s  s1    gnd   gnd   rppd w=0.5u l=5u b=0
XR2s  s2    gnd   gnd   rppd w=0.5u l=5u b=0

* current comparator
* dp is copied 1:1 and turned up through the PMOS mirror 1:2, dn is copied
* 1:2 straight down, so x sees 2 x 7.5 uA of difference. The NMOS copies
* match the diodes and their degeneration, 2.3 % each (M8 as two units,
* 1.6 %). The PMOS at W*L 0.24 um^2 has 4.5 mV of Vth sigma, 3.2 % at
* gm/I near 7, and short L keeps the pm pole short (estimated 60 ps). Sum
* of M1, M2, M5, M6, M7 and M8 is 5.8 % of 27 uA, 1.6 uA, against 7.5 uA.
XM5   pm    dp    s5    gnd  sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XR5s  s5    gnd   gnd   rppd w=0.5u l=5u b=0
XM6   pm    pm    dvdd  dvdd sg13_lv_pmos w=1.2u l=0.2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM7a  x     pm    dvdd  dvdd sg13_lv_pmos w=1.2u l=0.2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM7b  x     pm    dvdd  dvdd sg13_lv_pmos w=1.2u l=0.2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM8a  x     dn    s8a   gnd  sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM8b  x     dn    s8b   gnd  sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XR8as s8a   gnd   gnd   rppd w=0.5u l=5u b=0
XR8bs s8b   gnd   gnd   rppd w=0.5u l=5u b=0

* output inverters
* The first inverter has equal widths, which puts its threshold under
* dvdd/2. x rises later than it falls, because its pull-up waits for the pm
* mirror, and the low threshold evens the two delays to within 5 ps at tt.
* x settles near 0.2 V and 0.93 V. The second drives about 25 fF of gate
* inputs and wiring.
XM9   y     x     gnd   gnd  sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
XM10  y     x     dvdd  dvdd sg13_lv_pmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
XM11  out   y     gnd   gnd  sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM12  out   y     dvdd  dvdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

.ends cml2cmos
