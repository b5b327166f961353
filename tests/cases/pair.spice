* ============================================================================
* pair.spice  two-level hierarchy for the device list test
* ============================================================================
.subckt pair inp inn outp outn vbn vcc gnd
XQ1 outp inp tail gnd npn13G2 Nx=1
XQ2 outn inn tail gnd npn13G2 Nx=1   $ second half
XM1 tail vbn gnd gnd sg13_hv_nmos w=10u l=1u ng=2
+ as=3.4p ad=1.9p ps=21.36u pd=10.76u
XR1 vcc outp gnd rppd w=1u l=4u
XR2 vcc outn gnd rppd w=1u l=4u
.ends pair
