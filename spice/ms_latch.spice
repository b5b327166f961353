* ============================================================================
* ms_latch.spice  split-bias master-slave npn13G2 latch
* ============================================================================
* Ports: ip in (preamp outputs), ckcp ckcn, sp sn (slave outputs), vbn, vcc, gnd.
* Master outputs are the inner nets mp mn. sp rises when ip > in at the
* rising edge of ckc.

.subckt ms_latch ip in ckcp ckcn sp sn vbn vcc gnd

* master loads
* 1.1 kohm: 275 mV tracking with the gain tail, 310 mV latched
XR1   vcc   mn    gnd  rppd w=1u l=4u b=0
XR2   vcc   mp    gnd  rppd w=1u l=4u b=0

* master gain pair
* two instances a side halve the variance of its offset, which reaches the
* input divided by the preamp gain
XQ1a  mn    ip    egm   gnd  npn13G2 Nx=1
XQ1b  mn    ip    egm   gnd  npn13G2 Nx=1
XQ2a  mp    in    egm   gnd  npn13G2 Nx=1
XQ2b  mp    in    egm   gnd  npn13G2 Nx=1

* master latch pair
* 0.28 mA, gm 5.4 mS at balance against about 40 fF a side, tau near 7.5 ps
XQ3   mn    mp    elm   gnd  npn13G2 Nx=1
XQ4   mp    mn    elm   gnd  npn13G2 Nx=1

* slave loads
XR3   vcc   sn    gnd  rppd w=1u l=4u b=0
XR4   vcc   sp    gnd  rppd w=1u l=4u b=0

* slave gain pair
XQ5   sn    mp    egs   gnd  npn13G2 Nx=1
XQ6   sp    mn    egs   gnd  npn13G2 Nx=1

* slave latch pair
XQ7   sn    sp    els   gnd  npn13G2 Nx=1
XQ8   sp    sn    els   gnd  npn13G2 Nx=1

* gain tail steering
* master tracks while ckcn is high, slave passes while ckcp is high
XQ9   egm   ckcn  eg    gnd  npn13G2 Nx=1
XQ10  egs   ckcp  eg    gnd  npn13G2 Nx=1

* latch tail steering
* master regenerates while ckcp is high, slave holds while ckcn is high
XQ11  elm   ckcp  el    gnd  npn13G2 Nx=1
XQ12  els   ckcn  el    gnd  npn13G2 Nx=1

* tails
* gain 5 units (0.25 mA), latch 6 units at 0.94 width (0.28 mA); drains at
* clock high - VBE, 0.52 V lowest at slow_cold
* The latch tail is trimmed 6 % under six units to centre the latch swing
* (271 to 342 mV over the corners at six units) in its 250 to 350 mV window.
XM1   eg    vbn   gnd  gnd  sg13_hv_nmos w=10u  l=1u ng=2 m=5 as=3.4p   ad=1.9p   ps=21.36u pd=10.76u
XM2   el    vbn   gnd  gnd  sg13_hv_nmos w=9.4u l=1u ng=2 m=6 as=3.196p ad=1.786p ps=20.16u pd=10.16u

.ends ms_latch
