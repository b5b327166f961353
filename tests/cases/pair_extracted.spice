* ============================================================================
* pair_extracted.spice  flat pair as layout extraction writes it
* ============================================================================
.subckt pair inp inn outp outn vbn vcc gnd
X0 outp inp tail gnd npn13g2 nx=1
X1 outn inn tail gnd npn13g2 nx=1
X2 gnd vbn tail gnd sg13_hv_nmos w=5u l=1u
X3 tail vbn gnd gnd sg13_hv_nmos w=5u l=1u
C0 tail gnd 1f
.ends pair
