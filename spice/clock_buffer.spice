* ============================================================================
* clock_buffer.spice  sample clock buffer and logic clock converter
* ============================================================================
.include cml2cmos.spice

.subckt clock_buffer ckp ckn ckcp ckcn ckl vbn vcc dvdd gnd

* Self-heating is switched off (selft=0) in every HBT of this block. With it
* on, gmin stepping met NaN from the self-heating model and lost the
* operating point in one of 30 offset seeds at tt. The devices switch at the
* clock rate, far above their thermal corner, so only a static VBE shift of
* a few millivolts in the clock levels is left out.

* ----------------------------------------------------------------------------
* Input stage
* ----------------------------------------------------------------------------

* input pair
* bases at the bench clock, 1.65 V +-125 mV; emitters near 0.9 V
XQ1   c1    ckp   e1    gnd  npn13G2 Nx=1 selft=0
XQ2   c2    ckn   e1    gnd  npn13G2 Nx=1 selft=0

* cascodes
* Bases near vcc hold the input collectors at vcc - VBE. Without them the
* off side would see vcc minus its emitter, 1.75 V at 2.625 V and -20 C,
* above the specification's 1.5 V. The on side reaches VBC = +0.29 V at
* slow_cold.
XQ3   ybn   vcas  c1    gnd  npn13G2 Nx=2 selft=0
XQ4   ybp   vcas  c2    gnd  npn13G2 Nx=2 selft=0

* cascode base line
* Fed from vcc through 1 kohm and held to vcc by MIM. Tied straight to the
* rail, the cascode junctions start the operating point at the full supply
* and the HBT self-heating model returns NaN. Base current drops about 1 mV.
XRcas vcc   vcas  gnd  rppd w=1u l=3.6u b=0
XCcas vcc   vcas  cap_cmim w=12u l=12u

* loads
* 625 ohm x 0.4 mA = 250 mV swing, high at vcc; tau near 20 ps with about
* 30 fF of follower base and collector
XR1   vcc   ybn   gnd  rppd w=2u l=4.55u b=0
XR2   vcc   ybp   gnd  rppd w=2u l=4.55u b=0

* tail, 8 units
XMt1  e1    vbn   gnd  gnd  sg13_hv_nmos w=10u l=1u ng=2 m=8 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* ----------------------------------------------------------------------------
* Output followers
* ----------------------------------------------------------------------------

* followers
* ckc high at vcc - VBE(1.25 mA), low 250 mV under it; Nx=2 takes the
* charging surge of several mA on the rising edge
XQ5   vcc   ybp   ckcp  gnd  npn13G2 Nx=2 selft=0
XQ6   vcc   ybn   ckcn  gnd  npn13G2 Nx=2 selft=0

* follower tails, 25 units each
* 1.25 mA pulls 0.3 pF down 250 mV in 60 ps
XMt2  ckcp  vbn   gnd  gnd  sg13_hv_nmos w=10u l=1u ng=2 m=25 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMt3  ckcn  vbn   gnd  gnd  sg13_hv_nmos w=10u l=1u ng=2 m=25 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* ----------------------------------------------------------------------------
* Logic clock
* ----------------------------------------------------------------------------

* replica pair
* Driven from ckc, so ckl follows the clock that the slices see. The
* cascodes hold the pair VCE near VBE, as the clock pairs of the latch are.
XQ7   c7    ckcp  e3    gnd  npn13G2 Nx=1 selft=0
XQ8   c8    ckcn  e3    gnd  npn13G2 Nx=1 selft=0
XQ9   lp    vcas  c7    gnd  npn13G2 Nx=1 selft=0
XQ10  ln    vcas  c8    gnd  npn13G2 Nx=1 selft=0

* slave latch levels
* same rppd and tail as the latch, 1.1 kohm x 0.28 mA = 310 mV under vcc
XR3   vcc   lp    gnd  rppd w=1u l=4u b=0
XR4   vcc   ln    gnd  rppd w=1u l=4u b=0

* tail, the latch tail's size
XMt4  e3    vbn   gnd  gnd  sg13_hv_nmos w=9.4u l=1u ng=2 m=6 as=3.196p ad=1.786p ps=20.16u pd=10.16u

* converter
* the slices' own data converter; lp is high while ckc is low, so ckl rises
* at the falling edge of ckc
Xconv lp    ln    vbn   vcc  dvdd  gnd  ckl  cml2cmos

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
XCw1  ybp   gnd   cparasitic c=5f
XCw2  ybn   gnd   cparasitic c=5f
XCw3  lp    gnd   cparasitic c=10f
XCw4  ln    gnd   cparasitic c=10f

.ends clock_buffer
