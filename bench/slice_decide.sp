slice_decide: one slice deciding alternate 1/2 LSB inputs at 1.5 GS/s
* ============================================================================
* slice_decide.sp  slice decisions on alternate 1/2 LSB inputs
* ============================================================================

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param fclk    = 1.5e9
.param tclk    = {1/fclk}
.param ncycles = 10
.param half    = 0.0125
.param tedge   = 40p
.param tmove   = 100p

* supplies
Vvcc     vcc    0     {vdd}
Vdvdd    dvdd   0     {dvdd}

* ----------------------------------------------------------------------------
* Clock
* ----------------------------------------------------------------------------
* CML levels of the clock buffer's followers, vcc - 0.85 V high and 250 mV
* swing, each side through 50 ohm. Low for the first half period, so the
* slice latches at (n + 1/2) tclk.
Vckp     ckps   vcc   pulse(-1.10 -0.85 {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
Vckn     ckns   vcc   pulse(-0.85 -1.10 {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
Rckp     ckps   ckcp  50
Rckn     ckns   ckcn  50

* ----------------------------------------------------------------------------
* Tail bias
* ----------------------------------------------------------------------------
* 100 uA with 200 kohm of output resistance into two thick-oxide diode
* units, as the replica reference feeds vbn
Ibias    vcc    vbn   100u
Rbias    vcc    vbn   200k
XMd      vbn    vbn   0     0  sg13_hv_nmos w=10u l=1u ng=2 m=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XCd      vbn    0     cap_cmim w=38u l=38u

* ----------------------------------------------------------------------------
* Input
* ----------------------------------------------------------------------------
* Tap 8 of the ladder sits near vcc - 1.11 V. Decision n is +1/2 LSB for
* even n and -1/2 LSB for odd n, and each value moves in a quarter period
* after the latching edge before its own, through 400 ohm a side (tap 15).
Vcm      vcc    cm    1.11
Vinp     srcp   cm    pulse({ half/2} {-half/2} {0.75*tclk} {tmove} {tmove} {tclk-tmove} {2*tclk})
Vinn     srcn   cm    pulse({-half/2} { half/2} {0.75*tclk} {tmove} {tmove} {tclk-tmove} {2*tclk})
Rsp      srcp   inp   400
Rsn      srcn   inn   400
XCtp     inp    0     cparasitic c=50f
XCtn     inn    0     cparasitic c=50f

* ----------------------------------------------------------------------------
* Slice and its load
* ----------------------------------------------------------------------------
Xdut     inp    inn   ckcp  ckcn  vbn  vcc  dvdd  0  t  slice

* thermometer line and the logic's heaviest input on it, from the routed
* netlist (tools/thermometer_load.py)
.include ../build/logic/thermometer_load.spice

.csparam fclkc    = {fclk}
.csparam ncyclesc = {ncycles}
.csparam dvddc    = {dvdd}

.control
set num_threads=1
option method=gear reltol=1e-4
save v(t)

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------
let tclk  = 1 / fclkc
let tstop = (ncyclesc + 1.5) * tclk
tran 2p $&tstop 0 5p

* ----------------------------------------------------------------------------
* Decisions
* ----------------------------------------------------------------------------
* Decision n is read one period after its latching edge, as decision n + 1
* is latched, so each decision must reach t within one period. A level
* within 20 % of dvdd from the middle counts as wrong. The first two
* decisions are left out while the operating point settles.
let vhigh   = 0.8 * dvddc
let vlow    = 0.2 * dvddc
let wrong   = 0
let missing = 0
let n = 2
while n < ncyclesc
  let tread = (n + 1.5) * tclk
  let level = -1
  meas tran level find v(t) at=$&tread
  if level < -0.5
    let missing = missing + 1
  else
    if n % 2 = 0
      if level < vhigh
        let wrong = wrong + 1
      end
    else
      if level > vlow
        let wrong = wrong + 1
      end
    end
  end
  let n = n + 1
end

if missing > 0
  echo "slice_decide: $&missing measures failed, no figures"
else
  echo "wrong_decisions = $&wrong"
end
rusage time totiter
.endc

.end
