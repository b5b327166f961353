* ============================================================================
* bias.spice  replica current reference for the tail line vbn
* ============================================================================

.subckt bias vref vbn vcc gnd
Xcore  vref  vr  vr  vbn  vcc  gnd  bias_core
.ends bias

* ----------------------------------------------------------------------------
* Reference core
* ----------------------------------------------------------------------------
* The feedback input fb is a port of its own so that the loop testbench can
* open the loop at a gate, where breaking it does not move the DC point.

.subckt bias_core vref fb vr vbn vcc gnd

* amplifier bias
* 5 uA from (vcc - 1.1 V) / 280 kohm of rhigh, about +-15 % with supply;
* resistor bias leaves the amplifier no zero-current state at power-up
XMb    nb    nb    vcc   vcc  sg13_hv_pmos w=2u  l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRb    nb    gnd   gnd   rhigh w=1u l=200u b=0

* amplifier tail, 10 uA
XMt    tail  nb    vcc   vcc  sg13_hv_pmos w=2u  l=4u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* amplifier input pair
* PMOS because vref sits at 0.5 V; 5 uA a side, gm about 30 uS, tail node
* at 0.5 V + VSG = 1.3 to 1.7 V, so the tail keeps 0.6 V at 2.375 V
XM1    na    vref  tail  vcc  sg13_hv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XM2    ctl   fb    tail  vcc  sg13_hv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* amplifier mirror load
* same current density as a unit tail, so na sits at the VGS of Mref and the
* mirror sees equal drain voltages at balance
XM3    na    na    gnd   gnd  sg13_hv_nmos w=2u  l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4    ctl   na    gnd   gnd  sg13_hv_nmos w=2u  l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* dominant pole
* 0.6 pF on ctl: gm1 x gm(Mref) x Rref / (2 pi C) = 30 uS x 3 / 3.8 pF puts
* the crossing near 20 MHz, and near 30 MHz at ff and -20 C. At power-up
* the 5 uA a side slews ctl over its 1 V in about 100 ns, which sets the
* start-up time. With 1.2 pF vbn was still 1.5 mV short 600 ns after the
* supply ramp began at slow_cold.
* 5.1 kohm in series puts a zero at 52 MHz (43 to 64 MHz over the rppd and
* MIM corners) on the pole at pg, where 1/gm(Mp1) drives the gates of the
* four 20u/2u PMOS, near 50 MHz at every corner. Above the zero the loop
* gain flattens near gm1 x Rz x 3 = 0.5, so the crossing stays below it.
* The capacitor carries no DC, so the operating point and the slewing
* current are unchanged.
* The resistor takes no mismatch draw (mm_ok=0). It carries no DC and
* matches nothing, and a draw here, ahead of the array, would deal every
* later device of the seeded benches a new mismatch sample.
XRz    ctl   cz    gnd   rppd w=1u l=19.6u b=0 mm_ok=0
XCc    cz    gnd   cap_cmim w=20u l=20u

* reference branch
* Mref turns the amplifier output into the branch current, 50 uA
XMref  pg    ctl   gnd   gnd  sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMp1   pg    pg    vcc   vcc  sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMp2   vr    pg    vcc   vcc  sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* replica resistor
* 9.8 kohm of rppd holds vr at vref, so I = vref / R tracks the rppd loads;
* trimmed from 10 kohm for the 2 % the PMOS copies lose to their lower VDS
XRref  vr    gnd   gnd   rppd w=2u l=75.6u b=0

* tail line
* two PMOS copies give 100 uA into two diode-connected units, so a unit tail
* carries vref / (2 Rref) = 50 uA; vbn is a low-impedance node outside the
* loop, 1/gm about 1.4 kohm, so the tail load never reaches the loop
XMp3a  vbn   pg    vcc   vcc  sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMp3b  vbn   pg    vcc   vcc  sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMd    vbn   vbn   gnd   gnd  sg13_hv_nmos w=10u l=1u ng=2 m=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* decoupling
* 2.2 pF of MIM absorbs the charge the clock edges kick in through the tail
* gate-drain capacitance
XCd    vbn   gnd   cap_cmim w=38u l=38u

* operating-point guess
* From all-zero guesses the PMOS copies start fully on, every tail on vbn
* runs at many times its current and the HBT self-heating diverges, so the
* solver starts with pg near its working level.
.nodeset v(pg)=1.25

* wire loads
XCw1   ctl   gnd   cparasitic c=5f
XCw4   cz    gnd   cparasitic c=5f
XCw2   vr    gnd   cparasitic c=5f
XCw3   vbn   gnd   cparasitic c=15f

.ends bias_core
