* ============================================================================
* chain.spice  top of the device list test
* ============================================================================
.include pair.spice
.subckt chain inp inn outp outn vbn vcc gnd
Xfirst  inp inn midp midn vbn vcc gnd pair
Xsecond midp midn outp outn vbn vcc gnd pair
XMbias  vbn vbn 0 gnd sg13_hv_nmos w=10u l=1u ng=2
.ends chain
