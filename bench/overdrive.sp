overdrive: slice recovery from full scale to 1/2 LSB on the converter's clock
* ============================================================================
* overdrive.sp  slice recovery from full scale to 1/2 LSB
* ============================================================================

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param fclk    = 1.5e9
.param ncycles = 14
.param full    = 0.2
.param half    = 0.0125
.param tlag    = 60p

.include include/sources.spice
.include include/slice_rig.spice

.csparam fclk    = {fclk}
.csparam ncycles = {ncycles}
.csparam dvddc   = {dvdd}
.csparam tlagc   = {tlag}
.csparam tedgec  = {tedge}


* ----------------------------------------------------------------------------
* Input pattern
* ----------------------------------------------------------------------------
* Six-cycle pattern +full, -half, -full, +half, -full, +full, from cycle 1
* of the running clock on. Cycles 2 to 13 are judged, two whole patterns.
* The -half and +half cycles recover from full scale of the other sign, the
* slowest decisions. The last two cycles swing full scale both ways, the
* fastest decisions, so the launch times span both ends. Cycle n is
* latched at (n + 1/2) tclk after the power-up. Each value is reached along
* a straight line over the track phase before its sample, as the T/H output
* follows its input, so the slice sees the new value only at its hold edge.
* The line starts tlag after the bench latching edge, later than the buffer
* and spine delay at every corner, so no earlier decision sees it.
.param tmove = {tclk/2}
.param tstay = {tclk - tmove}
.param tstep = {tclk/2 + tedge/2 + tlag}

Vp0      p1    mid8  pulse(0 { full/2} {0*tclk+tstep} {tmove} {tmove} {tstay} {6*tclk})
Vp1      p2    p1    pulse(0 {-half/2} {1*tclk+tstep} {tmove} {tmove} {tstay} {6*tclk})
Vp2      p3    p2    pulse(0 {-full/2} {2*tclk+tstep} {tmove} {tmove} {tstay} {6*tclk})
Vp3      p4    p3    pulse(0 { half/2} {3*tclk+tstep} {tmove} {tmove} {tstay} {6*tclk})
Vp4      p5    p4    pulse(0 {-full/2} {4*tclk+tstep} {tmove} {tmove} {tstay} {6*tclk})
Vp5      srcp  p5    pulse(0 { full/2} {5*tclk+tstep} {tmove} {tmove} {tstay} {6*tclk})
Vn0      n1    mid8  pulse(0 {-full/2} {0*tclk+tstep} {tmove} {tmove} {tstay} {6*tclk})
Vn1      n2    n1    pulse(0 { half/2} {1*tclk+tstep} {tmove} {tmove} {tstay} {6*tclk})
Vn2      n3    n2    pulse(0 { full/2} {2*tclk+tstep} {tmove} {tmove} {tstay} {6*tclk})
Vn3      n4    n3    pulse(0 {-half/2} {3*tclk+tstep} {tmove} {tmove} {tstay} {6*tclk})
Vn4      n5    n4    pulse(0 { full/2} {4*tclk+tstep} {tmove} {tmove} {tstay} {6*tclk})
Vn5      srcn  n5    pulse(0 {-full/2} {5*tclk+tstep} {tmove} {tmove} {tstay} {6*tclk})

.control
set num_threads=1
* KLU solver, about a quarter less CPU (design note 5.13)
option klu
option method=gear reltol=1e-4
save v(t) v(ckl) v(ckcp15) v(ckcn15) v(xdut.xms.mp) v(xdut.xms.mn) v(xdut.sp) v(xdut.sn)

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------
let tstop = (ncycles + 1.5) / fclk
tran 2p $&tstop 0 5p
let tclk  = 1 / fclk
let clock = v(ckcp15) - v(ckcn15)

* ----------------------------------------------------------------------------
* Decisions at the logic clock
* ----------------------------------------------------------------------------
* Cycle n latches at the first rising clock crossing at the slice after
* (n + 1/4) tclk, and its decision is read at the first rising ckl crossing
* half a period later. A value within 20 % of dvdd from the middle counts as
* wrong, because the register could take either. Every failed measure, and
* every latching edge later than the start of the next input move, sets
* missing, and then no figure is printed. A wrong decision on a toggling
* cycle leaves its delay and launch unmeasured, and then only those are not
* printed. The launch is the t crossing less the ckl crossing that reads it,
* so it is negative when t settles ahead of ckl.
let vhalf   = dvddc / 2
let vhigh   = 0.8 * dvddc
let vlow    = 0.2 * dvddc
let wrong   = 0
let missing = 0
let nodelay = 0
let delay   = 0
let early   = 1
let late    = -1
let n = 2
while n < ncycles
  let phase = (n - 1) % 6
  let expect = 0
  if (phase = 0) | (phase = 3) | (phase = 5)
    let expect = 1
  end

  let tfrom = (n + 0.25) * tclk
  let tlatch = -1
  meas tran tlatch when clock=0 rise=1 td=$&tfrom
  let tread = tlatch + tclk / 2
  let tcapture = -1
  meas tran tcapture when v(ckl)=$&vhalf rise=1 td=$&tread
  let tmove = (n + 0.5) * tclk + tedgec / 2 + tlagc
  let right = 0
  if (tlatch < tfrom) | (tlatch > tmove) | (tcapture < tread)
    let missing = missing + 1
  else
    meas tran tvalue find v(t) at=$&tcapture
    if expect = 1
      if tvalue > vhigh
        let right = 1
      end
    else
      if tvalue < vlow
        let right = 1
      end
    end
  end
  if right = 0
    let wrong = wrong + 1
  end

  * t toggles on every cycle but the +full after +full and the -full
  * after -half
  if (phase = 1) | (phase = 3) | (phase = 4) | (phase = 5)
    let tcross = -1
    meas tran tcross when v(t)=$&vhalf cross=1 td=$&tlatch
    if (tcross < tlatch) | (tcross > tlatch + tclk)
      if right = 1
        let missing = missing + 1
      else
        let nodelay = nodelay + 1
      end
    else
      if ((phase = 1) | (phase = 3)) & (tcross - tlatch > delay)
        let delay = tcross - tlatch
      end
      if tcross - tcapture < early
        let early = tcross - tcapture
      end
      if tcross - tcapture > late
        let late = tcross - tcapture
      end
    end
  end
  let n = n + 1
end

* ----------------------------------------------------------------------------
* Latch swing
* ----------------------------------------------------------------------------
* Cycle m is a +full cycle late in the run. The master tracks it up to its
* latching edge and holds it until the next falling edge, while the slave
* passes it. The slave then holds it until the next latching edge. Each
* level is read an eighth of a period before the clock crossing that ends
* its phase, ahead of the clock edge.
let m = ncycles - 6
let m = m - ((m - 1) % 6)
let tfrom = (m + 0.25) * tclk
let tm_rise = -1
let tm_fall = -1
let tm_next = -1
meas tran tm_rise when clock=0 rise=1 td=$&tfrom
meas tran tm_fall when clock=0 fall=1 td=$&tm_rise
meas tran tm_next when clock=0 rise=1 td=$&tm_fall
if (tm_rise < tfrom) | (tm_fall < tm_rise) | (tm_next < tm_fall)
  let missing = missing + 1
end
let t_track = tm_rise - tclk / 8
let t_high  = tm_fall - tclk / 8
let t_low   = tm_next - tclk / 8
meas tran mp_a find v(xdut.xms.mp) at=$&t_track
meas tran mn_a find v(xdut.xms.mn) at=$&t_track
meas tran mp_b find v(xdut.xms.mp) at=$&t_high
meas tran mn_b find v(xdut.xms.mn) at=$&t_high
meas tran sp_b find v(xdut.sp) at=$&t_high
meas tran sn_b find v(xdut.sn) at=$&t_high
meas tran sp_c find v(xdut.sp) at=$&t_low
meas tran sn_c find v(xdut.sn) at=$&t_low

* ----------------------------------------------------------------------------
* Clock edge at the slice
* ----------------------------------------------------------------------------
* 10-90 % of the differential clock between the levels settled just before
* each edge of cycle m
meas tran clock_high find clock at=$&t_high
meas tran clock_low  find clock at=$&t_track
let c10 = clock_low + 0.1 * (clock_high - clock_low)
let c90 = clock_low + 0.9 * (clock_high - clock_low)
let tfrom = tm_rise - tclk / 4
let tback = tm_fall - tclk / 4
let t_rise = -1
let t_fall = -1
meas tran t_rise trig clock val=$&c10 rise=1 td=$&tfrom targ clock val=$&c90 rise=1 td=$&tfrom
meas tran t_fall trig clock val=$&c90 fall=1 td=$&tback targ clock val=$&c10 fall=1 td=$&tback
if (t_rise <= 0) | (t_fall <= 0) | (clock_high - clock_low < 0.1)
  let missing = missing + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
let swing_master_track = 1000 * abs(mp_a - mn_a)
let swing_master_latch = 1000 * abs(mp_b - mn_b)
let swing_slave_pass   = 1000 * abs(sp_b - sn_b)
let swing_slave_hold   = 1000 * abs(sp_c - sn_c)
let delay_ps = 1e12 * delay
let early_ps = 1e12 * early
let late_ps  = 1e12 * late
let edge_ps  = 1e12 * t_rise
if t_fall > t_rise
  let edge_ps = 1e12 * t_fall
end

if missing > 0
  echo "overdrive: $&missing measures failed, no figures"
else
  echo "wrong_decisions = $&wrong"
  echo "latch_swing_mv = $&swing_master_track"
  echo "latch_swing_mv = $&swing_master_latch"
  echo "latch_swing_mv = $&swing_slave_pass"
  echo "latch_swing_mv = $&swing_slave_hold"
  echo "clock_edge_ps = $&edge_ps"
  if nodelay > 0
    echo "overdrive: $&nodelay wrong toggling decisions, no delay or launch"
  else
    echo "decision_delay_ps = $&delay_ps"
    echo "launch_early_ps = $&early_ps"
    echo "launch_late_ps = $&late_ps"
  end
end
write overdrive.raw v(t) v(ckl) v(ckcp15) v(ckcn15) v(xdut.xms.mp) v(xdut.xms.mn) v(xdut.sp) v(xdut.sn)
rusage time totiter
.endc

.end
