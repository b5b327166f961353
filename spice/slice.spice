* ============================================================================
* slice.spice  comparator slice, preamp to CMOS output
* ============================================================================
* Probe nets: preamp outputs po pn, master outputs xms.mp xms.mn, slave
* outputs sp sn. t = 1 when inp > inn at the rising edge of ckc.

.include preamp.spice
.include ms_latch.spice
.include cml2cmos.spice

.subckt slice inp inn ckcp ckcn vbn vcc dvdd gnd t

xpre  inp   inn   po    pn    vbn   vcc   gnd                 preamp
xms   po    pn    ckcp  ckcn  sp    sn    vbn   vcc   gnd     ms_latch
xcv   sp    sn    vbn   vcc   dvdd  gnd   t                   cml2cmos

.ends slice
