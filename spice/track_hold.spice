* ============================================================================
* track_hold.spice  switched-emitter-follower track-and-hold
* ============================================================================

.subckt track_hold inp inn ckcp ckcn outp outn midp midn vbn vcc gnd

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------

* input pair, split tails
* 0.4 mA a side, 2/gm = 129 ohm; full scale steers 0.16 mA, 40 % of the
* bias, which puts the pair's HD3 near -57 dBc
XQ1   casp  inp   emp   gnd  npn13G2 Nx=1
XQ2   casn  inn   emn   gnd  npn13G2 Nx=1

* degeneration
* 1.05 kohm between the emitters, R_total 1.2 kohm
XRe1  emp   emn   gnd  rppd w=2u l=7.8u b=0

* tails, 8 units each
XMt1  emp   vbn   gnd  gnd  sg13_hv_nmos w=10u l=1u ng=2 m=8 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMt2  emn   vbn   gnd  gnd  sg13_hv_nmos w=10u l=1u ng=2 m=8 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* cascodes
* Bases near vcc put the input collectors at vcc - VBE. At 2.625 V and -20 C
* the input pair alone would see 1.6 V collector to emitter. At slow_cold a
* full-scale input leaves the input pair VBC near +0.27 V, the least any
* cascode allows with a 1.65 V input common mode. In hold the load drop
* takes the cascode VBC to +0.44 V, where the model's BC current stays
* in the nA range.
XQ3   loadp vcb   casp  gnd  npn13G2 Nx=1
XQ4   loadn vcb   casn  gnd  npn13G2 Nx=1

* cascode base line
* Fed from vcc through 1 kohm and held to vcc by MIM. Tied straight to the
* rail, the cascode junctions start the operating point at the full supply
* and the HBT self-heating model returns NaN. Base current drops about 2 mV.
XRcb  vcc   vcb   gnd  rppd w=1u l=3.6u b=0
XCcb  vcc   vcb   cap_cmim w=12u l=12u

* bleed resistors
* 5.4 kohm over one VBE feeds 0.15 mA of the pair current from vcc, so the
* loads carry 0.25 mA and the pair keeps a large bias under a small drop.
* The cascode takes nearly all of the signal current (1/gm = 100 ohm).
XRi1  vcc   casp  gnd  rppd w=1u l=20.5u b=0
XRi2  vcc   casn  gnd  rppd w=1u l=20.5u b=0

* loads
* 480 ohm x 0.25 mA = 0.12 V under vcc keeps the hold node high enough for
* the track switch (VBC near +0.2 V); gain 0.75
XRc1  vcc   loadp gnd  rppd w=2u l=3.42u b=0
XRc2  vcc   loadn gnd  rppd w=2u l=3.42u b=0

* ----------------------------------------------------------------------------
* Switched emitter followers
* ----------------------------------------------------------------------------

* base resistors
* In hold the follower current, 0.4 mA, flows through Rc + Rb and drops the
* follower base 0.34 V, while the input collector node drops 0.19 V.
XRb1  loadp basep gnd  rppd w=2u l=2.58u b=0
XRb2  loadn basen gnd  rppd w=2u l=2.58u b=0

* followers
* 0.4 mA, 1/gm = 65 ohm; with the hold capacitor the tracking pole is
* near 12 GHz
XQ5   vcc   basep holdp gnd  npn13G2 Nx=1
XQ6   vcc   basen holdn gnd  npn13G2 Nx=1

* hold capacitors
* 180 fF of MIM, kT/C 150 uV; droop from the output pair base current
* stays under 2 mV over a hold phase
XCh1  holdp gnd   cap_cmim w=11u l=11u
XCh2  holdn gnd   cap_cmim w=11u l=11u

* clock pairs
* ckcp steers the follower current out of the hold node, ckcn pulls it
* through the base resistors instead; 250 mV leaves 1e-4 in the off side
XQ7   holdp ckcp  swp   gnd  npn13G2 Nx=1
XQ8   pullp ckcn  swp   gnd  npn13G2 Nx=1
XQ9   holdn ckcp  swn   gnd  npn13G2 Nx=1
XQ10  pulln ckcn  swn   gnd  npn13G2 Nx=1

* pull-down cascodes
* The hold-side switch would see the follower base, near vcc, over an
* emitter at vcc - 2 VBE, which is 1.7 V at -20 C. Bases at vcas split it.
XQ11  basep vcas  pullp gnd  npn13G2 Nx=1
XQ12  basen vcas  pulln gnd  npn13G2 Nx=1

* follower tails, 8 units each
* 0.4 mA slews the hold capacitor at 2 V/ns
XMt3  swp   vbn   gnd  gnd  sg13_hv_nmos w=10u l=1u ng=2 m=8 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMt4  swn   vbn   gnd  gnd  sg13_hv_nmos w=10u l=1u ng=2 m=8 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* ----------------------------------------------------------------------------
* Level-restoring output pair
* ----------------------------------------------------------------------------

* output pair, split tails
* 0.5 mA a side, 2/gm = 103 ohm; full scale steers 40 % of the bias.
* This pair inverts a second time, so outp follows inp.
XQ13  ocp   holdp oep   gnd  npn13G2 Nx=1
XQ14  ocn   holdn oen   gnd  npn13G2 Nx=1

* degeneration
* 760 ohm; by hand 2 x 680 / 863 = 1.58, about 1.4 once the emitter
* resistance, cascode and bleed losses are counted, which restores the
* 0.74 of the input pair and followers
XRe2  oep   oen   gnd  rppd w=2u l=5.6u b=0

* tails, 10 units each
XMt5  oep   vbn   gnd  gnd  sg13_hv_nmos w=10u l=1u ng=2 m=10 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMt6  oen   vbn   gnd  gnd  sg13_hv_nmos w=10u l=1u ng=2 m=10 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* bleed resistors
* 4 kohm over vcc - vcas + VBE feeds 0.25 mA of the pair current
XRi3  vcc   ocp   gnd  rppd w=1u l=15.3u b=0
XRi4  vcc   ocn   gnd  rppd w=1u l=15.3u b=0

* cascodes
* emitters at vcas - VBE hold the output pair VCE under 0.9 V
XQ15  restp vcas  ocp   gnd  npn13G2 Nx=1
XQ16  restn vcas  ocn   gnd  npn13G2 Nx=1

* loads
* 680 ohm x 0.25 mA = 0.17 V under vcc, swing +-0.1 V at full scale.
* A 0.12 V drop was tried and gave HD3 of -40 dBc, because the cascode
* current then swings 83 % and the bleed resistor takes part of the
* signal at the peaks.
XRl1  vcc   restp gnd  rppd w=2u l=4.96u b=0
XRl2  vcc   restn gnd  rppd w=2u l=4.96u b=0

* ----------------------------------------------------------------------------
* Ladder followers
* ----------------------------------------------------------------------------

* followers
* Nx=4 keeps VBE near 0.87 V at 1 mA and -20 C, so the ladder top sits
* at vcc - 0.17 - VBE, 1.34 V at slow_cold
XQ17  vcc   restp outp  gnd  npn13G2 Nx=4
XQ18  vcc   restn outn  gnd  npn13G2 Nx=4

* follower tails, 10 units each
* 0.5 mA plus the 0.5 mA ladder sink pulls 1 pF at 1 V/ns, so a 0.13 V
* held step falls in 130 ps
XMt7  outp  vbn   gnd  gnd  sg13_hv_nmos w=10u l=1u ng=2 m=10 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMt8  outn  vbn   gnd  gnd  sg13_hv_nmos w=10u l=1u ng=2 m=10 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* midpoint followers
* Half the ladder followers at half their 1 mA, so both VBE match. The level
* shift to tap 8 and the 0.5 mA sink sit in the ladder.
XQ19  vcc   restp midp  gnd  npn13G2 Nx=2
XQ20  vcc   restn midn  gnd  npn13G2 Nx=2

* ----------------------------------------------------------------------------
* Cascode bias
* ----------------------------------------------------------------------------

* vcas
* one unit through 4 kohm sets vcas 0.2 V under vcc, and I*R holds over
* corners with the replica bias
XRk   vcc   vcas  gnd  rppd w=1u l=15.1u b=0
XMk   vcas  vbn   gnd  gnd  sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XCk   vcas  gnd   cap_cmim w=10u l=10u

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
XCw1  loadp gnd   cparasitic c=5f
XCw2  loadn gnd   cparasitic c=5f
XCw3  holdp gnd   cparasitic c=5f
XCw4  holdn gnd   cparasitic c=5f
XCw5  restp gnd   cparasitic c=5f
XCw6  restn gnd   cparasitic c=5f
XCw7  outp  gnd   cparasitic c=15f
XCw8  outn  gnd   cparasitic c=15f
XCw9  midp  gnd   cparasitic c=15f
XCw10 midn  gnd   cparasitic c=15f

.ends track_hold
