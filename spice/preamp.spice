* ============================================================================
* preamp.spice  cascoded comparator preamplifier, rppd loads
* ============================================================================
* Ports: inp inn (ladder taps), outp outn (to the master gain pair), vbn, vcc, gnd.
* outp rises when inp > inn.

.subckt preamp inp inn outp outn vbn vcc gnd

* input pair, four instances a side
* 25 uA each, gm = 3.9 mS a side; one area draw each, so the pair offset is
* 3.7 mV / 2 (never m copies, which share a draw)
XQ1a  cp    inp   tail  gnd  npn13G2 Nx=1
XQ1b  cp    inp   tail  gnd  npn13G2 Nx=1
XQ1c  cp    inp   tail  gnd  npn13G2 Nx=1
XQ1d  cp    inp   tail  gnd  npn13G2 Nx=1
XQ2a  cn    inn   tail  gnd  npn13G2 Nx=1
XQ2b  cn    inn   tail  gnd  npn13G2 Nx=1
XQ2c  cn    inn   tail  gnd  npn13G2 Nx=1
XQ2d  cn    inn   tail  gnd  npn13G2 Nx=1

* cascodes
* emitters at vcas - VBE = vcc - 1.1 V, input VCE 0.55 to 0.9 V
XQ3   outn  vcas  cp    gnd  npn13G2 Nx=1
XQ4   outp  vcas  cn    gnd  npn13G2 Nx=1

* loads
* 1 kohm: gain near 3.6 after emitter and base resistance, 100 mV drop at
* balance; 2 um wide to keep the rppd mismatch under 1 %
XR1   vcc   outn  gnd  rppd w=2u l=7.4u b=0
XR2   vcc   outp  gnd  rppd w=2u l=7.4u b=0

* tail, 4 units
* 0.2 mA; drain at the higher base - VBE, 0.49 V lowest at slow_cold
XM1   tail  vbn   gnd  gnd  sg13_hv_nmos w=10u l=1u ng=2 m=4 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* cascode base
* a quarter unit through 23 kohm puts vcas 0.33 V under vcc, and I*R holds
* over corners with the replica bias (2.05 V at 2.375 V, 2.30 V at 2.625 V);
* the two cascode base currents shift it by about 10 mV
XR3   vcc   vcas  gnd  rppd w=0.5u l=44u b=0
XM2   vcas  vbn   gnd  gnd  sg13_hv_nmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XC1   vcas  gnd   cap_cmim w=8u l=8u

.ends preamp
