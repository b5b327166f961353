converter: CML-to-CMOS converter delay and stuck edges at 1.5 GHz toggling
* ============================================================================
* converter.sp  data and clock converters driven by CML pairs
* ============================================================================
* The data pair has the slave's gain tail (5 units), the swing the slave
* passes with. The clock pair has the 6 units of the replica pair in the
* clock buffer. Pair bases are driven through the master's 1.1 kohm load.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param fclk   = 1.5e9
.param nedges = 8
.param tfirst = 0.5n

.include include/sources.spice
.include ../spice/cml2cmos.spice

.csparam fclk   = {fclk}
.csparam nedges = {nedges}
.csparam tfirst = {tfirst}
.csparam dvddc  = {dvdd}

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
Xbias    vref  vbn   vcc   0     bias
XCwvbn   vbn   0     cparasitic c=150f

* ----------------------------------------------------------------------------
* Data converter
* ----------------------------------------------------------------------------
* master output levels, vcc and 310 mV under it, 30 ps edges
Vdp      dps   vcc   pulse(-0.31 0 {tfirst} 30p 30p {tclk-30p} {2*tclk})
Vdn      dns   vcc   pulse(0 -0.31 {tfirst} 30p 30p {tclk-30p} {2*tclk})
Rdp      dps   dbp   1.1k
Rdn      dns   dbn   1.1k

XQd1     sn    dbp   ed    0     npn13G2 Nx=1
XQd2     sp    dbn   ed    0     npn13G2 Nx=1
XRd1     vcc   sn    0     rppd w=1u l=4u b=0
XRd2     vcc   sp    0     rppd w=1u l=4u b=0
XMd      ed    vbn   0     0     sg13_hv_nmos w=10u l=1u ng=2 m=5 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* slave latch pair, off, for its junction load
XQd3     sn    sp    eoff  0     npn13G2 Nx=1
XQd4     sp    sn    eoff  0     npn13G2 Nx=1
XMdoff   eoff  0     0     0     sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

XCwsp    sp    0     cparasitic c=15f
XCwsn    sn    0     cparasitic c=15f

Xdata    sp    sn    vbn   vcc   dvdd  0     t     cml2cmos

* thermometer line and its gate inputs, the routed logic's most heavily
* loaded input (tools/thermometer_load.py, make logic)
.include ../build/logic/thermometer_load.spice

* ----------------------------------------------------------------------------
* Clock converter
* ----------------------------------------------------------------------------
Vcp      cps   vcc   pulse(-0.31 0 {tfirst} 30p 30p {tclk-30p} {2*tclk})
Vcn      cns   vcc   pulse(0 -0.31 {tfirst} 30p 30p {tclk-30p} {2*tclk})
Rcp      cps   cbp   1.1k
Rcn      cns   cbn   1.1k

XQc1     ln    cbp   ec    0     npn13G2 Nx=1
XQc2     lp    cbn   ec    0     npn13G2 Nx=1
XRc1     vcc   ln    0     rppd w=1u l=4u b=0
XRc2     vcc   lp    0     rppd w=1u l=4u b=0
XMc      ec    vbn   0     0     sg13_hv_nmos w=9.4u l=1u ng=2 m=6 as=3.196p ad=1.786p ps=20.16u pd=10.16u

XCwlp    lp    0     cparasitic c=10f
XCwln    ln    0     cparasitic c=10f

Xclock   lp    ln    vbn   vcc   dvdd  0     ckl   cml2cmos

* logic clock line and the first delay cell
XCwckl   ckl   0     cparasitic c=15f
Xdelay   cklo  ckl   dvdd  0     sg13g2_dlygate4sd3_1

.control
set num_threads=1
option method=gear reltol=1e-4
save v(sp) v(sn) v(t) v(lp) v(ln) v(ckl)

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------
let tclk  = 1 / fclk
let tstop = tfirst + (nedges + 0.5) * tclk
tran 2p $&tstop 0 5p
let data  = v(sp) - v(sn)
let clock = v(lp) - v(ln)

* ----------------------------------------------------------------------------
* Edges
* ----------------------------------------------------------------------------
* Edge n is the n-th crossing of the differential input. The output must sit
* within 10 % of the rail it leaves 20 ps before the crossing and within 10 %
* of the other rail 20 ps before the next one, or the edge counts as stuck.
* Only an edge with both levels right has its delay measured, so no crossing
* measure can fail.
let vhalf = dvddc / 2
let vhigh = 0.9 * dvddc
let vlow  = 0.1 * dvddc
let stuck = 0
let delay = 0
let count = 0
let path  = 0
while path < 2
  let n = 1
  while n <= nedges
    let tcross = -1
    if path = 0
      meas tran tcross when data=0 cross=$&n
    else
      meas tran tcross when clock=0 cross=$&n
    end
    let tbefore = tcross - 20e-12
    let tafter  = tcross + tclk - 20e-12
    if path = 0
      meas tran vbefore find v(t) at=$&tbefore
      meas tran vafter  find v(t) at=$&tafter
    else
      meas tran vbefore find v(ckl) at=$&tbefore
      meas tran vafter  find v(ckl) at=$&tafter
    end
    let rising = 0
    if n % 2 = 1
      let rising = 1
    end
    let right = 0
    if (rising = 1) & (vbefore < vlow) & (vafter > vhigh)
      let right = 1
    end
    if (rising = 0) & (vbefore > vhigh) & (vafter < vlow)
      let right = 1
    end
    if right = 0
      let stuck = stuck + 1
    else
      let tout = -1
      if path = 0
        meas tran tout when v(t)=$&vhalf cross=1 td=$&tcross
      else
        meas tran tout when v(ckl)=$&vhalf cross=1 td=$&tcross
      end
      if tout - tcross > delay
        let delay = tout - tcross
      end
      let count = count + 1
    end
    let n = n + 1
  end
  let path = path + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
let delay_ps = 1e12 * delay
echo "stuck_edges = $&stuck"
if count > 0
  echo "delay_ps = $&delay_ps"
end
rusage time totiter
.endc

.end
