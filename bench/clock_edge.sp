clock_edge: sample clock edge, levels and logic clock delay
* ============================================================================
* clock_edge.sp  clock buffer edges into the slice clock load
* ============================================================================

.param fclk   = 1.5e9
.param period = {1/fclk}
.param edge   = 30p

* ----------------------------------------------------------------------------
* Supplies, reference and bias
* ----------------------------------------------------------------------------
* The bias block has a supply of its own, so Vsup carries the clock buffer
* and its converter alone.
Vsup     vcc     0       {vdd}
Vdsup    dvdd    0       {dvdd}
Vbsup    vccb    0       {vdd}
Vref     vrefs   0       0.5
Rref     vrefs   vref    1k
Xbias    vref    vbn     vccb 0  bias

* clock frequency, carried to the control block as a voltage
Vfclk    nfclk   0       {fclk/1e9}
Rfclk    nfclk   0       1meg

* ----------------------------------------------------------------------------
* Bench clock
* ----------------------------------------------------------------------------
* 500 mV peak-to-peak differential at 1.65 V, 30 ps edges, 50 ohm a side
Vckp     ckps    0       pulse(1.525 1.775 0 {edge} {edge} {period/2-edge} {period})
Vckn     ckns    0       pulse(1.775 1.525 0 {edge} {edge} {period/2-edge} {period})
Rckp     ckps    ckp     50
Rckn     ckns    ckn     50

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
Xclock   ckp  ckn  ckcp  ckcn  ckl  vbn  vcc  dvdd  0  clock_buffer

* ----------------------------------------------------------------------------
* Clock load stand-in
* ----------------------------------------------------------------------------
* Stands in for the fifteen slices: 30 clock pairs, half on gain tails of 5
* units and half on latch tails of 6. Their collectors sit on a bench source
* at the gain-pair emitter level, vcc - 78 mV - VBE(0.125 mA).
Vcoll    coll    0       {vdd-0.88}
XQga     coll    ckcp    eg   0  npn13G2 Nx=1 m=15
XQgb     coll    ckcn    eg   0  npn13G2 Nx=1 m=15
XMg      eg      vbn     0    0  sg13_hv_nmos w=10u l=1u ng=2 m=75 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XQla     coll    ckcp    el   0  npn13G2 Nx=1 m=15
XQlb     coll    ckcn    el   0  npn13G2 Nx=1 m=15
XMl      el      vbn     0    0  sg13_hv_nmos w=10u l=1u ng=2 m=90 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* spine, 0.1 pF a phase
XCsp     ckcp    0       cparasitic c=100f
XCsn     ckcn    0       cparasitic c=100f

* logic clock input, one kit inverter and its wire
XMlp     cko     ckl     dvdd dvdd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.68p ad=0.76p ps=6.04u pd=4.76u
XMln     cko     ckl     0    0    sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCckl    ckl     0       cparasitic c=15f

.control
set num_threads=1
option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Transient, eight periods
* ----------------------------------------------------------------------------
op
let period = 1e-9/v(nfclk)
let tstop  = 8.1*period
let t_high = 6.45*period
let t_low  = 6.95*period
let t_from = 3*period
let t_to   = 8*period
let half   = v(dvdd)/2
save v(ckcp) v(ckcn) v(ckl) i(vsup) i(vdsup)
tran 0.5p $&tstop 0 1p
let diff = v(ckcp) - v(ckcn)

* settled levels, just before the edges of the seventh period
meas tran ckc_high_v find v(ckcp) at=$&op1.t_high
meas tran ckc_low_v  find v(ckcp) at=$&op1.t_low
meas tran diff_high  find diff    at=$&op1.t_high
meas tran diff_low   find diff    at=$&op1.t_low
let d10 = diff_low + 0.1*(diff_high - diff_low)
let d90 = diff_low + 0.9*(diff_high - diff_low)

* 10-90 % of the differential edge
meas tran t_rise trig diff val=$&d10 rise=6 targ diff val=$&d90 rise=6
meas tran t_fall trig diff val=$&d90 fall=6 targ diff val=$&d10 fall=6
let clock_edge_ps = 1e12*(t_rise + t_fall + abs(t_rise - t_fall))/2

* falling ckc to rising ckl
meas tran t_ckfall when diff=0 fall=6
meas tran ckl_delay trig diff val=0 fall=6 targ v(ckl) val=$&op1.half rise=1 td=$&t_ckfall
let ckl_delay_ps = 1e12*ckl_delay

* supply currents
meas tran ivcc  avg i(vsup)  from=$&op1.t_from to=$&op1.t_to
meas tran ivdd  avg i(vdsup) from=$&op1.t_from to=$&op1.t_to

echo "clock_edge_ps = $&clock_edge_ps"
echo "ckc_high_v = $&ckc_high_v"
echo "ckc_low_v = $&ckc_low_v"
echo "ckl_delay_ps = $&ckl_delay_ps"
let clock_vcc_ma  = -1e3*ivcc
let clock_dvdd_ma = -1e3*ivdd
echo "clock_vcc_ma = $&clock_vcc_ma"
echo "clock_dvdd_ma = $&clock_dvdd_ma"
.endc

.end
