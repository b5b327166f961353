th: held output distortion of the track-and-hold near 700 MHz
* ============================================================================
* th.sp  track-and-hold into the ladder and slice input stand-ins
* ============================================================================

.param fclk   = 1.5e9
.param tclk   = {1/fclk}
.param fin    = {fclk*31/64}
.param tedge  = 85p

* ----------------------------------------------------------------------------
* Input
* ----------------------------------------------------------------------------

* full scale at 31/64 of the clock (726.6 MHz), so 64 samples hold 31
* whole periods; above 700 MHz, so the figure errs on the safe side
Vinp   inps  0     sin(1.65 0.1 {fin})
Vinn   inns  0     sin(1.65 -0.1 {fin})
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
* Held samples and spectrum
* ----------------------------------------------------------------------------

.control
set num_threads=1
option method=gear

save v(outp) v(outn) v(tp1) v(tp2) v(tp3) v(tp4) v(tp5) v(tp6) v(tp7) v(tp8) v(tp9) v(tp10) v(tp11) v(tp12) v(tp13) v(tp14) v(tp15)
save v(tn1) v(tn2) v(tn3) v(tn4) v(tn5) v(tn6) v(tn7) v(tn8) v(tn9) v(tn10) v(tn11) v(tn12) v(tn13) v(tn14) v(tn15)

* sample times
* The clock rises at 100 ps into each period, so a sample taken at 60 ps
* is 40 ps before the master latches, late in the hold phase. Eight
* periods of settling come first.
let tclk    = 1/1.5e9
let count   = 64
let tfirst  = 8 * tclk + 60e-12
let tlast   = tfirst + (count - 1) * tclk + 1e-12
let tmax    = 4e-12
tran $&tclk $&tlast $&tfirst $&tmax

* one value a period, from tfirst
linearize v(outp) v(outn) v(tp1) v(tn1) v(tp2) v(tn2) v(tp3) v(tn3) v(tp4) v(tn4) v(tp5) v(tn5) v(tp6) v(tn6) v(tp7) v(tn7) v(tp8) v(tn8) v(tp9) v(tn9) v(tp10) v(tn10) v(tp11) v(tn11) v(tp12) v(tn12) v(tp13) v(tn13) v(tp14) v(tn14) v(tp15) v(tn15)
let held    = v(outp) - v(outn)
let index   = vector(count)

* single-bin DFT
* the third harmonic folds to bin 3 x 31 - 64 = 29
let phase1  = 2 * pi * 31 * index / count
let phase3  = 2 * pi * 29 * index / count
let re1     = mean(held * cos(phase1))
let im1     = mean(held * sin(phase1))
let re3     = mean(held * cos(phase3))
let im3     = mean(held * sin(phase3))
let amp1    = 2 * sqrt(re1 * re1 + im1 * im1)
let amp3    = 2 * sqrt(re3 * re3 + im3 * im3)
let hd3     = 20 * log10(amp3 / amp1)
let gain    = amp1 / 0.2

* settling spread
* Each tap pair minus the top pair, less its own mean, is its settling
* error. The figure is the rms of that error about the mean of all taps.
let top     = v(outp) - v(outn)
let sumsq   = 0
let summed  = 0 * top
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let error   = v(tp$k) - v(tn$k) - top
  let error   = error - mean(error)
  let sumsq   = sumsq + mean(error * error)
  let summed  = summed + error
end
let spread  = 1000 * sqrt(sumsq / 15 - mean(summed * summed) / 225)

echo "hd3_dbc = $&hd3"
echo "th_gain = $&gain"
echo "settle_spread_mv = $&spread"
.endc
.end
