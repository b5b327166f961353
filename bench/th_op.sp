th_op: front-end headroom and HBT stress at +-(full scale + 10 %)
* ============================================================================
* th_op.sp  front-end levels at both input extremes
* ============================================================================

.param fclk   = 1.5e9
.param tclk   = {1/fclk}
.param tedge  = 85p
.param sign   = 1

* ----------------------------------------------------------------------------
* Input
* ----------------------------------------------------------------------------

* 220 mV differential, each sign in turn
* The input ramps from balance over 0.2 ns, because the operating point
* at full overdrive does not converge (HBT self-heating returns NaN).
Vinp   inps  0     pwl(0 1.65 0.2n {1.65 + 0.11 * sign})
Vinn   inns  0     pwl(0 1.65 0.2n {1.65 - 0.11 * sign})
Rinp   inps  inp   50
Rinn   inns  inn   50

* ----------------------------------------------------------------------------
* Supply and bias stand-in
* ----------------------------------------------------------------------------

Vcc    vcc   0     {vdd}

* vbn stand-in
* one diode-connected unit on a 50 uA bench source, 2 pF of MIM
Ibn    vcc   vbn   50u
XMbn   vbn   vbn   0     0     sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XCbn   vbn   0     cap_cmim w=37u l=37u

* ----------------------------------------------------------------------------
* Clock stand-in
* ----------------------------------------------------------------------------

* clock buffer output stage
* Bench pulses at the CML levels (vcc, vcc - 0.25 V) drive Nx=2 followers
* on 25 units, as the clock buffer does, so ckc high sits at vcc - VBE at
* every corner. 300 fF a phase stands for the slices' clock bases and spine.
Vckp   ckps  0     pulse({vdd-0.25} {vdd} {tedge} 30p 30p {tclk/2-30p} {tclk})
Vckn   ckns  0     pulse({vdd} {vdd-0.25} {tedge} 30p 30p {tclk/2-30p} {tclk})
Rckp   ckps  ckbp  50
Rckn   ckns  ckbn  50
XQckp  vcc   ckbp  ckcp  0     npn13G2 Nx=2
XQckn  vcc   ckbn  ckcn  0     npn13G2 Nx=2
XMckp  ckcp  vbn   0     0     sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u m=25
XMckn  ckcn  vbn   0     0     sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u m=25
XCckp  ckcp  0     cparasitic c=300f
XCckn  ckcn  0     cparasitic c=300f

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------

Xth    inp inn ckcp ckcn outp outn vbn vcc 0 track_hold
Xlad   outp outn
+      tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15
+      tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15
+      vbn vcc 0 ladder

* ----------------------------------------------------------------------------
* Slice input stand-ins
* ----------------------------------------------------------------------------

* preamp input pair stand-in
* Four separate bases a side on a 4-unit tail, loads as in the preamp.
* The collectors sit near vcc with no cascode, so these devices are left
* out of the stress figures.
.subckt preamp_input_standin inp inn vbn vcc gnd
XQ1a  cp    inp   tail  gnd  npn13G2 Nx=1
XQ1b  cp    inp   tail  gnd  npn13G2 Nx=1
XQ1c  cp    inp   tail  gnd  npn13G2 Nx=1
XQ1d  cp    inp   tail  gnd  npn13G2 Nx=1
XQ2a  cn    inn   tail  gnd  npn13G2 Nx=1
XQ2b  cn    inn   tail  gnd  npn13G2 Nx=1
XQ2c  cn    inn   tail  gnd  npn13G2 Nx=1
XQ2d  cn    inn   tail  gnd  npn13G2 Nx=1
XR1   vcc   cp    gnd  rppd w=1u l=2.8u b=0
XR2   vcc   cn    gnd  rppd w=1u l=2.8u b=0
XM1   tail  vbn   gnd  gnd  sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u m=4
.ends preamp_input_standin

Xs1    tp1   tn1   vbn vcc 0 preamp_input_standin
Xs2    tp2   tn2   vbn vcc 0 preamp_input_standin
Xs3    tp3   tn3   vbn vcc 0 preamp_input_standin
Xs4    tp4   tn4   vbn vcc 0 preamp_input_standin
Xs5    tp5   tn5   vbn vcc 0 preamp_input_standin
Xs6    tp6   tn6   vbn vcc 0 preamp_input_standin
Xs7    tp7   tn7   vbn vcc 0 preamp_input_standin
Xs8    tp8   tn8   vbn vcc 0 preamp_input_standin
Xs9    tp9   tn9   vbn vcc 0 preamp_input_standin
Xs10   tp10  tn10  vbn vcc 0 preamp_input_standin
Xs11   tp11  tn11  vbn vcc 0 preamp_input_standin
Xs12   tp12  tn12  vbn vcc 0 preamp_input_standin
Xs13   tp13  tn13  vbn vcc 0 preamp_input_standin
Xs14   tp14  tn14  vbn vcc 0 preamp_input_standin
Xs15   tp15  tn15  vbn vcc 0 preamp_input_standin

* ----------------------------------------------------------------------------
* Stress figures
* ----------------------------------------------------------------------------

.control
set num_threads=1
option method=gear

save v(ckcn) v(ckcp) v(inn) v(inp) v(outn) v(outp) v(tn1) v(tp15) v(vcc)
save v(xs1.tail) v(xs10.tail) v(xs11.tail) v(xs12.tail) v(xs13.tail)
save v(xs14.tail) v(xs15.tail) v(xs2.tail) v(xs3.tail) v(xs4.tail)
save v(xs5.tail) v(xs6.tail) v(xs7.tail) v(xs8.tail) v(xs9.tail) v(xth.emn)
save v(xth.emp) v(xth.ocn) v(xth.ocp) v(xth.oen) v(xth.oep) v(xth.swn)
save v(xth.swp) v(xth.casn) v(xth.casp) v(xth.vcas) v(xth.basen)
save v(xth.basep) v(xth.holdn) v(xth.holdp) v(xth.loadn) v(xth.loadp)
save v(xth.pulln) v(xth.pullp) v(xth.restn) v(xth.restp)

let vce_worst = -10
let vbc_worst = -10
let vds_worst = 10
let standin_worst = 10
let vce = vector(18)
let vbc = vector(18)
let vds = vector(11)
let standin = vector(15)

* two clock periods after one of settling, for each sign
foreach level 1 -1
  alterparam sign = $level
  reset
  tran 2p 2.4n 1.0n

  * input pair
  let vce[0] = vecmax(v(xth.casp) - v(xth.emp))
  let vbc[0] = vecmax(v(inp) - v(xth.casp))
  let vce[1] = vecmax(v(xth.casn) - v(xth.emn))
  let vbc[1] = vecmax(v(inn) - v(xth.casn))

  * input cascodes
  let vce[2] = vecmax(v(xth.loadp) - v(xth.casp))
  let vbc[2] = vecmax(v(vcc) - v(xth.loadp))
  let vce[3] = vecmax(v(xth.loadn) - v(xth.casn))
  let vbc[3] = vecmax(v(vcc) - v(xth.loadn))

  * switched followers
  let vce[4] = vecmax(v(vcc) - v(xth.holdp))
  let vbc[4] = vecmax(v(xth.basep) - v(vcc))
  let vce[5] = vecmax(v(vcc) - v(xth.holdn))
  let vbc[5] = vecmax(v(xth.basen) - v(vcc))

  * clock pairs
  let vce[6] = vecmax(v(xth.holdp) - v(xth.swp))
  let vbc[6] = vecmax(v(ckcp) - v(xth.holdp))
  let vce[7] = vecmax(v(xth.pullp) - v(xth.swp))
  let vbc[7] = vecmax(v(ckcn) - v(xth.pullp))
  let vce[8] = vecmax(v(xth.holdn) - v(xth.swn))
  let vbc[8] = vecmax(v(ckcp) - v(xth.holdn))
  let vce[9] = vecmax(v(xth.pulln) - v(xth.swn))
  let vbc[9] = vecmax(v(ckcn) - v(xth.pulln))

  * pull-down cascodes
  let vce[10] = vecmax(v(xth.basep) - v(xth.pullp))
  let vbc[10] = vecmax(v(xth.vcas) - v(xth.basep))
  let vce[11] = vecmax(v(xth.basen) - v(xth.pulln))
  let vbc[11] = vecmax(v(xth.vcas) - v(xth.basen))

  * output pair
  let vce[12] = vecmax(v(xth.ocp) - v(xth.oep))
  let vbc[12] = vecmax(v(xth.holdp) - v(xth.ocp))
  let vce[13] = vecmax(v(xth.ocn) - v(xth.oen))
  let vbc[13] = vecmax(v(xth.holdn) - v(xth.ocn))

  * output cascodes
  let vce[14] = vecmax(v(xth.restp) - v(xth.ocp))
  let vbc[14] = vecmax(v(xth.vcas) - v(xth.restp))
  let vce[15] = vecmax(v(xth.restn) - v(xth.ocn))
  let vbc[15] = vecmax(v(xth.vcas) - v(xth.restn))

  * ladder followers
  let vce[16] = vecmax(v(vcc) - v(outp))
  let vbc[16] = vecmax(v(xth.restp) - v(vcc))
  let vce[17] = vecmax(v(vcc) - v(outn))
  let vbc[17] = vecmax(v(xth.restn) - v(vcc))

  * T/H tails
  let vds[0] = vecmin(v(xth.emp))
  let vds[1] = vecmin(v(xth.emn))
  let vds[2] = vecmin(v(xth.swp))
  let vds[3] = vecmin(v(xth.swn))
  let vds[4] = vecmin(v(xth.oep))
  let vds[5] = vecmin(v(xth.oen))
  let vds[6] = vecmin(v(outp))
  let vds[7] = vecmin(v(outn))
  let vds[8] = vecmin(v(xth.vcas))

  * ladder sinks
  let vds[9] = vecmin(v(tp15))
  let vds[10] = vecmin(v(tn1))

  * preamp tail stand-ins
  let standin[0] = vecmin(v(xs1.tail))
  let standin[1] = vecmin(v(xs2.tail))
  let standin[2] = vecmin(v(xs3.tail))
  let standin[3] = vecmin(v(xs4.tail))
  let standin[4] = vecmin(v(xs5.tail))
  let standin[5] = vecmin(v(xs6.tail))
  let standin[6] = vecmin(v(xs7.tail))
  let standin[7] = vecmin(v(xs8.tail))
  let standin[8] = vecmin(v(xs9.tail))
  let standin[9] = vecmin(v(xs10.tail))
  let standin[10] = vecmin(v(xs11.tail))
  let standin[11] = vecmin(v(xs12.tail))
  let standin[12] = vecmin(v(xs13.tail))
  let standin[13] = vecmin(v(xs14.tail))
  let standin[14] = vecmin(v(xs15.tail))

  if vecmax(vce) > vce_worst
    let vce_worst = vecmax(vce)
  end
  if vecmax(vbc) > vbc_worst
    let vbc_worst = vecmax(vbc)
  end
  if vecmin(vds) < vds_worst
    let vds_worst = vecmin(vds)
  end
  if vecmin(standin) < standin_worst
    let standin_worst = vecmin(standin)
  end
end

echo "tail_vds_min_v = $&vds_worst"
echo "vce_max_v = $&vce_worst"
echo "vbc_max_v = $&vbc_worst"
echo "standin_tail_vds_min_v = $&standin_worst"
.endc
.end
