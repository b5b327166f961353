* overdrive recovery of one comparator slice, full scale to 1/2 LSB
* ============================================================================
* overdrive.sp  slice recovery from full scale to 1/2 LSB
* ============================================================================

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param fclk    = 1.5e9
.param tper    = {1/fclk}
.param full    = 0.2
.param half    = 0.0125
.param ncycles = 26
.csparam fclk    = {fclk}
.csparam ncycles = {ncycles}
.csparam dvddc   = {dvdd}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vcc    vcc    0  {vdd}
Vdvdd  dvdd   0  {dvdd}
Vccd   vccd   0  {vdd}
Vdvddd dvddd  0  {dvdd}

* ----------------------------------------------------------------------------
* Bias stand-in
* ----------------------------------------------------------------------------
* Bench current reference for the replica bias: 0.5 V across 10 kohm of rppd,
* copied into one diode-connected unit, so I times R_L holds over corners as it
* will with the replica reference.
Vref   rref   0  0.5
XRref  rref   rsense 0  rppd w=1u l=38.4u b=0 mm_ok=0
Vsense rsense 0  0
Fbias  0      vbn    Vsense 1
XMb    vbn    vbn    0  0  sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u mm_ok=0
XCb    vbn    0      cap_cmim w=40u l=40u

* ----------------------------------------------------------------------------
* Levels
* ----------------------------------------------------------------------------
* Clock high sits one VBE under vcc as the clock followers put it, taken from a
* diode-connected npn13G2 so it tracks temperature and process. The bench
* diode carries no mismatch or self-heating, which stalled its operating point
* in some samples.
XQref  vcc    vcc    vbe_ref 0  npn13G2 Nx=1 mm_ok=0 selft=0
Rref   vbe_ref 0     6.8k
Cref   vbe_ref 0     100p

* tap common mode, ladder top (0.12 V and one VBE under vcc) less 7 segments
Vcm    cm     vbe_ref -0.2075

* ----------------------------------------------------------------------------
* Clock
* ----------------------------------------------------------------------------
* 250 mV a side, 30 ps edges, rising edges at k*tper, spine wiring
Vckp   ckp_s  vbe_ref PULSE(-0.25 0 {tper-15p} 30p 30p {tper/2-30p} {tper})
Vckn   ckn_s  vbe_ref PULSE(0 -0.25 {tper-15p} 30p 30p {tper/2-30p} {tper})
Rckp   ckp_s  ckcp   50
Rckn   ckn_s  ckcn   50
XCwp   ckcp   0      cparasitic c=100f
XCwn   ckcn   0      cparasitic c=100f

* ----------------------------------------------------------------------------
* Input pattern
* ----------------------------------------------------------------------------
* Four-cycle pattern +full, -half, -full, +half, each value held from just
* after one rising edge to just after the next, as the track-and-hold gives it.
Vp0    cm     p1     PULSE(0 {-full/2} {0*tper+5p} 30p 30p {tper-30p} {4*tper})
Vp1    p1     p2     PULSE(0 { half/2} {1*tper+5p} 30p 30p {tper-30p} {4*tper})
Vp2    p2     p3     PULSE(0 { full/2} {2*tper+5p} 30p 30p {tper-30p} {4*tper})
Vp3    p3     srcp   PULSE(0 {-half/2} {3*tper+5p} 30p 30p {tper-30p} {4*tper})
Vn0    cm     n1     PULSE(0 { full/2} {0*tper+5p} 30p 30p {tper-30p} {4*tper})
Vn1    n1     n2     PULSE(0 {-half/2} {1*tper+5p} 30p 30p {tper-30p} {4*tper})
Vn2    n2     n3     PULSE(0 {-full/2} {2*tper+5p} 30p 30p {tper-30p} {4*tper})
Vn3    n3     srcn   PULSE(0 { half/2} {3*tper+5p} 30p 30p {tper-30p} {4*tper})

* worst ladder tap: 7 segments and the follower, 400 ohm, with its wiring and
* the bases of the other slices on the tap
Rsp    srcp   inp    400
Rsn    srcn   inn    400
XCtp   inp    0      cparasitic c=50f
XCtn   inn    0      cparasitic c=50f

* ----------------------------------------------------------------------------
* Slice under test
* ----------------------------------------------------------------------------
Xdut   inp    inn    ckcp  ckcn  vbn  vccd  dvddd  0  t  slice

* voting gate inputs that read t, stand-ins from the kit's cells
Xload1 vote1  t      dvddd 0  sg13g2_inv_1
Xload2 vote2  t      dvddd 0  sg13g2_inv_1
Xload3 vote3  t      dvddd 0  sg13g2_inv_1

* ----------------------------------------------------------------------------
* Clock load of the other 14 slices
* ----------------------------------------------------------------------------
* Stand-in for the clock side of one slice: both clock pairs with their tails,
* and diode-connected npn13G2 in place of the pair emitters they feed.
.subckt clock_load ckcp ckcn vbn vcc gnd
XQ1   vcc   vcc   egm   gnd  npn13G2 Nx=1
XQ2   vcc   vcc   egs   gnd  npn13G2 Nx=1
XQ3   vcc   vcc   elm   gnd  npn13G2 Nx=1
XQ4   vcc   vcc   els   gnd  npn13G2 Nx=1
XQ5   egm   ckcn  eg    gnd  npn13G2 Nx=1
XQ6   egs   ckcp  eg    gnd  npn13G2 Nx=1
XQ7   elm   ckcp  el    gnd  npn13G2 Nx=1
XQ8   els   ckcn  el    gnd  npn13G2 Nx=1
XM1   eg    vbn   gnd   gnd  sg13_hv_nmos w=10u l=1u ng=2 m=5 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XM2   el    vbn   gnd   gnd  sg13_hv_nmos w=10u l=1u ng=2 m=6 as=3.4p ad=1.9p ps=21.36u pd=10.76u
.ends clock_load

Xclk1   ckcp  ckcn  vbn   vcc   0     clock_load
Xclk2   ckcp  ckcn  vbn   vcc   0     clock_load
Xclk3   ckcp  ckcn  vbn   vcc   0     clock_load
Xclk4   ckcp  ckcn  vbn   vcc   0     clock_load
Xclk5   ckcp  ckcn  vbn   vcc   0     clock_load
Xclk6   ckcp  ckcn  vbn   vcc   0     clock_load
Xclk7   ckcp  ckcn  vbn   vcc   0     clock_load
Xclk8   ckcp  ckcn  vbn   vcc   0     clock_load
Xclk9   ckcp  ckcn  vbn   vcc   0     clock_load
Xclk10  ckcp  ckcn  vbn   vcc   0     clock_load
Xclk11  ckcp  ckcn  vbn   vcc   0     clock_load
Xclk12  ckcp  ckcn  vbn   vcc   0     clock_load
Xclk13  ckcp  ckcn  vbn   vcc   0     clock_load
Xclk14  ckcp  ckcn  vbn   vcc   0     clock_load

* The latches that hold at time zero and the tail gate line get a starting
* state, because the operating point failed to converge in some mismatch
* samples without them.
.nodeset v(vbn)=0.92
.nodeset v(xdut.xms.mp)={vdd-0.33} v(xdut.xms.mn)={vdd}
.nodeset v(xdut.sp)={vdd-0.33} v(xdut.sn)={vdd}
.nodeset v(xdut.xcv.dp)=0.45 v(xdut.xcv.dn)=0.65 v(t)=0

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(t) v(ckcp) v(ckcn) v(xdut.xms.mp) v(xdut.xms.mn) v(xdut.sp) v(xdut.sn)
let tper = 1/fclk
let tstop = (ncycles + 1.5) * tper
tran 2p $&tstop 0 5p

* ----------------------------------------------------------------------------
* Decisions
* ----------------------------------------------------------------------------
* Cycle n is held until rising edge n+1, and its decision is judged at 0.9 of
* the following period, late in the valid window of t.
let vhalf = dvddc / 2
let wrong = 0
let delay_worst = 0
let n = 2
while n < ncycles
  let phase = n % 4
  let expect = 0
  if (phase = 0) | (phase = 3)
    let expect = 1
  end
  let tjudge = (n + 1.9) * tper
  meas tran tval find v(t) at=$&tjudge
  let got = 0
  if tval > vhalf
    let got = 1
  end
  if got <> expect
    let wrong = wrong + 1
  end

  * t toggles on every 1/2 LSB cycle
  if (phase = 1) | (phase = 3)
    let tfrom = (n + 0.75) * tper
    let tedge = -1
    let tcross = -1
    meas tran tedge when v(ckcp)=v(ckcn) rise=1 td=$&tfrom
    meas tran tcross when v(t)=$&vhalf cross=1 td=$&tedge
    if (tedge < 0) | (tcross < tedge)
      let delay_worst = tper
    else
      if tcross - tedge > delay_worst
        let delay_worst = tcross - tedge
      end
    end
  end
  let n = n + 1
end

* ----------------------------------------------------------------------------
* Latch swing
* ----------------------------------------------------------------------------
* Cycle m is a full-scale cycle late in the run, latched at edge m+1.
let m = ncycles - 6
let m = m - (m % 4)
let t_track = (m + 1) * tper - 20p
let t_high  = (m + 1.45) * tper
let t_low   = (m + 1.95) * tper
meas tran mp_a find v(xdut.xms.mp) at=$&t_track
meas tran mn_a find v(xdut.xms.mn) at=$&t_track
meas tran mp_b find v(xdut.xms.mp) at=$&t_high
meas tran mn_b find v(xdut.xms.mn) at=$&t_high
meas tran sp_b find v(xdut.sp) at=$&t_high
meas tran sn_b find v(xdut.sn) at=$&t_high
meas tran sp_c find v(xdut.sp) at=$&t_low
meas tran sn_c find v(xdut.sn) at=$&t_low
let swing_master_track = 1000 * abs(mp_a - mn_a)
let swing_master_latch = 1000 * abs(mp_b - mn_b)
let swing_slave_pass   = 1000 * abs(sp_b - sn_b)
let swing_slave_hold   = 1000 * abs(sp_c - sn_c)
let delay_ps = 1e12 * delay_worst

echo "wrong_decisions = $&wrong"
echo "latch_swing_mv = $&swing_master_track"
echo "latch_swing_mv = $&swing_master_latch"
echo "latch_swing_mv = $&swing_slave_pass"
echo "latch_swing_mv = $&swing_slave_hold"
echo "decision_delay_ps = $&delay_ps"
.endc

.end
